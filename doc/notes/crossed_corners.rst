Block benches at crossed corners
================================

The locked corners pair slow transistors with 1.62 V and high resistors, and
fast transistors with 1.98 V and low resistors. We ran each block's short
bench once, outside CI, at the other combinations that the specification's
ranges allow. The runs used a scratch configuration with its own corners and
the block rows, on the schematic. The line, receiver, detector and pump-buffer rows
were run on the blocks of the current circuit. The pump rows (reset to leakage) and
the tracking steps and pump_step were run on the reworked pump of ``dll_loop_rework.rst``, which is
in the project's history and not in the current circuit.

=============  =======  ======  =======  ==========
Crossing       Process  Supply  Temp.    Res./cap.
=============  =======  ======  =======  ==========
sf_mid         sf       1.8 V   27 C     typical
fs_mid         fs       1.8 V   27 C     typical
ff_hot_low     ff       1.62 V  125 C    low
ff_hot_high    ff       1.98 V  125 C    low
ss_cold_high   ss       1.98 V  -40 C    high
ss_hot_rlow    ss       1.62 V  125 C    low
ff_cold_rhigh  ff       1.98 V  -40 C    high
=============  =======  ======  =======  ==========

Results
-------

Rows missed are marked with an asterisk.

==============  ======  ======  ==========  ===========  ============  ===========  =============
Figure          sf_mid  fs_mid  ff_hot_low  ff_hot_high  ss_cold_high  ss_hot_rlow  ff_cold_rhigh
==============  ======  ======  ==========  ===========  ============  ===========  =============
fully on (T)    0.38    0.38    0.42        0.31         0.35          0.56         0.27
starved (T)     2.26    2.84    4.29 *      3.68         1.90          4.63 *       1.38
trim step (ps)  68.4    63.3    48.8 *      63.5         83.3          52.1 *       81.0
offset (ps)     0.49    0.54    0.54        0.47         0.56          0.48         0.36
settle (ps)     562     544     623         484          520           838          390
hold (ps)       173     174     196         145          159           275          116
margin (deg)    86.8    85.9    86.0        85.4         87.0          86.1         86.9
reset (ns)      33.2    27.3    29.9        21.7         27.6          33.4         25.1
acquire (mV)    50.3    48.3    54.0        73.7         45.8          53.1         45.5
balance         0.95    0.95    0.95        1.00         0.97          0.93         0.97
floor (V)       0.001   0.001   0.002       0.000        0.001         0.002        0.001
ceiling (V)     1.79    1.79    1.61        1.98         1.97          1.61         1.98
leakage (nA)    0.004   0.004   0.16        0.17         0.004         0.16         0.004
==============  ======  ======  ==========  ===========  ============  ===========  =============

The limits are: fully-on line at most 0.8 T, starved line from 1.2 T to 4 T,
trim step at least 54 ps, detector offset at most 3 ps, settling at most
1000 ps, clock to early at least 50 ps, buffer phase margin at least 60
degrees, and the pump rows as in the configuration.

pump_step, run at the two fast and hot crossings only, moves the line 0.58 ps
(1.62 V) and 2.44 ps (1.98 V) per tracking event, against 3 ps.

Tracking steps
--------------

pump_range sets vctrl to the lock level of the locked corner that its
expression picks, which at ff and 125 C is ss_hot's 0.722 V instead of about
0.62 V. The replica gives more current there, so the tracking step reads
high. With the tracking device at half current (w 0.7, l 2 in the replica)
the figures are:

=============  ===========  =========  ===========  ==========
Crossing       vctrl (V)    Up (mV)    Down (mV)    Share (mV)
=============  ===========  =========  ===========  ==========
sf_mid         0.706        0.065      0.058        0.007
fs_mid         0.706        0.045      0.034        0.011
ff_hot_low     0.722        0.087      0.076        0.009
ff_hot_low     0.62         0.047      0.030        0.017
ff_hot_high    0.722        0.098      0.076        0.020
ff_hot_high    0.62         0.056      0.029        0.026
ss_cold_high   0.679        0.038      0.026        0.012
ss_hot_rlow    0.722        0.060      0.058        0.001
ff_cold_rhigh  0.679        0.060      0.047        0.013
=============  ===========  =========  ===========  ==========

At its own lock level, ff at 125 C and 1.98 V comes closest to the share row
(0.026 mV against 0.03).

Open cases
----------

- The most-starved line exceeds 4 T at ff, 125 C, 1.62 V (4.29 T) and at ss,
  125 C with low resistors (4.63 T), where the range detector on taps 4, 8
  and 12 can alias. The bleeder current follows mobility and supply.
- The trim step falls to 48.8 ps at ff, 125 C, 1.62 V and 52.1 ps at ss,
  125 C with low resistors, against 54 ps.
