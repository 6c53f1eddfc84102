Logic simulated as extracted cells
==================================

The benches on main simulate the synthesised logic from the kit's plain SPICE cell
netlists, which carry no junction areas, no inner wiring and no wire estimate. Branch
logic-extracted (commit b604e43, not merged) simulates it as the kit's
sky130_fd_sc_hd cells extracted from their own layouts by Magic
(``tools/extract_cells.py`` there), so each transistor has its junction areas and
each cell its inner wiring. Its netlister adds a wire estimate to every net that a
cell drives.
Its length follows the fanout table of the hd Liberty's wire-load model and its
capacitance is metal 1's 0.172 fF/um from the sky130hd platform's RC settings, so
a net with one load gets 4.0 fF and one with six loads 14.5 fF. Input ports get
no estimate inside the logic, because their wires are estimated in ``tdc_top``
(the tap wires must stay equal there). The same extracted flip-flop loads tap 16
in ``tdc_top`` and the taps in the taps and trim benches.

With the plain netlists the power bench reads 1.977 mW at tt (0.720 mW logic), which
meets the specification's 2.0 mW. With the extracted cells the same tree reads
2.582 mW (one ``signoff sim`` run at tt of the extraction before the clock gates
below, a state not committed on its own), so the power row fails. The extracted DLL control also no longer locks at
the slow corners, and the branch's CI takes too long to land (below). The branch and
its commits named in this note are not held in this repository.

Cause
-----

The logic draws its power whether or not hits arrive. Per cell at tt, 1.8 V and
250 MHz, from a scratch bench of the extracted cells with ideal sources:

======================================================  ========
Cell and activity                                        uW
======================================================  ========
sky130_fd_sc_hd__dfxtp_1, clocked, D static              7.3
sky130_fd_sc_hd__dfrtp_1, clocked, D static              7.5
sky130_fd_sc_hd__dlclkp_1, clocked, gate closed          5.2
sky130_fd_sc_hd__dfxtp_1, clock low, a tap on D          6.4
======================================================  ========

The clock pins' own capacitance, about 1.5 uW a pin at 250 MHz, is drawn by the
clock driver on top. Before this change the reference clock clk_int clocked 40
flip-flops and clk_dll 36, so the clocks alone cost about 0.68 mW. The 34 samplers
on the taps add about 0.22 mW while their banks wait for a hit, because a
flip-flop's master latch is open while its clock is low.

First attempt: gated clocks in the reference domain
---------------------------------------------------

On the branch the START stamp (4 bits), the result with OVER and NEG (14) and the
elapsed count (9) sit behind sky130_fd_sc_hd__dlclkp_1 clock gates. The stamp loads on a
START detect, the result on a pair, and the elapsed count from the START stamp
until the pair is made, which is the only time it is read. clk_int then clocks 13
flip-flops and 3 clock gates, and the DLL benches' clock-pin load follows. The
logic testbench passes all 547 checks.

The gated clock arrives 0.25 to 0.43 ns after clk_int. We checked hold with
OpenSTA on the hd Liberty at tt, ff_n40C_1v95 and ss_n40C_1v60, with propagated
clocks. The gated registers have at least 0.27 ns of hold slack (elapsed at
ff_n40C_1v95). The result's reset removal reads -0.02 to -0.43 ns, but the gate
is closed at the reset release because pair is held low in reset, so no edge
reaches those registers then. This STA was run by hand and is not part of CI.

Result: 2.371 mW at tt (analog 1.269, logic 1.102), from ``signoff sim
signoff/tuned_taps.toml power --corner tt``, and the same in the branch's clean-clone
CI run of b604e43. The row still fails.

Where the logic's power goes
----------------------------

We split the 1.102 mW of that run by RTL module. In a copy of the power deck, each
cell of the logic netlist takes vddd through its own module's 0 V source, and the
currents are averaged over the deck's window. Registers carry their module in
Yosys's source attribute, and each combinational cell is given the module of the
cells or outputs it drives. The run is of commit 55dd85c at tt, with the deck's
50 ps ceiling, and gave the same total as the committed deck (2.371 mW).

