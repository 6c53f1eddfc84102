Step ceilings of the block benches
==================================

ngspice's truncation-error control does not limit the time step on this circuit, so
each deck's step ceiling sets its timing error. We ran every block bench at tt three
ways: at the ceiling it had (20 ps, pump_range 100 ps, pump_step 50 ps), at 10 ps, and
converged (5 ps ceiling, reltol 1e-4). Each judged figure is compared with a fifth of
its row's tolerance, which we read as the row's limit. For the pump balance band (0.8
to 1.25) we take the 0.2 between a balanced pump and the lower bound, and a count row
must not change at all.

The outcome:

- Every block figure is within a fifth of its row at its old ceiling, except the pump's
  charge-sharing step (pump_share), which moves by a full fifth at 100 ps.
- At 10 ps every figure is within a fifth of its row, most of them by a factor of ten
  or more.
- line_range, taps, phase_detector, pump_step and hit_receiver now run at 10 ps, as the
  accuracy rule asks of picosecond rows on block benches. pump_range moves to 10 ps as
  well, because of the charge-sharing step. pump_buffer has no transient and is
  unchanged.
- The converged worst tap DNL over the 20 samples is 0.25003 LSB, just above the
  0.25 LSB row. The 10 ps run reads 0.24956 and meets it, so the row is met by the
  numerical error and has no real margin.

Runs
----

All figures below come from the schematic of the circuit at commit b243e01, at tt,
run with ``signoff sim`` with at most two runs at once on a machine that was running
six other ngspice jobs. The converged and 10 ps copies are the committed decks with
only the ``.tran`` step field changed (both ``tran`` commands in line_range) and, in
the converged copy, ``.options reltol=1e-4`` added. pump_step already runs at reltol
1e-4, so only its ceiling changed. The 10 ps column is the run of the committed deck
after the change, which is the same deck as the 10 ps copy. For pump_range both were
run and gave the same figures. A shift is the figure at a ceiling less the converged
figure.

CPU is ngspice's own "Total analysis time" of each run, as ``tools/bench_cpu.py``
reads it, without the time to load the models. On a shared machine it is a rough
guide.

line_range
----------

The line_range rows are judged at ss_hot, ss_cold and ff_cold. The comparison is made
at tt, with T = 4 ns.

================  =============  =======  =======  ==========  =================  =============
Figure            Row            20 ps    10 ps    5 ps, 1e-4  Shift, 20/10 ps    Fifth
================  =============  =======  =======  ==========  =================  =============
fully_on_periods  at most 0.8 T  0.37907  0.37558  0.37470     +0.0044/+0.0009 T  0.16 T
starved_periods   1.2 T to 4 T   2.4412   2.4414   2.4414      -0.0002/0.0000 T   0.24 T, 0.8 T
Analysis CPU (s)                 41.8     103.6    165.2
================  =============  =======  =======  ==========  =================  =============

At 20 ps the fully-on line reads 17.5 ps long, and at 10 ps 3.5 ps.

taps
----

The comparison first uses the nominal run without mismatch (``--samples 0``):

================  ================  ======  ======  ==========  ===================  ========
Figure            Row               20 ps   10 ps   5 ps, 1e-4  Shift, 20/10 ps      Fifth
================  ================  ======  ======  ==========  ===================  ========
dnl_lsb           at most 0.25 LSB  0.0204  0.0200  0.0200      +0.0004/0.0000 LSB   0.05 LSB
inl_lsb           at most 0.5 LSB   0.0596  0.0601  0.0603      -0.0007/-0.0002 LSB  0.1 LSB
line_ns           none              3.9813  3.9789  3.9782      +3.1/+0.7 ps
Analysis CPU (s)                    14.9    28.9    45.6
================  ================  ======  ======  ==========  ===================  ========

