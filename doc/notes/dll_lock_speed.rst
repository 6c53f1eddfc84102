Lock speed at a converged ceiling
=================================

The lock bench now runs at a 20 ps step ceiling (fourth field of ``.tran``, reltol 3e-3
as before) and ends 24 cycles after LOCKED rises. It prints its simulated span
(``span_ns``). Every figure here is from the schematic.

Where the cycles went
---------------------

The window-legs circuit (commit 28d2613) at tt with the 20 ps ceiling locks as the
review found: lock_cycles 100, static error 0.89 ps, peak 16.27 ps and LOCKED at 162.6
cycles, for 2958 s of analysis time over 756 ns (3.9 s a simulated ns with the machine
shared). Its trajectory splits the 163 cycles into three parts:

- Acquisition takes 60 cycles. vctrl falls from 1.80 V at 29 to 14 mV a cycle, but the
  line gains only 310 ps in the first 42 cycles, down to 0.92 V.
- The window opens at cycle 62.6 with the line at 0.925 T. vbp is then 33 mV behind
  its final level, so the line runs on to 141 ps past lock although the pump has
  stopped, and the loop needs until cycle 120 to settle within 2 ps, with a return to
  the acquire rungs from cycle 86 to 95.
- From cycle 120 the error stays within 1 ps, and the walk down the ladder at one
  decision every fourth cycle takes another 42 cycles to LOCKED.

vbp lag on the open-loop line
-----------------------------

We measured the lag on a scratch deck (not in the tree): the line, the replica bias,
the phase detector and the DLL loads, clocked at 250 MHz, with vctrl held by an ideal
source at the tt lock level (0.6695 V) and stepped 10 mV down at 30 ns. ``t63`` and
``t90`` are the times vbp takes to cover 63% and 90% of its change. tt, 20 ps ceiling,
about 1 minute of analysis time each.

.. list-table::
   :header-rows: 1

   * - Variant
     - vbp t63 (ns)
     - vbp t90 (ns)
     - Replica current (uA)
     - Line delay at the same vctrl (ns)
   * - Landed (32 PMOS starving devices of 27.5/1 um, four replica legs)
     - 14.1
     - 27.9
     - 64
     - 3.93
   * - Replica legs doubled
     - 7.6
     - 15.9
     - 126
     - 3.94
   * - Starving PMOS 13.75/1 um, replica PMOS halved
     - 8.2
     - 16.2
     - 61
     - 5.53
   * - Starving PMOS 13.75/0.5 um, replica PMOS 4/0.5 um
     - 4.0
     - 4.2
     - 65
     - 6.59
   * - Twelve acquisition legs, acq low
     - 15.6
     - 31.8
     - 64
     - 3.93
   * - Twelve acquisition legs, acq high
     - 3.8
     - 8.1
     - 250
     - 3.93

A 10 mV step moves the line by about 125 ps at once (the NMOS starving devices) and by
another 45 to 65 ps as vbp follows, so about a third of each correction waits for vbp.

