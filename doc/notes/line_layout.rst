Drawn delay line
================

The line is drawn by ``layout/delay_line.py`` (``make layout``) as one cell,
``delay_cell``, placed twenty times. The schematic has the same cell, so
schematic, layout and LVS share one hierarchy.

.. image:: ../delay_line_layout.png

The picture shows the input end: the input dummy and cell 1 in the lower row,
the load dummy and cell 16 in the upper row.

Floorplan
---------

- The cell is 53.7 by 7.7 um. The vss rail is at the bottom, then the nmos
  strips with the vctrl rail under their starving gates, a wiring gap, the
  pmos strips with the vbp rail over their starving gates, and the vdda rail.
- From left to right the cell holds the first inverter's bleeders and strips,
  the second inverter's bleeders and strips, the detector-side buffer and the
  sampler-side buffer.
- Each starving device is drawn as fingers of 2.5 um (pmos) or 1.25 um (nmos)
  in one strip with its switch. LVS merges the parallel fingers.
- Row 1 holds the input dummy, cells 1 to 8 and an idle dummy. Row 2 is the
  same row turned by 180 degrees on top, sharing the vdda rail, and runs
  back with the load dummy, cells 16 to 9 and an idle dummy.
- Cells sit 1.5 um apart. Rails and the tap wire cross each gap on met1,
  except into the idle dummies, whose input is held at vss and whose
  starving gates are tied off.
- Tap 8 climbs the gap after cell 8 on met2 to the input of cell 9.
- The sampler-side buffer sits at the cell's right edge, so in the turned row
  its output is at the left edge. Pins s0 and s16 therefore land 2.5 um apart
  across the fold, at the detector end.

Every sampler-side and detector-side pin is a met2 pad inside its own cell,
so every tap wire inside the line is the same drawing. Wiring from the pins
to the samplers and the detector belongs to the level above.

Extracted wiring
----------------

Capacitance of the extracted line (Magic, ``parasitics = "c"``):

=======================  =============  ==============
Nets                     Each           Spread
=======================  =============  ==============
s0 to s16                0.69 fF        0.018 fF (s8)
d0 to d16                0.72 fF        0.003 fF
t0 to t16 (line nodes)   7.68 fF        0.88 fF (t8)
=======================  =============  ==============

The sampler-side spread is far inside the 2 fF budget. The fold adds 0.88 fF
to t8 alone.

Drawn line too slow
-------------------

On the extracted line the fully-on delay at ss_hot is 0.970 periods, against
0.694 on the schematic and a row of 0.8. At the tt lock level of the
schematic (0.753 V) the extracted line is 6.43 ns long instead of 4.0 ns.
Its tap linearity is unharmed (0.02 LSB of DNL without mismatch), and the
most-starved line at ff_cold is 2.08 periods.

The cause is wiring on the line's own nodes, not on the taps:

- Every tap node carries 7.7 fF of met1, because the tap wire crosses the
  second inverter's strips and the buffers, and the next cell's input wire
  crosses the first inverter's bleeders and strips, about 35 um in all.
- The starving source nodes carry 1.5 to 6.4 fF of li strap, which is
  recharged every edge at lock. The longest is vpb, whose strap runs about
  30 um over the second inverter's bleeders and strips.

Both lengths follow from the cell width of 53.7 um. Of that, 24 um are
bleeders placed side by side, because each bleeder's gate leaves through the
column that the other strip leaves empty. The fix is a narrower cell:

- Stack each stage's pmos and nmos bleeders in one column and tie their
  gates across on met2.
- Draw the starving devices as fewer, taller fingers, so the strips and the
  straps shorten.
- Keep each switch beside the wire that drives it, so the in, mid and out
  wires stay short.

Failures met while drawing
--------------------------

- Tap spacing across the shared rail. The ntap of each row stopped 0.075 um
  short of the cell edge, so the two rows' ntaps were 0.15 um apart (diff/tap.3
  asks for 0.27). The ntap now runs to the cell edge and merges with the
  turned row's.
- Implant slivers. Each strip carried its own nsdm or psdm, and strips 0.3 to
  0.6 um apart left implant gaps under 0.38 um, which Magic accepts and the
  KLayout deck does not (nsdm.1, psdm.1). Each cell now has one implant band
  for its nmos strips and one for its pmos strips.
