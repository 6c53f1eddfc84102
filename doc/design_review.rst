Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added three
cases (R1 to R3). Each finding is listed with the failing case, its severity, the fix
and the test or run that covers it. A run that is not built yet is named as pending;
the pending list in ``signoff/pending`` carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim at -1.5 LSB puts STOP 375 ps before START. When a reference edge falls
       between the two flags, STOP is dropped and START pairs with the next STOP;
       small negative results collided with the over-range code.
     - serious
     - A STOP pairs with a START flagged up to one cycle later, the result loads after
       the later flag, OVER is its own output and NEG flags a negative result.
     - Logic testbench: STOP 1 and 2 LSB before START in every START bin, NEG and the
       result checked. Trim bench: pairs with a reference edge between the hits.
   * - 2
     - The correction between counters A and B depended on the clock phase at which
       RST_N rose, so half of all resets gave 16 LSB errors.
     - serious
     - Counters and conversion logic leave reset through a two-flop synchroniser on
       the rising clock, so B always counts first.
     - Logic testbench: release in both clock halves and 50 ps either side of each
       edge. Intervals set 2 releases reset in the high half of the clock.
   * - 3
     - Counter A's window had no margin at ss_cold, and a miss is a 16 LSB slip.
     - serious
     - A0 is used for fronts 3 to 10 and B0 elsewhere. The windows are placed from the
       circuit's own timing, which moved them by three fronts from the first estimate
       because the clock receiver's falling edge is early (see the note on counter
       windows).
     - Intervals sets with START fronts 2, 3, 10 and 11 and hits 25 ps before clock
       edges, at every corner (ss and ff corners pending).
   * - 4
     - With 8-bit stamps, 4081 LSB read 0xFFF while 4094 LSB read 4094.
     - serious
     - 9-bit cycle count, 13-bit difference, OVER with 0xFFF at 4096 LSB or more,
       and a 384-cycle watchdog on START.
     - Logic testbench: 4080, 4094, 4095, 4096 and 4100 LSB and 600 cycles, START
       bins 0 and 15.
   * - 5
     - A line started fully starved could lock on three periods at the ss corners.
     - serious
     - Range detector from taps 4, 8 and 12 (and 6, see R1); RST_N low for at least
       100 ns pulls vctrl to vdda.
     - relock bench at ss_hot from vctrl = 0 V (pending).
   * - 6
     - Near the fully-on end the line moves 0.1 ns/V, so a pump current mirrored from
       the starving current took up to 200 cycles to acquire.
     - serious
     - Acquire current from a poly-resistor reference, steps that double on
       persistence and halve on reversal over about 500:1. Inside the window the
       step doubles after eight decisions instead of four, because the loop acts about
       two cycles after the edge it measures.
     - lock bench at every corner.
   * - 7
     - Charge sharing from the pump's current-source nodes was several times the
       tracking charge.
     - serious
     - Current-steering pump with the idle branch held at vctrl by a unity-gain
       buffer, half-size dummy switches.
     - pump_buffer phase margin at every corner; pump_range share_mv and track_mv
       rows.
   * - 8
     - The lock bench could not show lock as the row defines it.
     - serious
     - Lock is the cycle after which the 8-cycle running mean of the phase error stays
       within 15 ps; the run is the worst lock plus 32 cycles; no lock prints the span.
     - lock bench and ``tests/test_lock.py``.
   * - 9
     - The whole circuit and CI did not fit the CPU budget.
     - serious
     - LSB capture only, warm starts, three interval sets of four, faults on short
       benches.
     - README CPU table from the CI run. The measured cost is above the plan's, see
       the README.
   * - 10
     - An 80 ps trim unit left no margin for the 0.25 LSB residual.
     - serious
     - 65 to 70 ps unit at tt, 24 stratified pairs and a second burst at the picked
       code.
     - trim bench; hit_receiver trim-step row at every corner.
   * - 11
     - line_range contains no receiver, so it can't see the trim loads.
     - minor
     - Separate receiver bench.
     - hit_receiver bench.
   * - 12
     - The taps bench's locked cycles left too few measurable periods.
     - minor
     - Open loop at the lock level with an end-point fit, three periods.
     - taps bench.
   * - R1
     - With tap duty below 50%, a line just above 2T reads near = 0 with taps 4 and 8
       low, is slowed, and settles at 2T plus about 67 ps.
     - serious
     - Tap 6 is sampled too; when it is high the line is too long, whatever near says.
     - Logic: ``dll_control``. A lock run that starts above 2T with a short duty cycle
       is pending.
   * - R2
     - A trimmed part with -0.25 LSB residual and a 40 ps interval can read -1, which
       looked exactly like 1023.75 ns.
     - serious
     - NEG output, valid with VALID, for results from -32 to -1 LSB; the trim
       procedure reads the sign from NEG.
     - Logic testbench: every STOP-first case checks NEG.
   * - R3
     - Hit-clock skew in the routed sampler banks adds to DNL, and no row sees it.
     - serious
     - The samplers are to be placed as a matched array with balanced tap and hit
       wiring, and the extracted tap-to-D and hit-to-clock delays added to the taps
       bench's DNL and INL.
     - Not built: the logic has not been through the flow (pending).
