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
Switch, pmos and nmos       5 and 2.5        two fingers a side around one drain
Bleeder, pmos               1/1.25           one upright finger
Bleeder, nmos               1/2.5            one upright finger
==========================  ===============  ===================================

The pmos starving device is drawn 27.495 um wide, 0.02% short of the
schematic, because a third of 27.5 is off the 5 nm grid. The bleeders' sizes
are parameters at the top of the script, and a longer bleeder only grows its
column.

- The mid wire runs on met2 along the gap from the stage A drain, over the
  copies and the stage B starving fingers and bleeders, to the stage B gate.
  The tap wire runs the same way from the stage B drain, over the buffers and
  the next cell's stage A fingers and bleeders, to the next cell's stage A
  gate. The copies sit where the buffers' first stages sit, so both wires are
  13.27 um of met2. The places of the buffers' second stages are left empty in
  stage A.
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
t0 to t16 (line nodes)   3.413 fF       2.07 fF (t8)
mid of each cell         3.343 fF       0.002 fF
=======================  =============  ===============

Mid carries 2% less wiring than the tap, so the two stages of a cell see the
same load. The small difference is the tap's coupling to the buffers' inner
nodes and outputs, which stage A does not have. The sampler-side spread is far
inside the 2 fF budget. The fold adds 2.07 fF to t8 alone, most of it to the
well and the vdda rail it crosses. Carrying the climb on met3 made it worse
(2.6 fF), because the wider met3 and its via pads added more than the greater
height saved.

``signoff run signoff/delay_line.toml --only lock,drc,lvs,pex,spec,faults``
passes DRC, LVS, extraction and the planted open tap buffer. The spec rows
stay open only because the replica bias is not drawn. With the extracted line
and the schematic replica bias, ``line_range`` gives:

========  ===============  ==============
Corner    Fully on         Most starved
========  ===============  ==============
tt        0.497 periods    3.30 periods
ss_hot    0.734 periods    5.64 periods
ss_cold   0.736 periods    4.23 periods
ff_cold   0.351 periods    1.97 periods
========  ===============  ==============

The ss_hot and ff_cold figures come from that run, and the tt and ss_cold
figures from ``signoff sim signoff/delay_line.toml line_range`` at each
corner. On the schematic the fully-on line at ss_hot is 0.628 periods and the
most-starved line 4.88 periods, so the wiring adds 0.106 and 0.76 periods.

Both rows of this configuration are met, with 0.066 periods to spare on the
fully-on line. Two figures outside them are not:

- At ss_cold the fully-on line is 0.736 periods, a little slower than at
  ss_hot.
- At ss_cold the most-starved line is 4.23 periods, above the 4-period ceiling
  of ``line_starved_ceiling`` in ``signoff/tuned_taps.toml``. That row still
  runs on the schematic line and will fail once the configuration takes the
  layout. The starved line is set by the bleeders, whose lengths are
  parameters of the script for this reason.

We tried shorter bleeders on a copy, with the schematic and the script changed
together and the line extracted again. The fully-on line did not move:

==========================  ==============  ==============
Bleeders, pmos and nmos     ss_cold         ff_cold
==========================  ==============  ==============
1/1.25 and 1/2.5 (drawn)    4.23 periods    1.97 periods
1/1.1 and 1/2.2             3.97 periods    1.85 periods
1/0.95 and 1/1.9            3.69 periods    1.73 periods
==========================  ==============  ==============

The last pair holds the ceiling with 0.31 periods to spare and the ff_cold
floor with 0.53. The replica bias has bleeders of its own, which were left as
they are.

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
