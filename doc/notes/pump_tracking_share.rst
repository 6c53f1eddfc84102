Tracking steps unequal on the replica current
=============================================

Once pump_range took its tracking current from the replica bias and cut the
pulses with an and3b gate for two sixteenths of a period, the down step came
out smaller than the up step, and up and down together left a net upward
step. With the tracking device at half current (about 1 uA at lock) we saw at
tt:

==========  ========  =========  ==========
On-time     Up (mV)   Down (mV)  Share (mV)
==========  ========  =========  ==========
250 ps      0.026     0.000      0.026
500 ps      0.054     0.028      0.025
1000 ps     0.109     0.084      0.024
==========  ========  =========  ==========

Both steps grow at the same 0.11 mV/ns, so the current was right. Each down
event added a fixed 0.23 fC upward, whatever its length. The 0.84/0.15 um
nfet steering switches are fully on at the lock level and carry about 0.6 fC
of channel charge, and more of it is taken from vctrl at turn-on than is
returned at turn-off. The pfet switches hardly invert under body effect near
0.7 V, so the up side shows almost none. The dummy on vctrl does not help,
because its own charge returns within every pulse. Removing it changed the
share by less than 0.001 mV.

We made both nfet steering switches 0.42/0.15 um. At tt the down step is now
0.044 mV against 0.054 up, and the share is 0.0085 mV. Making the pfet
switches the same size changed nothing.

Figures with the tracking device at half current (w 0.7, l 2 in the replica):

========  ===============  ===============  ==========
Corner    Up (mV)          Down (mV)        Share (mV)
========  ===============  ===============  ==========
tt        0.054            0.044            0.009
ss_hot    0.047            0.046            0.001
ss_cold   0.067            0.085            0.019
ff_cold   0.076            0.060            0.016
========  ===============  ===============  ==========

The tracking step row (at most 0.075 mV) is still missed at ss_cold and
ff_cold. At ss_cold the lock level is 0.83 V, where the replica gives about
1.3 uA, and the down mirror runs about 25 % above the up mirror.
