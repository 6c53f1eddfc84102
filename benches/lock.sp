lock: DLL from reset, line and bias, detector, pump and DLL control as transistors
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 10n
.param span = 600n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
xreceiver clk vss vss vss vdda clk_int vdda vss hit_receiver

* RESET
* Held low through the operating point, so vctrl starts at vdda and the logic in reset.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})

.include dll_core.inc

.options klu reltol=3e-3
.tran 50p {span}
.control
set num_threads=1
save v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
run
wrdata lock.dat v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
rusage
.endc
.end
