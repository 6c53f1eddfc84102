Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added three
cases (R1 to R3), and its two minor findings are M1 and M2. Each finding is listed
with the failing case, its severity, the fix and the test, bench or row of this
tree that covers it. Where a fix is only partly built, the row says what is missing
and whether ``signoff/pending`` carries it.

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
     - Interval sets 1 and 2, with START fronts 2, 3, 10 and 11 and hits 25 ps before
       a rising and a falling clock edge, at every corner. Only set 1 at tt has run
       (``doc/notes/interval_packing.rst``). Set 2 and the other corners stand in
       ``signoff/pending`` under interval_error.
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
     - relock bench at ss_hot from vctrl = 0 V after the 100 ns reset, rows
       relock_cycles and relock_phase_error, both in ``signoff/pending``. The lock
       measurement follows each edge through taps 4, 8 and 12 to its launch
       (``measure/lock.py``), and line_starved_ceiling holds the most-starved line
       below four periods at ss_cold.
   * - 6
     - Near the fully-on end the line moves 0.1 ns/V, so a pump current mirrored from
       the starving current took up to 200 cycles to acquire.
     - serious
     - Acquire current from a poly-resistor reference with a fast path on the down
       side, and steps that double on persistence and halve on reversal over about
       500:1 (the ladder is given under 12).
     - lock bench at every corner (lock_cycles, locked_within_100). The acquire
       current stays at about 50 uA, so pump_acquire_step and pump_ceiling are not
       met and stand in ``signoff/pending`` (``doc/notes/acquire_step_attempts.rst``).
   * - 7
     - Charge sharing from the pump's current-source nodes was several times the
       tracking charge.
     - serious
     - Current-steering pump with the idle branch held at vctrl by a unity-gain
       buffer, half-size dummy switches.
     - pump_buffer_stability (phase margin) at every corner, the pump_range rows
       pump_track_step and pump_share, and the pump_pulse row tracking_step, the line
       delay moved by one tracking event.
   * - 8
     - The lock bench could not show lock as the row defines it.
     - serious
     - Lock is the cycle after which the 8-cycle running mean of the phase error stays
       within 15 ps, with at least 16 more edges after it. The run ends 24 cycles
       after LOCKED rises, or at its span. Without lock or LOCKED every figure fails,
       and the span is printed.
     - lock bench (``benches/lock_post.py``) and ``tests/test_lock.py``.
   * - 9
     - The whole circuit and CI did not fit the CPU budget.
     - serious
     - LSB capture only, warm starts, interval runs packed (see 28), faults on short
       benches.
     - The README's CPU table still holds the runs of an earlier circuit (commit
       baa1b7c), so the cost of this circuit is not measured yet, and the item is not
       in ``signoff/pending``. The intervals and power benches print failing figures
       when LOCKED is low at a hit.
   * - 10
     - An 80 ps trim unit left no margin for the 0.25 LSB residual.
     - serious
     - 65 to 70 ps unit at tt, 24 stratified pairs and a second burst at the picked
       code.
     - trim bench; hit_receiver trim-step row at every corner.
   * - M1
     - line_range contains no receiver, so it can't see the trim loads.
     - minor
     - Separate receiver bench.
     - hit_receiver bench.
   * - M2
     - The taps bench's locked cycles left too few measurable periods.
     - minor
     - Open loop at the lock level with an end-point fit, three periods.
     - taps bench.
   * - R1
     - With tap duty below 50%, a line just above 2T reads near = 0 with taps 4 and 8
       low, is slowed, and settles at 2T plus about 67 ps.
     - serious
     - Tap 6 is sampled too; when it is high the line is too long, whatever near says.
     - Logic: ``dll_control``. The false_lock bench (row no_false_lock) is meant to
       start above 2T with a short duty cycle, but its line starts near 1.24 periods,
       so the case is not exercised (false_lock_start in ``signoff/pending``,
       ``doc/notes/false_lock_pairing.rst``).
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
     - Not built: the logic has not been through the flow (flow and sampler_skew in
       ``signoff/pending``).

Review after the first landing
------------------------------

