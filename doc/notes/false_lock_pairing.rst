False-lock bench misreads a line that swallowed edges
=====================================================

On the window-legs rework (commit 28d2613), ``signoff sim signoff/tuned_taps.toml
false_lock --corner tt`` printed no lock (phase error 1e6 ps), although LOCKED rose at
120 cycles and vctrl ended at 0.6689 V, the level at which the lock bench locks on one
period at tt.

Cause: the bench starts the line slow (meant as 2.2 periods, see below) with short
clock pulses, and the line stalls. The first 18 edges launched at tap 0 never reach
tap 16 (155 launched, 136 arrived, the first arrival at 80.7 ns). Without a reset pull-up, ``line_delays`` in
``measure/lock.py`` paired the first edge out of the line with the first edge
launched, so every later delay read 18 periods too long (72,000 ps from the pairing
of the saved waveform). Its jump test only finds pulses lost between two arrivals, not
before the first.

Pairing by following the line
-----------------------------

The lock decks (lock, relock, false_lock) now save taps 4, 8 and 12 as well as 0 and
16, and ``follow_line`` in ``measure/lock.py`` follows every edge out of the line back
up it. Each section's edge is paired with the latest edge into the section before it,
and the launch is carried down the line. A pulse that dies in any section leaves its
launch unpaired, before the first arrival as well as after it, so ``lost_pulses``
counts it and no later edge moves. The pairing holds while every section is shorter
than a period, which the ``line_starved_ceiling`` row (most-starved line below four
periods) keeps. The measurement fails rather than reads on where that breaks or the
edges can't come from one line:

- a section whose delay grows by more than half a period from one edge to the next (a
  section coming back below a period reads that way);
- two edges out of a section for one edge in;
- an edge at a tap before any edge upstream of it;
- a file without the three mid-line taps.

The count pairing stays for the pump_pulse bench, whose line starts at the lock level
from a warm start and loses no pulse. The lock post-processing no longer needs to be
told whether a reset pull-up makes the line fully on at the release, so the false_lock
bench's ``empty`` argument is gone.

The test waveforms in ``tests/cases/`` come from ``make_lock_cases.py``. The sections
are unequal (0.22, 0.27, 0.24 and 0.27 of the line) and the pulse narrows by 100 ps a
section, so a delay taken from falling edges reads 400 ps short and taps saved out of
order can't read right.

.. list-table::
   :header-rows: 1

   * - Case
     - What it holds
     - Known answer
   * - ``lock_swallowed_start``
     - Line at 2.2 periods whose first 18 pulses die in the third section, shortening
       160 ps a cycle to +11 ps with 3 ps of dither
     - 18 lost, phase error 11 ps, peak 14 ps, lock at 37 cycles
   * - ``lock_lost_midline``
     - One pulse dies in the first section during acquisition, two in the last after
       lock
     - 3 lost, lock at 24 cycles, phase error 6 ps
   * - ``lock_lost_pulse``
     - One pulse dies in the second section after lock
     - 1 lost, lock at 24 cycles, peak 9 ps
   * - ``lock_garbled``, ``lock_two_taps``
     - A cut and garbled file, and one in the old layout without taps 4, 8 and 12
     - Failing figures and a non-zero exit, as for a missing file

Result at tt
------------

Both runs are of the schematic at commit 19db4ba, at the decks' 50 ps ceiling (no
fourth field on ``.tran``) and reltol 3e-3, one at a time on a machine shared with four
other ngspice runs. Cycles count from the reset release.

.. list-table::
   :header-rows: 1

   * - Figure
     - false_lock
     - lock
   * - Command
     - ``signoff sim signoff/tuned_taps.toml false_lock --corner tt``
     - ``signoff sim signoff/tuned_taps.toml lock --corner tt``
   * - Span (ns)
     - 620
     - 764
   * - Lost pulses
     - 18
     - 0
   * - lock_cycles
     - 63
     - 76
   * - Phase error (ps)
     - 1.17 (row no_false_lock, at most 15)
     - 0.11
   * - Peak error after lock (ps)
     - 19.6 (no row on this bench)
     - 8.99
   * - LOCKED rose at (cycles)
     - 120.1, high to the end
     - 153.6, high to the end
   * - vctrl at the end (V)
     - 0.6689
     - 0.669
   * - Analysis time (s)
     - 1254
     - 1669

The loop locks on one period from the stalled start. The 18 lost pulses all die in the
last section (taps 12 to 16): the pulse is 1.50 ns wide at tap 0, 0.43 ns (first
pulse) to 0.84 ns (at 76 ns) at tap 12, and never reaches mid-supply at tap 16 before
80 ns (0.78 V at most). The pulse
launched at 76 ns is the first to arrive, 1.18 periods later, with the four sections
equal within 0.01 period. The pairing by count reads that edge 19.18 periods long on
the same waveform. The 19.6 ps peak comes at 284 ns, while the error still swings
after its 8-cycle mean has settled and well before LOCKED rises. A 50 ps ceiling moves
peaks of this size (the lock deck at tt read 8.99 ps at 50 ps and 16.27 ps at 20 ps). The lock run gives the figures the
count pairing gave on this circuit (76 cycles, 0.11 ps, 8.99 ps, 153.6 cycles), so the
two pairings agree where no pulse is lost.

ngspice prints "Too many iterations without convergence" where the stop on LOCKED
interrupts both runs. The saved waveform is continuous through that point (50 ps steps,
vctrl moving by less than a millivolt), and the resumed run ends at its own stop.

Open points
-----------

- The bench does not start the line at 2.2 periods on this circuit. The switch holds
  vctrl only to the release at 0.11 ns, and vctrl stood at 0.607 V then and at 0.618 V
  at the first launch. That edge took 0.93 periods through the first 12 cells, so the
  line was about 1.24 periods long. The hold level (0.60 V, from an earlier delay
  table) must be set again for this circuit before the no_false_lock row stands for a
  start above two periods. This stands in ``signoff/pending`` as ``false_lock_start``.
- The relock deck saves the three taps as well but was not run again.
- Whether the same pairing also misread the landed circuit's false_lock run (pending
  for its stall and overshoot) was not checked.

Resume test
-----------

When the false_lock deck's span went from 850 to 700 ns, its control section still
tested the stop time against a typed 849 ns to tell a run stopped by LOCKED from one
that had reached its end. A run whose LOCKED never rose would then have been resumed,
and ngspice resumes a finished run from the start, so it would have run twice. The
deck now compares against its own span (``span_end``) as the lock and relock decks do.
Both sign-off runs of the deck since then raised LOCKED at cycle 56.1.