Smaller PMOS starving devices shorten the lag but slow the line by 40 to 65% at the
same vctrl. Between edges a starving PMOS sits in triode with its channel charge shared
between vbp and its drain, and that charge (about 110 fF a device against some 21 fF
on a cell's output) delivers most of each rising edge. With a quarter of the gate area
the drain node no longer holds enough, and the starved current has to supply the edge.
The fully-on row (at most 0.8 T at ss_hot, 0.70 T now) has no room for such a loss, so
the starving devices keep their size and the DNL margin stays unused.

Doubling the replica all the time halves the lag for 62 uA more (0.11 mW), which the
power row (2.0 mW, 1.925 mW drawn) can't take. The replica instead gets twelve more
legs that only acq turns on. They quadruple vbp's conductance during acquisition and on
the acquire rungs, where vctrl slews and the lag matters, and draw nothing at lock.
With the legs off vbp sits 2.6 mV lower than with them on at tt.

Changes
-------

The circuit changes are made in this order, each in its own commit:

- ``df68c40`` Lock bench at a 20 ps ceiling, with a 24-cycle tail after LOCKED.
- ``3c563ce`` The control decides every second cycle inside the window (every fourth
  before), the upper rungs (3 and up) double after two decisions in one direction, and
  LOCKED, once risen, falls only when the line leaves the window or the step climbs
  past rung 2 (finding 36). The rise is unchanged: four consecutive decisions at rung 0
  that include both directions.
- ``7060428`` Twelve acquisition legs in the replica, switched by acq.
- ``d5abf48`` Fast acquire path twice as wide (w = 2 um for the device and its switch).
  Three times as wide was tried first and put the acquire down step at ss_cold's lock
  level 27% over the up step (pump_range acquire_ratio 0.785 against at least 0.8).
- ``90cf705`` The upper rungs double after two decisions only until the first reversal
  after the window was entered, and after four from then on.
- ``058e4ca`` Lock bench span 510 ns (125 cycles after the release), the span the
  runs of ``90cf705`` used. At 20 ps the former 1100 ns outlasted the bench's 60-minute
  limit.

Lock runs
---------

Cycles count from the reset release. CPU is ngspice's analysis time, with the machine
shared by other work (3.9 s a simulated ns at tt). The runs after the first use a copy
of the lock deck that writes its waveform every 100 ns, so that a run stopped early
still shows its trajectory, and a span of 510 ns (125 cycles: LOCKED at cycle 100 and
the tail), set with ``--at span=5.1e-7``. Circuit, ceiling (20 ps) and reltol (3e-3)
are those of ``benches/lock.sp``.

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - Span (ns)
     - lock_cycles
     - Static error (ps)
     - Peak error (ps)
     - LOCKED rose at (cycles)
     - LOCKED stayed high
     - CPU
   * - tt, ``df68c40``
     - 756
     - 100
     - 0.89
     - 16.27
     - 162.6
     - yes
     - 2958 s
   * - tt, ``90cf705``
     - 510
     - 106
     - 0.92
     - 13.02
     - not risen
     - -
     - 2686 s
   * - ss_hot, ``90cf705``
     - 510
     - not settled
     - -
     - -
     - not risen
     - -
     - 2529 s
   * - ss_cold, ``90cf705``
     - 510
     - 73
     - 0.22
     - 15.40
     - not risen
     - -
     - 2732 s

None of the runs of ``90cf705`` raised LOCKED within its 125 cycles, so the bench
prints failing figures for them. Their lock_cycles, static and peak errors above are
read from the waveform with ``measure/lock.py`` (the error settled within 15 ps on an
8-cycle mean), as the bench would have reported them with LOCKED high. ff_cold was not
run on ``90cf705``. The goal of LOCKED within 100 cycles is not met at any corner.

The runs that give no lock figures:

- ``7060428`` with the fast path three times as wide, at tt and ss_hot: ngspice was
  still running when the bench's 60-minute limit stopped it, which at the first run's
  rate is about 900 ns. A run whose LOCKED rises ends 24 cycles later, so LOCKED most
  likely had not risen by about 800 ns. Nothing was written.
- ``d5abf48`` at tt entered the window at cycle 50.6 with the line at 0.917 T (62.6 and
  0.925 T before), 12 cycles earlier than the first run. It then hunted on the acquire
  rungs between -100 and +170 ps with a period of about 16 cycles until we stopped it
  at cycle 75, and acq never fell. ss_hot entered the window at cycle 54.8 with the
  line at 0.849 T, and ff_cold at cycle 41.5 with the line at 0.918 T. We stopped these
  runs at 310 ns (tt, ss_hot) and 210 ns (ff_cold).

Hunting on the acquire rungs
----------------------------

``90cf705`` shortened the hunting at tt but did not stop it: acq fell at cycle 76.7,
rose again from 84.7 to 86.7, and at cycle 98.5 the error was still -24 ps on the lower
rungs. At ss_hot the line reached lock at cycle 74.6 and then swung between -122 and
+150 ps on the acquire rungs up to cycle 98.6. ss_cold entered the window at cycle 44.9
close to lock, left the acquire rungs at 60.9 and stayed within 15.4 ps from cycle 73,
but without LOCKED by cycle 98.7: the error sat on one side for five or six decisions
at a time. A decision at tap 0's edge k acts on the
line from tap 6 of the edge launched at k, so the decision at k + 2 sees it only in
part, and the full correction two decisions later, when the loop has already decided
again in the same direction. The error crossed zero just after the launch at cycle
64.5, yet the pulses after the edges at 64.5 and 66.5 still raised vctrl, the second
at rung 8 after four decisions in one direction. The reversal that follows drops one
rung, but from pump_range's steps rung 6 (16 tracking legs for 8/16 of a period, 2.4 mV
at tt) is only 1.3 times smaller than rung 7 (the acquire current for 2/16, 3.0 mV), so
the next half swing again takes four decisions and climbs back. Deciding every fourth cycle, as before, waits out the
latency, and that is why the first circuit settled, slowly.

