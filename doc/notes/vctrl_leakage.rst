Leakage into vctrl at fast and hot
==================================

Between decisions the loop capacitor holds vctrl alone, so any device current
into it drifts the line. The budget is 10 nA at ff and 125 C at both supply
ends, which is about 0.15 ps of drift a cycle.

The first pump had a reset PMOS of 8/0.15 um and an acquire up switch of
4/0.15 um, each standing off with its far side at vdda. The vctrl_leak bench
(pump and replica bias idle, vctrl released at 0.62 V, drift over 1 us taken
as C dV/dt on 8.2 pF) read 628 nA at 1.98 V and 309 nA at 1.62 V, upward.

The pfet_01v8 at 0.15 um has a much lower threshold and strong DIBL. Single
devices biased as in the pump (ff, 125 C, 1.98 V, drain at 0.62 V) gave:

============================  ============
Device, off                   Leakage (nA)
============================  ============
pfet 8/0.15 (old reset)       403
pfet 4/0.15 (old acquire up)  186
pfet 8/0.15, two stacked      27
pfet 6/0.25                   0.08
pfet 8/1                      0.06
nfet 2/0.15 (acquire down)    0.18
============================  ============

From 0.25 um up the pfet leaks no more than its drain junction. We changed:

- the reset PMOS to 16/0.5 um, which brings vctrl to within 50 mV of vdda
  in 30 ns at tt and 52 ns at ss_cold (row at most 100 ns);
- the acquire switches to 8/0.25 um (pfet) and 3/0.25 um (nfet), at the
  W/L of the devices they replace.

The tracking switches stay at 0.15 um to keep their channel charge small.
Their far side is held at idle, within the buffer offset of vctrl (16 mV at
ff, 125 C, 1.98 V), so they leak about 0.01 nA each. The acquire sources
stay clamped to the rails while acq is low, because the long switches no
longer need them parked at vctrl.

Results
-------

The hand estimate sums the single-device currents of every device on vctrl
at 0.62 V, with idle 16 mV above it.

=================  ==============  =============
Case               Estimate (nA)   Bench (nA)
=================  ==============  =============
old, 1.98 V        589             628
old, 1.62 V        284             309
new, 1.98 V        0.13            0.16
new, 1.62 V        0.13            0.16
=================  ==============  =============

The estimate covers the switches, dummies and reset device only, and the
bench takes the worst of five 200 ns windows. What remains is junction
leakage, mostly of the 16 um reset drain.
