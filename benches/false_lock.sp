false_lock: DLL started just above two periods with a short tap duty cycle, no reset pull-up
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 0.1n
.param span = 400n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE CLOCK
* The receiver hands the line a high time about 0.6 ns short of half a period, so the
* taps' duty cycle is well below 50% with a 50% source.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
xreceiver clk vss vss vss vdda clk_int vdda vss hit_receiver

* START ABOVE TWO PERIODS
* The logic is reset through the operating point only, while a bench switch holds
* vctrl where the line is about 2.2 periods long at tt (delay table), so the pump's
* reset pull-up never acts.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
vstart start_level 0 0.52
shold start_level vctrl hold 0 hold_switch
vhold hold 0 pwl(0 1 {release} 1 {release + 10p} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.include dll_core.inc

.options klu reltol=3e-3
.tran 50p {span}
.control
set num_threads=1
save v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
run
wrdata false_lock.dat v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda)
rusage
.endc
.end
