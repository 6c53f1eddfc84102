Warm start level by corner
==========================

The whole-circuit benches start with vctrl at the corner's lock level. The first
version set it with .ic from a .param expression of the temperature, which
ngspice rejects: a .param can't see the temperature, and .ic takes no node. A
second version computed the level in a behavioural source and copied it into the
parameter with alterparam and reset, but reset loses the kit's model parameters
(undefined rrdl and cp1f). A .if block on the interval set broke the same
parameters.

The benches now hold vctrl at the level of a behavioural source (which sees
temper and vdd) through a bench switch that opens when reset is released, and
choose the interval set with ternary .param expressions.

With vctrl at the right level the first whole-circuit runs still never raised
LOCKED. The operating point puts vbp about 18 mV below the value it takes once the
line switches, so the line started 650 ps short. Because the receiver hands the
line a high time of about 1.4 ns, tap 12 is high at the tap 0 edge only for a line
above about 0.93T, so the first decision found the line outside the window and
chose the acquire step. The warm start now holds reset and vctrl for five cycles
with the clock running, and opens the switch 0.5 ns after the release, when the
pump's reset pull-up is off.
