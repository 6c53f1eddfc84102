Lock measurement on the first circuit
=====================================

These runs were made on the first circuit, which the loop rework replaced later. The
same measurement serves the rework's benches.

The lock, relock and false_lock benches share ``benches/lock_post.py`` and
``measure/lock.py``. The phase error of an edge is the line delay, from its tap 16 edge
to the tap 0 edge that launched it, less one period, both taken at the sampler-side taps
(s0 and s16) at half of vdda. Lock is the edge after which the 8-cycle running mean of
that error stays within 15 ps, counted in reference cycles from the reset release. The
bench prints three judged figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - lock_cycles
     - lock_cycles, lock_cycles_stretch, relock_cycles
     - cycles from the release to lock
   * - phase_error_ps
     - static_phase_error, relock_phase_error, no_false_lock
     - magnitude of the mean error from lock to the end of the run
   * - peak_error_ps
     - peak_error (project row, 15 ps at every corner)
     - largest magnitude of a single edge's error from lock to the end of the run

It also prints lost_pulses, locked_cycles (the first rise of LOCKED after the release),
locked_at_end, span_ns and vctrl_final.

Pairing edges
-------------

The decks save taps 4, 8 and 12 as well as 0 and 16. Every edge out of the line is
followed back up it, one section at a time, to the latest edge into that section, and
the launch is carried down the line. A pulse that dies in any section leaves its launch
unpaired, so it is counted and no later edge moves. This holds while every section is
shorter than a period, so for any line below four periods. The line_starved_ceiling row
holds that at ss_cold, while the most-starved line at ss_hot reads 4.63 periods. The
pairing was written for the loop rework at commit 475f612 (``false_lock_pairing.rst``)
and is brought here unchanged.

The count pairing that it replaces reads the false_lock run of the table below 14.9
periods long,
because the first 14 launched pulses die in the line and the first edge out of it was
paired with the first edge launched. That pairing stays
only in ``line_delays`` for the pump_step bench, which starts at the lock level and loses
no pulse.

The measurement fails, printing 1e6 for all three figures and exiting non-zero, where
the edges can't come from one line:

- a section whose delay grows by more than half a period from one edge to the next,
  which is how a section coming back below one period reads;
- two edges out of a section for one edge in, or an edge out before any edge in;
- a waveform file that is missing, cut, garbled or without the three mid-line taps.

No lock
-------

Where the running mean never stays within 15 ps, or fewer than 16 means follow the
first one that does, no lock is found. All three figures then print 1e6. They also
print 1e6 when the error settles but LOCKED does not rise after the release, so no row
passes a loop that never reported lock. The old post-processing printed the mean of the
last eight edges in that case, which is how ss_hot read 13.0 ps against the 15 ps row
without locking.

The peak row catches a loop whose running mean settles while single edges still swing,
for example a limit cycle of +40, +40, -25 and -25 ps.

Test cases
----------

The waveforms in ``tests/cases/`` are written by ``tests/cases/make_lock_cases.py``, in
the column order of the decks. Their sections are unequal (0.22, 0.27, 0.24 and 0.27 of
the line) and the pulse narrows by 100 ps a section, so taps read in the wrong order or
a delay taken from falling edges can't read right. Release is at 10 ns.

.. list-table::
   :header-rows: 1

   * - Case
     - What it holds
     - Known answer
   * - ``lock_settles``
     - 400 ps short, closing 20 ps a cycle, then +6 ps with 3 ps of dither; LOCKED at
       150 ns
     - lock 24 cycles, 6 ps, peak 9 ps, LOCKED at 35 cycles
   * - ``lock_never_locked``
     - The same error, LOCKED never rises
     - 1e6 for all three
   * - ``lock_hunting``
     - +90 and -30 ps in runs of three
     - 1e6 for all three
   * - ``lock_limit_cycle``, ``lock_limit_cycle_low``
     - +40, +40, -25, -25 ps after the approach, and its mirror
     - 7.5 and 5.59 ps, peak 40 ps in both
   * - ``lock_lost_pulse``
     - One pulse dies in the second section after lock
     - 1 lost, lock 24 cycles, peak 9 ps
   * - ``lock_lost_midline``
     - One pulse dies in the first section while acquiring, two in the last after lock
     - 3 lost, lock 24 cycles, 6 ps
   * - ``lock_swallowed_start``
     - A line at 2.2 periods whose first 18 pulses die in the third section
     - 18 lost, lock 37 cycles, 11 ps, peak 14 ps
   * - ``lock_garbled``, ``lock_two_taps``
     - A cut file with one garbled value, and the old layout without taps 4, 8 and 12
     - 1e6 and a non-zero exit, as for a missing file

