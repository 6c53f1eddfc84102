Interval runs packed into two sets
==================================

The intervals bench converts twelve intervals in two runs a corner (deck parameter
``interval_set`` 1 and 2), six back to back in each. Every interval is a whole number
of LSB from 1 to 20 ns. Each set places its six STARTs at the same six phases after a
rising reference edge at the source: 975 and 1225 ps, 2975 and 3225 ps (the bins
beside the counter windows' edges), and 3975 and 1975 ps (25 ps before a rising and a
falling edge). Set 2 releases reset in the high half of the clock, set 1 in the low
half.

.. list-table::
   :header-rows: 1

   * - START phase (ps)
     - Set 1 (LSB)
     - Set 2 (LSB)
   * - 975
     - 12
     - 57
   * - 1225
     - 48, START and STOP ringing
     - 7
   * - 2975
     - 68
     - 36
   * - 3225
     - 20, START and STOP ringing
     - 80
   * - 3975
     - 4
     - 27
   * - 1975
     - 44
     - 16

Hit timing
----------

We place the first START at least two periods after LOCKED rises, and each later
START in the first cycle that puts it two periods after the previous VALID. VALID
rises 1.82 ns after the third rising reference edge past the STOP's own cycle, or the
fourth for a STOP within 0.5 ns before an edge. The rule was read from earlier interval
runs and holds for every result of the tt run below, so the gaps from VALID to the next
START come out between 2.04 and 2.85 periods.

The wait for LOCKED is one block of control commands, ``benches/hits_after_lock.inc``,
included by the intervals and power decks. It stops the run when LOCKED rises and
moves the parked hit sources by whole periods with ``alter`` before ``resume``. Each
deck gives the first hit (or the start of its window), the least lead after LOCKED,
the span of its hits and the end of its ``.tran`` as ``.csparam``.

Second edges
------------

Set 1 carries the two ringing pairs of the former second_edge bench. The 48 LSB
pair's START rings after 4.75 ns and its STOP after 3 ns, and the 20 LSB pair's START
rings after 2.75 ns and its STOP after 3.5 ns, all inside the channels' busy time
(``second_hit_edge.rst``). Set 2 keeps the same pulse shapes with the second edges at
0 V. The post script groups edges less than 10 ns apart into one hit timed by its
first edge, and prints the worst error of the ringing pairs as
``second_edge_error_lsb``. The figure fails (999) unless every second edge at the
pins also reached the logic at the receiver outputs. A second edge that corrupts a
result shows in both this figure and ``error_lsb``, and one that adds a VALID leaves
the results unpaired, so every figure fails.

Run at typical
--------------

``signoff sim signoff/tuned_taps.toml intervals --corner tt --at interval_set=1 -j 1
--out build/run_pack_tt_set1``, schematic, 50 ps ceiling and reltol 3e-3, deck and
post script of commit 9d8a23e (the run's control block also echoed the time LOCKED
rose). At this ceiling a tap can be up to 41 ps (0.16 LSB) off, inside the 1 LSB that
these rows allow.

.. list-table::
   :header-rows: 1

   * - Pair
     - Interval (LSB)
     - Read
     - Latency (cycles)
     - Gap from the previous VALID (cycles)
   * - 0
     - 12
     - 12
     - 3.46
     -
   * - 1 (ringing)
     - 48
     - 48
     - 3.15
     - 2.85
   * - 2
     - 68
     - 68
     - 3.46
     - 2.29
   * - 3 (ringing)
     - 20
     - 20
     - 3.40
     - 2.35
   * - 4
     - 4
     - 4
     - 3.21
     - 2.54
   * - 5
     - 44
     - 44
     - 3.21
     - 2.04

LOCKED rose at 284.5 ns and the first START came 2.62 periods later. All four second
edges reached the logic, and the run printed error_lsb 0, slips 0, latency_cycles
3.46 and second_edge_error_lsb 0 over a span of 483 ns. ngspice reported 3194 s of
analysis CPU (53.2 minutes) and 3.56 GB, on a machine running about nine other
ngspice jobs. About 31 of those minutes came before LOCKED rose.

Set 2 was not run. Priced from set 1's log it needs about 53 CPU-minutes, so it could
not end in the time available. The power deck with the shared control block was not
run on the circuit either. Both decks' control sections were checked with the hit
sources, LOCKED and VALID replaced by ideal sources, where the hits moved to the
intended times after LOCKED.

Open points
-----------

- The warm start took 66 cycles from the reset release to LOCKED, against the budget
  of 48 and the 49 cycles of an earlier scratch run that held vctrl at 0.6688 V (the
  include now holds 0.6695 V) and vbp at the same 0.6130 V. The cause was not found. This run saved neither vctrl nor vbp, and the hit sources
  are parked until LOCKED rises, so the hits do not explain it.
- One run costs more than the 40 CPU-minute target, and most of it is the lock. A
  warm start within its 48 cycles would save about 8 minutes a run at tt.
