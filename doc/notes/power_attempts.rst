Power on the extracted view
===========================

The specification's power row (at most 2.0 mW at 1.8 V and 27 C, with the 250 MHz
clock and a 10 MHz hit rate) is judged on the view that the specification asks for:
every logic cell extracted from the kit's layout, a wire estimate on every logic net,
and the drawn line extracted (``signoff/tuned_taps_extracted.toml``,
``logic_extraction.rst``). On that view the row is not met. Three attempts on the
logic's clock load are recorded below, each measured on that view. None of them is in
this tree, and the row stands in ``signoff/pending`` with this tree's figure, 3.179 mW
at tt.

Where the power goes
--------------------

A copy of the power deck with a 0 V source in the supply of each analog block (not
committed) split the power at tt on the extracted view. Its logic is that of attempts
1, 2 and 3 below, and its window starts once LOCKED is up, as in the committed deck:

==================================================  ======  ======
Block                                                Supply  mW
==================================================  ======  ======
Delay line, drawn and extracted, with tap buffers   vdda    0.995
Phase detector                                       vdda    0.167
Replica bias                                         vdda    0.162
Clock receiver                                       vdda    0.126
Charge pump with unity-gain buffer                   vdda    0.023
START and STOP receivers                             vdda    0.007
Logic                                                vddd    1.085
Total                                                        2.564
==================================================  ======  ======

The block sources add up to the vdda total of the same run (1.479 mW). The line draws
about twice the 0.494 mW of the first circuit's schematic (``power_by_block.rst``). The
loop rework and the drawn wiring both lie between the two runs, and we have not split
them.

The DLL control is the largest part of the logic. A scratch deck of its wired netlist
before attempt 3, alone at tt, with ideal taps, clk_dll and early from kit buffers on a supply of their
own (not committed), read on the control's own supply:

=============================================================  ========
Case                                                            mW
=============================================================  ========
Locked, deciding every second cycle with early alternating      0.783
Clock running, taps still (acquisition, state unchanging)       0.375
Taps running, clock still                                        0.092
In reset, clock and taps running                                 0.554
=============================================================  ========

About half of the control's power is the clock of its 37 flip-flops (some 10 uW each
at 250 MHz), and most of the rest is the decision logic, which switches at every
decision. The taps themselves cost little there. Some cells of that deck were simulated
from the plain netlists, because its cell list was written for the whole logic, so the
figures are slightly low.

Attempts
--------

Each figure is one ``signoff sim signoff/tuned_taps_extracted.toml power --corner tt``
run of the tree described, on 2026-12-25:

=====================================================  =======  ======  ======
Tree                                                    Total    vdda    vddd
=====================================================  =======  ======  ======
This tree, before the attempts                          3.179    1.518   1.661
Attempt 1                                               2.831    1.478   1.353
Attempts 1 and 2                                        2.653    1.479   1.174
Attempts 1, 2 and 3                                     2.575    1.478   1.097
Attempts 1 and 3                                        2.792    1.480   1.312
=====================================================  =======  ======  ======

1. Reference-clock gates, taken out for CI time (below). Four ``sky130_fd_sc_hd__dlclkp_1`` gates hold 30 of
   the 40 reference-clock flip-flops: the elapsed count (open from a START stamp until
   the pair or the watchdog), the START stamp (on START detect), the result with OVER
   and NEG (on a pair) and the conversion's control registers (on a detect, while a
   STOP waits or VALID is high). a0, b0, the reset synchroniser and the hit channels'
   synchronisers stay on the free clock, because a synchroniser's enable would come
   from an asynchronous flag. The control and result gates are shut in reset, so that
   a gated edge at the release can't race the synchronised reset.
2. Samplers shut between hits, taken out again. The 36 sampler flip-flops are clocked
   by the gated hit, which idles low, so their master latches are open and follow the
   taps in every cycle. In this attempt the sample clock idled high: the hit set a
   flip-flop that dropped it, a delay cell (``sky130_fd_sc_hd__clkdlybuf4s50_1``)
   cleared that flip-flop again, and the rising edge at the end took the stamp, the
   same in both channels. It saved 0.217 mW (attempts 1, 2 and 3 against 1 and 3),
   but the stamp came about 1 ns later at tt (0.43 ns of delay cell and 0.32 ns of
   clear in the tt Liberty, after the set), which put the latency of interval set 2
   at 3.80 cycles at tt against 3.49 with attempt 1 alone. At the slow corners, where
   the latency row already fails (4.37 cycles at ss_cold, 3.60 in ss_hot set 1), the
   same change would add about half a cycle, so it would make a listed miss worse. The latency budget has no room for a
   sample clock that opens on the hit.
