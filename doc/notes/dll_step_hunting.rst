Step never settled to tracking
==============================

After the stall fix the tt lock run hunted around the lock level with about
30 mV of vctrl (0.75 ns of line delay) and LOCKED never rose. The step doubles
after four decisions in one direction and halves at each reversal. The detector's
decision was registered once more in the DLL control before it steered the pump,
so the loop acted two to three cycles after the edge it measured. After each
reversal it then ran four or more cycles in the new direction, the step doubled
again, and halving and doubling balanced.

The detector's latch changes only after clk_dll has risen and settles before the
pump pulses start at tap 4, so the DLL control now takes early straight from it
for the pump. Its registers still take the previous decision for the step rule.
The loop then acted one cycle sooner and settled, but slowly: the error still
swung by 500, 300, 150 and 80 ps in half-periods of about six cycles. The rest of
the delay was vbp, which follows vctrl through the replica leg with a time constant
of about two cycles. The replica now has two legs in parallel, which halves it.

The runs after that still settled into a limit cycle of about 60 ps peak to peak at
some seeds and at ss_hot and ff_cold: with about two cycles from a pump event to the
decision that sees it, every swing lasted four decisions or more, so the step doubled
on each swing and halved on each reversal. Inside the window the step now doubles only
after eight decisions in one direction; outside it, where acquisition needs the speed,
after four as before.
