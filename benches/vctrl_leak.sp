vctrl_leak: drift of the loop capacitor with the charge pump idle
.include ../spice/replica_bias.spice
.include ../spice/charge_pump.spice

.param vlevel = 0.62

* SUPPLIES
vsupply vdda 0 {vdd}
vground vss 0 0

* CONTROL DRIVERS
* The controls are held where the DLL leaves them between decisions (up, dn and acq
* low, rst_n high), each from an inverter fed through 50 ohm.
vhigh held_high 0 {vdd}
vlow held_low 0 0
rup held_high up_in 50
rdn held_high dn_in 50
racq held_high acq_in 50
rrst held_low rst_in 50
xdrvup up_in vss vss vdda vdda up sky130_fd_sc_hd__inv_1
xdrvdn dn_in vss vss vdda vdda dn sky130_fd_sc_hd__inv_1
xdrvacq acq_in vss vss vdda vdda acq sky130_fd_sc_hd__inv_1
xdrvrst rst_in vss vss vdda vdda rst_n sky130_fd_sc_hd__inv_1

* PUMP AND BIAS
* vctrl starts at the lock level of ff at 125 C and floats from the first step on.
xbias vctrl vbp itrk acq vdda vss replica_bias
* wide is held low, as on the tracking rungs where the loop sits when locked; the window legs leak through their off switches.
xpump up dn acq vss rst_n itrk vctrl vdda vss charge_pump
.ic v(vctrl)={vlevel}

.tran 5n 1100n

.control
set num_threads=1
save v(vctrl) v(xpump.idle)
run

* drift in five windows
let cloop = 8.2e-12
let worst_na = 0
let signed_na = 0
foreach start 100 300 500 700 900
  let t_begin = $start * 1e-9
  let t_end = t_begin + 200e-9
  meas tran v_begin find v(vctrl) at=$&t_begin
  meas tran v_end find v(vctrl) at=$&t_end
  let window_na = 1e9 * cloop * (v_end - v_begin) / 200e-9
  if abs(window_na) > worst_na
    let worst_na = abs(window_na)
    let signed_na = window_na
  end
end

meas tran v_first find v(vctrl) at=100n
meas tran v_last find v(vctrl) at=1100n
meas tran idle_first find v(xpump.idle) at=100n
let leak_na = worst_na
let leak_signed_na = signed_na
let drift_mv = 1000 * (v_last - v_first)
let idle_offset_mv = 1000 * (idle_first - v_first)
echo "leak_na = $&leak_na"
echo "leak_signed_na = $&leak_signed_na"
echo "drift_mv = $&drift_mv"
echo "idle_offset_mv = $&idle_offset_mv"
echo "vctrl_start = $&v_first"
echo "span_ns = 1000"
rusage
.endc

.end
