Counter windows moved by the clock's duty cycle
===============================================

The first whole-circuit run of interval set 3 at tt read 31 for 48 LSB. Both hits
lay 25 ps before a falling edge of the reference at the pins, in front 5 or 6, and
the windows of the first estimate used B0 for front 5.

B counts on the falling edge of clk_int, and the receiver delays the falling edge of
the clock about 0.6 ns less than the rising edge (its weak stage only slows the
rising edge). B therefore toggles about 1.75 ns after the rising edge of clk_int,
not 2.35 ns, which is near front 5.6 with tap 0 about 0.35 ns after clk_int. A hit in
front 5 captured B0 just after it toggled and was stamped a cycle early.

A0 is now used for fronts 3 to 10 and B0 for fronts 11 to 15 and 0 to 2. A toggles
about 0.35 ns after the rising edge, near front 0, and B near front 5.6, so each
counter is read at least two fronts from its own edge. The interval sets put START
in fronts 2, 3, 10 and 11, beside the new window edges. The directed logic testbench
still passes, because its zero-delay counters keep both edges inside the windows they
are read from.
