Power by block at tt
====================

This table was measured on the first circuit, which the loop rework replaced later,
with the kit's plain cell netlists. The split of this tree on the view that the
specification's power row asks for (cells extracted, wire estimates, drawn line) is in
``power_attempts.rst``.

The power deck (``benches/power.sp``) averages the vdda and vddd supply currents of
the whole circuit over 100 ns after lock, with one START and STOP pair. We split that
figure by block. In a copy of the deck and of ``spice/tdc_top.spice``, every block
instance takes its supply pin through its own 0 V source from vdda or vddd, and each
source's current is averaged over the deck's own window. In the copy of the
synthesised logic, the 36 sampler flip-flops (16 taps plus A0 and B0 for each channel)
have their own vddd pin, and the two tap 16 sampler dummies in the top netlist share
it. The receivers' trim inputs that are tied high (trim3 of the clock and START
receivers) go to the receiver's own source, so every row contains its trim loads.

Result
------

====================================  ======  ======  =======
Block                                 Supply  mW      Share
====================================  ======  ======  =======
Delay line with tap buffers           vdda    0.494   33.6 %
Replica bias                          vdda    0.071   4.9 %
Phase detector                        vdda    0.129   8.8 %
Charge pump with unity-gain buffer    vdda    0.030   2.0 %
Clock receiver                        vdda    0.131   8.9 %
START receiver                        vdda    0.004   0.3 %
STOP receiver                         vdda    0.004   0.3 %
Logic, sampler banks and dummies      vddd    0.170   11.6 %
Logic, everything else                vddd    0.436   29.7 %
Total                                         1.470   100 %
====================================  ======  ======  =======

The block sources add up to 1.4700707 mW, and the vdda and vddd sources of the same
run give 1.4700706 mW, so the split accounts for the whole supply current. The analog
blocks draw 0.863 mW and the logic 0.607 mW.

Run
---

The figures come from one run at tt (1.8 V, 27 C) of the schematic at commit 488d990,
with ``signoff sim``. The deck is unchanged apart from the supply sources and its
extra measures. It keeps the 50 ps step ceiling, reltol 3e-3 and the warm start from
the tt lock level of vctrl. LOCKED rose at 140.4 ns, so the window ran from 144 ns to
244 ns, with START at 213.7 ns and STOP 3.25 ns later.

The committed deck reads 1.483 mW over the same window (analog 0.865, logic 0.618).
The split run is 13 uW (0.9 %) lower, 12 uW of it in the logic. The extra sources
change the matrix, and the operating point needed true gmin stepping where the
committed deck's dynamic gmin stepping succeeded, so the two runs are not the same
numerically. We have not checked whether the logic difference comes from a different
initial state of the flip-flops that are not reset. The split run also took 2,063 s of
analysis time against 727 s, on a machine shared with other ngspice runs.

What the split leaves out
-------------------------

- A row contains the energy its block spends driving its outputs, including the gates
  of the next block. The clock receiver charges the line input, the clk_int wire and
  the clock pins of the logic, and the line's tap buffers charge the samplers' D
  inputs. The sampler row is only the flip-flops' own internal current, most of which
  follows the taps, because the D inputs toggle at 250 MHz while each bank is clocked
  once in the window.
- The bench's output loads (5 fF on each of the 16 outputs) are charged from vddd
  through the logic's output cells, so they sit in the logic row and are not a row of
  their own.
- Power delivered by the bench's sources is not counted. These are CLK, START and STOP
  through their 50 ohm resistors, and the STOP receiver's trim code.
- The warm-start switch is open during the window and carries no current.
- The charge pump row contains its unity-gain buffer, and the logic rows are not split
  further (counters, conversion and DLL control are all in the second logic row).
