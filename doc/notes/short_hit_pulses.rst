Short hit pulses at the slow corners
====================================

The hit receiver delays a rising edge by letting its weak stage's node ``t`` fall
through the high-resistance poly resistor into the trim loads, and the restoring stages
switch when ``t`` crosses their threshold. While ``t`` is still falling, an input that
returns low pulls it back up through the weak stage's PMOS. A pulse shorter than the
time that ``t`` needs to reach the threshold therefore never reaches the logic, and the
receiver filters it whole.

The packed interval sets of the sign-off run of commit ffdf1e9 found this at both slow
corners. Set 1 fires the 20 LSB pair's START as a 1.5 ns pulse with a second edge
2.75 ns after the first, and the 48 LSB pair's STOP as a 1.75 ns pulse with a second
edge 3 ns after the first. Set 2 keeps the same pulse shapes without the second edges.
Read from the runs' waveforms at the receivers' outputs (``xdut.start_int``,
``xdut.stop_int``), schematic, 50 ps ceiling:

.. list-table::
   :header-rows: 1

   * - Corner
     - Receiver delay, 3 ns pulse
     - 2.5 ns pulse
     - 1.75 ns pulse
     - 1.5 ns pulse
   * - ss_hot
     - 1.89 ns (START)
     - passed, 2.0 ns wide at the output
     - passed (STOP)
     - lost (START)
   * - ss_cold
     - 2.20 ns (START)
     - passed
     - lost (STOP, both sets)
     - lost (START, both sets)
   * - tt, ff_cold
     -
     - passed
     - passed
     - passed

A lost first pulse makes the ring that follows it the hit, so the 20 LSB pair read 9
(the START 2.75 ns late) at ss_hot and ss_cold, and the 48 LSB pair read 60 (the STOP
3 ns late) at ss_cold. In set 2 at ss_cold, where no ring follows, the pairs with a lost
STOP or START gave no result. interval_error, cycle_slips and latency stand in
``signoff/pending`` for it.

The specification gives no minimum width for a hit, and a ringing gate-drive or
switch-node edge in a buck converter can be shorter than 2 ns. The fix we intend is to
capture the edge before the delay, with a latch that the input sets and the receiver's
own output clears once the delayed edge has passed, so that the trim delay acts on a
level that can't be withdrawn. It is not built yet, and until it is, the README's port
table asks for hit pulses of at least 2.5 ns.
