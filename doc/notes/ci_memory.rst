Sign-off runs killed for memory
===============================

The first complete sign-off run started eight ngspice runs at once, one for each
core. A whole-circuit deck (about 4,900 transistors of kit models) holds about 3 GB,
and with eight of them and the other runs the 24 GB machine ran out of memory: the
kernel killed five interval runs, which then count as failures.

CI now passes ``-j`` to ``signoff run`` with at most six runs at once. The same run
showed a bench error: the power deck computed its figure from ``.meas`` results,
which its control section can't see, so it printed no power_mw. The measures now run
in the control section after the transient.

The loop rework's whole circuit (6,171 transistors) holds 3.7 GB a run, read from
ngspice's own report and from the kernel's log. In the sign-off run of commit ffdf1e9
with six runs at once, its whole-circuit runs overlapped with a lock run
started beside them, and the kernel killed three interval runs (tt sets 1 and 2,
ss_hot set 2). CI now runs at most five at once, 18.5 GB for five whole-circuit runs,
and no other simulation may share the machine while it runs.
