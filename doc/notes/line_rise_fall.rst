Starved line loses clock pulses
===============================

The first line_range run at tt reported 3.76T for the starved line, where
the delay table, which launches a single edge, gave 2.4T. Tap 16 first
rose for the second launch, one period late, because the first high
pulse had died inside the line.

The tap rising edge is a first-stage fall into a light load plus a
second-stage rise into the tap load, and the tap falling edge is the
reverse. With the replica PMOS diode the same size as the line's PMOS
starving device, the PMOS legs ran weaker than the NMOS legs when
starved, and rising edges were 166 ps a cell slower than falling edges
in a six-cell chain at tt.

We made the replica PMOS diode 8 um wide against 10 um in the line, so
the line's PMOS legs carry more than the replica's NMOS leg. The
difference fell to 24 ps a cell when starved and under 20 ps at lock.
At vctrl = 0.2 V the edges are still about 1 ns long, so a 2 ns pulse
does not survive sixteen cells at tt. The line_range bench therefore
times the starved line on one rising edge with no falling edge behind
it, so a later launch can't pass for the line delay.

Note that the line does not pass a 250 MHz clock at the starved end.
After reset vctrl is at vdda, so the loop only meets this when it starts
from a discharged loop capacitor while reset is short.
