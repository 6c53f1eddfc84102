Step ceilings against converged runs
====================================

ngspice's truncation-error control does not limit the time step on these circuits, so
each deck's step ceiling sets its timing error. We compared every bench of this tree
that is judged in picoseconds or fractions of a period with a converged run (5 ps
ceiling, reltol 1e-4) at tt, and the closed-loop lock rows at the lock corners, to give
each deck the coarsest ceiling whose judged figure stays within a fifth of its row's
tolerance. For the lock rows (15 ps) that is 3 ps. For the other rows we read the
tolerance as the row's limit, which is generous for rows that bound a delay rather than
an error; every block figure below is much closer than that anyway.

All runs are schematic, on the circuit of commit 28d2613, with ``signoff sim`` from a
scratch configuration outside the repository. The block decks were copied unchanged
except for the ``.tran`` line and, in the 5 ps copies, an added ``.options
reltol=1e-4`` (pump_pulse already runs at 1e-4). CPU is ngspice's analysis time on a
machine shared with other runs, so it is a rough guide only.

Block benches at tt
-------------------

.. list-table::
   :header-rows: 1

   * - Bench, figure (row)
     - Own ceiling
     - 10 ps
     - 5 ps, reltol 1e-4
     - Error at own / 10 ps
     - CPU (s), own / 10 / 5
   * - phase_detector, offset_ps (3 ps)
     - 0.581 (20 ps)
     - 0.520
     - 0.503
     - +0.08 / +0.02 ps
     - 57 / 105 / 242
   * - hit_receiver, trim_step_min_ps (54 ps)
     - 64.90 (20 ps)
     - 65.53
     - 65.76
     - -0.86 / -0.23 ps
     - 44 / 119 / 257
   * - taps, dnl_lsb (0.25 LSB)
     - 0.0139 (20 ps)
     - 0.0138
     - 0.0138
     - +0.0001 / 0.0000 LSB
     - 45 / 78 / 179
   * - taps, inl_lsb (0.5 LSB, 3 sigma)
     - 0.0424 (20 ps)
     - 0.0437
     - 0.0439
     - -0.0015 / -0.0002 LSB
     -
   * - taps, line (s16 less s0)
     - 3926.1 ps (20 ps)
     - 3921.1 ps
     - 3919.9 ps
     - +6.2 / +1.2 ps
     -
   * - line_range, fully_on_periods (0.8 T)
     - 0.48263 (20 ps)
     - 0.48034
     - not run
     - 20 ps reads 9.2 ps more than 10 ps
     - 204 / 391 / -
   * - line_range, starved_periods (1.2 T)
     - 1.9423 (20 ps)
     - 1.9417
     - not run
     - 20 ps reads 2.4 ps more than 10 ps
     -

hit_receiver printed no non-monotonic step at any ceiling. taps ran the nominal draw
only (``--samples 0``). Every block figure is within a fifth of its row at its own
ceiling, and well within it at 10 ps. The accuracy rule puts picosecond rows on block
benches at 10 ps or finer, which costs these short benches little, so line_range,
taps, phase_detector, hit_receiver and pump_pulse now run at 10 ps with their own
reltol. pump_pulse (on-time and tracking step) has no
comparison: its 10 ps run was stopped unfinished after 20 minutes and its 50 ps run
after 9 minutes, at the deadline. It moves to 10 ps on the rule alone, with 90 minutes
before signoff stops it, and its step row (3 ps, a fifth is 0.6 ps) still needs the
comparison.

pump_range (100 ps, reltol 1e-5, rows in millivolts and volts) was not compared. Its
figures are charges on idle nodes, not edge times, so its ceiling is left as it is.
The trim bench (20 ps) was not compared either: its residual comes from the clock
edges of two sampler banks that carry the same timing error.

Open-loop line at the lock level
--------------------------------

To place the lock comparison we first ran the taps deck's circuit open loop at each
corner's 50 ps lock level (``benches/lock_level.inc``), once with the lock decks'
50 ps and reltol 3e-3 and once at 5 ps and reltol 1e-4, reading one period of line
delay (third s0 edge to the s16 edge it launches) and, at 50 ps, its slope for 2 mV
more vctrl.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line at 50 ps (ps)
     - Line at 5 ps (ps)
     - 50 ps reads long by (ps)
     - Slope (ps/mV)
   * - tt
     - 3914.1
     - 3878.7
     - 35.4
     - -14.7
   * - ff_cold
     - 3910.6
     - 3869.6
     - 41.0
     - -4.5
   * - ss_hot
     - 3945.0
     - 3906.3
     - 38.7
     - -9.5
   * - ss_cold
     - 3980.8
     - 3985.9
     - -5.1
     - -7.4