What we would do next, none of it run yet:

- On a reversal at rung 7 or above, drop two rungs, so that leaving the acquire current
  shrinks the step at least 2.5 times, and keep one rung below.
- Decide every second cycle on rungs 0 to 3 only, where a two-decision overshoot is a
  few picoseconds, and every fourth cycle above. LOCKED then needs 8 cycles at rung 0
  instead of 16, and the upper rungs keep the first circuit's settling.
- Shorten ss_hot's acquisition further: from 1.0 V to its lock level at 0.70 V the
  acquire current gives only 11 to 12 mV a cycle there, and the fast path adds little
  so close to the threshold.

Two-rung drop and decisions by rung
-----------------------------------

We made the first two of those changes to the control and left acquisition and the
circuit as in ``90cf705``. Each commit extends the logic bench's directed cases:

- ``b9934ce`` A reversal on rung 7 or above drops two rungs, and one below rung 7 drops
  one. A line that climbed to rung 8 after the entry therefore reverses onto rung 6, and
  acq falls there.
- ``fcfe642`` The control decides every second cycle on rungs 0 to 3 and every fourth
  cycle on rungs 4 to 10. The wait after a decision follows the rung that the decision
  chose, and the first decision in the window still comes two cycles after the entry.

We ran the lock bench at all four corners with the copy of the lock deck described under
Lock runs (waveform every 100 ns, span 510 ns, 20 ps ceiling, reltol 3e-3). Each run is
named by its output folder. Cycles count from the reset release, and a decision is dated
by the tap 0 edge at which it was taken. CPU is ngspice's analysis time on the shared
machine.

.. list-table::
   :header-rows: 1

   * - Run, commit ``fcfe642``
     - Span (ns)
     - lock_cycles
     - Static error (ps)
     - Peak error (ps)
     - LOCKED rose at (cycles)
     - LOCKED stayed high
     - CPU
   * - ``fcfe642_tt``, schematic
     - 510
     - 74
     - 0.67
     - 7.82
     - not risen
     - -
     - 1463 s
   * - ``fcfe642_ss_hot``, schematic
     - 510
     - 107
     - 6.24
     - 9.98
     - not risen
     - -
     - 1337 s
   * - ``fcfe642_ss_cold``, schematic
     - 510
     - 62
     - 0.37
     - 7.94
     - not risen
     - -
     - 1514 s
   * - ``fcfe642_ff_cold``, schematic
     - 510
     - 67
     - 0.66
     - 8.59
     - not risen
     - -
     - 1828 s

LOCKED did not rise in any run, so the bench printed failing figures for all four. The
lock_cycles, static and peak errors above are read from the waveform with
``measure/lock.py``, as for ``90cf705``. ss_hot's figures rest on the 18 cycles after
its settling point, close to the 16 that the measurement needs. Every corner was run,
and the goal of LOCKED within 100 cycles is still not met at any of them.

Upper rungs
~~~~~~~~~~~

The two-rung drop ended the hunting on the acquire rungs. In every run acq fell once and
did not rise again, at cycle 60.7 (``fcfe642_tt``), 54.9 (``fcfe642_ss_cold``), 55.5
(``fcfe642_ff_cold``) and 101.9 (``fcfe642_ss_hot``), all schematic. At tt the largest
overshoot after the entry was +98 ps and the error stayed within 8 ps from cycle 69.5,
where ``90cf705`` was still on the acquire rungs until cycle 86.7. ss_cold overshot by
+31 ps and stayed within 8 ps from cycle 59.7, ff_cold by +67 ps and from cycle 75.4.

