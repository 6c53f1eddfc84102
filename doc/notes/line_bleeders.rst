Starved line too long with weak bleeders
========================================

The first sizing used bleeders of 0.42/8 um (NMOS) and 0.42/4 um (PMOS).
At vctrl = 0.2 V the line is set by the bleeders alone, and a six-cell chain
gave 852 ps a cell at tt, so 13.6 ns for sixteen cells. The slow corners add
a factor of 1.6, which put the most-starved line near 5T at ss_cold, past
the 4T where the range detector on taps 4, 8 and 12 aliases.

We halved both bleeder lengths (0.42/4 um and 0.42/2 um, also in the
replica). The starved line is now 9.7 ns at tt, 5.5 ns at ff_cold and
13.6 ns at ss_cold in the delay table, inside the 1.3T floor and the 4T
ceiling.

The ratio between the slowest and the fastest starved line is about 3.3,
because the bleeder current follows mobility and supply. At ss_hot the
starved line comes out at 18.4 ns (4.6T), so the ceiling holds at ss_cold
only. A bleeder current with less spread across corners would be needed to
hold it at ss_hot as well.
