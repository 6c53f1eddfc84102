line_range: delay line and replica bias open loop, fully on and most starved
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice

.param vctrl_floor = 0.2
.param period = 4n

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* CLOCK DRIVE
Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
Rclk clk_src clk_pad 50
Xdrive clk_pad 0 0 vdda vdda clk_in sky130_fd_sc_hd__buf_8

* LINE UNDER TEST
* The line is simulated twice, fully on and then at vctrl_floor, by altering Vc between runs.
Vc vctrl 0 {vdd}
Vfloor floor_ref 0 {vctrl_floor}
Xbias vctrl vbp itrk vdda 0 replica_bias
Xsink itrk itrk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xline clk_in vctrl vbp
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ vdda 0 delay_line

* SAMPLER LOADS
Xsa0 0 s0 0 0 vddd vddd qa0 sky130_fd_sc_hd__dfxtp_1
Xsb0 0 s0 0 0 vddd vddd qb0 sky130_fd_sc_hd__dfxtp_1
Xsa1 0 s1 0 0 vddd vddd qa1 sky130_fd_sc_hd__dfxtp_1
Xsb1 0 s1 0 0 vddd vddd qb1 sky130_fd_sc_hd__dfxtp_1
Xsa2 0 s2 0 0 vddd vddd qa2 sky130_fd_sc_hd__dfxtp_1
Xsb2 0 s2 0 0 vddd vddd qb2 sky130_fd_sc_hd__dfxtp_1
Xsa3 0 s3 0 0 vddd vddd qa3 sky130_fd_sc_hd__dfxtp_1
Xsb3 0 s3 0 0 vddd vddd qb3 sky130_fd_sc_hd__dfxtp_1
Xsa4 0 s4 0 0 vddd vddd qa4 sky130_fd_sc_hd__dfxtp_1
Xsb4 0 s4 0 0 vddd vddd qb4 sky130_fd_sc_hd__dfxtp_1
Xsa5 0 s5 0 0 vddd vddd qa5 sky130_fd_sc_hd__dfxtp_1
Xsb5 0 s5 0 0 vddd vddd qb5 sky130_fd_sc_hd__dfxtp_1
Xsa6 0 s6 0 0 vddd vddd qa6 sky130_fd_sc_hd__dfxtp_1
Xsb6 0 s6 0 0 vddd vddd qb6 sky130_fd_sc_hd__dfxtp_1
Xsa7 0 s7 0 0 vddd vddd qa7 sky130_fd_sc_hd__dfxtp_1
Xsb7 0 s7 0 0 vddd vddd qb7 sky130_fd_sc_hd__dfxtp_1
Xsa8 0 s8 0 0 vddd vddd qa8 sky130_fd_sc_hd__dfxtp_1
Xsb8 0 s8 0 0 vddd vddd qb8 sky130_fd_sc_hd__dfxtp_1
Xsa9 0 s9 0 0 vddd vddd qa9 sky130_fd_sc_hd__dfxtp_1
Xsb9 0 s9 0 0 vddd vddd qb9 sky130_fd_sc_hd__dfxtp_1
Xsa10 0 s10 0 0 vddd vddd qa10 sky130_fd_sc_hd__dfxtp_1
Xsb10 0 s10 0 0 vddd vddd qb10 sky130_fd_sc_hd__dfxtp_1
Xsa11 0 s11 0 0 vddd vddd qa11 sky130_fd_sc_hd__dfxtp_1
Xsb11 0 s11 0 0 vddd vddd qb11 sky130_fd_sc_hd__dfxtp_1
Xsa12 0 s12 0 0 vddd vddd qa12 sky130_fd_sc_hd__dfxtp_1
Xsb12 0 s12 0 0 vddd vddd qb12 sky130_fd_sc_hd__dfxtp_1
Xsa13 0 s13 0 0 vddd vddd qa13 sky130_fd_sc_hd__dfxtp_1
Xsb13 0 s13 0 0 vddd vddd qb13 sky130_fd_sc_hd__dfxtp_1
Xsa14 0 s14 0 0 vddd vddd qa14 sky130_fd_sc_hd__dfxtp_1
Xsb14 0 s14 0 0 vddd vddd qb14 sky130_fd_sc_hd__dfxtp_1
Xsa15 0 s15 0 0 vddd vddd qa15 sky130_fd_sc_hd__dfxtp_1
Xsb15 0 s15 0 0 vddd vddd qb15 sky130_fd_sc_hd__dfxtp_1
Xsa16 0 s16 0 0 vddd vddd qa16 sky130_fd_sc_hd__dfxtp_1
Xsb16 0 s16 0 0 vddd vddd qb16 sky130_fd_sc_hd__dfxtp_1
Cs0 s0 0 5f  $ wire estimate
Cs1 s1 0 5f  $ wire estimate
Cs2 s2 0 5f  $ wire estimate
Cs3 s3 0 5f  $ wire estimate
Cs4 s4 0 5f  $ wire estimate
Cs5 s5 0 5f  $ wire estimate
Cs6 s6 0 5f  $ wire estimate
Cs7 s7 0 5f  $ wire estimate
Cs8 s8 0 5f  $ wire estimate
Cs9 s9 0 5f  $ wire estimate
Cs10 s10 0 5f  $ wire estimate
Cs11 s11 0 5f  $ wire estimate
Cs12 s12 0 5f  $ wire estimate
Cs13 s13 0 5f  $ wire estimate
Cs14 s14 0 5f  $ wire estimate
Cs15 s15 0 5f  $ wire estimate
Cs16 s16 0 5f  $ wire estimate