The walk down the window legs is slow. Below rung 7 the step drops one rung a reversal,
and at a decision every fourth cycle rungs 6, 5 and 4 took two or three decisions each
at tt and ff_cold (a reversal and more in the same direction) and one or two at ss_cold.
Rung 3 was reached at cycle 88.5 (``fcfe642_tt``), 70.7 (``fcfe642_ss_cold``) and 83.4
(``fcfe642_ff_cold``), schematic, which is 36, 24 and 40 cycles after the first decision
in the window (52.5, 46.7 and 43.4).

ss_hot enters far from lock and pays for the slower cadence. In ``fcfe642_ss_hot``
(schematic) the first decision in the window came at cycle 57.6 with the line 504 ps
short (0.874 T). Climbing after two decisions, the ladder reached rung 10 at cycle 77.6,
and the line reached lock at cycle 90.6, 33 cycles after the entry, against 74.6 with
decisions every second cycle in ``90cf705``. It then overshot to -37 ps, came down
through rungs 8 (two decisions), 6, 5 and 4 (one each) from cycle 93.6 to 109.6, and
ended the run on rung 4 within 1 ps.

Lower rungs
~~~~~~~~~~~

Below rung 4 the ladder stopped coming down. In ``fcfe642_tt``, ``fcfe642_ss_cold`` and
``fcfe642_ff_cold`` (schematic) it cycled between rungs 2 and 3 to the end of the run,
with the error within 4 ps from cycle 81.5, 67.7 and 79.4. A decision at rung 3 (the
tracking current for the whole period) moved the line by about 2 ps and overshot zero by
2 to 3.5 ps. Rung 2 brought it back by only 0.3 to 0.6 ps a decision, so the line was
still on the far side after four decisions in one direction, and the next doubled the
step to rung 3 again. Only ss_cold reached rung 0, once, at cycle 120.7, two decisions
before the run ended.

Rung 2 is smaller than the ladder intends. Its pulses, like those of rungs 6 and 9, are
meant to run from tap 6 to tap 14 (8/16 of a period). At the up and dn nodes they last
5.0/16 (``fcfe642_tt``), 4.5/16 (``fcfe642_ss_cold``), 5.3/16 (``fcfe642_ff_cold``) and
5.5 to 5.7/16 (``fcfe642_ss_hot``), schematic. The taps are high for about 0.35 T, so
tap 6 falls before tap 14 rises and ends the pulse. Rung 3 is then 3 to 3.6 times rung 2
instead of twice, and rung 2 only 1.1 to 1.3 times rung 1. The same cut makes rung 6
close to rung 5 and shortens rung 9.

What we would do next, none of it run yet:

- Make the 8/16 pulses last 8/16, for example by letting tap 10 hold the pulse after
  tap 6 falls on those rungs, and rerun pump_pulse for its on-time row. With rung 2 half
  of rung 3, the way back from a rung-3 overshoot should take two or three decisions,
  under the climb at four.
- Shorten the walk from rung 6 to rung 3, which took 16 to 28 cycles, for example by
  dropping two rungs at reversals on rungs 4 to 6 as well. From rung 3, LOCKED needs at
  least six decisions (three reversals and three more at rung 0), 12 cycles, and about
  20 if each rung takes two decisions as the window legs did, so rung 3 must be reached
  by about cycle 80.
- At ss_hot, decide every second cycle until the first reversal in the window, where
  the ladder already climbs after two decisions, and shorten acquisition as listed
  above. The first decision in the window at cycle 57.6 leaves 42 cycles for closing
  in 500 ps, the descent and LOCKED.

Held 8/16 pulses
----------------

We made the first two of those changes, each in its own commit with the logic bench
extended, and took the second back after the lock runs:

- ``971ee7c`` Tap 10 holds the 8/16 pulses (rungs 2, 6 and 9) after tap 6 falls, so they
  end when tap 14 rises for any tap high time above 4/16 of the line delay. The pulse is
  tap 6 or tap 10 (gated by the registered end14 select), and not the end tap, so only
  taps switch inside it. The synthesised path to up and dn is still three gates (a21o,
  a21oi, nor2b), but tap 6 now enters through the a21o. The logic bench's DLL line has
  taps high for 1.1 ns, and every pulse in the window must last its rung's on-time in
  sixteenths of the line delay. The pulses of rungs 2, 6 and 9 lasted 1.1 ns there
  before the change.
