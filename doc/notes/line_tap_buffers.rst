Tap buffers with 0.6 um2 inputs
===============================

The first stage of each tap buffer was a 0.42/0.15 um NMOS and a 0.84/0.15 um
PMOS, about 55 mV of threshold sigma and 10 to 18 ps of delay sigma on a
starved tap edge. We made both input devices 0.6 um2 (NMOS 1/0.6 um, PMOS
1.5/0.4 um) in the sampler-side and the detector-side buffer alike, so every
tap still carries the same load.

The larger gates add about 20 fF to every tap, and with the cell unchanged
the fully-on line at ss_hot grew from 0.56 to 1.03 periods, past the 0.8
period row. A cell of one-and-a-quarter times the old first inverter and
two-and-a-half times the old second inverter brings it back:

- The second inverter drives the tap, so it carries most of the added load.
- The first inverter only drives the second one's gates, and is scaled by
  1.25 so that the larger switch gates do not slow it in turn.
- The bleeders are scaled with their stage and then by 1.6 more, because the
  heavier taps stretched the most-starved line to 4.6 periods at ss_hot and
  would have passed the 4 period ceiling at ss_cold.

Schematic results with the new cell (line_range, clkbuf_2 loads on every
sampler tap):

========  ===============  ==============
Corner    Fully on         Most starved
========  ===============  ==============
ss_hot    0.694 periods    4.48 periods
ss_cold   0.683 periods    3.49 periods
ff_cold   0.318 periods    1.53 periods
========  ===============  ==============

The price is load on the bias lines. The starving gates on vbp grow from 20
to 37.5 um2 a cell, so vbp now carries about twice the gate capacitance and
follows vctrl about twice as slowly. The line with its buffers draws 1.03 mW
at the tt lock level in the taps bench, against 0.63 mW before, which takes
the last whole-circuit power figure of 1.48 mW to about 1.9 mW of the 2.0 mW
row.
The two row-end cells of the folded layout have their starving gates tied
off, so they add nothing to vctrl or vbp.

The open-loop lock level at tt moved from 0.703 V to 0.753 V.

Second pass: power, bias load and pulse width
---------------------------------------------

The cell above was changed again, for three reasons found in the lock runs:

- The detector-side buffers time nothing that enters a result (the detector now
  takes the sampler-side taps s0 and s16), so their first stage went back to
  0.42/0.15 and 0.84/0.15 um. This takes most of the added power back out.
- With the second stage's starving devices in a 2.0 ratio and the first stage's in
  2.5, the clock's high time lost about 37 ps a cell at tt and the line lost its
  pulses near the lock level. Both stages keep the 2.5 ratio.
- Even with equal ratios, the two stages' rise and fall errors cancel only when
  their delays are equal, and the tap is about twice as heavy as the node between
  the stages. An open-loop line at tt with a 2 ns input high time (vctrl giving a
  line near one period) lost this much high time from s0 to s16:

  =========================  ================  =============================
  Second-stage starving      High time lost    Most starved, ff_cold
  =========================  ================  =============================
  1.2 times the first        0.93 ns           1.64 periods
  1.8 times the first        0.54 ns           1.40 periods
  2.4 times the first        0.27 ns           1.07 periods
  =========================  ================  =============================

  At 2.4 times the most-starved line at ff_cold, where vctrl sits at the pump's
  0.2 V floor, is set by the subthreshold current of the large second-stage NMOS
  and misses the 1.2-period row; thinner second-stage bleeders and a weaker
  replica bleeder did not bring it back (1.07 and 0.94 periods). The cell keeps
  1.8 times, with 1 um wide second-stage bleeders.

The runs of this table were plain ngspice decks made from the taps bench at tt and
from ``signoff sim ... line_range`` at ff_cold, all on the schematic.