* DETECTOR LOADS
Cd0 d0 0 10f  $ wire estimate
Cd1 d1 0 10f  $ wire estimate
Cd2 d2 0 10f  $ wire estimate
Cd3 d3 0 10f  $ wire estimate
Cd4 d4 0 10f  $ wire estimate
Cd5 d5 0 10f  $ wire estimate
Cd6 d6 0 10f  $ wire estimate
Cd7 d7 0 10f  $ wire estimate
Cd8 d8 0 10f  $ wire estimate
Cd9 d9 0 10f  $ wire estimate
Cd10 d10 0 10f  $ wire estimate
Cd11 d11 0 10f  $ wire estimate
Cd12 d12 0 10f  $ wire estimate
Cd13 d13 0 10f  $ wire estimate
Cd14 d14 0 10f  $ wire estimate
Cd15 d15 0 10f  $ wire estimate
Cd16 d16 0 10f  $ wire estimate

.save v(vdda) v(floor_ref) v(s0) v(s16)

.control
set num_threads=1

* FULLY ON
tran 10p 13n
let half = v(vdda)[0] / 2
let floor = v(floor_ref)[0]
set level = "$&half"
set floor = "$&floor"
let on_first = -1
let on_last = -1
meas tran on_first when v(s0)=$level rise=3
meas tran on_last when v(s16)=$level rise=3
let on_span = (on_last - on_first) / 4e-9
if (on_first < 0) | (on_last < on_first)
  let on_span = -1
end
set fully_on = "$&on_span"
if on_span < 0
  set fully_on = "none"
end

* MOST STARVED
* One rising edge and no falling edge, because at this level the falling edge 2 ns behind
* can catch the rising one within the line and the tap 16 edge would belong to a later launch.
let supply = v(vdda)[0]
set supply = "$&supply"
alter vc dc = $floor
alter @vclk[pulse] = [ 0 $supply 0.5n 100p 100p 40n 80n ]
tran 10p 40n
let starved_first = -1
let starved_last = -1
meas tran starved_first when v(s0)=$level rise=1
meas tran starved_last when v(s16)=$level rise=1
let starved_span = (starved_last - starved_first) / 4e-9
if (starved_first < 0) | (starved_last < starved_first)
  let starved_span = -1
end
set starved = "$&starved_span"
if starved_span < 0
  set starved = "none"
end

* FIGURES
* A failed crossing prints no number, which fails the floor and the ceiling rows alike.
echo "span_ns = 53"
echo "fully_on_periods = $fully_on"
echo "starved_periods = $starved"
rusage
.endc
.end