Runs
----

The runs below are of the schematic, decks and measurement of commit 8019326, at the
decks' 50 ps ceiling and reltol 3e-3, each by ``signoff sim signoff/tuned_taps.toml
BENCH --corner C``. Cycles count from the reset release.

.. list-table::
   :header-rows: 1

   * - Figure
     - lock, tt
     - lock, ss_cold
     - false_lock, tt
     - relock, ss_hot
   * - Span (ns)
     - 600
     - 600
     - 400
     - 500
   * - Lost pulses after the release
     - 0
     - 0
     - 14
     - 0
   * - lock_cycles
     - 81
     - 83
     - 42
     - no lock
   * - phase_error_ps
     - 0.03
     - 1.41
     - 0.25
     - no lock
   * - peak_error_ps
     - 18.33
     - 38.47
     - 28.4
     - no lock
   * - LOCKED rose at (cycles)
     - 110.6, high to the end
     - 128.8, high to the end
     - 73.0, high to the end
     - never
   * - vctrl at the end (V)
     - 0.7064
     - 0.8273
     - 0.7064
     - 0.7203
   * - Analysis time (s)
     - 525
     - 732
     - 324
     - 400

The lock run at tt reads the same lock_cycles and static error as the count pairing on
the same waveform (81 cycles, 0.03 ps), as it must where no pulse is lost. Its peak comes
three cycles after lock: the error enters the window ringing (+182 ps at cycle 71.5, -21
ps at 75.5), the running mean is within 15 ps from cycle 80.5, and single edges still
reach +18.33 ps at cycle 84.5. From cycle 97 on the error stays within 1 ps. A 50 ps
ceiling moves peaks of this size, so the figure is not yet one that the accuracy rule
accepts.

At ss_cold the lock figures are those of the last sign-off run (83 cycles, 1.41 ps), and
LOCKED rises at 128.8 cycles, so the lock rows there stand as before. The error stays
within 5 ps from cycle 83.7, apart from -11.1 ps at cycle 93.7 and -38.47 and -14.4 ps at
cycles 99.7 and 100.7. The running mean stays within 8.1 ps through them.

In the false_lock run at tt the line swallows its first 14 pulses: seven die between s0
and s4, five between s4 and s8, and one in each of the last two sections. The first edge
out of the first section, at 33.9 ns, took 0.48 periods for four cells, so the line was
still near two periods long then if its sections were alike. The first pulse to reach
s16 was launched at 59.9 ns and took 0.96 periods. The loop then locks on one period at the lock run's own level (vctrl 0.7064 V): lock at 42 cycles, 0.25 ps, LOCKED
at 73 cycles and high to the end. The 28.4 ps peak is the error of the lock edge itself
(cycle 41.9), while the error still rings. No row holds the peak on this bench.

The relock run at ss_hot loses no pulse after the release. The line leaves reset fully
on (1.68 ns short) and slews for about 70 cycles. It overshoots to +171 ps, swings
between -69 and +98 ps, sits near -16 ps for ten cycles and ends at +39 ps. The mean
never stays within 15 ps, and LOCKED does not rise in the 100 cycles after the release.

Open points
-----------

- No lock run at ss_hot or ff_cold with this measurement. Both hunted without lock in the
  last sign-off run, so all three figures will print 1e6 there.
- The peak error is a single-edge figure at a 50 ps ceiling and has not been compared
  with a converged run (``converged_ceilings`` in ``signoff/pending``).
- Before the release the relock line starts fully starved, and its first section may
  then be longer than a period (the first edge at s4 comes 5.1 ns after the first
  launch). The pairing of those edges is not reliable, but they leave the line before
  the release and are not counted, and each edge is paired on its own, so the error does
  not carry.
