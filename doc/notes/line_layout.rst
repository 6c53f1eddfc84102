Drawn delay line
================

The line is drawn by ``layout/delay_line.py`` (``make layout``) as one cell,
``delay_cell``, placed twenty times. The schematic has the same cell, so
schematic, layout and LVS share one hierarchy.

.. image:: ../delay_line_layout.png

The picture (``layout/render.py``) shows the input end: the input dummy and
cells 1 to 3 in the lower row, the load dummy and cells 16 to 14 in the upper
row.

Floorplan
---------

The cell is 27.66 um wide and 21.17 um tall, and is made of two equal halves
of 13.98 um, one for each starved inverter. From the bottom it holds the vss
rail, the vctrl rail under the nmos starving gates, the nmos band, a wiring
gap of 0.7 um, the pmos band, the vbp rail over the pmos starving gates and the
vdda rail. From left to right each half holds:

- the starving fingers,
- the two bleeders, one above the other, with their gate ties,
- the switch,
- the load: in stage A the mid-node copies of the two buffers' first stages,
  in stage B the detector-side and the sampler-side tap buffer.

Every device keeps the schematic's total width and length. LVS merges the
parallel fingers.

==========================  ===============  ===================================
Devices, each stage         Schematic        Drawn
==========================  ===============  ===================================
Starving, pmos              27.5/1           three fingers of 9.165
Starving, nmos              13.75/1.25       two fingers of 6.875
Switch, pmos and nmos       3 and 1.5        two fingers a side around one drain
Bleeder, pmos               1/0.95           one upright finger
Bleeder, nmos               1/1.9            one upright finger
==========================  ===============  ===================================

The pmos starving device is drawn 27.495 um wide, 0.02% short of the
schematic, because a third of 27.5 is off the 5 nm grid. The switch and
bleeder sizes are parameters at the top of the script. A longer bleeder only
grows its column, and a narrower switch only shortens its strips.

- The mid wire runs on met2 along the gap from the stage A drain, over the
  copies and the stage B starving fingers and bleeders, to the stage B gate.
  The tap wire runs the same way from the stage B drain, over the buffers and
  the next cell's stage A fingers and bleeders, to the next cell's stage A
  gate. The copies sit where the buffers' first stages sit, so both wires are
  13.27 um of met2. The places of the buffers' second stages are left empty in
  stage A.
- The copies do not switch. Their drains go to the rails in li, and that li
  reaches under the mid wire from both sides where the buffers' inner node and
  output cross under the tap. Without it mid carried 4.2% less wiring than the
  tap, and with it 2.0% less.
- The switches and the loads sit against the wiring gap. The starving fingers
  and the bleeders start 1 um back from it.
- Each switch shares one drain between its two fingers, which halves the drain
  junction on the signal node. The gates are joined under the nmos strip and
  contacted left of the strips.
- Each starving node has its own met2 strap deep inside its band, 3.0 um above
  the nmos band's bottom and 4.5 um above the pmos band's bottom.
- The gates of the bleeders are contacted right of their column and reach
  their rail on met1, hopping over the bias rail on met2.
- The buffers' second stage is contacted under its nmos strip, so the inner
  node has no li under the tap wire.
- Row 1 holds the input dummy, cells 1 to 8 and an idle dummy. Row 2 is the
  same row turned by 180 degrees on top, sharing the vdda rail, and runs back
  with the load dummy, cells 16 to 9 and an idle dummy. Cells sit 0.3 um
  apart, and 1.5 um before each idle dummy to leave room for the fold and the
  ties.
- Tap 8 climbs on met2 in the gap after cell 8 to the input of cell 9.

Every sampler-side and detector-side pin is a met2 pad on its buffer's output,
0.9 um into the pmos band, so every tap wire inside the line is the same
drawing. The sampler-side buffer sits at the cell's right edge, so pins s0 and
s16 land 1.9 um apart across the fold at the input end. Wiring from the pins to
the samplers and the detector belongs to the level above. The line is 282.8 um
by 42.4 um.

Extracted line
--------------

Capacitance of the extracted line (Magic, ``parasitics = "c"``), summed over
each net:

=======================  =============  ===============
Nets                     Each           Spread
=======================  =============  ===============
s0 to s16                0.437 fF       0.009 fF (s8)
d0 to d16                0.434 fF       0.002 fF
t0 to t16 (line nodes)   3.149 fF       2.07 fF (t8)
mid of each cell         3.085 fF       0.002 fF
=======================  =============  ===============

The smaller switches took about 0.26 fF off both mid and the tap. Mid carries
2.0% less wiring than the tap. The rest of the difference is the tap's coupling
to the buffers' outputs, which stage A does not have. The sampler-side spread is
far inside the 2 fF budget. The fold adds 2.07 fF to t8 alone, most of it to the
well and the vdda rail it crosses.

``signoff run signoff/delay_line.toml --only lock,drc,lvs,pex,faults`` passes
DRC, LVS, extraction and the planted open tap buffer. With the extracted line
and the schematic replica bias, ``signoff run signoff/delay_line.toml --only
spec`` gives the ss_hot and ff_cold figures below, and ``signoff sim
signoff/delay_line.toml line_range --corner ss_cold`` the ss_cold ones:

========  ===============  ==============
Corner    Fully on         Most starved
========  ===============  ==============
ss_hot    0.857 periods    3.47 periods
ss_cold   0.858 periods    2.94 periods
ff_cold   0.420 periods    1.32 periods
========  ===============  ==============

