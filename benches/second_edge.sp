second_edge: whole circuit as transistors from a warm start, START and STOP ringing with a second edge
.include ../spice/tdc_top.spice
.include ../build/tdc_logic.spice

.param period = 4n
.param park = 1u

* WARM START
* Bench switches hold vctrl and the replica's vbp at the corner's lock levels while
* reset is held for five cycles with the clock running, and open 0.5 ns after the
* release, once the pump's reset pull-up is off.
.include lock_level.inc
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
* Two pairs, each input ringing once inside its channel's busy time, so every result
* must come from the first edges. Pair A is 48 LSB with START ringing after 4.75 ns
* and STOP after 3 ns. Pair B is 20 LSB with START ringing after 2.75 ns, before STOP,
* and STOP after 3.5 ns. Pair A's START lies 1225 ps after a rising reference edge at
* the source and pair B's 3225 ps, beside the counter windows' edges. Every low time
* is at least 1.25 ns, so the receivers pass each second edge to the logic.
* The pairs are written 100 ns early, and the control section delays them until LOCKED
* has risen.
.param release = 20.1n
.param lead = 100n
.param first = {147.225n - lead}
.param start_a = {first}
.param stop_a = {first + 12n}
.param start_b = {first + 38n}
.param stop_b = {first + 43n}
.param span = {first + 62n}
vstart start_src 0 pwl(0 0
+ {start_a - 50p} 0 {start_a + 50p} {vdd} {start_a + 2.45n} {vdd} {start_a + 2.55n} 0
+ {start_a + 4.7n} 0 {start_a + 4.8n} {vdd} {start_a + 7.7n} {vdd} {start_a + 7.8n} 0
+ {start_b - 50p} 0 {start_b + 50p} {vdd} {start_b + 1.45n} {vdd} {start_b + 1.55n} 0
+ {start_b + 2.7n} 0 {start_b + 2.8n} {vdd} {start_b + 5.7n} {vdd} {start_b + 5.8n} 0 td={park})
vstop stop_src 0 pwl(0 0
+ {stop_a - 50p} 0 {stop_a + 50p} {vdd} {stop_a + 1.7n} {vdd} {stop_a + 1.8n} 0
+ {stop_a + 2.95n} 0 {stop_a + 3.05n} {vdd} {stop_a + 5.95n} {vdd} {stop_a + 6.05n} 0
+ {stop_b - 50p} 0 {stop_b + 50p} {vdd} {stop_b + 1.95n} {vdd} {stop_b + 2.05n} 0
+ {stop_b + 3.45n} 0 {stop_b + 3.55n} {vdd} {stop_b + 6.45n} {vdd} {stop_b + 6.55n} 0 td={park})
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

* HITS AFTER LOCK
* The hit sources are parked 1 us late (td). The run stops when LOCKED rises and
* delays them by the whole number of periods that puts pair A's START at least two
* periods after it, so each hit keeps its phase against the reference. A run whose
* LOCKED never rises has no hits, and the post script prints its failing figures.
.csparam first_hit = {first}
.csparam hits_span = {span - first}
.csparam run_end = {span + 400n}
.options klu reltol=3e-3
.tran 50p {span + 400n}
.control
set num_threads=1
save v(start) v(stop) v(xdut.start_int) v(xdut.stop_int) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)
stop when v(locked) > 0.8
run
let t_lock = time[length(time) - 1]
let delay = 4n * ceil((t_lock + 8n - first_hit) / 4n)
if delay < 0 or t_lock > run_end - 1n
  let delay = 0
end
let t_end = first_hit + delay + hits_span
* resume only a stopped run; resuming a finished one runs it again from the start
if t_lock < run_end - 1n
  delete all
  alter @vstart[td] = delay
  alter @vstop[td] = delay
  stop when time > $&t_end
  resume
end
echo "hit_delay_ns = $&delay"
wrdata second_edge.dat v(start) v(stop) v(xdut.start_int) v(xdut.stop_int) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)
rusage
.endc
.end
