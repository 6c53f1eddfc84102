pump_range charge pump steps, reset and range

.include ../spice/charge_pump.spice

.param vlock = 0.9

* SUPPLIES
vsupply vdda 0 {vdd}
vground vss 0 0

* TRACKING CURRENT
* A PMOS mirror stands in for replica_bias and sources 2 uA into itrk.
iref pref vss 2u
xmpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmitrk itrk pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL DRIVERS
* Each control comes from an inverter fed through 50 ohm with 100 ps edges,
* so the sources below are written inverted.
vrstsrc rst_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vacqsrc acq_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
vupsrc up_src 0 pwl(0 {vdd} 90n {vdd} 90.1n 0 94n 0 94.1n {vdd}
+ 130n {vdd} 130.1n 0 130.25n 0 130.35n {vdd}
+ 150n {vdd} 150.1n 0 150.25n 0 150.35n {vdd}
+ 320n {vdd} 320.1n 0 420n 0)
vdnsrc dn_src 0 pwl(0 {vdd} 105n {vdd} 105.1n 0 109n 0 109.1n {vdd}
+ 140n {vdd} 140.1n 0 140.25n 0 140.35n {vdd}
+ 150n {vdd} 150.1n 0 150.25n 0 150.35n {vdd}
+ 190n {vdd} 190.1n 0 290n 0 290.1n {vdd})
rrst rst_src rst_in 50
racq acq_src acq_in 50
rdn dn_src dn_in 50
rup up_src up_in 50
xdrvrst rst_in vss vss vdda vdda rst_n sky130_fd_sc_hd__inv_1
xdrvacq acq_in vss vss vdda vdda acq sky130_fd_sc_hd__inv_1
xdrvdn dn_in vss vss vdda vdda dn sky130_fd_sc_hd__inv_1
xdrvup up_in vss vss vdda vdda up sky130_fd_sc_hd__inv_1

* PRESET
* A bench switch sets vctrl before each test, at the lock level for the steps
* and 0.5 V inside each end for the range, so that every corner starts alike.
* It is open, at 1e15 ohm, whenever the pump is measured.
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
vpresetlevel preset_level 0 pwl(0 {vlock} 150n {vlock} 151n 0.5 250n 0.5 251n {vdd-0.5})
vpresetgate preset_gate 0 pwl(0 0 65n 0 65.1n 1 85n 1 85.1n 0 165n 0 165.1n 1 185n 1 185.1n 0
+ 295n 0 295.1n 1 315n 1 315.1n 0)
spreset vctrl preset_level preset_gate 0 preset_switch

* PUMP
xdut up dn acq rst_n itrk vctrl vdda vss charge_pump
.ic v(vctrl)=0

.tran 10p 420n

.control
set num_threads=1
save v(vctrl) v(vdda) i(vsupply)
run

* reset from 0 V
let reset_ns = 1e6
let target = v(vdda)[0] - 0.05
meas tran reset_time when v(vctrl)=$&target rise=1
if reset_time > 0
  let reset_ns = 1e9 * reset_time
end

* acquire steps
meas tran a_up_before find v(vctrl) at=88n
meas tran a_up_after find v(vctrl) at=102n
meas tran a_dn_before find v(vctrl) at=103n
meas tran a_dn_after find v(vctrl) at=117n
let acquire_up_mv = 1000 * (a_up_after - a_up_before)
let acquire_dn_mv = 1000 * (a_dn_before - a_dn_after)

* tracking steps
meas tran t_up_before find v(vctrl) at=128n
meas tran t_up_after find v(vctrl) at=138n
meas tran t_dn_before find v(vctrl) at=138.5n
meas tran t_dn_after find v(vctrl) at=148n
meas tran t_both_after find v(vctrl) at=158n
meas tran t_both_peak max v(vctrl) from=149n to=158n
meas tran t_both_dip min v(vctrl) from=149n to=158n
let track_up_mv = 1000 * (t_up_after - t_up_before)
let track_dn_mv = 1000 * (t_dn_before - t_dn_after)
let share_mv = 1000 * abs(t_both_after - t_dn_after)
let share_peak_mv = 1000 * max(abs(t_both_peak - t_dn_after), abs(t_dn_after - t_both_dip))

* range after 100 ns held on
meas tran vctrl_floor min v(vctrl) from=280n to=290n
meas tran vctrl_ceiling max v(vctrl) from=410n to=420n

* tracking power, acquire reference off
meas tran supply_current avg i(vsupply) from=124n to=128n
let tracking_uw = -1e6 * supply_current * v(vdda)[0]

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
echo "reset_ns = $&reset_ns"
echo "acquire_up_mv = $&acquire_up_mv"
echo "acquire_dn_mv = $&acquire_dn_mv"
echo "acquire_mv = $&acquire_mv"
echo "acquire_ratio = $&acquire_ratio"
echo "track_up_mv = $&track_up_mv"
echo "track_dn_mv = $&track_dn_mv"
echo "track_mv = $&track_mv"
echo "share_mv = $&share_mv"
echo "share_peak_mv = $&share_peak_mv"
echo "vctrl_floor = $&vctrl_floor"
echo "vctrl_ceiling = $&vctrl_ceiling"
echo "tracking_uw = $&tracking_uw"
echo "span_ns = 420"
rusage
.endc

.end
