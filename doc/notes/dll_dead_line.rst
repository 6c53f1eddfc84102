Line stalls below lock during acquisition
=========================================

The first closed-loop lock run at tt acquired from vdda at 50 mV a cycle, went
through one period with early still set, and kept pumping down. Near
vctrl = 0.6 V tap 16 stopped toggling: every tap then sampled low, which the
range detector reads as a short line, so the loop drove vctrl to 0 V and stayed
there. The static line_range run, which launches single edges, did not show it.

Two effects add up. During the acquire slew vbp lags vctrl by about two cycles
(the replica's diode drives some 0.8 pF of PMOS starving gates), so the two legs of
each cell are unbalanced and the clock pulses shrink along the line. The clock
receiver also hands the line a high time of about 1.4 ns instead of 2 ns.

We made two changes:

- The DLL control counts tap 15 edges with a toggle flip-flop, and when the toggle
  stops between two clk_dll edges the line is taken as too long. The loop then
  speeds the line up until the clock passes again.
- The acquire current was halved (mirror 1:2), to about 25 mV a cycle at tt, which
  halves the vbp lag during the slew and the overshoot past lock.

With both, the tt lock run recovers from the stall, and the slew no longer
reaches the stall region.

The short tap duty cycle remains a weakness: it narrows the range detector's window
from below (near needs tap 12 still high at the tap 0 edge) and brings the stall
closer to the lock level. A receiver whose pull-up is resistor-limited like its
pull-down was tried for the clock; sized for the 0.7 V threshold of the next stage
it broke the receiver's trim steps, and it was taken out again.