3. Fewer decisions after lock, taken out with attempt 1. With LOCKED up, the tracking rungs decide every
   fourth cycle instead of every second, which halves the decisions and the pump's
   tracking pulses while the line only holds its period. It saved only 0.041 mW
   (attempt 1 against attempts 1 and 3), because the control's clock and its gap
   counter still run every cycle. Before LOCKED the control is unchanged, so the lock
   rows keep their cycle counts (below).

Why the row is out of reach on the logic alone
----------------------------------------------

With the analog blocks drawing about 1.48 mW on the extracted view, the row needs the
logic at or below about 0.52 mW, against 1.661 mW in this tree and 1.097 mW with all
three attempts. What the logic still spends at 250 MHz without a hit, from the figures
above:

- The DLL control's clock, about 0.37 mW. The control samples the range taps every
  cycle and decides on early, and a gated clock would arrive some 0.3 ns after clk_dll,
  later than early may change (row detector_hold, 50 ps), so early would need a
  register on the free clock first, one more cycle in the loop.
- The samplers' open master latches (attempt 2), which only a later stamp avoids.
- a0, b0 and the synchronisers on the free reference clock, and the clock pins of
  the gates.

Meeting the row therefore needs power from the analog side as well, where the drawn
line alone draws about 1.0 mW.

Checks of the attempts
----------------------

The logic testbench passes all 578 checks, 31 of them the fourth-cycle cadence under
LOCKED, which the control without attempt 3 fails (that testbench is not in this
tree). ``signoff sim`` runs of the plain view with attempts 1, 2 and 3, against the
figures before the attempts (README Results):

====================================  ================================  ================================
Bench and corner                      Before                            Attempts 1, 2 and 3
====================================  ================================  ================================
lock, tt                              91 cycles, 1.29 ps, LOCKED 120.6  91 cycles, 1.47 ps, LOCKED 120.6
lock, ss_hot                          129 cycles, 0.28 ps, 157.8        129 cycles, 0.12 ps, 157.8
lock, ss_cold                         62 cycles, 0.74 ps, 81.9          62 cycles, 1.11 ps, 81.9
lock, ff_cold                         71 cycles, 0.71 ps, 117.5         71 cycles, 0.65 ps, 117.5
relock, ss_hot                        114 cycles, 1.99 ps               114 cycles, 1.95 ps
false_lock, tt                        0.45 ps                           0.35 ps
pump_pulse, four corners              506.9 to 525.5 ps, 0.175 to       the same
                                      0.575 ps
intervals, tt, sets 1 and 2           exact, latency 3.46               exact, latency 3.49 and 3.80
intervals, ff_cold, sets 1 and 2      exact, latency 3.37               exact, latency 3.39 and 3.57
====================================  ================================  ================================

The peak errors after lock are unchanged at every corner (7.01, 7.20, 9.61 and 9.76
ps). The interval runs of attempt 1 alone read tt sets 1 and 2 and ff_cold set 1
exactly, with latencies 3.49, 3.49 and 3.39 cycles.

Cost in CI
----------

The reference-clock gates move the whole circuit's lock level, most likely through the
smaller load on clk_int, which drives the line, so the warm starts of the interval and
power runs, whose levels were read on the logic without gates, raise LOCKED late. From
the pair of ``benches/whole_level.inc`` LOCKED rose 340 and 192 ns after the release
in the tt interval sets (40 and 160 ns before), and those runs took 2001 and 1471 s of
analysis. A tt pair read from the window of the plain power run with attempts 1 and 3
(0.67041 and 0.61205 V) brought them to 100 and 128 ns in the clean-clone CI of commit
7de84f4, but the other corners keep the lock bench's levels, and ss_hot raised LOCKED
252 and 264 ns after the release there (40 to 96 ns before). That CI passed in 6830 s
(113.8 minutes, 536.2 analysis CPU-minutes, the interval runs 245.6 of them) against
5700 s and 187.8 for the interval runs in the CI of commit e0d2c09, which leaves no
margin against the 120-minute limit. Attempts 1 and 3 were taken out until the
warm-start levels of every corner are read again for them on the whole circuit.
