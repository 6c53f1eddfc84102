relock: DLL from a discharged loop capacitor and the shortest reset
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 100n
.param span = 500n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
xreceiver clk vss vss vss vdda clk_int vdda vss hit_receiver

* RESET
* vctrl is held at 0 V through the operating point, the most starved line, and then
* reset is held low for its 100 ns minimum.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
sdischarge vss vctrl hold 0 discharge_switch
vhold hold 0 pwl(0 1 10p 0)
.model discharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.include dll_core.inc

.options klu reltol=3e-3
.tran 50p {span}
.control
set num_threads=1
save v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
run
wrdata relock.dat v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
rusage
.endc
.end