The landed circuit was read again for faults, with short single-corner runs where a
number was needed, and the revised plan was then reviewed by a reader who had no part
in it (findings 21 to 25). The numbers follow that review.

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
       the pump's switch gates as nothing at ss_hot and ss_cold, so tracking events
       carried no charge.
     - serious
     - Each pulse runs from tap 6 to an end tap chosen by a registered select (taps 8,
       10 or 14), gated by a registered enable. Tap 10 holds the 8/16 pulses after tap
       6 falls. The narrowest on-time is two sixteenths.
     - pump_pulse bench through the synthesised control netlist, row pump_on_time
       (at least 150 ps at every corner). The logic testbench checks that the pulses
       of every rung last their on-time with short tap high times.
   * - 12
     - vbp lags vctrl by 12 to 14 ns, so runs after a reversal lasted 3 to 10
       decisions and halving and doubling of the step nearly cancelled.
     - serious
     - The replica bias has four legs, and twelve more that acq switches on during
       acquisition and on the acquire rungs. Fifteen switched tracking legs in the
       pump make each rung of the eleven-rung ladder about twice the one below
       (``doc/notes/dll_window_legs.rst``). The window legs (rungs 4 to 6) decide
       every fourth cycle, the acquire and tracking rungs every second. The step
       climbs after two decisions in one direction on rungs 3 and up until the first
       reversal in the window, and otherwise after four on the acquire rungs, six on
       the window legs and eight on the tracking rungs. A reversal drops one rung, or
       two from rung 5 and from the acquire rungs.
     - Logic testbench (cadence, drops and climbs by rung) and the lock bench at every
       corner (lock_cycles, static_phase_error, peak_phase_error), all three met at
       every corner in the sign-off run of commit ffdf1e9 (README).
   * - 13
     - The tap buffers' 0.42/0.15 um input devices set the DNL (0.249 LSB worst of
       20 samples against 0.25).
     - serious
     - Sampler-side tap-buffer input devices of 0.6 um2 each; the detector-side
       buffers time nothing that enters a result and stay small.
     - taps bench, 20 samples at tt.
   * - 14
     - The taps bench took the LSB from s16 - s0 while the loop locked d16 - d0, so
       the wrap bin was not seen.
     - serious
     - The phase detector compares the sampler-side taps s0 and s16, and the taps
       bench closes the wrap bin with that period.
     - taps bench; ``tests/test_taps_post.py``.
   * - 15
     - LOCKED rose after 16 cycles at the narrowest step, even where that step
       carried no charge, so warm starts hid a loop that did not lock.
     - serious
     - LOCKED rises after four consecutive decisions on rungs 0 to 2 (the tracking
       current for 2, 4 and 8 sixteenths) that include both directions. It falls only
       when the line leaves the window or the step climbs past rung 3.
     - Logic testbench (no LOCKED above rung 2, held up to rung 3, falls past it and
       outside the window); lock bench rows locked_within_100 and locked_held. The
       intervals and power benches wait for LOCKED and print failing figures when it
       is low at a hit (``tests/test_intervals_post.py``).
   * - 16
     - The lock measurement printed a settled error without a lock, accepted a
       limit cycle whose 8-cycle mean was zero, and paired edges by count.
     - serious
     - No lock or no LOCKED prints failing figures, and a project row holds the peak
       error after lock. Each edge is followed down the line through taps 4, 8 and 12,
       so a pulse lost in any section, before the first arrival too, leaves its launch
       unpaired and moves no later edge (``doc/notes/false_lock_pairing.rst``).
     - ``tests/test_lock.py`` on the waveforms in ``tests/cases/`` (limit cycle,
       hunting, lost pulses by section, swallowed start, never locked); the
       peak_phase_error row, which stands in ``signoff/pending`` (see 12).
   * - 17
     - At ff, 125 C the reset PMOS and the acquire switch leaked 309 to 628 nA into
       vctrl.
     - serious
     - Reset PMOS 16/0.5, acquire switches 0.25 um long, tracking switches held at
       the idle level.
     - vctrl_leak rows vctrl_leak_hot and vctrl_leak_hot_low (at most 10 nA, ff_cold
       moved to 125 C, at 1.98 V and 1.62 V), ``doc/notes/vctrl_leakage.rst``.
   * - 18
     - 10 fF more on one tap wire moves it 42.5 ps.
     - serious
     - The drawn line folds into two rows with matched tap wires.
     - delay_line configuration (DRC, LVS, extraction); the tap-wire spread is in
       ``doc/notes/line_layout.rst``. The taps and lock rows still run on the line's
       schematic with estimated tap wires (extracted_line in ``signoff/pending``).
   * - 19
     - CI took 93 to 113 minutes of its 120.
     - serious
     - The whole-circuit runs stop when LOCKED rises and delay their hits by whole
       periods to two periods after it; lock runs end 24 cycles after LOCKED rises;
       the cost of the cold corners is explained.
     - ``doc/notes/cold_corner_cost.rst``. The README's CPU table holds an earlier
       circuit's runs (see 9), so the CI time of this circuit is not measured yet.
   * - 20
     - A second edge on START or STOP inside the channel's busy time overwrote a
       stamp already under way; a tt run read 61 LSB for 48.4 or 28.8.
     - serious
     - The hit reaches the samplers and the flag through the kit's clock gate,
       closed from the accepted edge until the channel is armed again (3 to 4
       cycles); the START front is held from its detect.
     - Logic testbench: a second edge on each channel from 0.1 to 18 ns in 100 ps
       steps and four-edge bursts in every bin; row second_edge_error on interval
       set 1 at tt.
   * - 21
     - LOCKED after 16 decisions at one decision every four cycles would need 64
       cycles.
     - serious
     - Four consecutive decisions on rungs 0 to 2 that include both directions, at
       one decision every second cycle.
     - Logic testbench (locks after four decisions on rungs 0 to 2); lock bench. The
       warm-start budget has no row (see 34).
   * - 22
     - Entering the window at the whole acquire step throws the line out again.
     - serious
     - Entering the window from acquisition sets the acquire current for 2/16 of a
       period. The taps' high time stays at about 1.4 ns, because a longer
       receiver fall broke the trim steps at the ss corners; tap 14 opens the window
       from about 0.74 T instead.
     - Logic testbench (enters the window at rung 7); lock bench at every corner;
       hit_receiver rows.
   * - 23
     - The detector's inputs unbalanced the sampler taps, and a straight line puts
       taps 0 and 16 far apart.
     - serious
     - Every other sampler tap carries the gates of the detector's input stage; the
       drawn line is folded so that s0 and s16 meet at the detector.
     - taps bench; delay_line LVS.
   * - 24
     - The cost table summed to 495 CPU-minutes.
     - serious
     - Target of about 300 CPU-minutes, no run over 40 minutes.
     - Not covered: the README's CPU table has no targets and holds an earlier
       circuit's runs (see 9 and 31). Not in ``signoff/pending``.
   * - 25
     - 0.25 um2 inputs would still give 5 to 9 ps of buffer sigma.
     - serious
     - 0.6 um2 input devices, fully-on line checked again.
     - taps and line_range benches.

