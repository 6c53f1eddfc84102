Cost of the cold corners
========================

The whole-circuit runs at ff_cold took about twice the CPU of tt per simulated
nanosecond. We ran the first 80 ns of the reworked lock deck of ``dll_loop_rework.rst`` (DLL with
the control netlist, reltol 3e-3, 50 ps step ceiling) with ``rusage all`` at both corners and at crossings
of them:

============================= ============ ============ =========== ==============
Run                           Timepoints   Iterations   Per point   Analysis (s)
============================= ============ ============ =========== ==============
tt, 27 C                      1922         10759        5.6         127
ff, 1.98 V, -40 C (ff_cold)   2156         22647        10.5        227
ff, 1.98 V, 27 C              1880         11534        6.1         189
tt, 1.8 V, -40 C              1901         15010        7.9         236
============================= ============ ============ =========== ==============

The timepoints hardly change. The Newton iterations per timepoint double at -40 C
and rise by 40% at tt, so the cost comes from temperature, not from the fast
process. The analysis times are less reliable than the counts, because the machine
was loaded differently during each run.

We tried to lower the iterations at ff_cold with abstol = 1e-10, vntol = 1e-5,
gmin = 1e-10, rshunt = 1e10 and method = gear. None moved the count by more than 8%,
so none is used. A step ceiling of 200 ps halved the timepoints at tt but moved the
line delay by about 100 ps with 50 ps of scatter from edge to edge, which no lock or
interval figure can take, so the ceiling stays at 50 ps.
