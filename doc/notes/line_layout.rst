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

The cell is 18.8 um wide and 19.0 um tall. From the bottom it holds the vss
rail, the vctrl rail under the nmos starving gates, the nmos band, a wiring gap
of 0.7 um, the pmos band, the vbp rail over the pmos starving gates and the vdda
rail. From left to right it holds:

- the stage A starving fingers,
- the stage A and stage B switches side by side,
- the stage B starving fingers,
- the four bleeders,
- the detector-side buffer and the sampler-side buffer.

Every device keeps the schematic's total width and length. LVS merges the
parallel fingers.

===========================  ===============  ===================================
Devices                      Schematic        Drawn
===========================  ===============  ===================================
Stage A starving, pmos       12.5/1           two fingers of 6.25
Stage A starving, nmos       5/1              two fingers of 2.5
Stage B starving, pmos       15/1             two fingers of 7.5
Stage B starving, nmos       7.5/1            two fingers of 3.75
Stage A switch               2.5 and 1.25     two fingers a side around one drain
Stage B switch               5 and 2.5        two fingers a side around one drain
Bleeders                     0.84 and 1.68    one upright finger each
===========================  ===============  ===================================

- The switches and the buffers sit against the wiring gap. The starving
  fingers and the bleeders start 1 um back from it.
- Each switch shares one drain between its two fingers, which halves the drain
  junction on the signal node. The gates are joined under the nmos strip and
  contacted left of the strips.
- Because the two switches are neighbours, mid is under 1 um of li with no via.
  The tap wire runs on met2 along the middle of the gap, from the stage B drain
  over the stage B starving fingers, the bleeders and both buffers to the next
  cell's stage A switch.
- Each starving node has its own met2 strap deep inside its band (vna and vnb
  2.1 and 3.0 um above the nmos band's bottom, vpb and vpa 4.75 and 5.6 um
  above the pmos band's bottom).
- The bleeders stand upright, stage A at the left. The gates of each pair are
  joined in poly between the columns and reach their rail on met1, hopping over
  the bias rail on met2.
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
the samplers and the detector belongs to the level above.

Extracted line
--------------

Capacitance of the extracted line (Magic, ``parasitics = "c"``), summed over
each net:

=======================  =============  ===============
Nets                     Each           Spread
=======================  =============  ===============
s0 to s16                0.43 fF        0.011 fF (s8)
d0 to d16                0.43 fF        0.002 fF
t0 to t16 (line nodes)   3.66 fF        1.86 fF (t8)
mid of each cell         1.04 fF        0.002 fF
=======================  =============  ===============

The sampler-side spread is far inside the 2 fF budget. The fold adds 1.8 fF to
t8 alone.

``signoff run signoff/delay_line.toml`` passes DRC, LVS and the planted open
tap buffer. With the extracted line and the schematic replica bias,
``line_range`` gives:

========  ===============  ==============
Corner    Fully on         Most starved
========  ===============  ==============
tt        0.521 periods    3.18 periods
ss_hot    0.797 periods    over 5.5 periods
ss_cold   0.808 periods    4.29 periods
ff_cold   0.350 periods    1.89 periods
========  ===============  ==============

The most-starved line at ss_hot runs past the bench's 24 ns window. Both rows
of this configuration are met, but two figures outside them are not:

- At ss_cold the fully-on line is 0.808 periods, slower than at ss_hot.
- At ss_cold the most-starved line is 4.29 periods, above the 4-period ceiling
  of ``line_starved_ceiling`` in ``signoff/tuned_taps.toml``. That row still
  runs on the schematic line (3.49 periods) and will fail once the
  configuration takes the layout.

The starved line is far more sensitive to the signal wiring than the fully-on
line. At ss_cold it is 3.13 periods without the extracted wiring on tap and mid,
and 4.45 without the wiring on the starving nodes, so that wiring helps here.
Little of the tap's wiring is left to remove, so the ceiling has to come from
the cell itself, for example from the bleeders, while the ff_cold floor keeps
its margin (1.89 against 1.2).

Drawn line too slow
-------------------

The first cell drawn after the schematic change was 53 um wide, and its
extracted fully-on line at ss_hot was 1.00 periods, against 0.68 on the
schematic and a row of 0.8.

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

The margin on the row is small. The remaining wiring on the tap is mostly the
li of the stage B switch and the buffers' gates, which the device geometry
fixes.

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
