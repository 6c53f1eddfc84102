false_lock: DLL started just above two periods with a short tap duty cycle, no reset pull-up
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 0.1n
.param span = 700n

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
* vctrl at 0.60 V, so the pump's reset pull-up never acts. The line starts there about
* 1.24 periods long and stalled, swallowing its first pulses. The most-starved line at
* tt is 1.94 periods, so 2.2 periods can't be reached at this corner.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
vstart start_level 0 0.60
shold start_level vctrl hold 0 hold_switch
vhold hold 0 pwl(0 1 {release} 1 {release + 10p} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.include dll_core.inc
xcontrol clk_dll rst_n early d4 d6 d8 d10 d12 d14 d15 up dn acq wide locked vddd vss dll_control

.options klu reltol=3e-3
.csparam span_end = {span}
.tran 20p {span} 0 20p
.control
set num_threads=1
save v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda) v(up) v(dn) v(acq) v(vbp)
* The run ends 24 cycles after LOCKED rises, or at the end of the span without it.
stop when v(locked) > 0.9
run
* resume only a stopped run; resuming a finished one runs it again from the start
let stopped_at = time[length(time) - 1]
if stopped_at < span_end - 1n
  let tail_end = stopped_at + 96n
  delete all
  stop when time > $&tail_end
  resume
end
wrdata false_lock.dat v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda) v(up) v(dn) v(acq) v(vbp)
rusage
.endc
.end