- ``12ea6e2`` A reversal on rung 4 or above drops two rungs, one below rung 4. The logic
  bench walks down 10, 8, 6, 4, 2, 1, 0 and checks a reversal from rung 5 to rung 3.
- ``6ebff5a`` Reverts ``12ea6e2``, with which LOCKED did not rise at tt, where
  ``971ee7c`` raised it at cycle 120.6. The control at the tip of the branch is that of
  ``971ee7c``.

pump_pulse on ``971ee7c`` at tt (run ``971ee7c_pump_pulse_tt``, schematic, 1028 s)
gives on-times at the switch gates of 514.7 ps up and 505.3 ps down (row at least
150 ps) and tracking steps of 0.501 ps up and 0.373 ps down (row at most 3 ps). Its
pulses are rung 0's (tap 6 to tap 8), whose start now passes the a21o. The other corners
were not run, and ss is where the extra gate matters.

The lock runs used the copy of the lock deck described under Lock runs (waveform every
100 ns, span 510 ns, 20 ps ceiling, reltol 3e-3). Where LOCKED rose, the figures are the
bench's own, and the run still ended at 510 ns because LOCKED rose less than 24 cycles
before the end of the span. Where it did not rise, they are read from the waveform with
``measure/lock.py`` as before. CPU is ngspice's analysis time, with up to two of these
runs and other work sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Span (ns)
     - lock_cycles
     - Static error (ps)
     - Peak error (ps)
     - LOCKED rose at (cycles)
     - LOCKED stayed high
     - CPU
   * - ``971ee7c_tt``, schematic
     - 510
     - 80
     - 0.23
     - 7.43
     - 120.6
     - yes, to cycle 125.0
     - 1706 s
   * - ``971ee7c_ss_cold``, schematic
     - 510
     - 61
     - 1.34
     - 17.06
     - not risen
     - -
     - 1319 s
   * - ``971ee7c_ff_cold``, schematic
     - 510
     - 64
     - 1.27
     - 16.33
     - 105.5
     - yes, to cycle 125.0
     - 1713 s
   * - ``971ee7c_ss_hot``, schematic
     - 510
     - not settled
     - -
     - -
     - not risen
     - -
     - 1153 s
   * - ``12ea6e2_tt``, schematic
     - 510
     - 90
     - 0.99
     - 5.74
     - not risen
     - -
     - 1582 s
   * - ``12ea6e2_ss_cold``, schematic
     - 510
     - 61
     - 1.30
     - 15.59
     - not risen
     - -
     - 1463 s

``12ea6e2`` was not run at ss_hot and ff_cold, and pump_pulse on ``971ee7c`` was run at
tt only. No corner raised LOCKED within 100 cycles, so the goal is still not met.

Held pulses
~~~~~~~~~~~

The 8/16 pulses at the up and dn nodes now last 8.0 to 8.2/16 in every run, against 4.5
to 5.7/16 before. The 2/16 and 4/16 pulses are unchanged at 2.0 to 2.1/16 and 4.0 to
4.2/16.

In ``971ee7c_tt`` (schematic) acquisition and the acquire rungs ran as in
``fcfe642_tt``, and acq fell at cycle 60.7 after an overshoot of +94 ps. The ladder then
came down through rung 6 (from cycle 60.9, two decisions), 5 (68.9, four), 4 (84.9,
two), 3 (92.6, three), 2 (98.9, four), 1 (106.9, three) and 0 (112.9), and LOCKED rose
at cycle 120.6. Rung 2 now brought the line back from rung 3's overshoot, from +1.7 ps
to 0.0 ps in four decisions, and rungs 1 and 0 followed without a climb.
``971ee7c_ff_cold`` (schematic) came down the same way, reaching rung 3 at cycle 79.5 and
LOCKED at 105.5. After LOCKED rose the error stayed within 0.3 ps in both runs, but the
span left only 4.4 cycles of LOCKED at tt and 19.5 at ff_cold.