Because the DNL row had almost no margin in the sign-off run, we also ran all 20
mismatch samples at each ceiling. The draws are the same in the three sets (the
20 ps set reproduces the sign-off run's 0.249 LSB and 0.36 LSB). The 10 ps set is the
committed bench as judged (``signoff sim signoff/tuned_taps.toml taps --corner tt``);
the other two ran from copies with the same rows.

====================================  ================  =======  =======  ==========  ===================  ========
Figure, 20 samples                    Row               20 ps    10 ps    5 ps, 1e-4  Shift, 20/10 ps      Fifth
====================================  ================  =======  =======  ==========  ===================  ========
dnl_lsb, worst (sample 17)            at most 0.25 LSB  0.24898  0.24956  0.25003     -0.0011/-0.0005 LSB  0.05 LSB
dnl_lsb, largest shift of any sample                    0.0022   0.0007
inl_lsb, 3 sigma                      at most 0.5 LSB   0.3657   0.3657   0.3653      +0.0004/+0.0004 LSB  0.1 LSB
Analysis CPU, 20 runs (min)                             6.9      9.7      23.3
====================================  ================  =======  =======  ==========  ===================  ========

Sample 17 sets the DNL row at every ceiling. Its converged DNL is 0.03 mLSB over the
limit, and it passes the converged copy's row only because the figure is printed to
four places. At 10 ps the row is met by half a mLSB of step error. The shift is far
inside the fifth, so 10 ps is the right ceiling, but the row has to be treated as
at its limit: any change to the line or its loads can fail it.

pump_buffer
-----------

pump_buffer runs an operating point and an AC sweep with no transient, so it has no
step ceiling. Its phase margin reads 86.44 degrees both at the default reltol and at
reltol 1e-4 (row: at least 60 degrees, a fifth is 12 degrees). Its analysis CPU is
0.03 s.

pump_range
----------

================  ================  ========  ========  ==========  ===================  ========
Figure            Row               100 ps    10 ps     5 ps, 1e-4  Shift, 100/10 ps     Fifth
================  ================  ========  ========  ==========  ===================  ========
reset_ns          at most 100 ns    17.269    17.269    17.269      0/0 ns               20 ns
acquire_mv        at least 25 mV    23.876    23.977    23.978      -0.102/-0.001 mV     5 mV
acquire_ratio     0.8 to 1.25       0.95168   0.95475   0.95472     -0.0030/+0.0000      0.04
track_mv          at most 0.075 mV  0.0408    0.0448    0.0451      -0.0043/-0.0003 mV   0.015 mV
share_mv          at most 0.03 mV   0.0038    0.0085    0.0098      -0.0060/-0.0013 mV   0.006 mV
vctrl_floor       at most 0.2 V     0.048019  0.047902  0.047897    +0.00012/+0.00001 V  0.04 V
vctrl_ceiling     at least 1.5 V    1.718954  1.718960  1.718960    -0.000006/0 V        0.3 V
Analysis CPU (s)                    1.4       14.6      32.3
================  ================  ========  ========  ==========  ===================  ========

The charge-sharing step is the vctrl change over a 10 ns window in which up and dn
pulse together, about 10 uV, so a few microvolts of error in the charge each edge
injects is a large part of it. At 100 ps the step reads 6.0 uV low, exactly a fifth
of the 30 uV row, so the bench now runs at 10 ps, where it reads 1.3 uV low. The
acquire step misses its row at tt at every ceiling, as listed in ``signoff/pending``.

phase_detector
--------------

The detector's inputs are PWL edges, whose corners are breakpoints, so the bench was
already close at 20 ps.

=================  ===============  =====  =====  ==========  ================  ======
Figure             Row              20 ps  10 ps  5 ps, 1e-4  Shift, 20/10 ps   Fifth
=================  ===============  =====  =====  ==========  ================  ======
offset_ps          at most 3 ps     0.581  0.520  0.503       +0.078/+0.017 ps  0.6 ps
settle_ps          at most 1000 ps  544.6  549.6  552.2       -7.6/-2.6 ps      200 ps
clock_to_early_ps  at least 50 ps   168.8  169.2  169.3       -0.5/-0.1 ps      10 ps
Analysis CPU (s)                    23.0   38.2   76.3
=================  ===============  =====  =====  ==========  ================  ======

pump_step
---------

The step is taken against a twin line launched together with the pumped one, so most
of the line's own timing error cancels.

================  ============  =====  =====  ==========  ================  ======
Figure            Row           50 ps  10 ps  5 ps, 1e-4  Shift, 50/10 ps   Fifth
================  ============  =====  =====  ==========  ================  ======
step_ps           at most 3 ps  0.849  0.923  0.936       -0.087/-0.013 ps  0.6 ps
step_up_ps                      0.849  0.923  0.936
step_down_ps                    0.615  0.614  0.592
Analysis CPU (s)                144.5  170.0  266.6
================  ============  =====  =====  ==========  ================  ======

All three runs are at reltol 1e-4, the deck's own. At that reltol 10 ps costs only
1.2 times 50 ps.

hit_receiver
------------

================  ==============  ======  ======  ==========  ================  =========
Figure            Row             20 ps   10 ps   5 ps, 1e-4  Shift, 20/10 ps   Fifth
================  ==============  ======  ======  ==========  ================  =========
trim_step_min_ps  at least 54 ps  64.895  65.529  65.760      -0.865/-0.231 ps  10.8 ps
nonmonotonic      0               0       0       0           0/0               no change
Analysis CPU (s)                  19.3    39.5    88.1
================  ==============  ======  ======  ==========  ================  =========

Other corners
-------------

The README's results come from the sign-off run of commit d1876bd at the old
ceilings. Every met block row has more margin at its worst corner there than the
shift measured at tt, so the rule called for no other corner. We still ran the
committed 10 ps benches once at ss_hot, ss_cold and ff_cold (schematic), to confirm
the rows and to measure the cost:

=====================  =============  ====================  ============  =====================  ==================
Row                    Worst corner   d1876bd, old ceiling  Margin        tt shift, old ceiling  10 ps, same corner
=====================  =============  ====================  ============  =====================  ==================
line_fully_on          ss_hot         0.565 T               0.235 T       +0.0044 T              0.5625 T
line_most_starved      ff_cold        1.381 T               0.181 T       -0.0002 T              1.3794 T
line_starved_ceiling   ss_cold        3.41 T                0.59 T        -0.0002 T              3.4102 T
detector_offset        worst of four  0.58 ps               2.42 ps       +0.078 ps              0.520 ps (tt)
detector_settle        ss_hot                                             -7.6 ps                842.5 ps
detector_hold          ff_cold                                            -0.5 ps                114.7 ps
tracking_step          ss_cold        1.36 ps               1.64 ps       -0.087 ps              1.298 ps
trim_step_min          ff_cold        61.6 ps               7.6 ps        -0.865 ps              62.643 ps
trim_monotonic         all four       0                     0             0                      0
pump_buffer_stability  worst of four  85.2 degrees          25.2 degrees  0 (no transient)       unchanged
=====================  =============  ====================  ============  =====================  ==================

Every row holds at every corner at 10 ps. As in the sign-off run, line_range reads
a 4.63 T starved line at ss_hot, which no row judges (crossed_line_starved in
``signoff/pending``).

The README gives no per-corner figures for the pump rows other than the acquire step.
pump_range at 10 ps (schematic):

================  =======  =======  =========
Figure            ss_hot   ss_cold  ff_cold
================  =======  =======  =========
reset_ns          23.42    27.22    12.569
acquire_mv        16.889   15.546   34.206
acquire_ratio     0.94594  0.91141  0.9564
track_mv          0.0544   0.0466   0.0536
share_mv          0.0018   0.0159   0.0219
vctrl_floor       0.16271  0.16238  0.0031506
vctrl_ceiling     1.4408   1.4383   1.9595
Analysis CPU (s)  15.9     13.1     13.9
================  =======  =======  =========

The acquire step at both ss corners and the ceiling at both ss corners miss their
rows, as in the sign-off run, and stay in ``signoff/pending``. The closest met row is
the charge-sharing step at ff_cold, 8.1 uV inside its limit, against a 1.3 uV shift
at tt and 10 ps.

Cost
----

The table lists the analysis CPU of every run that the sign-off makes of each bench,
measured here at 10 ps on the runs above (tt and the three corners, taps as 20
samples at tt). Beside it is the README's figure at the old ceilings, from the
clean-clone run of d1876bd with six jobs at once. That run was slower per run than
this machine (its 20 taps samples took 14.8 CPU-minutes at 20 ps, against 6.9 here),
so the last column scales it by the tt ratio measured here to give the new cost in
its terms. A finer ceiling costs the cold corners relatively less than tt, so the
scaled column errs high.

==============  ====  ===========  =============  =====================  =================  ====================
Bench           Runs  tt, old (s)  tt, 10 ps (s)  All runs, 10 ps (min)  README, old (min)  README x ratio (min)
==============  ====  ===========  =============  =====================  =================  ====================
line_range      3     41.8         103.6          5.6                    7.2                17.8
taps            20    6.9 min      9.7 min        9.7                    14.8               20.8
pump_buffer     4     0.03         0.03           0.0                    0.0                0.0
pump_range      4     1.4          14.6           1.0                    0.3                3.1
phase_detector  4     23.0         38.2           3.1                    5.7                9.5
pump_step       4     144.5        170.0          13.6                   22.2               26.1
hit_receiver    4     19.3         39.5           3.3                    4.1                8.4
All             43                                36.3                   54.3               85.7
==============  ====  ===========  =============  =====================  =================  ====================

At 10 ps the block benches take 36 CPU-minutes of a sign-off run on this machine, and
about 86 in the terms of the README's run against its 54 at the old ceilings.
pump_step is the largest, at 3 to 4 minutes a corner, and no block run comes near
the 50-minute target for one run.

Not covered
-----------

- The lock, relock, false_lock, intervals and power decks (50 ps, reltol 3e-3) and the
  trim bench (20 ps) are not in this note. Their ceilings follow the closed-loop and
  whole-circuit parts of the accuracy rule and need their own comparison.
- The converged runs are at tt only. The other corners were judged by margin and
  rerun only at 10 ps.
- There is no model or flow bench yet, and pump_pulse has no bench in this tree.
- Everything here is the schematic. Once the line is drawn, the benches that use it
  should be compared again on the extracted line.
