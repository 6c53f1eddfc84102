phase_detector offset and resolution

.include ../spice/phase_detector.spice

* SUPPLIES
vsupply vdda 0 {vdd}
vground vss 0 0

* EDGES
* One decision every 4 ns. Skews of tap16 ahead of tap0 in ps, cycle by cycle:
* 50 -50 0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 8 -8
vsrc0 src0 0 pwl(
+ 0 0 2.0000n 0 2.1000n {vdd} 4.0000n {vdd} 4.1000n 0 6.0000n 0
+ 6.1000n {vdd} 8.0000n {vdd} 8.1000n 0 10.0000n 0 10.1000n {vdd} 12.0000n {vdd}
+ 12.1000n 0 14.0000n 0 14.1000n {vdd} 16.0000n {vdd} 16.1000n 0 18.0000n 0
+ 18.1000n {vdd} 20.0000n {vdd} 20.1000n 0 22.0000n 0 22.1000n {vdd} 24.0000n {vdd}
+ 24.1000n 0 26.0000n 0 26.1000n {vdd} 28.0000n {vdd} 28.1000n 0 30.0000n 0
+ 30.1000n {vdd} 32.0000n {vdd} 32.1000n 0 34.0000n 0 34.1000n {vdd} 36.0000n {vdd}
+ 36.1000n 0 38.0000n 0 38.1000n {vdd} 40.0000n {vdd} 40.1000n 0 42.0000n 0
+ 42.1000n {vdd} 44.0000n {vdd} 44.1000n 0 46.0000n 0 46.1000n {vdd} 48.0000n {vdd}
+ 48.1000n 0 50.0000n 0 50.1000n {vdd} 52.0000n {vdd} 52.1000n 0 54.0000n 0
+ 54.1000n {vdd} 56.0000n {vdd} 56.1000n 0 58.0000n 0 58.1000n {vdd} 60.0000n {vdd}
+ 60.1000n 0 62.0000n 0 62.1000n {vdd} 64.0000n {vdd} 64.1000n 0 66.0000n 0
+ 66.1000n {vdd} 68.0000n {vdd} 68.1000n 0)
vsrc16 src16 0 pwl(
+ 0 0 1.9500n 0 2.0500n {vdd} 3.9500n {vdd} 4.0500n 0 6.0500n 0
+ 6.1500n {vdd} 8.0500n {vdd} 8.1500n 0 10.0000n 0 10.1000n {vdd} 12.0000n {vdd}
+ 12.1000n 0 13.9990n 0 14.0990n {vdd} 15.9990n {vdd} 16.0990n 0 18.0010n 0
+ 18.1010n {vdd} 20.0010n {vdd} 20.1010n 0 21.9980n 0 22.0980n {vdd} 23.9980n {vdd}
+ 24.0980n 0 26.0020n 0 26.1020n {vdd} 28.0020n {vdd} 28.1020n 0 29.9970n 0
+ 30.0970n {vdd} 31.9970n {vdd} 32.0970n 0 34.0030n 0 34.1030n {vdd} 36.0030n {vdd}
+ 36.1030n 0 37.9960n 0 38.0960n {vdd} 39.9960n {vdd} 40.0960n 0 42.0040n 0
+ 42.1040n {vdd} 44.0040n {vdd} 44.1040n 0 45.9950n 0 46.0950n {vdd} 47.9950n {vdd}
+ 48.0950n 0 50.0050n 0 50.1050n {vdd} 52.0050n {vdd} 52.1050n 0 53.9940n 0
+ 54.0940n {vdd} 55.9940n {vdd} 56.0940n 0 58.0060n 0 58.1060n {vdd} 60.0060n {vdd}
+ 60.1060n 0 61.9920n 0 62.0920n {vdd} 63.9920n {vdd} 64.0920n 0 66.0080n 0
+ 66.1080n {vdd} 68.0080n {vdd} 68.1080n 0)
rsrc0 src0 drive0 50
rsrc16 src16 drive16 50
xdrive0 drive0 vss vss vdda vdda tap0 sky130_fd_sc_hd__buf_2
xdrive16 drive16 vss vss vdda vdda tap16 sky130_fd_sc_hd__buf_2
* wire estimate
cwire0 tap0 vss 10f
* wire estimate
cwire16 tap16 vss 10f

* DETECTOR
xdut tap0 tap16 early clk_dll vdda vss phase_detector

* LOADS
* dll_control takes early on clk_dll, and clk_dll clocks twenty flops in all.
xtake clk_dll early vss vss vdda vdda taken sky130_fd_sc_hd__dfxtp_1
* wire estimate
cwireearly early vss 5f
* wire estimate
cwireclk clk_dll vss 30f
xclkload0 clk_dll vss vss vss vdda vdda q0 sky130_fd_sc_hd__dfxtp_1
xclkload1 clk_dll vss vss vss vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xclkload2 clk_dll vss vss vss vdda vdda q2 sky130_fd_sc_hd__dfxtp_1
xclkload3 clk_dll vss vss vss vdda vdda q3 sky130_fd_sc_hd__dfxtp_1
xclkload4 clk_dll vss vss vss vdda vdda q4 sky130_fd_sc_hd__dfxtp_1
xclkload5 clk_dll vss vss vss vdda vdda q5 sky130_fd_sc_hd__dfxtp_1
xclkload6 clk_dll vss vss vss vdda vdda q6 sky130_fd_sc_hd__dfxtp_1
xclkload7 clk_dll vss vss vss vdda vdda q7 sky130_fd_sc_hd__dfxtp_1
xclkload8 clk_dll vss vss vss vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xclkload9 clk_dll vss vss vss vdda vdda q9 sky130_fd_sc_hd__dfxtp_1
xclkload10 clk_dll vss vss vss vdda vdda q10 sky130_fd_sc_hd__dfxtp_1
xclkload11 clk_dll vss vss vss vdda vdda q11 sky130_fd_sc_hd__dfxtp_1
xclkload12 clk_dll vss vss vss vdda vdda q12 sky130_fd_sc_hd__dfxtp_1
xclkload13 clk_dll vss vss vss vdda vdda q13 sky130_fd_sc_hd__dfxtp_1
xclkload14 clk_dll vss vss vss vdda vdda q14 sky130_fd_sc_hd__dfxtp_1
xclkload15 clk_dll vss vss vss vdda vdda q15 sky130_fd_sc_hd__dfxtp_1
xclkload16 clk_dll vss vss vss vdda vdda q16 sky130_fd_sc_hd__dfxtp_1
xclkload17 clk_dll vss vss vss vdda vdda q17 sky130_fd_sc_hd__dfxtp_1
xclkload18 clk_dll vss vss vss vdda vdda q18 sky130_fd_sc_hd__dfxtp_1

.tran 10p 70n

.control
set num_threads=1
save v(tap0) v(tap16) v(early) v(clk_dll) v(vdda)
run
wrdata detector.txt v(tap0) v(tap16) v(early) v(clk_dll) v(vdda)
echo "span_ns = 70"
rusage
.endc

.end