In ``971ee7c_ss_cold`` (schematic) the ladder reached rung 3 at cycle 71.9 and then
cycled between rungs 3 and 4 until cycle 107.9. Each time, four decisions at rung 3
brought the line to zero only as the fifth was taken, that decision climbed to rung 4,
and the line went on to 7 to 17 ps past zero. The ladder reached rung 2 at cycle 112.1
and rung 1 at 120.1, with the error within 2.6 ps from cycle 104.7, too late for LOCKED.
Its peak of 17.06 ps is the rung-4 overshoot at cycle 94.7.

``971ee7c_ss_hot`` (schematic) went through acquisition and the climb as
``fcfe642_ss_hot`` did. The line reached lock at cycle 90.6 and overshot to +60 ps. Its
8/16 pulses on rung 9 lasted 7.2/16 of a period, which is 8/16 of the line's delay
there (0.9 T). acq fell at cycle 101.9, the ladder came down through rungs 6 (102.0),
5 (106.0, three decisions) and 4 (118.0), and the error stayed within 4.8 ps from cycle
114.6 to the end of the run, too late for the 8-cycle mean to show 16 settled cycles.

ff_cold's peak of 16.33 ps is the edge launched at cycle 63.4, the first after the
8-cycle mean settled, on the way in from the acquire rungs and 42 cycles before LOCKED.

The rest of the gap to 100 cycles is the walk down the window legs. Rung 6 to rung 3
took 32 cycles at tt (60.9 to 92.6) and 24 at ff_cold (55.8 to 79.5), and rung 3 to
LOCKED another 28 and 26.

Two-rung drop on the window legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``12ea6e2_tt`` (schematic) ran as ``971ee7c_tt`` up to cycle 64.9. The reversal at 68.9
dropped from rung 6 to rung 4 with the line 24 ps short, where rung 5 had been used
before. The up pulses still arriving took the line on to 31 ps short, and four decisions
at rung 4 brought it back only to 26 ps. The ladder climbed to rung 5 at cycle 84.9, the
line crossed zero at 89.5, and from there the ladder cycled through rungs 3, 4, 2, 3 and
2 to the end of the run.

In ``12ea6e2_ss_cold`` (schematic) the first decision in the window reversed from rung 7
to rung 5, and the next reversal dropped to rung 3 at cycle 63.9. Four decisions at rung
3 brought the line from 9.7 ps short to 3.0 ps short. The fifth, taken just before the
line crossed zero, climbed to rung 4, and with the rung-3 pulses still arriving the line
went on to 15.6 ps long (the run's peak of 15.59 ps, at cycle 75.7). A reversal then
drops to rung 2, which moves the line by about 1 ps a decision, so four decisions don't
undo the overshoot and the fifth climbs again. The ladder cycled between rungs 2, 3 and
4 to the end of the run. The climb from rung 3 on a late answer also happens without the
two-rung drop (``971ee7c_ss_cold``), but there the way back from it is rung 3.

What we would do next, none of it run yet:

- Run pump_pulse on ``971ee7c`` at ss_hot, ss_cold and ff_cold for the on-time row,
  because tap 6 now passes one more gate.
- Keep rung 3 from climbing on a late answer. At ss_cold the fifth decision at rung 3
  came each time as the line reached zero, with the earlier pulses still arriving.
  Climbing from rungs 0 to 3 only after six decisions in one direction, or deciding
  every fourth cycle on rung 3 alone, should end the cycle between rungs 3 and 4 of
  ``971ee7c_ss_cold``.
- Shorten the walk from rung 6 to rung 3 without dropping from rung 4 to rung 2, for
  example with a two-rung drop from rung 5 only. In ``971ee7c_tt`` the reversal at rung
  5 came at cycle 84.9, eight cycles before rung 3 was reached.
- Lengthen the lock bench's span by some 20 cycles while LOCKED comes late, so that a
  run shows LOCKED held for 24 cycles. At tt the span ended 4.4 cycles after the rise.
- At ss_hot, decide every second cycle until the first reversal and shorten acquisition,
  as listed above.

Window lower edge
-----------------

Every reset started in acquisition. The first short pump pulse, which marks the
window's entry, came with the line at 0.917 T (tt), 0.860 T (ss_hot, 0.849 T in the
``d5abf48`` run), 0.955 T (ss_cold) and 0.918 T (ff_cold, ``d5abf48``), read from the
last launch before the entry. ss_hot sits at the 0.85 T limit and is the corner to
watch. The fully-on line is 0.699 T at ss_hot.