The most-starved line meets its floor of 1.2 periods at ff_cold with 0.12 to
spare, and holds the 4-period ceiling of ``line_starved_ceiling`` at ss_cold
with 1.06 to spare. The fully-on line misses its row of 0.8 periods at ss_hot
by 0.057 periods.

Fully-on line too slow with the smaller switches
------------------------------------------------

The cause is the switches of 3 and 1.5 um. On the schematic, with no wiring,
the fully-on line at ss_hot is 0.700 periods, so the extracted wiring adds
0.157 periods, against 0.106 with the 5 and 2.5 um switches. The narrower
switch drives the same 3.1 fF of wire with less current, so the wire costs
more.

The layout cannot win that back. Both wires are already at minimum width and
as short as the pitch allows, because each signal node must advance half a
cell. We tried two changes on a copy, each extracted and simulated at ss_hot
(figures in periods):

=====================================================  ============  ============
Change                                                 Fully on      Most starved
=====================================================  ============  ============
As drawn                                               0.857         3.47
Pmos starving in two fingers of 13.75 um               0.858         3.59
Switches of 4 and 2 um, in schematic and script        0.787         4.14
=====================================================  ============  ============

Two pmos fingers made the cell 1.72 um narrower and 4.6 um taller. The
narrower cell gained nothing, and its taller pmos band also broke the
latch-up tap distance (LU.3). The 4 and 2 um switches meet the row with 0.013
periods to spare, at the cost of power and a slower most-starved line. The
switch size belongs to the schematic, so the drawn line keeps 3 and 1.5 um
until the schematic changes. The script takes a new size through ``SWITCH``.

Shorter bleeders
----------------

With bleeders of 1/1.25 and 1/2.5 um the most-starved line of the earlier
drawing was 4.23 periods at ss_cold, above the 4-period ceiling. We tried
shorter bleeders on a copy, with the schematic and the script changed together
and the line extracted again. The fully-on line did not move:

==========================  ==============  ==============
Bleeders, pmos and nmos     ss_cold         ff_cold
==========================  ==============  ==============
1/1.25 and 1/2.5            4.23 periods    1.97 periods
1/1.1 and 1/2.2             3.97 periods    1.85 periods
1/0.95 and 1/1.9            3.69 periods    1.73 periods
==========================  ==============  ==============

The schematic took the last pair. The replica bias has bleeders of its own,
which were left as they are.

Earlier cell too slow
---------------------

The cell before the present one had a weak first stage (12.5/1 and 5/1 um
starving devices) and nothing on mid but the second switch. Its first drawing
was 53 um wide, and its extracted fully-on line at ss_hot was 1.00 periods,
against 0.68 on the schematic and a row of 0.8.

The cause was capacitance on the two signal nodes of each cell. Removing the
extracted wiring on tap and mid alone gave 0.66 periods, and removing it on the
starving nodes alone gave 0.94. Per fF on every cell, mid cost 0.048 periods and
the tap 0.035, while a fF on a starving node cost about a sixth as much, because
at full speed those nodes stay near the rails.

The fix moved wiring from the signal nodes onto the starving nodes:

- Taller, fewer starving fingers, upright bleeders and 0.3 um between cells
  narrowed the pitch from 54 to 19 um.
- The switches went side by side, which turned mid from 16 um of met2 into
  under 1 um of li, and left the tap as the one long wire.
- A switch of one finger a side put twice the drain junction on the tap, which
  alone slowed the line by about 0.05 periods. Two fingers around one drain
  fixed it.
- Straps running 1 um from the signal wire added 20 to 40 aF per um to it. The
  straps moved deep into the bands, and the starving fingers moved 1 um back
  from the gap.

Each step was extracted and simulated at ss_hot:

=================================================  ============
Step                                               Fully on
=================================================  ============
Old floorplan, new cell                            1.000
Narrower cell, tall fingers, met2 signal wires     0.889
Wiring gap of 0.7 um, straps inside the bands      0.860
0.4 um between cells                               0.858
Straps away from the signal wires                  0.842
Switches side by side, mid in li                   0.815
Upright bleeders, two-finger stage B starving      0.805
Fingers 0.5 um back from the gap, cells 0.3 apart  0.803
Tighter buffers and bleeder column, thinner tap    0.800
Buffer second stage contacted away from the tap    0.799
Gate contacts off the drains, fingers 1 um back    0.797
=================================================  ============

That cell ended 0.003 periods inside the row. What it taught still sets the
present floorplan: tall starving fingers, straps deep in the bands, starving
fingers kept back from the gap, and switches of two fingers around one drain.

Failures met while drawing
--------------------------

- Tap spacing across the shared rail. The ntap of each row stopped 0.075 um
  short of the cell edge, so the two rows' ntaps were 0.15 um apart (diff/tap.3
  asks for 0.27). The ntap now runs to the cell edge and merges with the turned
  row's.
- Implant slivers. Each strip carried its own nsdm or psdm, and strips 0.3 to
  0.6 um apart left implant gaps under 0.38 um, which Magic accepts and the
  KLayout deck does not (nsdm.1, psdm.1). Each cell now has one implant band
  for its nmos strips and one for its pmos strips.
- Off-grid contacts. The 0.625 um nmos fingers of the stage A switch centred
  their licons on a 2.5 nm grid, which KLayout flags (x.1b). Contact rows are
  now snapped to the 5 nm grid.
- Poly contact near pmos diffusion. A gate contact 0.19 um from a pmos
  bleeder passed the nmos rule but not the pmos one (licon.9 with psdm.5a asks
  for 0.235 um). The bleeder columns were moved apart.
