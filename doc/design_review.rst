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

Reviews after the first landing
-------------------------------

The landed circuit was read again for faults, the revised plan was reviewed by a
reader who had no part in it, and the loop rework kept in history at commit 28d2613
(window legs) was read and rerun at finer step ceilings. The circuit described in
the README is still the first one, so most fixes below exist only in that rework and
are not covered on this tree. Where that is so, the row says it, and the item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The 250 ps tracking pulse, cut from the taps by six synthesised gates, reached
       the pump's switch gates as nothing at the ss corners.
     - serious
     - Each pulse formed from its start and end taps, end tap by a registered
       select, direction by a registered enable.
     - Not on this circuit. In the rework, a pump_pulse bench through the control
       netlist.
   * - 12
     - vbp lags vctrl by 12 to 14 ns, so halving and doubling of the step nearly
       cancelled.
     - serious
     - Decide every four cycles inside the window, double after four decisions,
       halve at each reversal.
     - Not on this circuit (lock_cycles pending at ss_hot and ff_cold). In the
       rework, the lock bench at every corner.
   * - 13
     - Tap-buffer input devices of 0.42/0.15 um set the DNL (0.249 LSB worst of 20).
     - serious
     - Sampler-side buffer inputs of 0.6 um2.
     - Not on this circuit. Rework: taps bench, 0.070 LSB worst of 20.
   * - 14
     - The taps bench took the LSB from s16 - s0 while the loop locked d16 - d0.
     - serious
     - Detector on s0 and s16, wrap bin against that period.
     - Not on this circuit.
   * - 15
     - LOCKED rose after 16 cycles at a step that carried no charge.
     - serious
     - LOCKED after four decisions at the tracking step in both directions.
     - Not on this circuit. The interval bench prints a failing error when LOCKED
       is low at a hit.
   * - 16
     - The lock measurement printed a settled error without a lock and paired
       edges by count.
     - serious
     - Failing figures without a lock, peak error row, lost-pulse re-pairing.
     - Lock measurement in ``measure/lock.py`` (edges followed through taps 4, 8 and
       12, LOCKED required) with ``tests/test_lock.py``; peak_error row (pending).
   * - 17
     - At ff, 125 C the reset PMOS leaked 309 to 628 nA into vctrl.
     - serious
     - Long or stacked devices on vctrl.
     - Not on this circuit. Rework: vctrl_leak rows.
   * - 18
     - 10 fF more on one tap wire moves it 42.5 ps.
     - serious
     - Folded drawn line with matched tap wires.
     - Not on this circuit (delay_line_layout pending).
   * - 19, 24
     - CI took 93 to 113 minutes, and the cost table summed past its target.
     - serious
     - Shorter closed-loop spans, priced targets.
     - README CPU table from the clean-clone run.
   * - 20
     - A second edge on START or STOP inside the busy time overwrote a stamp.
     - serious
     - Hit gated from the accepted edge until the channel is armed again.
     - Not on this circuit (second_edge pending).
   * - 21, 22
     - LOCKED after 16 decisions needs 64 cycles; entering the window at the whole
       acquire step throws the line out again.
     - serious
     - Four decisions; window entry at the acquire current for 2/16 of a period.
     - Not on this circuit.
   * - 23, 25
     - The detector's inputs unbalanced the sampler taps; 0.25 um2 inputs still
       give 5 to 9 ps of buffer sigma.
     - serious
     - Dummy detector inputs on every sampler tap, 0.6 um2 inputs.
     - Not on this circuit.
   * - 26
     - The closed-loop benches run at a 50 ps step ceiling, where single taps are
       off by up to 41 ps and the line reads 32 ps long.
     - serious
     - Each bench's judged figure within a fifth of its row's tolerance against a
       converged run; picosecond rows at 10 ps or finer.
     - Block benches: compared at tt and moved to 10 ps
       (``doc/notes/converged_ceilings.rst``). Not yet for the lock, interval and
       power decks of this tree, which still run at 50 ps (converged_ceilings
       pending).
   * - 27
     - LOCKED rises after 147 to 217 cycles (rework), which sets the cost of every
       closed-loop run.
     - serious
     - LOCKED within 100 cycles of reset and 48 of a warm start.
     - Not yet (locked_within_100 pending).
   * - 28
     - CI could not hold the rework (about 130 minutes).
     - serious
     - Two conversion runs a corner with six intervals each; lock runs that end
       soon after LOCKED.
     - Interval bench: two sets of six intervals, each START two cycles after the
       previous result, the first two cycles after LOCKED (at the latest at the
       fixed schedule of before). The lock spans are unchanged on this tree.
   * - 29
     - The drawn line is 0.857 T fully on at ss_hot, and the rework draws 1.925 mW.
     - serious
     - Less switched capacitance per cell; power at most 1.8 mW as a project row.
     - Power bench: project row power_project at 1.8 mW, met at tt on this tree
       (1.483 mW over 100 ns after LOCKED), with the table by block in
       ``doc/notes/power_by_block.rst``. The line is not drawn
       (delay_line_layout pending).
   * - 30
     - Most-starved line over 4 T and trim unit under 54 ps at two crossed corners.
     - serious
     - Mend and hold as project rows with ``at``.
     - Not yet (crossed_line_starved, crossed_trim_step pending).
   * - 31, 32
     - Cost targets priced at 50 ps and summing past 90 minutes.
     - serious
     - Targets priced from span, rate and ceiling.
     - README CPU table.
   * - 33
     - A cold reset at ss_hot would start inside the window.
     - serious
     - Window lower edge at 0.85 T or above.
     - Not yet (locked_within_100 pending).
   * - 34
     - A warm start can't reach LOCKED in 24 cycles.
     - serious
     - Levels from a lock run at the bench's own ceiling, LOCKED within 48 cycles.
     - Not yet.
   * - 35
     - A ceiling checked at tt alone can pass a failing lock at ff_cold.
     - serious
     - Locked-loop comparison at every lock corner against 5 ps and reltol 1e-4.
     - Not yet (converged_ceilings pending).
   * - 36
     - LOCKED falls while the line stays locked.
     - serious
     - LOCKED falls only past the lowest few rungs or outside the window; a
       project row holds it high to the end of the lock run.
     - Not yet (locked_within_100 pending).
