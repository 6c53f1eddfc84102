.param period = 4n
.param park = 1u

* WARM START
* Bench switches hold vctrl and the replica's vbp at the deck's lock levels (level and
* level_bp) while reset is held for five cycles with the clock running, and open 0.5 ns
* after the release, once the pump's reset pull-up is off.
swarm level xdut.vctrl hold 0 warm_switch
swarmbp level_bp xdut.vbp hold 0 warm_switch
vhold hold 0 pwl(0 1 {release + 500p} 1 {release + 510p} 0)
.model warm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e15

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* HITS
* One pair in the 100 ns window, so hits arrive at 10 MHz. The window waits for LOCKED.
.param release = 20.1n
.param span = 172n
vstart start_src 0 pwl(0 0 141.675n 0 141.775n {vdd} 144.725n {vdd} 144.825n 0 td={park})
vstop stop_src 0 pwl(0 0 144.925n 0 145.025n {vdd} 147.975n {vdd} 148.075n 0 td={park})
rstart start_src start 50
rstop stop_src stop 50

* RESET
* Low through the operating point and five cycles more, so the logic starts from its
* reset state.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd})

* TRIM AT MID CODE
vtrim trim3 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

xdut start stop clk trim0 trim1 trim2 trim3 rst_n count0 count1 count2 count3 count4 count5 count6 count7 code0 code1 code2 code3 valid over neg locked vdda vddd vss tdc_top
vss vss 0 0

* OUTPUT LOADS
.subckt output_load in vgnd
cload in vgnd 5f
.ends
xout_count0 count0 vss output_load
xout_count1 count1 vss output_load
xout_count2 count2 vss output_load
xout_count3 count3 vss output_load
xout_count4 count4 vss output_load
xout_count5 count5 vss output_load
xout_count6 count6 vss output_load
xout_count7 count7 vss output_load
xout_code0 code0 vss output_load
xout_code1 code1 vss output_load
xout_code2 code2 vss output_load
xout_code3 code3 vss output_load
xout_valid valid vss output_load
xout_over over vss output_load
xout_neg neg vss output_load
xout_locked locked vss output_load

* WINDOW AFTER LOCK
* The 100 ns window opens at 72 ns as written and moves with the hits, at least one
* period after LOCKED. A run whose LOCKED never rises has no hits and prints 999.
.csparam period = {period}
.csparam first_hit = 72n
.csparam hit_lead = {period}
.csparam hits_span = 100n
.csparam run_end = {span + settle}
.options klu reltol=3e-3
.tran 50p {span + settle}
.control
set num_threads=1
save i(vdda) i(vddd) v(locked) v(vdda) v(valid) v(xdut.vctrl) v(xdut.vbp)
.include hits_after_lock.inc
let w0 = 72n + delay
let w1 = 172n + delay
let t_hit = 141.7n + delay
meas tran analog_ma avg i(vdda) from=$&w0 to=$&w1
meas tran logic_ma avg i(vddd) from=$&w0 to=$&w1
meas tran locked_at_hit find v(locked) at=$&t_hit
meas tran locked_at_end find v(locked) at=$&w1
* levels over the window, for the warm-start files
meas tran vctrl_level avg v(xdut.vctrl) from=$&w0 to=$&w1
meas tran vbp_level avg v(xdut.vbp) from=$&w0 to=$&w1
let supply = v(vdda)[0]
let total_mw = -(analog_ma + logic_ma) * supply * 1e3
let analog_mw = -analog_ma * supply * 1e3
let logic_mw = -logic_ma * supply * 1e3
* a window that finds the DLL unlocked measures nothing of interest
if locked_at_hit < supply / 2 or locked_at_end < supply / 2
  let total_mw = 999
end
print analog_mw logic_mw vctrl_level vbp_level
let power_mw = total_mw
print power_mw
let span_ns = w1 * 1e9
echo "span_ns = $&span_ns"
rusage
.endc
