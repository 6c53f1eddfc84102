pump_buffer loop gain with the idle-node load

.include ../spice/pump_buffer.spice

.param vinp = 0.9
.param vlow = 0.6
.param vhigh = 1.3

* IDLE-NODE LOAD
* The steering switches and tracking sources that sit on the idle node in
* charge_pump, biased at 2 uA, with the vctrl-side switches off.
.subckt bench_idle_load idle vctrl vdda vss
inref vdda nref 2u
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink sink nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswdni sink vdda idle vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswdnc sink vss vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
ipref pref vss 2u
xmpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsource source pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswupi source vss idle vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswupc source vdda vctrl vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bench_idle_load

* SUPPLIES
vsupply vdda 0 {vdd}
vground vss 0 0

* ONE LOOP PER VCTRL LEVEL
* Each loop is broken at inn. The inductor closes it for the operating point
* and opens it for ac, and the capacitor brings the test signal in.
vmid vctrl_mid 0 {vinp}
xmid vctrl_mid inn_mid out_mid vdda vss pump_buffer
xloadmid out_mid vctrl_mid vdda vss bench_idle_load
lmid out_mid inn_mid 1e9
cmid drive inn_mid 1

vlo vctrl_low 0 {vlow}
xlow vctrl_low inn_low out_low vdda vss pump_buffer
xloadlow out_low vctrl_low vdda vss bench_idle_load
llow out_low inn_low 1e9
clow drive inn_low 1

vhi vctrl_high 0 {vhigh}
xhigh vctrl_high inn_high out_high vdda vss pump_buffer
xloadhigh out_high vctrl_high vdda vss bench_idle_load
lhigh out_high inn_high 1e9
chigh drive inn_high 1

vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
op
let offset_mid_mv = 1000 * (v(out_mid) - v(vctrl_mid))
let offset_low_mv = 1000 * (v(out_low) - v(vctrl_low))
let offset_high_mv = 1000 * (v(out_high) - v(vctrl_high))
print offset_mid_mv offset_low_mv offset_high_mv

ac dec 50 1e3 1e10
let worst = 1000
foreach level mid low high
  let loop = -v(out_$level) / v(inn_$level)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let unity = -1
  meas ac unity when loop_db=0 fall=1
  let margin = -999
  if unity > 0
    meas ac phase_at_unity find loop_deg at=$&unity
    let margin = 180 + phase_at_unity
  end
  let dc_gain_db = loop_db[0]
  let unity_mhz = unity / 1e6
  echo "phase_margin_deg_$level = $&margin"
  echo "unity_mhz_$level = $&unity_mhz"
  echo "dc_gain_db_$level = $&dc_gain_db"
  if margin < worst
    let worst = margin
  end
end
echo "phase_margin_deg = $&worst"
echo "span_ns = 0"
rusage
.endc

.end
