lock: DLL from reset, line and bias, detector, pump and DLL control as transistors
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 10n
* 187 cycles after the release, so that a LOCKED as late as cycle 163 still shows its
* 24-cycle tail
.param span = 760n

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
xcontrol clk_dll rst_n early d4 d6 d8 d10 d12 d14 d15 up dn acq wide locked vddd vss dll_control

.csparam span_end = {span}
.options klu reltol=3e-3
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
wrdata lock.dat v(s0) v(s4) v(s8) v(s12) v(s16) v(vctrl) v(locked) v(vdda) v(up) v(dn) v(acq) v(vbp)
rusage
.endc
.end
