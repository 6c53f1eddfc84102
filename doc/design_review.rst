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
       10 or 14), gated by a registered enable; the narrowest on-time is two
       sixteenths.
     - pump_pulse bench through the synthesised control netlist, row pump_on_time
       (at least 150 ps at every corner).
   * - 12
     - vbp lags vctrl by 12 to 14 ns, so runs after a reversal lasted 3 to 10
       decisions and halving and doubling of the step nearly cancelled.
     - serious
     - Inside the window the loop decides and pumps once every four cycles; the step
       doubles after four decisions in one direction and halves at each reversal.
       The replica bias has four legs. Fifteen switched tracking legs in the pump
       make each rung of the eleven-rung ladder about twice the one below
       (``doc/notes/dll_window_legs.rst``).
     - lock bench at every corner.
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
     - LOCKED rises after four consecutive decisions at the tracking step that
       include both directions, and falls at any other step or outside the window.
     - lock benches (LOCKED must rise within the run); whole-circuit benches print
       a failing figure when LOCKED is low at a hit.
   * - 16
     - The lock measurement printed a settled error without a lock, accepted a
       limit cycle whose 8-cycle mean was zero, and paired edges by count.
     - serious
     - No lock or no LOCKED prints failing figures; a project row holds the peak
       error after lock; a lost pulse shows as a jump of a period and the pairing
       moves on.
     - ``tests/test_lock.py`` on waveforms in ``tests/cases/``; peak_phase_error row.
   * - 17
     - At ff, 125 C the reset PMOS and the acquire switch leaked 309 to 628 nA into
       vctrl.
     - serious
     - Reset PMOS 16/0.5, acquire switches 0.25 um long, tracking switches held at
       the idle level.
     - vctrl_leak rows at ff_cold moved to 125 C, at 1.98 V and 1.62 V.
   * - 18
     - 10 fF more on one tap wire moves it 42.5 ps.
     - serious
     - The drawn line folds into two rows with matched tap wires.
     - delay_line configuration (DRC, LVS, extraction); the tap-wire spread is in
       ``doc/notes/line_layout.rst``.
   * - 19
     - CI took 93 to 113 minutes of its 120.
     - serious
     - The whole-circuit runs stop when LOCKED rises and delay their hits by whole
       periods to two periods after it; lock runs end 35 cycles after LOCKED rises;
       the cost of the cold corners is explained.
     - README CPU table; ``doc/notes/cold_corner_cost.rst``.
   * - 20
     - A second edge on START or STOP inside the channel's busy time overwrote a
       stamp already under way; a tt run read 61 LSB for 48.4 or 28.8.
     - serious
     - The hit reaches the samplers and the flag through the kit's clock gate,
       closed from the accepted edge until the channel is armed again (3 to 4
       cycles); the START front is held from its detect.
     - Logic testbench: a second edge on each channel from 0.1 to 18 ns in 100 ps
       steps and four-edge bursts in every bin; interval set 1 at tt.
   * - 21
     - LOCKED after 16 decisions at one decision every four cycles would need 64
       cycles.
     - serious
     - Four decisions (16 cycles) that include both directions.
     - lock bench.
   * - 22
     - Entering the window at the whole acquire step throws the line out again.
     - serious
     - Entering the window from acquisition sets the acquire current for 2/16 of a
       period. The taps' high time stays at about 1.4 ns, because a longer
       receiver fall broke the trim steps at the ss corners; tap 14 opens the window
       from about 0.74 T instead.
     - lock bench at every corner; hit_receiver rows.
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
     - README CPU table.
   * - 25
     - 0.25 um2 inputs would still give 5 to 9 ps of buffer sigma.
     - serious
     - 0.6 um2 input devices, fully-on line checked again.
     - taps and line_range benches.