=========================================================  ======
Module                                                     mW
=========================================================  ======
dll_control (36 registers on clk_dll, tap and pump logic)  0.592
sampler_bank (32 tap samplers and the A0, B0 captures)     0.231
conversion                                                 0.122
coarse_counter                                             0.070
hit_channel (hit gates, flags, synchronisers)              0.060
tdc_logic (reset synchroniser)                             0.015
tap 16 dummies in tdc_top                                  0.013
=========================================================  ======

The DLL control draws over half. By the cell table its 36 registers account for
about 0.26 mW. The rest is its combinational logic, which we have not split further.

The DLL control was not gated
-----------------------------

Between decisions the step ladder, its run and the lock detect hold their values,
so 18 of the 36 clk_dll registers could be gated on about half the cycles when
locked. We wrote that gate and then removed it. The phase detector's early may
change 50 ps after clk_dll rises (row detector_hold), and a gated clock arrives
some 0.3 ns later, so the ladder would take the next cycle's early. A gate there
needs early held for longer first, and then the lock runs at every corner again.

Next steps
----------

- The DLL control, first its clock once early is held long enough for a gated
  clock, then the tap-driven pulse logic and the decision counter.
- The samplers' open master latches. They follow the taps at 250 MHz in every
  cycle without a hit.
- The analog side draws 1.27 mW with the schematic line. The drawn line adds about
  0.16 mW (``signoff/pending``, extracted_line), so the logic must fall to about
  0.55 mW before the row is met with the line extracted.

DLL lock with the extracted control
-----------------------------------

With the logic extracted, the DLL no longer locks at the slow corners. The lock bench
runs 760 ns from the reset release at 20 ps.

========  ===========  ===============  =============  ===================
Corner    lock cycles  static error ps  peak error ps  LOCKED after cycles
========  ===========  ===============  =============  ===================
tt        90           2.64             13.14          134.6
ss_hot    none         none             none           never
ss_cold   none         none             none           never
ff_cold   70           0.11             6.51           87.5
========  ===========  ===============  =============  ===================

These come from the lock runs of the clean-clone CI run of commit aa154cf, which was
stopped after them. With the kit's plain netlists the same bench had read 91, 129,
62 and 71 cycles, with LOCKED at every corner.

What the runs show
~~~~~~~~~~~~~~~~~~

- At ss_cold the line reaches one period at 200 ns and then hunts about 40 ps either
  side of it with acq high to the end. The pump fires on every second cycle, which is
  the cadence of the acquire rungs inside the window, so the ladder never walks down
  to the tracking rungs.
- At ss_hot the line enters the window at about 330 ns and tracks from 424 ns, within
  about 20 ps of one period, but LOCKED has not risen by the end of the run.

Cause and fix on the branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of the lock deck at ss_cold with the control's registers saved showed two
faults (branch note ``doc/notes/extracted_control_lock.rst``).

- The activity check read a live line as dead. The extracted
  sky130_fd_sc_hd__dfxtp_1 took 540 to 700 ps from clock to output there, so at lock
  the toggle on tap 15 changed about when clk_dll rose, and its samples missed
  toggles.
- The step register did not follow the ladder. OpenSTA on the hd Liberty puts the
  control's longest path at 6.7 ns of the 4 ns period at ss_n40C_1v60; the area
  mapping chose the kit's weakest cells on paths of eight to nine cells. The control
  on main is as slow: worst setup slack -3.38 ns at ss_n40C_1v60 and -2.46 ns at
  ss_100C_1v60, met at tt_025C_1v80 and ff_n40C_1v95. Its lock at the slow corners
  holds only with the kit's plain cell netlists, which are faster. The conversion's
  paths into the result register miss the period there too (``signoff/pending``,
  flow_setup_slow).

