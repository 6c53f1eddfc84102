Acquire step against the loop's stability
=========================================

The project rows pump_acquire_step (at least 25 mV for one 4 ns acquire pulse at
every corner) and pump_ceiling (vctrl at least 1.5 V after up held for 100 ns) ask
for an acquire current that the loop could not use so far. The vctrl slew then outran vbp,
whose replica drives 30 um2 of PMOS starving gate a cell, the two legs of every cell
are unbalanced, and the clock pulses shrink along the line until the line loses them.
Three attempts are recorded:

1. First cut, mirror 1:4 with one replica leg. The tt lock run stalled below the lock
   level (``dll_dead_line.rst``). The mirror went to 1:2.
2. Mirror 1:4 again, with the pump's leakage rework and a four-leg replica. The pump
   rows were met at every corner (pump_range: 49.4 mV at tt, 34.6 at ss_hot, 31.9 at
   ss_cold, 71.5 at ff_cold; ceiling 1.58 V or more). The tt lock run from reset
   (``signoff sim ... lock --corner tt``, schematic) hunted between acquiring up and
   down between 0.71 and 0.79 V, the high time at tap 16 fell from 1.36 ns to
   0.28 ns, 48 pulses were lost, and LOCKED never rose in 600 ns.
3. Mirror 1:3, pump_range alone at ss_cold: 23.1 mV and 1.54 V, so the step row would
   still be missed at ss_cold while the slew grows by half at tt. Not taken further.

The mirror stays at 1:2 (pump_range of the reworked pump at ss_cold: 15.2 mV, ceiling
1.45 V), and both rows stay in the pending list with these records. Attempts 2 and 3
were made on the rework of ``dll_loop_rework.rst``, which is in the project's history
and not in the current circuit. Runs 4 to 6 there later showed the reworked line
losing pulses at tt at 1:2 as well, so attempt 2's failure can't be laid on the
acquire current alone, and the rows are worth another attempt once the line keeps its
pulses near the lock level.
