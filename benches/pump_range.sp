pump_range charge pump steps, reset and range

.include ../spice/replica_bias.spice
.include ../spice/charge_pump.spice

.param period = 4n
.param ontime = 500p
.param vlock = 0.7

* PUMP UNDER TEST
* The pump takes its tracking current from its own replica bias, which sees the
* pump's own vctrl, as in the DLL. Each pulse is cut by one and3b gate from a start
* tap and an end tap, enabled while both taps are low, as the DLL control cuts it.
* Controls come from kit gates fed through 50 ohm, so the sources are written
* inverted where an inverter drives.
.subckt pump_under_test start end enup_src endn_src acq_src rst_src vctrl vdda vss
rup enup_src enup_in 50
rdn endn_src endn_in 50
racq acq_src acq_in 50
rrst rst_src rst_in 50
xbufup enup_in vss vss vdda vdda enup sky130_fd_sc_hd__buf_1
xbufdn endn_in vss vss vdda vdda endn sky130_fd_sc_hd__buf_1
xgateup end start enup vss vss vdda vdda up sky130_fd_sc_hd__and3b_1
xgatedn end start endn vss vss vdda vdda dn sky130_fd_sc_hd__and3b_1
xdrvacq acq_in vss vss vdda vdda acq sky130_fd_sc_hd__inv_1
xdrvrst rst_in vss vss vdda vdda rst_n sky130_fd_sc_hd__inv_1
xbias vctrl vbp itrk acq vdda vss replica_bias
* wide is held low: the window legs stay off, so the rows read the tracking and acquire paths alone.
xpump up dn acq vss rst_n itrk vctrl vdda vss charge_pump
.ends pump_under_test

* SUPPLIES
* One supply a copy, so that the tracking copy's current can be read alone.
vreset vdda_reset 0 {vdd}
vacquire vdda_acquire 0 {vdd}
vtrack vdda_track 0 {vdd}
vfloor vdda_floor 0 {vdd}
vceiling vdda_ceiling 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* TAPS
* Start tap rises at 0.5 ns in every period and the end tap two sixteenths later.
vstart start_src 0 pulse({vdd} 0 0.5n 100p 100p {period/2 - 100p} {period})
vend end_src 0 pulse({vdd} 0 {0.5n + ontime} 100p 100p {period/2 - 100p} {period})
rstart start_src start_in 50
rend end_src end_in 50
xtapstart start_in vss vss vdda_track vdda_track start sky130_fd_sc_hd__inv_1
xtapend end_in vss vss vdda_track vdda_track end sky130_fd_sc_hd__inv_1

* RESET FROM 0 V
xreset high vss vss vss high high vctrl_reset vdda_reset vss pump_under_test
.ic v(vctrl_reset)=0

* ACQUIRE STEPS
* acq is high from the start, so the reference has settled before the pulses.
* Each pulse is one whole period, up at 20 ns and down at 35 ns.
vacqup acq_up_src 0 pwl(0 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0)
vacqdn acq_dn_src 0 pwl(0 0 35n 0 35.1n {vdd} 39n {vdd} 39.1n 0)
xacquire high vss acq_up_src acq_dn_src vss vss vctrl_acquire vdda_acquire vss pump_under_test
.ic v(vctrl_acquire)={vlock}

* TRACKING STEPS
* Up in the period from 20 ns, down from 32 ns, both together from 44 ns.
vtrkup trk_up_src 0 pwl(0 0 19.5n 0 19.6n {vdd} 23.5n {vdd} 23.6n 0
+ 43.5n 0 43.6n {vdd} 47.5n {vdd} 47.6n 0)
vtrkdn trk_dn_src 0 pwl(0 0 31.5n 0 31.6n {vdd} 35.5n {vdd} 35.6n 0
+ 43.5n 0 43.6n {vdd} 47.5n {vdd} 47.6n 0)
xtrack start end trk_up_src trk_dn_src high vss vctrl_track vdda_track vss pump_under_test
.ic v(vctrl_track)={vlock}

* RANGE
* Down or up held from 10 ns in acquire mode, each from 0.5 V inside the end
* that it drives toward.
vhold hold_src 0 pwl(0 0 10n 0 10.1n {vdd})
xfloor high vss vss hold_src vss vss vctrl_floor vdda_floor vss pump_under_test
.ic v(vctrl_floor)=0.5
xceiling high vss hold_src vss vss vss vctrl_ceiling vdda_ceiling vss pump_under_test
.ic v(vctrl_ceiling)={vdd - 0.5}

