Hit receiver
============

The receiver is a weak inverter followed by a restoring chain. The hit
drives the weak stage directly, and its falling output (node t) is set by a
43 kohm high_po resistor in the NMOS leg and the gate capacitance on t. The
trim loads are fifteen equal NMOS gate capacitors on t, grouped 1, 2, 4 and
8 by their channel plates (y0 to y3). A trim bit drives its plate low through
an NMOS switch whose gate is the trim pin, which puts the loads in inversion.
With the bit low, a small PMOS parks the plate at vdda and the loads stay in
depletion. Every load is its own instance, so a bit holds exactly its count
of units.

The restoring inverter after t switches near 0.7 V. The RC fall to a fixed
threshold lasts longer at 1.98 V than at 1.8 V, and this offsets the low
resistor corner at ff_cold. Four more inverters taper up to the output,
which drives 20 flip-flop clock pins and 30 fF of wire.

Ports
-----

=========== ===== =====================================================
Port        Dir   Description
=========== ===== =====================================================
in          in    hit or clock, 1.8 V through 50 ohm
trim0-trim3 in    static load code, trim3 is the 8-unit bit
out         out   rising edge after in rises
vdda, vss   power analog supply and ground
=========== ===== =====================================================

Results
-------

From the hit_receiver bench (codes 0 to 15 in 5 ns slots):

======== ========= ========= ========== ========= ========
Corner   Step min  Step max  Code 8     Out rise  Out high
======== ========= ========= ========== ========= ========
tt       64.9 ps   70.6 ps   1504 ps    87 ps     1385 ps
ss_hot   66.1 ps   69.6 ps   1706 ps    105 ps    1685 ps
ss_cold  68.9 ps   74.5 ps   1974 ps    117 ps    1450 ps
ff_cold  61.6 ps   67.7 ps   1303 ps    72 ps     1322 ps
======== ========= ========= ========== ========= ========

Every corner is monotonic. The mean step at tt is 67.2 ps. "Out high" is the
output high time for a 2 ns input high time at code 8, which is what the
clock receiver sees at 250 MHz.

Power of three receivers at tt, with one on the 250 MHz clock and two on
10 MHz hits, is about 111 uW (136 uW at ff_cold). About 60 uW of it charges
the 70 fF output load, so the 0.1 mW estimate is exceeded by about a tenth.

Design notes
------------

- The first cut used a 29 kohm resistor and gave steps of 46 to 49 ps at tt,
  well below the 90 ps that the gate capacitance alone predicts. A load that
  is switched off still puts its depletion and overlap capacitance on t, so
  only about 70% of a unit's gate counts as a step. The resistor was raised
  to 43 kohm.
- With a minimum-length PMOS after the restoring inverter, the falling
  output came about 0.3 ns after the input fell, while the rising output
  came 1.5 ns after the input rose. The clock receiver then gave a 0.8 ns
  high time at tt, which would leave only three taps high in the sampled
  pattern. The PMOS of the second inverter is now 1 um long, which delays
  the falling output by about 0.6 ns and gives 1.4 ns of high time.
- The output rose in 152 ps with one inverter between the restoring stage
  and the output. Two more inverters were added, with a 9 um output PMOS.
- At ss_cold the t node of codes 13 to 15 had not crossed the threshold
  when a 2 ns input pulse ended, so the hit was lost. Hits are held high
  for much longer in use, and the bench holds them for 3 ns. The clock
  receiver, at code 8, crosses about 0.5 ns before its input falls at
  ss_cold.

Open points
-----------

- The output rise is 105 ps at ss_hot and 117 ps at ss_cold.
- Codes 13 to 15 need an input high time above about 2.3 ns at ss_cold.