In the closed loop the lock level moved less between ceilings than these figures
predict (at ff_cold 2.8 mV from 50 to 20 ps, against 7.8 mV), so they served only to
aim the warm starts below. A first 20 ps run at ff_cold aimed by them started 41 ps
long and is not used.

Lock rows
---------

A locked loop settles where the detector's decisions balance, so the figure that the
ceiling must hold is the line delay, as the lock bench measures it, at which the
detector changes its decision. We measured it in two ways, both from the lock deck's
circuit (line, bias, detector, pump and the control netlist, with the product's clock
receiver and tap loads):

- Warm start at the 50 ps lock levels of ``benches/lock_level.inc``, which come from
  the ends of the 50 ps lock runs: vctrl and vbp held until 0.5 ns after the reset
  release at 20.1 ns, then 41 cycles of the closed loop. The decision point is the
  measured phase error that best separates the detector's early and late readings
  over the settled cycles, and the mean is the lock bench's static error, signed, over
  the same cycles.
- Ramp: vctrl held on a slow ramp (1 to 1.5 ps of line a cycle) that lengthens the
  line from short of lock, with vbp held at its lock level and the logic held in
  reset. The decision
  point lies between the measured error of the last edge the detector reads short and
  that of the first edge it reads long. The 50 and 20 ps runs then release the loop and run
  33 cycles more; the 10 and 5 ps runs stop three cycles after the decision.

Both decks are copies of ``benches/lock.sp`` with the warm start of
``benches/intervals.sp`` (bench switches on vctrl and vbp) and, for the ramp, a
``stop when`` on early that releases the reset and the hold through the sources'
``td``. Phase errors are in ps, positive for a long line.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 ps, reltol 3e-3
     - 20 ps, reltol 3e-3
     - 10 ps, reltol 3e-3
     - 5 ps, reltol 1e-4
     - Error at 50 / 20 / 10 ps
   * - ff_cold
     - loop: decision 7.9, mean 7.63, LOCKED at 19.0 cycles
     - ramp: 1.37 +- 0.51
     - not run
     - ramp: 2.68 +- 0.73
     - +5.2 / -1.3 / -
   * - tt
     - ramp: 1.07 +- 0.72; loop after the ramp: decision 0.47, mean 0.25, LOCKED at
       22.9 cycles
     - ramp: -0.21 +- 0.60
     - ramp: 2.73 +- 0.61
     - ramp: 2.98 +- 0.61
     - -1.9 / -3.2 / -0.25
   * - ss_hot
     - loop: decision 0.04 (9 of 33 readings on the wrong side), mean 0.27, LOCKED at
       18.3 cycles
     - not run
     - not run
     - not run
     -
   * - ss_cold
     - not run
     - not run
     - not run
     - not run
     -

At ff_cold the 50 ps loop settles where the bench reads the line 7.6 ps long while the
detector still reads it short, about 5 ps from the converged decision point. This is
the 9 to 10 ps offset between detector and measurement that the rework saw at ff_cold
from reset, and it is numerical. At 20 ps ff_cold is within 1.3 ps, but tt is 3.2 ps
off, with 1.2 ps of resolution either way, so 20 ps does not meet the 3 ps rule at its
worst corner. At 10 ps tt is within 0.3 ps. The error does not fall steadily with the
ceiling (at tt 50 ps lands closer than 20 ps), because it is the difference of two
edge timings that each carry their own error.

