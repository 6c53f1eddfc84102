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
