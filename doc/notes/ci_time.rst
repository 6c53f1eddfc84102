CI over its time limit
======================

The landing run of commit f8feef3 did not finish within CI's 7200 s. Its simulated
tree was the one that had landed as ace7465 in 5438 s. A clean-clone CI of commit
91bf798 (the same simulated tree) on an Intel Xeon at 2.00 GHz took 10449 s and 811.9
CPU-minutes of ngspice analysis, against 458.7 CPU-minutes for the same tree on the
machine of the previous run. Nothing simulated had changed: the machines differ by
about 1.8 times, and the tree had no margin for a slow one.

Where the time goes
-------------------

Scratch runs of the power deck's circuit (whole circuit, 6,171 transistors, 50 ps
ceiling, reltol 3e-3) with ``rusage all``, not committed:

- ff_cold, 60 ns from the warm start: 1,426 accepted time points, 16 rejected,
  16,272 Newton iterations (11.4 a point), 402 s of transient analysis, of which 324
  s is device evaluation, 45 s factoring and 11 s solving.
- tt, 200 ns: 4,618 points, 30,306 iterations (6.6 a point).

So about four fifths of the CPU is evaluating the transistors, and the cold corner's
cost is its iterations per point, not rejected steps. With ``itl4=40`` the ff_cold run
took the same 16,272 iterations; with ``method=gear`` it took 23,471 and 1.49 times
the time.

Memory sets how many runs share the machine. The whole circuit holds 3.7 GB, about 0.6
MB a transistor, also with ngspice's ``ngbehavior=hsa`` (which signoff sets and which
keeps only the used bin of each binned model: an expanded listing shows one
``nshort_model.40`` card for each nfet). A chain of 800 kit inverters held 1.09 GB
with hsa against 1.47 GB without. In valgrind's massif on 200 inverters, 247 of the
281 MB at the peak came from one call path, allocated before the transient and held to
its end (ngspice here has no symbols, so the function is not named). The project can't
change that, so CI keeps five runs at once.

Device bypass: tried, not used
------------------------------

``.options bypass=1`` lets a transistor whose terminal voltages moved less than the
Newton tolerance keep its last evaluation. On the ff_cold run above it cut device
evaluation from 324 s to 164 s and the transient from 402 s to 239 s, with tap 16
within 4 ps of the run without it after the release. In closed loop it is wrong: in a
200 ns tt run with bypass, vctrl rose 4.6 mV while the control sent only down pulses,
and the line came out 68 ps short. Without bypass the same start lowered vctrl by 0.15
mV in 80 ns. The pump's sub-microampere currents integrate on vctrl, and a held
evaluation holds a current that should have changed. No bench uses bypass.

What was changed
----------------

- Warm start at tt. From the lock bench's tt levels (0.6695 V and 0.6130 V) the
  whole circuit started about 5 ps short of the detector's decision point and walked
  there at the tracking step: LOCKED rose 38 and 64 cycles after the release in the
  two interval sets, and at 39 in the power run. Scratch runs of the power deck at
  tt tried three pairs: 0.66917 and 0.6114 V raised LOCKED at 116 ns, 0.66950 and
  0.6111 V not within 120 ns, 0.66885 and 0.6117 V at 60.5 ns, 10 cycles after the
  release. The whole-circuit decks (intervals, power) now read their levels from
  ``benches/whole_level.inc``, with that tt pair and the lock bench's levels at the
  other corners. The block benches that hold the line at the lock level (taps, trim,
  pump_pulse, pump_range) keep ``benches/lock_level.inc``. With the new pair,
  ``signoff sim`` at tt read interval set 1 exact with LOCKED at 60.5 ns (10 cycles
  after the release), set 2 exact with LOCKED at 184.5 ns (40 cycles after its
  release at 23 ns), and 1.971 mW from the power bench (644 s of analysis, against
  1.977 mW and 1010 s before).
- Set 2 gains less because its bench switches open in the clock's high half. At the
  opening vctrl steps up 1.17 mV (0.46 mV in set 1) and vbp down 2.6 mV, so the line
  starts about 10 ps short. In scratch runs of set 2 with vctrl at 0.66860, 0.66885
  and 0.66910 V every decision up to 130 ns was a down step. Opening the switches at
  the same clock phase in both sets would give set 2 the gain of set 1, some 30 cycles
  (about 400 s of analysis); we have not tried it.
- Order. A sign-off run starts the runs of the specification's rows first, in the
  limits file's order, then the project's rows in theirs. The project's longest
  benches (relock, pump_pulse, false_lock) now come first among its own rows.
- The drawn line's configuration runs beside the whole circuit's on the cores that
  it leaves free (at most two runs), instead of before it.

The results of these changes are under Simulation cost in the README.

Levers left
-----------

- Open the set 2 bench switches at the clock phase of set 1 (about 400 s).
- Lock within 100 cycles (pending row locked_within_100). Every closed-loop span pays
  for the walk down the tracking rungs.
- The logic's 5,229 transistors against the plan's 4,000 (pending row
  transistor_budget). Fewer transistors cut each run's CPU and its memory, so more runs
  could share the machine.