The lock deck therefore runs at a 10 ps ceiling with reltol 3e-3 (reltol included in
the comparison, since the 10 and 20 ps runs use 3e-3 against the reference's 1e-4), and
relock and false_lock, whose rows are lock rows of 15 ps, follow it. 14 ps was not run.

What the runs do not show:

- ff_cold was not run at 10 ps, and ss_hot and ss_cold were not run at 20, 10 or 5 ps,
  because the 5 ps runs took 16 to 18 minutes for the ramp alone on the shared machine
  and the set did not fit before the deadline. The ceiling rests on tt at 10 ps and on
  ff_cold at 20 ps, where the error was already 1.3 ps; the open-loop line error falls
  from 6.2 to 1.2 ps between 20 and 10 ps, so ff_cold is expected to hold at 10 ps, but
  it is not shown. ss_hot at 50 ps locks with detector and bench within 0.3 ps,
  and the open-loop ss_cold line moves least with the ceiling (5.1 ps), so neither is
  expected to be worse than ff_cold, but neither is shown.
- The mean phase error over locked cycles was measured at 50 ps only. At 20 and 5 ps the
  loop did not lock within the run: after the release the line moved 5 to 12 ps while
  vbp left its held value for its own level at the new vctrl, and the lowest tracking
  step (0.3 to 0.5 ps a decision) walks that back in more cycles than the run had. The
  comparison at 20 and 5 ps is therefore of the decision point, from the ramp. At tt and
  50 ps both methods agree within 0.8 ps.
- With the levels of ``benches/lock_level.inc`` the 50 ps warm start at tt came out of
  the release 4 ps short and did not raise LOCKED in 41 cycles, walking up at 0.3 to
  0.7 ps a decision. ff_cold and ss_hot raised LOCKED at 19.0 and 18.3 cycles, and
  ss_hot dropped it once.

Lock rows at the other corners
------------------------------

This section fills the cells of the lock table above that are marked not run. We ran
the comparison at ss_hot, ss_cold and ff_cold on the same circuit (commit 28d2613,
schematic), with ``signoff sim`` from a scratch configuration and copies of
``benches/lock.sp`` that are not committed. Run names below are those scratch
runs. Phase errors are in ps, positive for a long line, and the line delay is the
period (4000 ps) plus the error.

The warm-start deck is the one described above. We ran the ss_hot 50 ps warm start
again first (run ss_hot_50), measured with ``measure.lock.line_delays`` and
``measure.detector.decisions``, and it gave the figures of the table above exactly:
decision 0.04 ps with 9 of 33 readings on the wrong side, mean 0.27 ps, LOCKED at 18.3
cycles and dropped once. The settled cycles are the tap 0 edges from 8 cycles after
the release to the end, 33 at every corner. Where several thresholds leave the same
number of readings on the wrong side, we take the one that splits them most evenly.

The warm start does not work at ss_hot below 50 ps. At 20 ps the line came out of the
release 33 ps short, reached 36.6 ps short while vbp settled, and was still 34.3 ps
short after 41 cycles, with every reading short, so it gives no decision point (run
ss_hot_20). The detector changes its decision at ss_hot with vctrl 6.5 to 7.5 mV below
the 50 ps level (0.6936 V at 20 ps, 0.6928 V at 10 ps, 0.6926 V at 5 ps, with vbp held
at 0.5319 V), against about 3 mV at tt. We therefore used the ramp at ss_hot, and at
ff_cold as the earlier rows did. Our ramp deck holds the logic in reset and vbp at its
level for the whole run. It starts vctrl at the 50 ps level less an offset (chosen to
start 4 to 25 ps short), lowers it by 0.1 mV a cycle from 20.6 ns, and stops three
cycles after the first edge read long, at every ceiling. That lengthens the line by
0.64 to 0.66 ps a cycle at ss_hot and ff_cold (0.94 ps at ss_hot at 50 ps) and 1.2 ps
at tt, so the resolution is half that either way. A first ss_hot 20 ps ramp from 1.8 mV below the level was still
5.2 ps short after 40 cycles and is not used (run ss_hot_20r).

.. list-table::
   :header-rows: 1

   * - Corner, ceiling
     - Run
     - Decision point
     - Mean error, line delay
     - Against 5 ps
     - CPU (s), span (ns)
   * - ss_hot, 50 ps
     - ss_hot_50 (warm)
     - 0.04 (9 of 33 on the wrong side)
     - 0.27, 4000.27
     - +0.03
     - 277, 185
   * - ss_hot, 50 ps
     - ss_hot_50r (ramp)
     - -0.44 +- 0.33
     -
     - -0.45
     - 204, 145
   * - ss_hot, 20 ps
     - ss_hot_20r2 (ramp)
     - -0.20 +- 0.34
     -
     - -0.21
     - 345, 129
   * - ss_hot, 10 ps
     - ss_hot_10r (ramp)
     - 0.03 +- 0.33
     -
     - +0.02
     - 650, 145
   * - ss_hot, 5 ps, reltol 1e-4
     - ss_hot_5r (ramp)
     - 0.01 +- 0.33
     -
     -
     - 1312, 153
   * - ss_cold, 50 ps
     - ss_cold_50 (warm)
     - 0.08 (12 of 33 on the wrong side)
     - 0.10, 4000.10
     - -0.26 (mean +0.09)
     - 348, 185
   * - ss_cold, 20 ps
     - ss_cold_20 (warm)
     - 0.28 (8 of 33 on the wrong side)
     - 0.22, 4000.22
     - -0.06 (mean +0.21)
     - 485, 185
   * - ss_cold, 10 ps
     - ss_cold_10 (warm)
     - -0.28 (8 of 33 on the wrong side)
     - -0.32, 3999.68
     - -0.62 (mean -0.33)
     - 910, 185
   * - ss_cold, 5 ps, reltol 1e-4
     - ss_cold_5 (warm)
     - 0.34 (9 of 33 on the wrong side)
     - 0.01, 4000.01
     -
     - 1678, 185
   * - ff_cold, 50 ps
     - ff_cold_50r (ramp)
     - none, see below
     -
     -
     - 99, 44
   * - ff_cold, 20 ps
     - ff_cold_20r (ramp)
     - 0.42 +- 0.33
     -
     - +0.21
     - 239, 88
   * - ff_cold, 10 ps
     - ff_cold_10r (ramp)
     - -0.09 +- 0.33
     -
     - -0.30
     - 285, 60
   * - ff_cold, 5 ps, reltol 1e-4
     - ff_cold_5r (ramp)
     - 0.21 +- 0.32
     -
     -
     - 733, 88
   * - tt, 20 ps
     - tt_20r (ramp)
     - 0.52 +- 0.58
     -
     - +0.79
     - 155, 68
   * - tt, 10 ps
     - tt_10r (ramp)
     - 0.70 +- 0.59
     -
     - +0.97
     - 261, 68
   * - tt, 5 ps, reltol 1e-4
     - tt_5r (ramp)
     - -0.27 +- 0.58
     -
     -
     - 427, 57

The 50, 20 and 10 ps runs use reltol 3e-3. At ss_cold every warm start raised LOCKED at
18.4 cycles and kept it, because the ss_cold lock level hardly moves with the ceiling
(vctrl ends at 0.8157 V at 50 ps and 0.8155 V at 5 ps). CPU is analysis time with
three of these runs and one or two others sharing the machine.

The last column is the decision point less that of the 5 ps run of the same corner and
deck (warm start against warm start at ss_cold, ramp against ramp elsewhere, and the
ss_hot warm start against the 5 ps ramp). A second ff_cold 10 ps ramp from 10 ps short
(run ff_cold_10r2, 447 s, 100 ns) crossed at the same edges, so the start does not
move the result.

ss_hot and ss_cold hold the decision point within 0.7 ps of their converged runs at
every ceiling, 50 ps included, and the ss_cold mean within 0.33 ps. Neither corner
asks for a finer ceiling than 50 ps.

ff_cold at 10 ps decides at -0.09 ps. Against the 5 ps ramp of the table above
(2.68 +- 0.73) that is 2.77 ps off, inside 3 ps but with about 1 ps of resolution
between the two runs. Against our own 5 ps ramp (0.21 +- 0.32) it is 0.30 ps off.

The two ramp decks disagree at the fine ceilings. Ours reads 3.25 ps lower than the
earlier one at tt at 5 ps, 2.47 ps lower at ff_cold at 5 ps and 2.03 ps lower at tt at
10 ps, while at tt at 20 ps the two agree within 0.73 ps, inside their resolution of
about 0.6 ps each. A faster ramp of 0.22 mV a cycle at ff_cold at 5 ps (run
ff_cold_5f, 0.23 +- 0.70, 477 s, 60 ns) reads as the slow one, so the ramp rate is not
the cause, and we did not find it. For this reason tt and ff_cold were also run at 20,
10 and 5 ps with our deck, so that every corner is compared within one deck. There,
every corner is within 1 ps of its converged run at 20 and 10 ps, and the worst is tt
(+0.79 and +0.97 ps). At 50 ps our ff_cold ramps gave no single decision point (runs
ff_cold_50r and ff_cold_50r2, the second 79 s for 33 ns). The detector read long at
+2.05 and +4.69 ps and short at +2.39 to +4.87 ps. The warm start
of the table above (decision 7.9 ps) lies 7.7 ps from our 5 ps run, so 50 ps fails at
ff_cold against either deck.

What this means for the lock deck:

- At 10 ps with reltol 3e-3 every lock corner is within 3 ps of a converged run,
  against either deck's 5 ps runs. The worst figure is ff_cold's -2.77 ps against the
  earlier 5 ps ramp, and against ours the worst corner is tt at +0.97 ps. The lock deck
  stays at 10 ps, and relock and false_lock with it.
- 20 ps fails only through the earlier 5 ps ramp at tt (-3.2 ps). Against our 5 ps
  runs its worst corner is tt at +0.79 ps. The lock deck can move to 20 ps, at 60 to
  70% of the CPU of 10 ps, once the 2.0 to 3.3 ps between the two decks' fine runs is
  explained, and not before.
- ss_hot needs the largest change of warm-start level at a fine ceiling. With vbp held,
  its detector changes decision 7.3 mV below the 50 ps vctrl level at 10 ps, and the
  warm start from the present level at 20 ps came out 33 ps short and moved less than
  3 ps in 41 cycles. The new levels must be read from the 10 ps lock runs before the
  warm-start benches move to a finer ceiling.

What these runs do not show:

- The mean phase error at ss_hot below 50 ps and at ff_cold and tt at every ceiling
  below 50 ps, because the ramp gives the decision point only.
- 14 ps, and the from-reset pair of reltol 1e-4 against 3e-3, were not run.
- Each 5 ps reference is a single ramp or warm start, resolved to 0.3 ps (ss_hot,
  ff_cold, ss_cold) or 0.6 ps (tt) either way.

Cost
----

Before the lock runs we priced the warm-start lock deck over its first 20 ns at tt:
188 s at 5 ps and reltol 1e-4, 60 s at 20 ps and reltol 3e-3. The comparison runs took
(analysis time, simulated span in brackets):

.. list-table::
   :header-rows: 1

   * - Run
     - ff_cold
     - tt
     - ss_hot
   * - warm start, 50 ps
     - 631 s (184 ns)
     - 424 s (184 ns)
     - 343 s (184 ns)
   * - ramp and loop, 50 ps
     -
     - 555 s (212 ns)
     -
   * - ramp and loop, 20 ps
     - 1403 s (256 ns)
     - 1403 s (305 ns)
     -
   * - ramp alone, 10 ps
     -
     - 407 s (57 ns)
     -
   * - ramp alone, 5 ps, reltol 1e-4
     - 1085 s (68 ns)
     - 946 s (60 ns)
     -

A 10 ps lock run costs about three times a 50 ps one at tt and about twice at ff_cold
(``cold_corner_cost.rst``). At the rate of the tt ramp above (about 7 s a simulated ns
on the loaded machine) a lock run from reset of 760 ns takes some 90 minutes, and the
1100 ns ss_hot run over two hours, far past the 50 CPU-minutes a run that the cost
table aims at. The lock, relock and false_lock benches get 240 minutes before signoff
stops them. Shortening the lock from reset is now the main lever on CI time.

Reltol of the lock deck
-----------------------

The lock deck from reset at tt with reltol 1e-4 against 3e-3 at the same ceiling was
not run. It takes about 760 ns of simulated time, which at 50 ps costs 25 to 40
minutes a run on this machine and did not fit after the lock comparison. The 10 ps,
reltol 3e-3 ramp at tt agrees with the 5 ps, reltol 1e-4 one within 0.3 ps of decision
point, so with the logic held reltol 3e-3 does not move the lock point by more than
that. Whether it moves
the pump's charge, and so vctrl after lock and the lock time, is still open. The 50 ps,
reltol 3e-3 figures of this circuit from reset at tt are lock_cycles 76, static error
0.11 ps and LOCKED at 153.6 cycles (``dll_window_legs.rst``), with vctrl 0.6695 V after
lock (``benches/lock_level.inc``).

Whole-circuit rows
------------------

The intervals, second_edge and power benches stay at 50 ps and reltol 3e-3. No
whole-circuit converged run was made. Their error at 50 ps is taken from the open-loop
figures: single taps up to 41 ps off at tt and the line 32 to 41 ps long at tt,
ff_cold and ss_hot (table above), which is at most 0.16 LSB on a code. The loop
absorbs most of the line's error, and the detector's decision point moves by at most
5 ps against a converged run at the corners we ran, so a code is off by less than 0.2
LSB from the ceiling. That leaves the whole-LSB, slip and latency rows their meaning,
and the error is stated beside their figures.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Deck
     - Was
     - Now
   * - lock, relock, false_lock
     - 50 ps, reltol 3e-3
     - 10 ps, reltol 3e-3
   * - line_range, taps, phase_detector, hit_receiver
     - 20 ps
     - 10 ps
   * - pump_pulse
     - 50 ps, reltol 1e-4
     - 10 ps, reltol 1e-4
   * - pump_range, trim, intervals, second_edge, power
     - unchanged
     - unchanged

The warm-start levels in ``benches/lock_level.inc`` come from 50 ps lock runs. Once
the lock bench has run at 10 ps at every corner, they must be read again from those
runs (their vctrl at the tap 0 edges of the last cycles, their vbp as a mean over the
last 80 ns), because the finer lock levels lie some millivolts below the 50 ps ones (about 2.8 mV at
ff_cold and 2.4 mV at tt for 20 ps, 3 mV at tt for 10 ps, with vbp held), far more
than the 48-cycle warm-start budget can walk at the lowest step.