* The corner's lock level is read before the transient and set as vlock.
.include lock_level.inc

.options reltol=1e-5
.tran 100p 120n

.control
set num_threads=1
op
let level = v(level)
set lock_level = $&level
alterparam vlock = $&level
reset
save v(vctrl_reset) v(vctrl_acquire) v(vctrl_track) v(vctrl_floor) v(vctrl_ceiling)
+ v(vdda_track) i(vtrack) v(xtrack.xpump.up_n) v(xtrack.xpump.dn_t)
tran 100p 120n

* reset from 0 V
let reset_ns = 1e6
let target = v(vdda_track)[0] - 0.05
meas tran reset_time when v(vctrl_reset)=$&target rise=1
if reset_time > 0
  let reset_ns = 1e9 * reset_time
end

* acquire steps
meas tran a_up_before find v(vctrl_acquire) at=18n
meas tran a_up_after find v(vctrl_acquire) at=32n
meas tran a_dn_before find v(vctrl_acquire) at=33n
meas tran a_dn_after find v(vctrl_acquire) at=47n
let acquire_up_mv = 1000 * (a_up_after - a_up_before)
let acquire_dn_mv = 1000 * (a_dn_before - a_dn_after)

* tracking steps
meas tran t_up_before find v(vctrl_track) at=18n
meas tran t_up_after find v(vctrl_track) at=28.5n
meas tran t_dn_before find v(vctrl_track) at=30n
meas tran t_dn_after find v(vctrl_track) at=40.5n
meas tran t_both_after find v(vctrl_track) at=52.5n
meas tran t_both_peak max v(vctrl_track) from=42n to=52.5n
meas tran t_both_dip min v(vctrl_track) from=42n to=52.5n
let track_up_mv = 1000 * (t_up_after - t_up_before)
let track_dn_mv = 1000 * (t_dn_before - t_dn_after)
let share_mv = 1000 * abs(t_both_after - t_dn_after)
let share_peak_mv = 1000 * max(abs(t_both_peak - t_dn_after), abs(t_dn_after - t_both_dip))

* on-times at the switch gates
let half = v(vdda_track)[0] / 2
meas tran up_on trig v(xtrack.xpump.up_n) val=$&half fall=1 targ v(xtrack.xpump.up_n) val=$&half rise=1
meas tran dn_on trig v(xtrack.xpump.dn_t) val=$&half rise=1 targ v(xtrack.xpump.dn_t) val=$&half fall=1
let up_on_ps = 1e12 * up_on
let dn_on_ps = 1e12 * dn_on

* range after 100 ns held on
meas tran vctrl_floor min v(vctrl_floor) from=100n to=110n
meas tran vctrl_ceiling max v(vctrl_ceiling) from=100n to=110n

* tracking power, acquire reference off
meas tran supply_current avg i(vtrack) from=36n to=40n
let tracking_uw = -1e6 * supply_current * v(vdda_track)[0]

* figures
let acquire_mv = min(acquire_up_mv, acquire_dn_mv)
let acquire_ratio = 1e3
if acquire_mv > 0
  let acquire_ratio = acquire_up_mv / acquire_dn_mv
end
let track_mv = max(track_up_mv, track_dn_mv)
if min(track_up_mv, track_dn_mv) <= 0
  let track_mv = 1e3
end
echo "vlock = $lock_level"
echo "reset_ns = $&reset_ns"
echo "acquire_up_mv = $&acquire_up_mv"
echo "acquire_dn_mv = $&acquire_dn_mv"
echo "acquire_mv = $&acquire_mv"
echo "acquire_ratio = $&acquire_ratio"
echo "track_up_mv = $&track_up_mv"
echo "track_dn_mv = $&track_dn_mv"
echo "track_mv = $&track_mv"
echo "up_on_ps = $&up_on_ps"
echo "dn_on_ps = $&dn_on_ps"
echo "share_mv = $&share_mv"
echo "share_peak_mv = $&share_peak_mv"
echo "vctrl_floor = $&vctrl_floor"
echo "vctrl_ceiling = $&vctrl_ceiling"
echo "tracking_uw = $&tracking_uw"
echo "span_ns = 120"
rusage
.endc

.end
