Logic simulated as extracted cells
==================================

The specification's power row is judged on the view that it asks for: the
configuration ``signoff/tuned_taps_extracted.toml`` runs the power bench
(``benches/power_extracted.sp``) with every sky130_fd_sc_hd cell extracted from the
kit's own layout, a wire estimate on each logic net (``build/tdc_logic_wired.spice``)
and the drawn delay line extracted. signoff extracts a kit cell when the configuration
gives it a ``[[cell]]`` entry with ``schematic = ""`` and ``parasitics = "c"``.
``tools/kit_cells.py`` writes one for every cell that the wired netlist, the top level
and the deck instantiate, and ``tests/test_kit_cells.py`` holds the list to them. The
power figures and the attempts to meet the row are in ``power_attempts.rst``.

Every other bench still simulates the logic from the kit's plain cell netlists, which
carry no junction areas, inner wiring or wire estimate (logic_extraction in
``signoff/pending``). With the cells extracted this tree's DLL control does not lock at
ss_hot or ss_cold (below), and a CI with every bench on that view was put at about 130
minutes.

``tools/logic_netlist.py --wires`` puts a wire estimate on each net that a logic cell
drives.
Its length follows the fanout table of the hd Liberty's default wire load, and its
capacitance is metal 1's 0.172 fF/um from the sky130hd platform's RC settings:

=======  ===========  ========
Fanout   Length (um)  fF
=======  ===========  ========
1        23.3         4.01
2        32.1         5.54
4        64.1         11.05
6        84.3         14.53
8        101.0        17.41
=======  ===========  ========

Past six loads the length grows by the table's slope of 8.36 um a load. Input ports get
no estimate inside the logic, because their wires are estimated in ``tdc_top`` (the tap
wires must stay equal there).

DLL control at the slow corners
-------------------------------

Fault
~~~~~

With the extracted cells the control of commit a116536, which this tree keeps, never
raised LOCKED at ss_hot or
ss_cold in the 760 ns of the lock run (clean-clone CI of branch commit aa154cf, which
had the same control). At ss_cold the line reached one period at 200 ns and then hunted
about 40 ps either side of it with acq high to the end. Two faults were found:

- The activity check sampled the tap 15 toggle on the rising edge of clk_dll, near which
  it changes at lock once the extracted flip-flop's clock-to-output grows to 0.5 to
  0.7 ns.
- OpenSTA on the hd Liberty put the control's longest path at 7.0 ns of the 4 ns period
  at ss_n40C_1v60, from the step register through the climb test, the next step and its
  decode.

Fix tried in commit 1d821ab
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 1d821ab reworked the control as below, and was taken out again for its CI time
(Cost).

- The toggle is first sampled on the falling edge of clk_dll.
- The ladder loads only on a decision or outside the window. A decision comes at least
  two cycles after the last load, so the paths from the step, run, reversal and last
  answer registers have two cycles.
- The rungs that a reversal, a climb or a hold would lead to are worked out from the
  registered step and kept as their own nets, so that early only picks one.
- LOCKED counts each decision a cycle after it, from the registered step and answer.
- Synthesis maps for a 3 ns delay with buffering (``abc -D 3000`` with
  ``tools/abc.constr``), without the weakest ``_0`` cells and the four-input gates.

The logic testbench's checks of the pump pulses, the rungs and the decision cadence pass
unchanged, and LOCKED rises and falls a cycle later (the testbench now looks at LOCKED a
cycle after each decision). The control grew from 1,889 to 2,136 transistors.

A first version with the first three changes, the lock detect still inside the ladder
and the area mapping did not lock either: at ss_cold the line hunted 100 to 200 ps
either side of one period with acq high to the end of the run, and at ss_hot LOCKED
never rose (one ``signoff sim`` run a corner, not committed). Its paths from early read
-1.4 ns at ss_n40C_1v60. A version that worked out the whole next state for both
answers reached -0.2 ns there, but cost about 700 transistors more, and its lock runs
were stopped before their end.

OpenSTA on that commit's synthesis netlists, run by hand and not in CI (hd Liberty, 4 ns on clk
and on clk_dll as asynchronous clocks, propagated clocks, early arriving 1.0 ns after
clk_dll, two cycles from the ladder's own registers, no wire load), in ns:

==============  ==========================  ==============  ===========
Library         DLL control, worst setup    Whole logic     Worst hold
==============  ==========================  ==============  ===========
tt_025C_1v80    +1.15                       +0.69           +0.19
ff_n40C_1v95    +1.76                       +2.08           +0.19
ss_n40C_1v60    -1.50                       -4.03           +0.32
ss_100C_1v60    -0.73                       -2.75           +0.44
==============  ==========================  ==============  ===========

The control's worst paths at the slow libraries start at early, at the tap samples and
at the activity check and end on the rung selection. The taps only change at a window
edge, and at ss_cold early settles within 839 ps of the later input edge
(phase_detector bench), less the clock driver's delay from tap 0 to clk_dll, which is
sooner than the 1.0 ns taken here. The lock runs below lock with this negative slack on
the Liberty, whose slow libraries are at 1.60 V against the corners' 1.62 V. The whole logic's worst path is the conversion's result path, as
``signoff/pending`` (flow_setup_slow) states. The result registers' removal check reads
-0.08 to -0.43 ns, at a release with their gate shut.

Lock runs
~~~~~~~~~

One ``signoff sim`` run of the lock bench a corner, commit 1d821ab:

========  ===========  ===============  =============  ===================
Corner    lock cycles  static error ps  peak error ps  LOCKED after cycles
========  ===========  ===============  =============  ===================
tt        91           1.39             10.71          139.7
ss_hot    154          1.27             4.98           184.9
ss_cold   112          0.65             10.38          141.0
ff_cold   75           0.60             6.32           98.5
========  ===========  ===============  =============  ===================

Cost
----

Commit 1d821ab's whole circuit counts 6,542 transistors, against 6,171 in this tree,
and with the extracted cells a whole-circuit run holds 4.0 GB against 3.7 GB, so CI
still runs five at once.

With the extracted cells, in scratch runs on this machine with up to eight at once, the
lock bench of commit 1d821ab took 47.7 CPU-minutes at ss_cold (21 to 34 a corner in
the CI of commit 3635b61) and its power bench 31.5, and an interval set at tt with the
first version of the control 35.7. From these we put its CI at about 650 CPU-minutes,
or some 130 minutes with five runs at once, against 520 and 108 for commit 3635b61.
Its clean-clone CI was stopped after 31 minutes.

Commit 72c158d kept the reworked control, the gates, the delay mapping and the wire
estimates, without the ``[[cell]]`` entries. Its clean-clone CI was stopped after 75
minutes, with the ff_cold interval runs and the DLL benches still to run:

- The four lock runs took 142.2 CPU-minutes against 117.7. They read 91, 121, 61 and
  79 cycles at tt, ss_hot, ss_cold and ff_cold, with LOCKED after 141.6, 144.8, 84.9
  and 104.5 cycles.
- The warm starts raised LOCKED late. Interval set 1 at tt took 2794 s with its hits
  delayed 336 ns, about 85 cycles after the release (10 cycles in this tree), and the
  ss_hot sets took 2065 and 1828 s with delays of 248 and 196 ns. The warm-start levels
  were those of this tree, read with its control and netlists, and were not read
  again for the reworked control. Its lock runs in that CI settled at vctrl 0.66885,
  0.69672, 0.81581 and 0.61005 V (tt, ss_hot, ss_cold, ff_cold) against this tree's
  0.6695, 0.7001, 0.8156 and 0.6108 V. The lock level moves with the control, by up to
  3.4 mV at ss_hot, most likely through its gates' load on the detector-side taps, which
  we have not checked. The levels must be read again with every new control.
  A warm-start pair guessed from the lock bench's shift with the cells extracted
  (0.66821 and 0.6125 V at tt) delayed the power bench's hits by 288 ns against 152 ns
  from the old pair, so the whole circuit's tt pair has to be found by runs of the
  whole circuit, as before.
- The taps bench, which does not contain the logic, took 17.6 CPU-minutes against 15.0,
  so the machine itself was slower than in the CI of commit 3635b61.

Fewer transistors in the logic would cut both the CPU and the memory of every run, and
warm-start levels read again for a new control, with a lock within 100 cycles, would
shorten every closed-loop span (``doc/notes/ci_time.rst``).
