intervals: whole circuit as transistors from a warm start, six intervals a set
.include ../spice/tdc_top.spice
.include ../build/tdc_logic.spice

.param interval_set = 1
.param period = 4n
.param park = 1u
* The hits are written before any LOCKED and wait for it (HITS AFTER LOCK).

* WARM START
* Bench switches hold vctrl and the replica's vbp at the corner's lock levels while
* reset is held for five cycles with the clock running, and open 0.5 ns after the
* release, once the pump's reset pull-up is off.
.include whole_level.inc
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
* Whole numbers of LSB. START phases sit in the bins beside the counter windows' edges
* (975, 1225, 2975 and 3225 ps after a rising reference edge at the source, fronts 2, 3,
* 10 and 11), and 25 ps before a rising and a falling edge. Each START comes in the
* first cycle that puts it two periods after the previous VALID, which rises 1.82 ns
* after the third rising edge past the STOP's own cycle (the fourth for a STOP within
* 0.5 ns of an edge). Cycles count from the first START.
* set 1: 12 LSB from cycle 0 at 975 ps, 48 from 7 at 1225, 68 from 15 at 2975, 20 from 25 at 3225, 4 from 32 at 3975, 44 from 38 at 1975
* set 2: 57 LSB from cycle 0 at 975 ps, 7 from 9 at 1225, 36 from 14 at 2975, 80 from 22 at 3225, 27 from 32 at 3975, 16 from 39 at 1975
.param start0 = 34.975n
.param size0 = {interval_set == 1 ? 12 : 57}
.param start1 = {interval_set == 1 ? 63.225n : 71.225n}
.param size1 = {interval_set == 1 ? 48 : 7}
.param start2 = {interval_set == 1 ? 96.975n : 92.975n}
.param size2 = {interval_set == 1 ? 68 : 36}
.param start3 = {interval_set == 1 ? 137.225n : 125.225n}
.param size3 = {interval_set == 1 ? 20 : 80}
.param start4 = 165.975n
.param size4 = {interval_set == 1 ? 4 : 27}
.param start5 = {interval_set == 1 ? 187.975n : 191.975n}
.param size5 = {interval_set == 1 ? 44 : 16}
.param span = {interval_set == 1 ? 223n : 220n}
.param release = {interval_set == 1 ? 20.1n : 23n}
.param stop0 = {start0 + size0 * 250p}
.param stop1 = {start1 + size1 * 250p}
.param stop2 = {start2 + size2 * 250p}
.param stop3 = {start3 + size3 * 250p}
.param stop4 = {start4 + size4 * 250p}
.param stop5 = {start5 + size5 * 250p}

* SECOND EDGES
* Set 1 rings on START and on STOP of two pairs, once each inside the channel's busy
* time, and every result must come from the first edges. The 48 LSB pair's START rings
* after 4.75 ns and its STOP after 3 ns, the 20 LSB pair's START after 2.75 ns (before
* its STOP) and its STOP after 3.5 ns. Every low time is at least 1.25 ns, so the
* receivers pass each second edge to the logic. Set 2 keeps the same pulse shapes with
* the second edges at 0 V.
.param ring = {interval_set == 1 ? vdd : 0}
vstart start_src 0 pwl(0 0
+ {start0 - 50p} 0 {start0 + 50p} {vdd} {start0 + 2.95n} {vdd} {start0 + 3.05n} 0
+ {start1 - 50p} 0 {start1 + 50p} {vdd} {start1 + 2.45n} {vdd} {start1 + 2.55n} 0 {start1 + 4.7n} 0 {start1 + 4.8n} {ring} {start1 + 7.7n} {ring} {start1 + 7.8n} 0
+ {start2 - 50p} 0 {start2 + 50p} {vdd} {start2 + 2.95n} {vdd} {start2 + 3.05n} 0
+ {start3 - 50p} 0 {start3 + 50p} {vdd} {start3 + 1.45n} {vdd} {start3 + 1.55n} 0 {start3 + 2.7n} 0 {start3 + 2.8n} {ring} {start3 + 5.7n} {ring} {start3 + 5.8n} 0
+ {start4 - 50p} 0 {start4 + 50p} {vdd} {start4 + 2.95n} {vdd} {start4 + 3.05n} 0
+ {start5 - 50p} 0 {start5 + 50p} {vdd} {start5 + 2.95n} {vdd} {start5 + 3.05n} 0
+ td={park})
vstop stop_src 0 pwl(0 0
+ {stop0 - 50p} 0 {stop0 + 50p} {vdd} {stop0 + 2.95n} {vdd} {stop0 + 3.05n} 0
+ {stop1 - 50p} 0 {stop1 + 50p} {vdd} {stop1 + 1.7n} {vdd} {stop1 + 1.8n} 0 {stop1 + 2.95n} 0 {stop1 + 3.05n} {ring} {stop1 + 5.95n} {ring} {stop1 + 6.05n} 0
+ {stop2 - 50p} 0 {stop2 + 50p} {vdd} {stop2 + 2.95n} {vdd} {stop2 + 3.05n} 0
+ {stop3 - 50p} 0 {stop3 + 50p} {vdd} {stop3 + 1.95n} {vdd} {stop3 + 2.05n} 0 {stop3 + 3.45n} 0 {stop3 + 3.55n} {ring} {stop3 + 6.45n} {ring} {stop3 + 6.55n} 0
+ {stop4 - 50p} 0 {stop4 + 50p} {vdd} {stop4 + 2.95n} {vdd} {stop4 + 3.05n} 0
+ {stop5 - 50p} 0 {stop5 + 50p} {vdd} {stop5 + 2.95n} {vdd} {stop5 + 3.05n} 0
+ td={park})
rstart start_src start 50
rstop stop_src stop 50

* RESET
* Low through the operating point and five cycles more, so the logic starts from its
* reset state. Set 2 releases it in the high half of the clock, set 1 in the low
* half.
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
.csparam period = {period}
.csparam first_hit = {start0}
.csparam hit_lead = {2 * period}
.csparam hits_span = {span - start0}
.csparam run_end = {span + 400n}
.options klu reltol=3e-3
.tran 50p {span + 400n}
.control
set num_threads=1
save v(start) v(stop) v(xdut.start_int) v(xdut.stop_int) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)
.include hits_after_lock.inc
wrdata intervals.dat v(start) v(stop) v(xdut.start_int) v(xdut.stop_int) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)
rusage
.endc
.end
