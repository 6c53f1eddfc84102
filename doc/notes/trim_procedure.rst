Trim procedure
==============

The STOP receiver carries the trim code, and START and the clock receiver are
tied to code 8, so the trim reaches both signs. The procedure fires START
and STOP from one edge, reads the offset from the converter and sets
TRIM[3:0]. It is written as pure functions in model/trim.py, and the trim
bench runs it on transistors. The procedure calls fire(code, phases), which
returns the two sampler banks' patterns of each pair. On a chip, fire() hands
back each pair as a START pattern with its front at bin 0 and a STOP pattern
with its front at the pair's signed result (signed_result of 16 COUNT + CODE
and NEG), which the decoder reads back exactly for results within 7 LSB
either way.

Normal operation
----------------

1. A first burst of 24 pairs is fired at code 8. The phases of the pairs
   after the reference edge are stratified, with one pair in each 24th of an
   LSB, and every one of the 16 bins is used at least once. The fraction of
   an LSB is therefore dithered evenly, so the mean code difference measures
   the offset to about 1/24 LSB.
2. Each result is read as a signed difference (a result with NEG = 1 is the
   two's complement of its magnitude in 12 bits). The mean is the offset.
3. The code is 8 - round(offset / unit), clipped to 0..15, with the nominal
   unit of 67 ps (0.268 LSB). A late STOP gives a smaller code.
4. A second burst of 12 pairs at the picked code measures the residual. The
   unit is estimated from the two bursts, and the procedure keeps the picked
   code or moves one code up or down, whichever the estimate puts closest to
   zero. An estimate outside half to twice the nominal unit is replaced by
   the nominal unit.

The seeds of the two bursts are fixed strings ("trim first burst" and "trim
second burst"), so every run fires the same phases. The phases are fired in
rising order, one pair at a time, each after VALID of the pair before has
fallen, because a channel ignores edges for 3 to 4 reference cycles after an
accepted one. Bin 0 and bin 15 are always used, so a
burst holds a pair with a reference edge between its hits for either sign of
an offset above one LSB.

Front decoder
-------------

The 16 sampled taps p[0..15] pass a circular majority, q[k] = maj(p[k-1],
p[k], p[k+1]), and the code is the one k with q[k] = 1 and q[k+1] = 0. A
pattern with no such k or more than one is a decode failure, which the
procedure never averages in. The trim bench reads the two sampler banks this
way and takes STOP minus START wrapped to -8..+7 LSB, which equals the
logic's signed result for pairs within two LSB.

Trim bench
----------

The bench simulates the three receivers, the delay line and its replica bias
open loop with vctrl at the typical lock level (0.711 V, where 16 cells
span 4 ns), and two banks of 16 sky130_fd_sc_hd__dfxtp_1 on taps s0 to s15.
The START bank is clocked by the START receiver and the STOP bank by the
STOP receiver. Skews of +1.5 and -1.5 LSB are added at the STOP source, and
the two cases run as separate simulations side by side.

The second simulation of each case also fires two pairs at each neighbour of
the picked code, which the procedure does not read. The residual is taken
from the sampler clock edges of the pairs at the final code: the crossing of
the STOP receiver output minus that of the START receiver output, in LSB. The
skew at the source stands for the untrimmed offset of the STOP path, so it
stays in this difference.

=============== =====================================================
Figure          Meaning
=============== =====================================================
residual_lsb    worst magnitude over the two cases of the offset after trim
code_plus       final code with +1.5 LSB of skew
code_minus      final code with -1.5 LSB of skew
decode_failures sampled patterns that the decoder rejected
span_ns         simulated time of one case, both bursts
=============== =====================================================

The vctrl lock level is typed into the bench. A stale value changes the tap
spacing slightly, which moves the codes but not the clock-edge residual.

Cost
----

Each case runs two simulations of about 1,400 transistors, 113 ns for the
first burst and about 85 ns for the second. The first version of the bench
fired each neighbour code twice with two idle periods around each code
change, and took 38 CPU-minutes at tt. One pair per neighbour and one idle
period bring this down by about a tenth.

An attempt to go further with KLU and a 50 ps ceiling on the time step gave
tap patterns that drifted along the burst, and 19 of 48 samples failed to
decode. Both were taken out, and the bench keeps a 20 ps ceiling.