Block benches
-------------

Schematic, 4 corners each, after the replica and fast-path changes:

.. list-table::
   :header-rows: 1

   * - Bench, commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - line_range fully on (periods), ``7060428``
     - 0.483
     - 0.699
     - 0.688
     - 0.349
   * - line_range most starved (periods), ``7060428``
     - 1.944
     - 3.081
     - 2.794
     - 1.211
   * - pump_range acquire up / down (mV), fast path x3
     - 24.31 / 24.47
     - 17.05 / 18.82
     - 15.72 / 20.03
     - 35.31 / 32.91
   * - pump_range acquire_ratio, fast path x3
     - 0.993
     - 0.906
     - 0.785
     - 1.073
   * - pump_range acquire up / down (mV), ``d5abf48``
     -
     -
     - 15.74 / 18.63
     -
   * - pump_range acquire_ratio, ``d5abf48``
     -
     -
     - 0.845
     -

line_range takes 176 to 226 s of analysis time a corner and pump_range 74 to 116 s.
The most-starved line at ff_cold (1.211 T) meets its 1.2 T floor by little; the
line_range run of the first circuit was not repeated, so we can't say whether the
acquisition legs' off switches moved it. The tracking step of pump_range is unchanged
(0.037 mV at tt, 0.070 mV at ss_cold). pump_pulse (on-time and tracking step with the
control deciding every second cycle) was not rerun for lack of time, nor pump_range at
tt, ss_hot and ff_cold with the final fast path, nor the taps bench (the line is
unchanged, and the acquisition legs are off at the lock level).

Cadence by rung
---------------

The fourth round took the list above as four trial commits, each kept on its own
branch, and ran the lock bench with the copy of the deck that writes its waveform every
100 ns, at a span of 560 ns (137.5 cycles after the release), 20 ps ceiling, reltol
3e-3. A decision taken at a tap 0 edge reads the line of the edge launched two cycles
before, and its pump pulse starts at tap 6 of the edge launched at it. The error in the
traces below is that of each launched edge, read with the run's tap 0 and tap 16
crossings.

- ``1c5766a`` (loop-speed-4a): rung 3 climbs only after six decisions in one direction,
  a reversal on rung 5 drops two rungs (to rung 3), and the acquire rungs decide every
  second cycle until the first reversal in the window.
- ``73ddfe2`` (loop-speed-4b): as 4a, with rungs 0 to 2 deciding every cycle.
- ``dcb304e`` (loop-speed-4c): the acquire rungs decide every second cycle throughout,
  and the step doubles after six decisions on the window legs and eight on the
  tracking rungs (rungs 0 to 3), four on the acquire rungs after the first reversal.
- ``6445b09`` (loop-speed-4d): as 4c, with the window legs deciding every second cycle
  too.

.. list-table::
   :header-rows: 1

   * - Run, schematic
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 4a
     - LOCKED at cycle 132.6, lock_cycles 91, static 2.38 ps, peak 18.08 ps (1392 s)
     - no LOCKED in 137.5 cycles (1299 s)
     - LOCKED at 97.9, lock_cycles 62, static 0.55 ps, peak 9.61 ps (1230 s)
     - stopped at cycle 122 without LOCKED
   * - 4b
     - no LOCKED in 137.5 cycles
     - as 4a
     - LOCKED at 97.9
     - stopped at cycle 122 without LOCKED
   * - 4c
     - no LOCKED in 137.5 cycles (rung 3 reached at 94.6)
     - no LOCKED in 137.5 cycles
     - LOCKED at 97.9
     - stopped at cycle 122 without LOCKED (rung 1 at 117.8)
   * - 4d
     - stopped at cycle 72
     - stopped at cycle 72
     - stopped at cycle 72
     - stopped at cycle 72

CPU is ngspice's analysis time with up to twelve runs sharing the eight cores, so it
is given only where the machine was less loaded. The 4b, 4c and 4d runs at ff_cold and
the 4d runs were stopped by hand once their course was clear.

What the traces show:

- ss_cold was the same in 4a, 4b and 4c up to LOCKED. Rung 3 took six decisions from
  -10 ps to zero without the climb to rung 4 that had kept ``971ee7c_ss_cold`` from
  LOCKED, and LOCKED rose at cycle 97.9, the first run of the rework to raise it within
  100 cycles.
