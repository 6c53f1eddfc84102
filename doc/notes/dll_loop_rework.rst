Loop rework: pulses, decisions and lock detect
==============================================

This rework is not part of the current circuit. A later state of it, with the line's
cells made of two equal stages so that no clock pulse is lost, is at commit 110ac43
(``line_high_time.rst``, ``dll_step_gap.rst``). The first state is kept in the project's
history (commit 1855033: the control in rtl/dll_control.sv, the reworked line with its drawn
layout in layout/delay_line.py and signoff/delay_line.toml, the pump's leakage fix,
the pump_pulse and vctrl_leak benches, the second-edge rule of the hit channels and
the lock measurement with its test waveforms). It was taken out again because its
sign-off run missed rows that the current circuit meets (convert_typical, trim_typical
and trim_decode; the run was stopped before the power bench ended), and the circuit
here is the one those rows were met on.

The landed loop lost its tracking pulses at the ss corners, balanced halving against
doubling, and raised LOCKED on a step that carried no charge. We rebuilt the control
as the review asked and ran the lock bench from reset at the four corners after each
change (``signoff sim signoff/tuned_taps.toml lock --corner C``, schematic).

Run 1: decisions every fourth cycle, ladder of two currents and four on-times,
pulses from tap 4 to taps 6, 8 or 12, tracking current halved to about 1 uA.

- tt acquired in about 60 cycles at 20 mV a cycle, overshot by 550 ps on entering
  the window, and settled within 15 ps after about 105 cycles. LOCKED never rose:
  a tracking event moved the line by well under a picosecond, so the error stayed on
  one side for five decisions, the step doubled, and four decisions at the tracking
  step never came in a row.
- ss_hot and ss_cold acquired at 13 and 16 mV a cycle and had not settled by 600 ns.
- pump_pulse at tt through the control netlist gave 526 ps at the switch gates and
  steps of 1.09 ps up and 0.44 ps down.

Run 2: tracking current back up to about 1.4 uA, replica with four legs, the window
opened by tap 12 or tap 14, the pump's acquire mirror at 1:4 and the tap-buffer
rework of the line.

- ss_hot acquired in 45 cycles, entered the window with 120 ps of overshoot instead
  of 500, and dithered at the tracking step from about 530 ns; LOCKED was about to
  rise when the 600 ns run ended.
- tt hunted between acquiring up and down with 48 lost pulses (see
  ``acquire_step_attempts.rst``). The acquire mirror went back to 1:2.

Run 3 was lost: ngspice's ``resume`` after a finished transient runs it again from
the start, so every run that never saw LOCKED ran twice. The benches now resume only
a run that was stopped.

Run 4 (diagnostic, 520 ns): the line lost pulses at tt, ss_hot and ss_cold near the
lock level even at 1:2. The high time at tap 16 was 0.8 ns against 1.45 ns at tap 0.
The second stage of each cell had its starving devices in a 2.0 ratio while the first
stage keeps 2.5, so the rise and fall delays of the two stages no longer cancelled,
and each cell took about 37 ps off the high time. The second stage now keeps the 2.5
ratio.

The pulse is formed by two gates from tap 6 (a31oi_1 and nor2b_1 in the synthesised
netlist) and three from the end tap, with the enables and end selects registered on
clk_dll, which settle more than a quarter period before tap 6 rises.

Run 5, with the second stage in the 2.5 ratio (1.2 times the first stage's starving
devices): ss_cold locked in 79 cycles (0.14 ps, peak 2.4 ps, LOCKED at 110 cycles)
and ss_hot in 109 cycles (0.52 ps, peak 5.1 ps, LOCKED at 144 cycles), with no lost
pulse. tt still lost 81 pulses and never locked. An open-loop line at tt showed why:
the high time still fell by 0.93 ns from s0 to s16 near the lock level, because the
tap is twice as heavy as the node between the stages and the stages' rise and fall
errors only cancel for equal stage delays. With the clock receiver's 1.45 ns high
time, taps 12 and 14 are then low when clk_dll samples them at lock, the range
detector sees the line outside its window, and the loop acquires again.

Run 6, with the second stage 1.8 times the first (0.54 ns of shrink at tt in the
open-loop line): tt and ss_hot both lost pulses and never locked in 850 ns. The
open-loop line now loses 0.6 ns of high time at ss_hot and 0.25 ns at ss_cold, and
gains 0.5 ns at ff_cold, so the balance between the stages moves with process and
temperature and no single size ratio holds it at every corner. This is the state of
commit 1855033.

What we expect to fix it, not yet tried on transistors:

- A clock high time near half a period at the line's input, which the review asked
  for, so that a few hundred picoseconds of shrink can't empty the window taps. The
  receiver's own fall can't be slowed for it (the hit receivers share the cell and
  their trim steps broke at the ss corners), so it needs a clock-only stage.
- Range samples taken at an instant that does not depend on the late taps' high time.

A full sign-off run of this state on a clean clone (16:02 start, stopped after about
60 minutes) showed no lock at any corner, LOCKED low at every hit of the interval sets
that had finished (so convert_typical failed at tt, with one slip in set 3), and nine
decode failures in the trim bench; convert_typical, trim_typical and trim_decode are
rows that the current circuit meets. The taps met their targets (worst DNL 0.070 LSB over 20 samples)
and the drawn line passed DRC and LVS.
