Window legs close the step ladder gap
=====================================

This describes the window-legs rework at commit 28d2613, which was kept in history
while its whole sign-off run would have taken longer than CI may (see the end of this
note). The circuit that replaced the first one grew from it through the lines listed at
the end, and ``dll_lock_speed.rst`` carries its lock-speed work.

``dll_step_gap.rst`` found LOCKED low because the ladder jumped twentyfold from its
fourth rung (tracking current, 16/16 of a period) to its fifth (acquire current,
2/16). The pump now has fifteen more tracking legs, switched in by a control output
``wide``, and the ladder has eleven rungs: tracking current for 2, 4, 8 and 16
sixteenths (rungs 0 to 3), sixteen tracking legs for 2, 4 and 8 sixteenths (rungs 4 to
6), and the acquire current for 2, 4, 8 and 16 sixteenths (rungs 7 to 10). Each rung
is about twice the one below. Entering the window from acquisition still starts at
rung 7, the acquire current for 2/16 of a period. The legs are held off in the pump
benches (pump_range, vctrl_leak), whose rows read the tracking and acquire paths.

Lock runs from reset
--------------------

``signoff sim signoff/tuned_taps.toml lock --corner C --samples 0``, schematic, with
the lock bench's span at 850 ns (1100 ns for the second ss_hot run). Cycles count from
the reset release.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_cycles
     - Static error (ps)
     - Peak error after lock (ps)
     - LOCKED rose at (cycles)
   * - tt
     - 76
     - 0.11
     - 8.99
     - 153.6
   * - ss_cold
     - 72
     - 0.01
     - 5.48
     - 146.9
   * - ff_cold
     - 163
     - 10.78
     - 16.94
     - 197.5
   * - ss_hot, 850 ns
     - no LOCKED in the run
     - (settled within 0.3 ps from about 720 ns)
     -
     -
   * - ss_hot, 1100 ns
     - 157
     - 0.67
     - 21.2
     - 216.8

No pulse was lost at any corner. The lock bench now runs 1100 ns, so that the ss_hot
run sees LOCKED; the runs that lock earlier stop 35 cycles after it.

What is still open:

- ss_hot is slow at both ends. Acquisition from vctrl at 1.62 V takes about 70
  cycles, because the line's delay hardly moves with vctrl above 1 V and the acquire
  current gives 12 mV a cycle there. The window then opens about 570 ps below lock,
  and the walk up the ladder from rung 7 (four decisions, 16 cycles, on each rung)
  takes another 55 cycles. The overshoot after the walk sets the 21.2 ps peak.
- ff_cold settles where the bench measures the line about 9 ps long, and the loop's
  own decisions go both ways there, so the detector's decision point and the bench's
  measurement differ by that much. The phase_detector bench reads an offset of
  0.36 ps at ff_cold with its ideal 2 ns wide inputs, and the rise times of s0 and s16
  in the lock run are equal (75.4 and 75.9 ps, 20 to 80%), so neither explains it;
  not yet found. Excursions of 8 ps about that point give the 16.94 ps peak.

Attempt: window opened by tap 12 alone
--------------------------------------

To shorten the ss_hot walk, the window was opened by tap 12 alone instead of taps 12
or 14 (a copy of the tree, lock bench at tt and ss_hot). tt entered the window at full
acquire speed, vbp's lag carried the line out of it on the far side, and the loop
hunted between acquiring up and down with 58 lost pulses and no lock; ss_hot did not
lock in 850 ns either. Tap 14 stays.

Warm starts
-----------

The whole-circuit benches hold vctrl at the corner's lock level until the reset
release. At tt with the level of the lock run's last cycle (0.6695 V), the intervals
sets read every result (0 slips, latency 2.96 to 3.28 cycles) but LOCKED was low at
all eight hits of every set, and the power bench's hit found it low too. A scratch
copy of the intervals bench run to 300 ns (saving vctrl, vbp and the taps) showed why:
the line started 23 ps short and drifted for some 60 ns while vbp settled from 0.605
to 0.611 V, and the loop then needed the lower rungs for the last few picoseconds.
With vbp held as well, at the means of the lock run's last 80 ns (vctrl 0.6688 V, vbp
0.6130 V), the line started within 5 ps and LOCKED rose at 216 ns, 49 cycles after the
release, still after the bench's first hits at 135 ns. The levels now hold vctrl as it
stands at the tap 0 edges of the lock run's last cycles (0.6695 V at tt) and vbp at
its mean.

The benches that take results (intervals, second_edge, power) now stop when LOCKED
rises and delay their hit sources by the whole number of periods that puts the first
hit two periods after it (one period for the power window), so every hit keeps its
phase against the reference and no run waits longer than its lock needs. Until then
the sources are parked 1 us late (their td), so no hit reaches the circuit before
LOCKED. A run whose LOCKED never rises has no hits, and prints its failing figures.
A first version left the hits where they were written and only delayed them once
LOCKED rose, so the early copies still arrived before the lock; the parked sources
replaced it.

