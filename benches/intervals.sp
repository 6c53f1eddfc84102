intervals: whole circuit as transistors from a warm start, six intervals a set
.include ../spice/tdc_top.spice
.include ../build/tdc_logic.spice

.param interval_set = 1
.param period = 4n

* WARM START
* A bench switch holds vctrl at the corner's lock level while reset is held for five
* cycles with the clock running, so that vbp settles to its switching value first, and
* opens 0.5 ns after the release, once the pump's reset pull-up is off. The levels are
* initial conditions typed in from the lock runs; a stale value costs cycles, never
* correctness. A .param can't see the temperature and .ic takes no node, so a
* behavioural source picks the level.
blevel level 0 v = temper > 100 ? 0.722 : (vdd > 1.9 ? 0.679 : (temper < 0 ? 0.827 : 0.706))
swarm level xdut.vctrl hold 0 warm_switch
vhold hold 0 pwl(0 1 {release + 500p} 1 {release + 510p} 0)
.model warm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e15

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* HITS
* Whole numbers of LSB, START phases in the bins beside the counter windows' edges
* (fronts 2, 3, 10 and 11), and hits 25 ps before a rising and a falling reference edge,
* in each set. Each START comes at least 22 ns after the previous STOP, two cycles after
* the previous result at the longest latency seen (3.4 cycles). The times below are the
* latest schedule. The sources are written advance earlier and parked until the control
* section moves them, by whole periods, to two cycles after LOCKED.
* set 1: 4 LSB from cycle 38 at 975 ps, 7 LSB from cycle 44 at 1225 ps, 12 LSB from cycle 50 at 2975 ps, 16 LSB from cycle 57 at 3225 ps, 68 LSB from cycle 64 at 3975 ps, 80 LSB from cycle 75 at 1975 ps
* set 2: 20 LSB from cycle 38 at 3975 ps, 27 LSB from cycle 46 at 1975 ps, 36 LSB from cycle 54 at 1225 ps, 44 LSB from cycle 62 at 2975 ps, 48 LSB from cycle 71 at 3225 ps, 57 LSB from cycle 81 at 975 ps
.param start0 = {interval_set == 1 ? 154.975n : 157.975n}
.param size0 = {interval_set == 1 ? 4 : 20}
.param start1 = {interval_set == 1 ? 179.225n : 187.975n}
.param size1 = {interval_set == 1 ? 7 : 27}
.param start2 = {interval_set == 1 ? 204.975n : 219.225n}
.param size2 = {interval_set == 1 ? 12 : 36}
.param start3 = {interval_set == 1 ? 233.225n : 252.975n}
.param size3 = {interval_set == 1 ? 16 : 44}
.param start4 = {interval_set == 1 ? 261.975n : 289.225n}
.param size4 = {interval_set == 1 ? 68 : 48}
.param start5 = {interval_set == 1 ? 303.975n : 326.975n}
.param size5 = {interval_set == 1 ? 80 : 57}
.param span = {interval_set == 1 ? 344n : 362n}
.param release = {interval_set == 1 ? 20.1n : 23n}
.param advance = 100n
.param park = 1u
vstart start_src 0 pwl(0 0
+ {start0 - advance - 50p} 0 {start0 - advance + 50p} {vdd} {start0 - advance + 2.95n} {vdd} {start0 - advance + 3.05n} 0
+ {start1 - advance - 50p} 0 {start1 - advance + 50p} {vdd} {start1 - advance + 2.95n} {vdd} {start1 - advance + 3.05n} 0
+ {start2 - advance - 50p} 0 {start2 - advance + 50p} {vdd} {start2 - advance + 2.95n} {vdd} {start2 - advance + 3.05n} 0
+ {start3 - advance - 50p} 0 {start3 - advance + 50p} {vdd} {start3 - advance + 2.95n} {vdd} {start3 - advance + 3.05n} 0
+ {start4 - advance - 50p} 0 {start4 - advance + 50p} {vdd} {start4 - advance + 2.95n} {vdd} {start4 - advance + 3.05n} 0
+ {start5 - advance - 50p} 0 {start5 - advance + 50p} {vdd} {start5 - advance + 2.95n} {vdd} {start5 - advance + 3.05n} 0
+ td={park})
vstop stop_src 0 pwl(0 0
+ {(start0 + size0 * 250p) - advance - 50p} 0 {(start0 + size0 * 250p) - advance + 50p} {vdd} {(start0 + size0 * 250p) - advance + 2.95n} {vdd} {(start0 + size0 * 250p) - advance + 3.05n} 0
+ {(start1 + size1 * 250p) - advance - 50p} 0 {(start1 + size1 * 250p) - advance + 50p} {vdd} {(start1 + size1 * 250p) - advance + 2.95n} {vdd} {(start1 + size1 * 250p) - advance + 3.05n} 0
+ {(start2 + size2 * 250p) - advance - 50p} 0 {(start2 + size2 * 250p) - advance + 50p} {vdd} {(start2 + size2 * 250p) - advance + 2.95n} {vdd} {(start2 + size2 * 250p) - advance + 3.05n} 0
+ {(start3 + size3 * 250p) - advance - 50p} 0 {(start3 + size3 * 250p) - advance + 50p} {vdd} {(start3 + size3 * 250p) - advance + 2.95n} {vdd} {(start3 + size3 * 250p) - advance + 3.05n} 0
+ {(start4 + size4 * 250p) - advance - 50p} 0 {(start4 + size4 * 250p) - advance + 50p} {vdd} {(start4 + size4 * 250p) - advance + 2.95n} {vdd} {(start4 + size4 * 250p) - advance + 3.05n} 0
+ {(start5 + size5 * 250p) - advance - 50p} 0 {(start5 + size5 * 250p) - advance + 50p} {vdd} {(start5 + size5 * 250p) - advance + 2.95n} {vdd} {(start5 + size5 * 250p) - advance + 3.05n} 0
+ td={park})
rstart start_src start 50
rstop stop_src stop 50

* RESET
* Low through the operating point and five cycles more, so the logic starts from its
* reset state. Set 2 releases it in the high half of the clock, the others in the low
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
.csparam earliest = {start0 - advance}
.csparam advance = {advance}
.csparam span = {span}
.options klu reltol=3e-3
.tran 50p {span}
.control
set num_threads=1
save v(start) v(stop) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)

* First START two cycles after LOCKED, and at the latest schedule if LOCKED is still low
* two cycles before it, so a late lock still shows as unlocked hits.
let latest = earliest + advance - 2 * period
stop when v(locked) > 0.8
stop when time > $&latest
run
let t_stop = time[length(time) - 1]
let cycles = ceil((t_stop + 2 * period - earliest) / period)
if cycles < 0
  let cycles = 0
end
if cycles > advance / period
  let cycles = advance / period
end
let shift = cycles * period
let t_end = span - advance + shift
delete all
alter @vstart[td] = shift
alter @vstop[td] = shift
stop when time > $&t_end
resume
let first_start_ns = (earliest + shift) * 1e9
echo "first_start_ns = $&first_start_ns"
wrdata intervals.dat v(start) v(stop) v(valid) v(locked) v(vdda) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(code0) v(code1) v(code2) v(code3)
rusage
.endc
.end
