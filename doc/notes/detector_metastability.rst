Slow mutex at ss_cold
=====================

The first detector sampled the grants of a mutex made of two kit nand2 gates
with a kit flip-flop, clocked through a buffer after clk_dll. At ss_hot early
settled 918 ps after the later input edge, and at ss_cold the run failed. The
grants of the mutex sat near 0.72 V and drew apart by only 60 mV in the first
nanosecond after a 1 ps skew, a regeneration time constant near 500 ps.

At 1.62 V and -40 C the metastable point of the kit gates lies within about
0.1 V of the device thresholds, so the cross-coupled pair has almost no gain
there. The flip-flop then added its own clock-to-output delay to the buffered
sampling clock.

We redrew the two NAND gates of the mutex by hand in lvt devices, added a
metastability filter so that no grant moves while the mutex is undecided, and
replaced the flip-flop by a set-reset latch. The latch is set or reset only
while clk_dll is high and both requests are present, so early still changes
after dll_control has taken the previous decision. The clk_dll driver now
hangs directly on the input stage, which saves one buffer.

With these changes early settles within 821 ps at ss_cold and 838 ps at ss_hot,
and it changes at least 116 ps after clk_dll at ff_cold.