Reviews of the loop rework
--------------------------

The rework in this tree was read against converged runs, its revised plan was reviewed
again by a reader who had no part in it (findings 31 to 35), and the converged reruns
added finding 36. Several of these fixes are only partly built. The row then says
what is built, what is not, and whether ``signoff/pending`` carries the rest. M3 and
M4 are minor findings of the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - At a 50 ps step ceiling single taps were off by up to 41 ps and the open-loop
       line read 32 ps long, so the closed-loop error figures were of the size of
       the numerical error.
     - serious
     - Each bench's judged figure within a fifth of its row's tolerance against a
       converged run (5 ps, reltol 1e-4). Picosecond rows on block benches at 10 ps
       or finer. The lock rows at a ceiling where the detector's decision point is
       within 3 ps of a converged run. Whole-circuit function rows may stay at 50 ps
       with the error stated.
     - Partly. line_range, taps, phase_detector, hit_receiver and pump_pulse run at
       10 ps. ``doc/notes/converged_ceilings.rst`` compares them at tt with 5 ps runs
       (line_range with 20 ps only), except pump_pulse, whose tracking_step row still
       needs the comparison. pump_range and trim were not compared. lock, relock and
       false_lock run at 20 ps with reltol 3e-3, while the note keeps the lock deck
       at 10 ps until the 2.0 to 3.3 ps between its two decks' 5 ps ramps is
       explained. That is not done, so the 20 ps ceiling is not yet supported by the
       note. intervals and power stay at 50 ps with the error stated in the note.
       Not in ``signoff/pending``.
   * - 27
     - LOCKED rose from reset after 146.9 to 216.8 cycles
       (``doc/notes/dll_window_legs.rst``), more than 200 at ss_hot, and this lock
       time sets the cost of every closed-loop run.
     - serious
     - LOCKED within 100 cycles of reset at every corner and within 48 cycles of a
       warm start (see 34). The replica gets twelve acquisition legs, the fast acquire
       path is wider, the 8/16 pulses are held to their end, and the control decides
       every second cycle except on the window legs (see 12).
     - Partly. Row locked_within_100 on the lock bench at every corner, and the
       control of commit ffdf1e9 checked by the logic testbench. In the sign-off run
       of ffdf1e9 LOCKED rose at cycle 120.6 (tt), 157.8 (ss_hot), 81.9 (ss_cold) and
       117.5 (ff_cold), so the row stands in ``signoff/pending``
       (``doc/notes/dll_lock_speed.rst``). Smaller starving devices were tried and
       dropped because they slow the line (same note). The warm starts of that run's
       interval runs raised LOCKED 10 to 24 cycles after the release, but no row holds
       the 48-cycle budget.
   * - 28
     - CI could not hold the rework, and its interval runs spent most of their
       cycles waiting for LOCKED.
     - serious
     - Two conversion runs a corner of six intervals each, with the second edges in
       the first. Hits two periods after LOCKED and after the previous VALID. Lock
       runs that end soon after LOCKED, no run over 40 CPU-minutes, and CI under
       75 minutes on 8 cores from a clean clone.
     - Partly. The intervals bench runs interval_set 1 and 2 with the hits of
       ``benches/hits_after_lock.inc``, second_edge_error reads set 1 at tt, and the
       lock, relock and false_lock runs end 24 cycles after LOCKED. Only set 1 at tt
       has run (interval_error in ``signoff/pending``), and it took more than
       40 CPU-minutes (``doc/notes/interval_packing.rst``). The configuration sets
       ``minutes = 90`` for lock, relock, false_lock and pump_pulse. CI time on a
       clean clone is not measured and is not in ``signoff/pending``.
   * - 29
     - The drawn fully-on line read 0.857 T at ss_hot against 0.8, and the whole
       circuit drew 1.925 mW at tt against 2.0.
     - serious
     - Less switched capacitance per cell, with the power of line, tap buffers, logic
       and bias tabulated from one run. The fully-on row met on the extracted line,
       and power at tt held to 1.8 mW by a project row.
     - Partly. Row power_project on the power bench (tt, at most 1.8 mW), not met at
       1.977 mW in the sign-off run of ffdf1e9 and in ``signoff/pending``. The bench
       prints analog and logic power apart. The table by block in
       ``doc/notes/power_by_block.rst`` was measured on the first circuit, and none
       exists for this one.
       line_fully_on and line_fully_on/schematic are not met on the extracted line
       and stand in ``signoff/pending``, with the trade against power in
       ``doc/notes/line_layout.rst``.
   * - 30
     - At ff, 125 C, 1.62 V and at ss, 125 C with low resistors the most-starved line
       passed 4 T and the trim step fell below 54 ps.
     - serious
     - A most-starved line below 4 T and a trim step of at least 54 ps at those
       crossings, held as project rows with ``at``.
     - Not covered. The runs of ``doc/notes/crossed_corners.rst`` predate the line's
       second rework and were not repeated, and neither case is a row yet
       (crossed_line_starved and crossed_trim_step in ``signoff/pending``).
   * - 31
     - The lock bench's CPU target was the price of a 50 ps run, far below its cost
       at the ceiling that the accuracy rule asks for.
     - serious
     - Every target priced from its span, rate and ceiling, the ff_cold lock run
       named as the floor of CI's wall time, and no run over 50 CPU-minutes.
     - Not covered. The README's cost table has no targets and holds an earlier
       circuit's runs. ``doc/notes/converged_ceilings.rst`` prices a 10 ps lock run
       from reset at some 90 minutes, and the configuration sets ``minutes = 90`` for
       the lock benches. Not in ``signoff/pending``.
   * - 32
     - The cost table did not fit 90 minutes of CI, and each half of a split
       conversion run repeated the warm start.
     - serious
     - The corrected total stated, two conversion runs of six intervals at every
       corner, and the levers ranked.
     - Partly. The two runs of six intervals are built (see 28). The corrected total
       and the ranked levers are not written and are not in ``signoff/pending``,
       where only transistor_budget names one of the levers.
   * - 33
     - A cold reset whose fully-on line lies inside the window starts there, climbs
       from the lowest rung and raises LOCKED late.
     - serious
     - The rule of tracking from the lowest rung after a first decision inside the
       window is dropped, and the window's lower edge sits at 0.85 T or above, clear
       of the fully-on line at every corner.
     - Not built. ``dll_control`` still starts at rung 0 when the first decision
       after reset falls inside the window, which lets a warm start begin there, and
       tap 14 opens the window from about 0.74 T. The schematic fully-on line at
       ss_hot lies just below that edge (line_range), and the extracted line, in
       ``signoff/pending`` at 0.857 T, would lie inside it. The lock runs of
       ``doc/notes/dll_lock_speed.rst`` entered the window from acquisition at 0.849
       to 0.955 T. No row checks that a reset starts outside the window, and the
       item is not in ``signoff/pending``.
   * - 34
     - Warm-start levels that do not match the bench's own ceiling put its line off
       its lock point, so LOCKED could not rise within 24 cycles.
     - serious
     - Levels taken from a lock run at the bench's own ceiling, and LOCKED within
       48 cycles of a warm start.
     - Partly. ``benches/lock_level.inc`` holds levels from 50 ps lock runs, the
       ceiling of the intervals and power benches. Scratch 50 ps lock runs with the
       control of commit 1c5766a (acquisition legs included) ended within 0.5 mV of
       them at tt, ss_hot and ss_cold. In the sign-off run of ffdf1e9 the warm starts
       raised LOCKED 10 to 24 cycles after the release. No row holds the 48 cycles,
       and the item is not in ``signoff/pending``.
   * - 35
     - A ceiling checked at tt alone can pass a failing lock at ff_cold, where the
       rework read 9 to 10 ps between detector and measurement at 50 ps.
     - serious
     - The comparison at every lock corner, at the lock runs' own reltol, against a
       5 ps ceiling with reltol 1e-4, and the ceiling taken from the worst corner.
     - Partly. ``doc/notes/converged_ceilings.rst`` compares the detector's decision
       point at tt, ss_hot, ss_cold and ff_cold at 50, 20 and 10 ps with reltol 3e-3
       against 5 ps runs at 1e-4. The mean phase error below 50 ps was compared at
       ss_cold only, 14 ps and the from-reset reltol pair were not run, and the worst
       corner at 20 ps depends on which 5 ps ramp deck is taken (see 26). Not in
       ``signoff/pending``.
   * - 36
     - LOCKED fell while the line stayed locked, because four decisions on one side
       at the lowest step doubled it.
     - serious
     - LOCKED falls only when the step climbs past the lowest few rungs or the line
       leaves the window, and a project row holds it high from its rise to the end
       of the lock run.
     - ``dll_control`` (commit ffdf1e9) keeps LOCKED up to rung 3, and rungs 0 to 2
       climb only after eight decisions in one direction, both checked by the logic
       testbench. Row locked_held on the lock bench holds LOCKED high for the
       24 cycles after its rise, with a dropped-lock case in ``tests/test_lock.py``.
       No lock run of this control is recorded yet, and relock and false_lock have
       no such row.
   * - 37
     - Logic cells simulated without junctions, wiring or wire estimates; extracted,
       power reads 2.58 mW and the DLL control misses its period at ss.
     - serious
     - Extracted cells, a control reworked for ss and clock gates in commit 1d821ab:
       2.686 mW, lock at every corner. Taken out again, its CI on course past 120 minutes.
     - Pending rows logic_extraction, flow_setup_slow.
   * - 38
     - Slow-corner lock and power rows read met, true only on plain cell netlists; the
       DLL control's slack stood as the logic's.
     - minor
     - Status cells and pending rows say so and quote the logic's worst slack.
     - README Results, ``signoff/pending``.
   * - 39
     - The power row passed on plain cell netlists; with cells extracted, wire estimates
       and the drawn line, the logic's clock load puts tt near 3 mW.
     - serious
     - Power bench on that view; three clock-load attempts.
     - ``signoff/tuned_taps_extracted.toml``, ``doc/notes/power_attempts.rst``.
   * - M3
     - ngspice's ``resume`` after a finished transient runs it again from the start.
     - minor
     - A deck that stops on LOCKED resumes only a stopped run.
     - lock and relock compare the stop time with their span, and intervals and
       power do so in ``benches/hits_after_lock.inc``, and false_lock compares it
       with its 700 ns span.
   * - M4
     - The false-lock bench paired the first edge out of the line with the first
       edge launched, so a line that swallowed edges read 18 periods long.
     - minor
     - Pair each section of the line with the latest edge into it, with a test
       waveform.
     - ``measure/lock.py`` (see 16) and the lock_swallowed_start case of
       ``tests/test_lock.py`` (``doc/notes/false_lock_pairing.rst``).
   * - M5
     - Documents promised NEG for a STOP up to 32 LSB early and a trim pair every period.
     - minor
     - NEG, the pair spacing and fire() on a chip are stated as the logic behaves.
     - README Ports table, ``doc/notes/trim_procedure.rst``.
