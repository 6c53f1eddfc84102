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