The branch samples the toggle on the falling edge of clk_dll, works out the rung that
each answer would lead to from the registered state so that the answer only picks one,
counts LOCKED a cycle after each decision, and maps the control for delay at
ss_n40C_1v60 without the weakest cells (commit 5f85adc). That first version read
2.649 mW in the power bench at tt: its selects switched every cycle between equal
values on rung 0, where a locked line reverses at every decision. In commit 499d70e a
reversal on rung 0 and a climb on rung 10 pick nothing. OpenSTA then reads -0.45 ns
at ss_n40C_1v60 and positive slack at the other three libraries, and the lock bench
locks at every corner (one ``signoff sim`` run a corner of 499d70e):

========  ===========  ===============  =============  ===================
Corner    lock cycles  static error ps  peak error ps  LOCKED after cycles
========  ===========  ===============  =============  ===================
tt        103          0.24             13.34          139.6
ss_hot    125          0.37             8.50           182.8
ss_cold   62           1.34             10.74          84.9
ff_cold   76           0.13             6.18           96.5
========  ===========  ===============  =============  ===================

The power bench reads 2.443 mW at tt (analog 1.274, logic 1.169; ``signoff sim`` of
499d70e), against 2.371 before the rework. The runs cost more: the lock runs of
5f85adc took 119 CPU-minutes for the four corners against 105, and its interval runs
at tt 1493 and 1134 s against 1214 and 832. The control grew from 1,889 to 2,234
transistors and the whole circuit to 6,513; these runs shared the machine with up to
six others, so part of the rise may be contention. The reworked branch has not been
through a clean-clone CI run.

Signoff's own extraction of the kit cells
-----------------------------------------

``signoff`` extracts a kit cell from the kit's layout when the configuration gives it
``schematic = ""`` and ``parasitics = "c"`` in a ``[[cell]]`` entry, so no extraction
script of the project's own is needed. A scratch copy of ``signoff/tuned_taps.toml``
gave that entry to each of the 71 sky130_fd_sc_hd cells that a deck or the synthesised
logic uses, and a scratch copy of ``tools/logic_netlist.py`` added the wire estimate
above to each net that a logic cell drives. Cells inside the blocks listed in
``[library] cells`` (the detector's gates, the line's buffers) stay the kit's plain
netlists there, because signoff takes a listed block's children from the kit. On the
tree of commit 91bf798, one ``signoff sim`` run each at tt, sharing the machine with a
clean-clone CI run:

- power: 2.952 mW (analog 1.338, logic 1.615), against 1.977 mW with the plain
  netlists; 2039 s of analysis against 1816 s for the plain run in that CI.
- lock: 91 cycles, static error 1.14 ps, peak 10.22 ps, LOCKED at cycle 136.7,
  against 91, 1.29, 7.01 and 120.6 with the plain netlists; 3422 s of analysis
  against 2842 s.

This extraction reads 0.37 mW more than the branch's own (2.582 mW). Neither the
scratch configuration nor the netlister change is committed.

CI time
-------

The branch's clean-clone CI run of commit b604e43 (started 22:35 on 2026-12-22)
took longer than the tree on main. Its interval runs cost 1214 and 832 s of analysis
at tt, 1757 and 1529 s at ss_hot, 1876 and 1610 s at ss_cold and 3058 s for set 1 at
ff_cold, whose warm start raised LOCKED only at 328 ns. That is about 235 CPU-minutes
for the eight runs against 189 on main (254 with set 2 at ff_cold). The run ended
``SIGNOFF OPEN`` for both configurations, every failure in the branch's pending list,
after 6842 s and 511.5 CPU-minutes against 5398 s and 418 on main. The landing CI has
run 1.29 times as long as a clean-clone run here, so the branch would pass the
120-minute limit and is not merged. Set 1 at ff_cold read every
interval within 1 LSB (68 read 67, 20 read 19, 4 read 5).