Runs with these benches (``signoff sim``, schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - LOCKED rose at (ns)
     - First START (ns)
     - Result
     - Analysis CPU (s)
   * - intervals tt, set 1
     - 284.5
     - 295.0
     - all four exact, 0 slips, latency 2.96 cycles
     - 1645
   * - intervals tt, set 2 (reset released in the clock's high half)
     - 416.5
     - 426.0
     - all four exact, 0 slips, latency 3.27 cycles
     - 2147
   * - intervals tt, set 3
     - 284.5
     - 293.2
     - all four exact, 0 slips, latency 3.21 cycles
     - 1779
   * - intervals ff_cold, set 1
     - 96.0
     - 107.0
     - all four exact, 0 slips, latency 2.87 cycles
     - 1626
   * - power tt
     - before the window
     -
     - 1.925 mW (1.254 analog, 0.671 logic), LOCKED high at the hit
     - 1684
   * - second_edge tt
     -
     -
     - 0 LSB error with four second edges inside the busy time
     - 1567

From the warm start LOCKED takes 66 to 99 cycles at tt, against 19 at ff_cold, so the
tt runs spend most of their time waiting. In the scratch run with the earlier levels
the error was within 5 ps from the start, so the wait there was the lower rungs' walk
and the four decisions in both directions that LOCKED asks for; the runs with the
present levels saved no waveform of the line to show it. Shortening the wait is open,
and with it the whole sign-off's time.

Sign-off run of commit 28d2613
------------------------------

``.ci/run`` on a clean clone of commit 28d2613 (empty HOME, six runs at once), started
at 02:35. The rework was not landed, because this run would have ended past the 120 minutes
that CI may take: at 83 minutes the interval runs at ss_cold and ff_cold
were still going, the power run had just started, and relock (1200 ns), second_edge and
false_lock had not started. Figures read from the run's folders at that point:

- Lock rows as in the table above (the runs are deterministic): lock_cycles met at
  every corner, static error met, peak error missed at ss_hot (21.2 ps) and ff_cold
  (16.94 ps). Analysis CPU of the lock runs: 20.5 (tt), 23.5 (ss_hot), 21.8 (ss_cold)
  and 42.7 (ff_cold) minutes.
- Intervals, every result read exact with LOCKED high at every hit and no slip: tt sets
  1, 2 and 3 (LOCKED after 66 to 99 cycles, spans 380 to 514 ns), ss_hot sets 1 and 3,
  ss_cold sets 1 and 3, ff_cold set 1. ss_hot set 2 (reset released in the clock's high
  half) saw no LOCKED within its 526 ns, so it had no hits, and its error, slips and
  latency print failing figures. The finished interval runs took 22 to 36 CPU-minutes
  each (ngspice's analysis time).
- At 94 minutes ss_cold set 2 and ff_cold set 2 had read every interval exactly too
  (40.8 and 29.6 CPU-minutes), while relock, second_edge, false_lock and hit_receiver had
  still not started; from their single runs (second_edge 26, relock 19.5 at 900 ns
  rather than 1200, false_lock 16 CPU-minutes) the run would have ended after about 130
  minutes, an estimate. It was
  stopped before the end, so there is no verdict and no per-bench CPU table of it.
- The delay_line configuration: DRC, LVS and the planted tap-open fault passed; the
  extracted line read 0.857 periods fully on at ss_hot (row 0.8) and 1.542 periods
  most starved at ff_cold (row 1.2).

What the next attempt needs, in order: a shorter wait for LOCKED from the warm start
(the interval runs at tt and ss_hot spend 70 to 100 cycles of a 100 to 130 cycle run
waiting for it), a longer allowance for LOCKED in the interval decks than 400 ns past
the written span, or a LOCKED that rises sooner, for set 2 at ss_hot, and the pending
rows latency and cycle_slips for as long as that run fails.

Work on the rework after its sign-off run
-----------------------------------------

Four pieces of work on the rework are kept in history, each on its own line from
commit 28d2613 and merged into main with the "ours" strategy, so main's tree is
unchanged by them. Each carries its own note with its runs. All figures are from the
schematic.

.. list-table::
   :header-rows: 1

   * - Line (last commit)
     - What it holds
     - Where it stands
   * - false-lock pairing (475f612)
     - ``measure/lock.py`` follows each edge down the line through taps 4, 8 and 12,
       so edges swallowed before the first arrival are found and not paired by count
       (``doc/notes/false_lock_pairing.rst`` there)
     - false_lock at tt reads 1.17 ps with 18 lost pulses counted (50 ps ceiling).
       The run starts the line at about 1.24 periods, not 2.2, so the hold level of
       that deck must be set again before the row means what it says.
   * - packed intervals (05fea4e)
     - two interval sets of six, second edges on START and STOP in set 1 (the
       second_edge bench retired into it), one shared include for the wait on
       LOCKED (``doc/notes/interval_packing.rst`` there)
     - Set 1 at tt read all six intervals and both second edges exactly, but LOCKED
       came 66 cycles after the warm release, and the run took 53 CPU-minutes. Set 2,
       power and the other corners were not run.
   * - converged ceilings (c5c5e44)
     - the locked loop's decision point against converged runs, and block benches at
       their ceilings against 5 ps and reltol 1e-4 (``doc/notes/converged_ceilings.rst``
       there)
     - The lock deck needs a 10 ps ceiling. At 50 ps the decision point is 5.2 ps off
       at ff_cold, and at 20 ps 3.2 ps off at tt. phase_detector, hit_receiver, taps and
       line_range moved by less than a fifth of their rows' limits from 20 ps to
       finer ceilings. ss_hot and ss_cold, pump_pulse and the reltol
       pair from reset were not run. A lock run from reset at 10 ps costs about 90
       CPU-minutes at tt.
   * - converged ceilings, second round (3589c6a)
     - on converged ceilings: the locked-loop comparison at ss_hot and ss_cold at 50,
       20, 10 and 5 ps, and ff_cold at 10 ps (``doc/notes/converged_ceilings.rst``
       there)
     - ss_hot and ss_cold keep the decision point within 0.7 ps of their 5 ps runs at
       every ceiling, ff_cold at 10 ps within 3 ps, so the worst corner asks for 10 ps
       with reltol 3e-3. New 5 ps ramps at tt and ff_cold read 2.5 to 3.3 ps lower than
       the first round's, unexplained, and 20 ps stands or falls with that difference.
   * - lock speed (1753897)
     - decisions every second cycle in the window, LOCKED held high until the step
       passes rung 2, twelve replica legs switched on only in acquisition, a wider
       fast acquire path (``doc/notes/dll_lock_speed.rst`` there)
     - Not met. At 20 ps LOCKED did not rise within 125 cycles at tt, ss_hot or
       ss_cold, because a correction reaches the detector two decisions later and the
       loop overshoots on the acquire rungs. The proposed next step drops two rungs
       on a reversal from the acquire current and decides every second cycle only on
       the lowest rungs.
   * - lock speed, second round (d63524d)
     - on lock speed: a reversal at rung 7 or above drops two rungs, and the loop
       decides every second cycle on rungs 0 to 3 and every fourth above
       (``doc/notes/dll_lock_speed.rst`` there)
     - Not met. At 20 ps and 510 ns LOCKED rose at no corner. The acquire rungs no
       longer hunt, and the 8-cycle mean settles at cycle 74 (tt), 107 (ss_hot), 62
       (ss_cold) and 67 (ff_cold) with peaks of 7.8 to 10.0 ps, read from the
       waveforms. The ladder then cycles between rungs 2 and 3, because the 8/16
       pulses of rungs 2, 6 and 9 last only 4.5 to 5.7 sixteenths at the pump's
       inputs (tap 6 falls before tap 14 rises), so rung 2 is barely larger than
       rung 1.
   * - lock speed, third round (3f60bfe)
     - on the second round: tap 10 holds the 8/16 pulses after tap 6 falls, so they
       last 8.0 to 8.2 sixteenths (pump_pulse at tt: 505 ps narrowest, tracking step
       0.50 ps); a two-rung drop from rung 4 up was tried and reverted
       (``doc/notes/dll_lock_speed.rst`` there)
     - Not met. At 20 ps LOCKED rose at cycle 120.6 (tt) and 105.5 (ff_cold) and
       stayed high to the end of the 125-cycle run, with the error within 0.3 ps after
       it and peaks of 7.4 and 16.3 ps after the settle point. ss_cold settled at
       cycle 61 but LOCKED did not rise (rung 3 climbs to rung 4 on a late answer),
       and ss_hot did not settle. pump_pulse at the other corners was not run.
   * - lock speed, fourth round (1c5766a, 73ddfe2, dcb304e, 6445b09)
     - four trial controls on the third round: decisions by rung, longer runs before
       the step doubles on the lower rungs, a two-rung drop from rung 5
       (``doc/notes/dll_lock_speed.rst``)
     - ss_cold raised LOCKED at cycle 97.9. Deciding every cycle on the tracking rungs
       hunted at tt, and deciding every second cycle on the window legs overshot at
       every corner.

The branches converged-2, false-lock pairing and packed intervals were merged into the
control of ``dcb304e`` with LOCKED taken from rungs 0 to 2 (``ffdf1e9``), and that
circuit replaced the first one on main. Its sign-off figures are in the README.
