Clock high time along the line
==============================

This note and ``dll_step_gap.rst`` describe the line and loop rework kept in the
project's history (commit 110ac43, branch point of the merge f86e712), not the current
circuit, which is the landed one.

The reworked line lost clock high time from cell to cell near the lock level, and the
loss moved with process and temperature (``dll_loop_rework.rst``). Its two starved
inverters differed in size and load, so their rise-minus-fall errors, which scale with
each stage's delay, no longer cancelled. With the receiver's 1.45 ns high time at tap 0,
taps 12 and 14 read low when clk_dll sampled them at lock, and the range detector sent
the loop back into acquisition.

We made the two stages of a cell equal and gave them equal loads. The node between the
stages carries copies of the two tap buffers' input gates, with their channels on the
rails so that they don't switch. The error of the first stage then cancels against the
second at every corner, because both are the same circuit driving the same load.

We swept the open-loop line over vctrl at each corner with a scratch copy of the taps
bench (not in the repository; sampler loads as in ``benches/taps.sp``, a 2 ns high time
at the input), schematic:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - High time at tap 0 (ns)
     - At tap 16 (ns), line near one period
   * - unequal stages (commit 1855033)
     - tt / ss_hot / ss_cold / ff_cold
     - 2.16 / 2.13 / 2.19 / 2.15
     - 1.71 / 1.44 / 1.77 / 2.07
   * - equal stages, first sizing
     - tt / ss_hot / ss_cold / ff_cold
     - 2.16 / 2.15 / 2.19 / 2.14
     - 2.22 / 2.19 / 2.21 / 2.17
   * - equal stages, 3 and 1.5 um switches
     - tt / ss_hot / ss_cold / ff_cold
     - 2.14 / 2.14 / 2.18 / 2.11
     - 2.10 / 2.11 / 2.16 / 2.07

The unequal cell lost 1.09 ns at ss_hot with the line 0.24 ns longer than a period. The
equal cell changes by at most 0.17 ns over the whole sweep (ss_hot with the line 1.3
periods long), and by less than 0.12 ns near one period at every corner. In the lock
runs of the rework's cell (``signoff sim signoff/tuned_taps.toml lock``, schematic, read
at the end of the run) tap 0 was high for 1.48, 1.59 and 1.28 ns at tt, ss_hot and
ss_cold and tap 16 for 1.28, 1.49 and 1.28 ns, and no clock pulse was lost. The
0.2 ns at tt is more than the open-loop sweep shows there, and its cause has not been
looked into.

The equal cell first had the second stage's 5 and 2.5 um switches in both stages, and
the whole circuit then drew 2.21 mW at tt (``power`` bench, 1.55 mW analog), over the
2.0 mW row. The switches are now 3 and 1.5 um and the copies on mid don't switch, which
brought the line from 1.22 to 0.97 mW in the taps bench and the circuit to 1.90 mW
(1.24 analog and 0.66 logic). That power run printed no power_mw, because its warm
start level was off and LOCKED was low at the hit, so 1.90 mW is the sum of the analog
and logic figures it printed. The narrower switches slow the fully-on line, which is 0.70
periods at ss_hot on the schematic and 0.857 on the extracted line (note
``line_layout.rst`` at commit 110ac43).