- Deciding every cycle on rungs 0 to 2 (4b) hunts at tt. With the answer two decisions
  late, six decisions in one direction came in a row on rung 2 and the step doubled, so
  the ladder cycled between rungs 1 and 3 to the end of the run.
- ff_cold in 4a cycled between rungs 3 and 4. It reached rung 3 with the line 10 ps
  short, rung 3 moved it only about 1.2 ps a decision, and after six decisions the
  climb to rung 4 overshot by 9 ps. Eight decisions (4c) let rung 3 close the gap.
- The window legs moved the line by 10 to 15 ps a decision on rung 5 at tt. Deciding
  every second cycle there (4d) overshot at every corner (ss_cold from +54 to -33 ps,
  ff_cold to -72 ps, tt to -60 ps), because vbp follows the tracking current with a lag
  of about three periods.
- At tt and ff_cold the walk from rung 3 down to rung 0 took 30 to 40 cycles in 4c, each
  tracking rung taking five to eight decisions, and LOCKED, which asked for four
  decisions at rung 0, came after the span.
- ss_hot did not settle in any run. It enters the window about 500 ps short. In 4c the
  ladder climbed to rung 10 by cycle 68, crossed lock near cycle 72 and overshot to
  +175 ps, then swung to -96, +53 and -23 ps on the acquire rungs and window legs.
  With the acquire rungs at every fourth cycle after the first reversal (4a) it overshot
  to +175 ps as well and reached rung 3 only at cycle 117.8.

From 4c the control takes one more change (``ffdf1e9``): LOCKED rises after four
consecutive decisions on rungs 0 to 2 (the tracking current for 2, 4 and 8 sixteenths)
that include both directions, and falls only past rung 3. A tracking event moves the
line by at most 3 ps at every corner (pump_pulse row), so a locked line dithers by a
few picoseconds on rung 2 at most, and the ladder climbs past rung 3 only after 16
decisions in one direction.

Its lock runs come from the sign-off run of ``ffdf1e9`` (``signoff run``, lock bench at
20 ps, span 660 ns, six runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_cycles
     - Static error (ps)
     - Peak error (ps)
     - LOCKED rose at (cycles)
     - LOCKED held
     - CPU (s)
   * - tt
     - 91
     - 1.29
     - 7.01
     - 120.6
     - yes, 24 cycles
     - 1433
   * - ss_hot
     - 129
     - 0.42
     - 7.21
     - 157.8
     - yes, to the end of the span 4.7 cycles later
     - 1508
   * - ss_cold
     - 62
     - 0.74
     - 9.61
     - 81.9
     - yes, 24 cycles
     - 1073
   * - ff_cold
     - 71
     - 0.71
     - 9.76
     - 117.5
     - yes, 24 cycles
     - 1686

Every corner now locks within the lock row (200 cycles) with its peak error within
15 ps, and no pulse was lost. LOCKED within 100 cycles holds at ss_cold only. The lock
bench's span is now 760 ns, so that ss_hot shows its whole 24-cycle tail.

What we would do next, none of it run yet:

- ss_hot: cap the climb before the first reversal at rung 9, or open the window's
  upper rungs by tap 12, so that the line does not cross lock on the full acquire step.
- tt and ff_cold: the tracking rungs move the line by about 1 ps (rung 3) down to a few
  tenths of a picosecond (rung 0) a decision, while the window legs move it by 5 to
  15 ps, so the two-rung drop from rung 5 reaches rung 3 with 7 to 10 ps left (tt at
  cycle 94.6, ff_cold at 77.5), and at ff_cold eight decisions on rung 3 still ended
  in a climb to rung 4 and a second pass. Rung 3's static step is eight tracking events
  (3 ps at tt from pump_pulse's 0.38 ps), but with a decision every second cycle only
  about a third of it has reached the detector by the next one. A larger tracking
  current within the pump_pulse row (at most 3 ps a tracking event), with the window
  legs and the acquire current scaled with it to keep the ladder's ratios, would
  shorten that walk, and the larger acquire current would also serve the
  pump_acquire_step row, if vbp now follows it with the acquisition legs.
