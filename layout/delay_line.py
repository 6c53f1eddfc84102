import argparse
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)

# BLEEDERS
# (w, l) of the always-on devices of each stage; their lengths may still be retuned
BLEEDER_P = (1.0, 1.5)
BLEEDER_N = (1.0, 3.0)

# SWITCH
# finger widths, pmos then nmos, two fingers a side
SWITCH = (1.5, 0.75)

# STARVING FINGERS
# Tall fingers keep the cell narrow, because every um of width is signal wire on mid and
# on the tap. The pmos is three fingers of 9.165, 0.02% short of 27.5, because a third
# of 27.5 is off the 5 nm grid.
STARVING_P = (3, 9.165)
STARVING_N = (2, 6.875)

# CELL FLOORPLAN
# y in um from the bottom of a cell drawn in R0: vss rail, nmos band with the vctrl rail
# under its starving gates, wiring gap, pmos band with the vbp rail over its starving
# gates, vdda rail.
RAIL = 0.48
N_BOTTOM = 1.2
LIFT = 1.0  # starving fingers and bleeders kept back from the wiring gap
N_TOP = N_BOTTOM + STARVING_N[1] + LIFT
PAD_Y = N_TOP + 0.35  # gate contacts, and the in, mid and out wires
NWELL_BOTTOM = PAD_Y
P_BOTTOM = N_TOP + 0.7
VN_Y = N_BOTTOM + 3.0  # met2 straps of the starving nodes
VP_Y = P_BOTTOM + 4.5
PIN_Y = P_BOTTOM + 0.9  # s and d pins
P_TOP = P_BOTTOM + LIFT + STARVING_P[1]
HEIGHT = P_TOP + 1.23
VCTRL_RAIL = (N_BOTTOM - 0.52, N_BOTTOM - 0.23)
N_BAR = (N_BOTTOM - 0.55, N_BOTTOM - 0.2)
VBP_RAIL = (P_TOP + 0.23, P_TOP + 0.52)
P_BAR = (P_TOP + 0.2, P_TOP + 0.55)

REGION = 0.36  # source or drain between gates, one licon column
TIGHT = 0.31  # the same beside a short gate, as in the kit's logic cells
ENDCAP = 0.13
SIGNAL = 0.14  # met2 of the in and out wires
SPACE = 0.4  # between strips
GAP = 0.3  # between cells in a row
FOLD_GAP = 1.5  # before each row's end dummy, room for the fold and the ties
SLOTS = 10  # a dummy, eight cells and a dummy in each row


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def li(self, x, y0, y1):
        self.rect(LI, x - 0.085, y0, x + 0.085, y1)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via(self, x, y, upright=False):
        self.square(VIA, x, y, 0.15)
        half_x, half_y = (0.13, 0.16) if upright else (0.16, 0.13)
        self.rect(MET1, x - half_x, y - half_y, x + half_x, y + half_y)
        self.rect(MET2, x - half_x, y - half_y, x + half_x, y + half_y)

    def poly_contact(self, x, y):
        self.rect(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.square(LICON, x, y, 0.17)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def hwire(self, x0, x1, y):
        self.rect(MET2, x0, y - SIGNAL / 2, x1, y + SIGNAL / 2)

    def strip(self, x0, y0, width, items, region=REGION):
        """Diffusion crossed by vertical gates; items alternate region names and gate lengths.

        Every region gets a licon column under an li stripe. Returns the regions'
        centres, the gates' (left, right) and the right end.
        """
        regions, gates = [], []
        x = x0
        for index, item in enumerate(items):
            if index % 2 == 0:
                regions.append(x + region / 2)
                x += region
            else:
                gates.append((x, x + item))
                self.rect(POLY, x, y0 - ENDCAP, x + item, y0 + width + ENDCAP)
                x += item
        self.rect(DIFF, x0, y0, x, y0 + width)
        count = int((width - 0.12 + 0.17) // 0.34)
        span = 0.34 * count - 0.17
        start = snap(y0 + (width - span) / 2)
        for centre in regions:
            for index in range(count):
                bottom = start + 0.34 * index
                self.rect(LICON, centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
            self.li(centre, start - 0.08, start + span + 0.08)
        return regions, gates, x

    def column(self, x0, y0, width, items):
        """The same turned upright: horizontal gates, items listed from the bottom up.

        Returns the regions' centres, the gates' (bottom, top) and the top end.
        """
        regions, gates = [], []
        y = y0
        for index, item in enumerate(items):
            if index % 2 == 0:
                regions.append(y + REGION / 2)
                y += REGION
            else:
                gates.append((y, y + item))
                self.rect(POLY, x0 - ENDCAP, y, x0 + width + ENDCAP, y + item)
                y += item
        self.rect(DIFF, x0, y0, x0 + width, y)
        count = int((width - 0.12 + 0.17) // 0.34)
        span = 0.34 * count - 0.17
        start = snap(x0 + (width - span) / 2)
        for centre in regions:
            for index in range(count):
                left = start + 0.34 * index
                self.rect(LICON, left, centre - 0.085, left + 0.17, centre + 0.085)
            self.rect(LI, start - 0.08, centre - 0.085, start + span + 0.08, centre + 0.085)
        return regions, gates, y


# DELAY CELL
# Two equal halves, one a stage. Each holds its starving fingers, its bleeders, its switch
# and its load: the mid-node copies of the buffers' first stages in stage A, the tap
# buffers in stage B. The copies sit where the buffers' first stages sit, so mid and the
# tap run over the same length of met2 from their drain to the next switch's gate.
def draw_cell(library):
    cell = library.new_cell("delay_cell")
    draw = Drawing(cell)

    a_pad, mid, end, _ = stage(draw, 0, "a")
    b_pad, out, end, pins = stage(draw, end + 0.2, "b")
    width = end - 0.1
    draw.hwire(0, a_pad, PAD_Y)
    draw.hwire(mid, b_pad, PAD_Y)
    draw.hwire(out, width, PAD_Y)

    # rails, taps and well
    for y0, y1 in ((0, RAIL), (HEIGHT - RAIL, HEIGHT), VCTRL_RAIL, VBP_RAIL):
        draw.rect(MET1, 0, y0, width, y1)
    draw.rect(LI, 0, 0, width, RAIL)
    draw.rect(LI, 0, HEIGHT - RAIL, width, HEIGHT)
    # the ntap runs to the cell edge, where it merges with the turned row's
    for y, implant, low, high in ((0.24, PSDM, 0.075, 0.405), (HEIGHT - 0.24, NSDM, HEIGHT - 0.405, HEIGHT)):
        draw.rect(TAP, 0.2, low, width - 0.2, high)
        draw.rect(implant, 0.075, low - 0.125, width - 0.075, high + 0.125)
        position = 0.5
        while position < width - 0.45:
            draw.square(LICON, position, y, 0.17)
            draw.mcon(position, y)
            position += 0.5
    # One implant band a strip row, because strips 0.3 to 0.6 um apart leave implant slivers.
    # Each band encloses its row's diffusion by 0.125 um; bands of neighbouring cells stay
    # 0.42 um apart.
    for implant, bottom, top in ((NSDM, N_BOTTOM, N_TOP), (PSDM, P_BOTTOM, P_TOP)):
        edges = [x for polygon in cell.get_polygons(layer=DIFF[0], datatype=DIFF[1])
                 if bottom <= polygon.bounding_box()[0][1] < top for x in polygon.points[:, 0]]
        draw.rect(implant, min(edges) - 0.125, bottom - 0.125, max(edges) + 0.125, top + 0.125)
    draw.rect(NWELL, -0.2, NWELL_BOTTOM, width + 0.2, HEIGHT + 0.2)
    return cell, width, pins


def stage(draw, x0, name):
    """One starved inverter and its load, from x0. Returns its gate pad, its drain, the right
    end and the pins of its buffers.
    """
    vp, vn = f"vp{name}", f"vn{name}"

    # starving fingers
    x = x0 + 0.2
    count, p_finger = STARVING_P
    p_items = ["vdda"] + [1.0, vp, 1.0, "vdda"] * (count // 2) + [1.0, vp] * (count % 2)
    count, n_finger = STARVING_N
    n_items = ["vss"] + [1.25, vn, 1.25, "vss"] * (count // 2) + [1.25, vn] * (count % 2)
    p_regions, p_gates, p_end = draw.strip(x, P_BOTTOM + LIFT, p_finger, p_items)
    n_regions, n_gates, n_end = draw.strip(x, N_BOTTOM, n_finger, n_items)
    starving(draw, p_items, p_regions, p_gates, n_items, n_regions, n_gates, P_TOP)
    p_nodes = [centre for index, centre in enumerate(p_regions) if p_items[2 * index] == vp]
    n_nodes = [centre for index, centre in enumerate(n_regions) if n_items[2 * index] == vn]

    # bleeders
    x = max(p_end, n_end) + SPACE
    risers, x = bleeders(draw, x, vp, vn)
    p_nodes.append(risers[vp])
    n_nodes.append(risers[vn])

    # switch, two fingers a side
    pad, drain, p_sources, n_sources, x = switch(draw, x + 0.6, vp, vn, *SWITCH, VP_Y, VN_Y)
    draw.mcon(pad, PAD_Y)
    draw.via(pad, PAD_Y, upright=True)
    draw.mcon(drain, PAD_Y)
    draw.via(drain, PAD_Y, upright=True)
    p_nodes += p_sources
    n_nodes += n_sources

    # STRAPS
    # Keep the straps well inside the bands. Running 1 um from a signal wire, a strap adds
    # 20 to 40 aF per um to it.
    for nodes, y in ((p_nodes, VP_Y), (n_nodes, VN_Y)):
        for node in nodes:
            if node not in risers.values():
                draw.mcon(node, y)
            draw.via(node, y)
        draw.rect(MET2, min(nodes), y - 0.1, max(nodes), y + 0.1)

    # load: the tap buffers in stage B, and in stage A their first stages alone at the
    # same places; the sampler side last, so that its pin sits by the right edge and s0
    # and s16 land side by side across the fold
    x += SPACE
    pins = {}
    for side in ("d", "s"):
        x, pins[side] = buffer(draw, x, side, second=(name == "b"))
    return pad, drain, x, pins


def switch(draw, x, p_source, n_source, p_width, n_width, p_strap, n_strap):
    """Switch of one stage: two fingers a side around one drain, which halves the drain's
    junction on the signal node. The gates are joined under the nmos strip, away from the
    drain, and the left one is contacted at PAD_Y left of the strips. Returns the pad, the
    drain, the pmos and nmos sources and the right end.
    """
    items = [p_source, 0.15, "drain", 0.15, p_source]
    p_regions, p_gates, _ = draw.strip(x, P_BOTTOM, p_width, items, TIGHT)
    items = [n_source, 0.15, "drain", 0.15, n_source]
    n_bottom = N_TOP - n_width
    n_regions, n_gates, end = draw.strip(x, n_bottom, n_width, items, TIGHT)
    for gate in p_gates:
        draw.rect(POLY, gate[0], N_TOP, gate[1], P_BOTTOM)
    draw.rect(POLY, n_gates[0][0], n_bottom - ENDCAP - 0.3, n_gates[1][1], n_bottom - ENDCAP)
    pad = p_regions[0] - 0.25
    draw.rect(POLY, pad, PAD_Y - 0.165, p_gates[0][1], PAD_Y + 0.165)
    draw.poly_contact(pad, PAD_Y)
    for centre in (n_regions[0], n_regions[2]):
        draw.li(centre, n_strap - 0.2, N_TOP - 0.3)
    for centre in (p_regions[0], p_regions[2]):
        draw.li(centre, P_BOTTOM + 0.3, p_strap + 0.2)

    # drain joined across the gap in li
    drain = p_regions[1]
    draw.li(drain, N_TOP - 0.3, P_BOTTOM + 0.3)
    return pad, drain, [p_regions[0], p_regions[2]], [n_regions[0], n_regions[2]], end


def starving(draw, p_items, p_regions, p_gates, n_items, n_regions, n_gates, p_top):
    """Starving fingers: gates joined by a bar under the bias rail, sources to the supply rail."""
    for gate in p_gates:
        draw.rect(POLY, gate[0], p_top, gate[1], P_BAR[0])
    draw.rect(POLY, p_gates[0][0], P_BAR[0], p_gates[-1][1], P_BAR[1])
    for gate in n_gates:
        draw.rect(POLY, gate[0], N_BAR[1], gate[1], N_BOTTOM)
    draw.rect(POLY, n_gates[0][0], N_BAR[0], n_gates[-1][1], N_BAR[1])
    p_bar = (P_BAR[0] + P_BAR[1]) / 2
    n_bar = (N_BAR[0] + N_BAR[1]) / 2
    for index, centre in enumerate(p_regions):
        if p_items[2 * index] == "vdda":
            draw.li(centre, p_top - 0.5, HEIGHT)
        elif p_gates[0][1] < centre < p_gates[-1][0]:
            draw.poly_contact(centre, p_bar)
            draw.mcon(centre, p_bar)
    for index, centre in enumerate(n_regions):
        if n_items[2 * index] == "vss":
            draw.li(centre, 0, N_BOTTOM + 0.5)
        elif n_gates[0][1] < centre < n_gates[-1][0]:
            draw.poly_contact(centre, n_bar)
            draw.mcon(centre, n_bar)


def bleeders(draw, x, vp, vn):
    """Always-on devices: pmos with the gate at vss, nmos with the gate at vdda.

    Both stand upright in one column. The drains reach their straps on met1 risers,
    because each source's li runs along the same column. Each gate is contacted right of
    the column and reaches its rail on met1, hopping over the bias rail on met2. Returns
    the risers' columns and the right end.
    """
    drains = {}
    right = x + max(BLEEDER_N[0], BLEEDER_P[0])
    for kind, bottom, (width, length), node, tie_x in (("n", N_BOTTOM, BLEEDER_N, vn, right + 0.385),
                                                         ("p", P_BOTTOM + LIFT, BLEEDER_P, vp, right + 0.785)):
        column = ["vss", length, node] if kind == "n" else [node, length, "vdda"]
        regions, (gate,), _ = draw.column(x, bottom, width, column)
        centre = x + width / 2
        source, drain = (regions[0], regions[1]) if kind == "n" else (regions[1], regions[0])
        draw.li(centre, *((0, source) if kind == "n" else (source, HEIGHT)))
        strap = VN_Y if kind == "n" else VP_Y
        draw.mcon(centre, drain)
        draw.rect(MET1, centre - 0.115, min(drain, strap), centre + 0.115, max(drain, strap))
        drains[node] = centre

        # gate tie: nmos up to vdda, pmos down to vss
        tie_y = snap((gate[0] + gate[1]) / 2)
        draw.rect(POLY, x + width, gate[0], tie_x + 0.135, gate[1])
        draw.poly_contact(tie_x, tie_y)
        draw.mcon(tie_x, tie_y)
        if kind == "n":
            draw.rect(MET1, tie_x - 0.115, tie_y, tie_x + 0.115, P_TOP - 0.05)
            draw.via(tie_x, P_TOP - 0.05)
            draw.via(tie_x, HEIGHT - 0.24)
            draw.rect(MET2, tie_x - 0.07, P_TOP - 0.05, tie_x + 0.07, HEIGHT - 0.24)
        else:
            low = VCTRL_RAIL[1] + 0.29
            draw.rect(MET1, tie_x - 0.115, low, tie_x + 0.115, tie_y)
            draw.via(tie_x, low)
            draw.via(tie_x, 0.24)
            draw.rect(MET2, tie_x - 0.07, 0.24, tie_x + 0.07, low)
    return drains, tie_x + 0.115


# first stage (w, l) of each tap buffer, nmos then pmos
FIRST_STAGE = {"s": ((1.0, 0.6), (1.5, 0.4)), "d": ((0.42, 0.15), (0.84, 0.15))}
SECOND_STAGE = 2 * TIGHT + 0.15  # width of the second stage's strips


def buffer(draw, x, side, second=True):
    # first stage, both gates on one centre line
    (n_width, n_length), (p_width, p_length) = FIRST_STAGE[side]
    p_x = x + (n_length - p_length) / 2
    n_regions, n_gates, n_end = draw.strip(x, N_TOP - n_width, n_width, ["vss", n_length, "inner"], TIGHT)
    p_regions, p_gates, p_end = draw.strip(p_x, P_BOTTOM, p_width, ["vdda", p_length, "inner"], TIGHT)
    draw.li(n_regions[0], 0, N_TOP - 0.3)
    draw.li(p_regions[0], P_BOTTOM + 0.3, HEIGHT)
    draw.rect(POLY, n_gates[0][0], N_TOP, n_gates[0][1], PAD_Y)
    draw.rect(POLY, p_gates[0][0], PAD_Y, p_gates[0][1], P_BOTTOM)
    # the gate contact sits over the source column, clear of the inner node's li
    pad = n_regions[0]
    draw.rect(POLY, pad, PAD_Y - 0.165, n_gates[0][1], PAD_Y + 0.165)
    draw.poly_contact(pad, PAD_Y)
    draw.mcon(pad, PAD_Y)
    draw.via(pad, PAD_Y, upright=True)
    x = max(n_end, p_end) + 0.27
    if not second:
        # Copies on mid, drains on the rails. Rail li reaches under the mid wire where the
        # buffers' inner node and output cross under the tap, to keep mid's load equal to the tap's.
        for n_column, p_column in ((n_regions[1], p_regions[1]), (x + TIGHT / 2, x + TIGHT / 2)):
            draw.li(n_column, 0, PAD_Y + 0.085)
            draw.li(p_column, PAD_Y + 0.255, HEIGHT)
        return x + SECOND_STAGE + 0.27, None
    inner_left = min(n_regions[1], p_regions[1]) - 0.085
    inner_right = max(n_regions[1], p_regions[1]) + 0.085
    draw.rect(LI, inner_left, N_TOP - 0.3, inner_right, P_BOTTOM + 0.3)

    # second stage: nmos 0.65/0.15 and pmos 1.3/0.15, output on the left
    # The gate is contacted under the nmos strip, so that the inner node, which swings
    # against the tap, has no li under the tap wire.
    n_inner = n_regions[1]
    n_bottom = N_TOP - 0.65
    n_regions, n_gates, n_end = draw.strip(x, n_bottom, 0.65, [side, 0.15, "vss"], TIGHT)
    p_regions, p_gates, p_end = draw.strip(x, P_BOTTOM, 1.3, [side, 0.15, "vdda"], TIGHT)
    draw.li(n_regions[1], 0, N_TOP - 0.3)
    draw.li(p_regions[1], P_BOTTOM + 0.3, HEIGHT)
    gate = n_gates[0]
    draw.rect(POLY, gate[0], N_TOP, gate[1], P_BOTTOM)
    output = n_regions[0]
    contact_y = n_bottom - 0.4
    draw.rect(POLY, gate[0], contact_y, gate[1], n_bottom)
    draw.rect(POLY, output, contact_y - 0.165, gate[1], contact_y + 0.165)
    draw.poly_contact(output, contact_y)
    draw.li(n_inner, contact_y, N_TOP - 0.3)
    draw.rect(LI, n_inner - 0.085, contact_y - 0.085, output, contact_y + 0.085)
    draw.li(output, N_TOP - 0.3, P_BOTTOM + 0.3)
    draw.mcon(output, PIN_Y)
    draw.via(output, PIN_Y)
    return max(n_end, p_end) + 0.27, (output, PIN_Y)


# LINE
class Placer:
    """Cells of both rows; row 2 is turned by 180 degrees and shares the vdda rail."""

    def __init__(self, top, cell, width):
        self.top = top
        self.cell = cell
        self.width = width
        self.pitch = width + GAP
        self.draw = Drawing(top)

    def left(self, slot):
        return slot * self.pitch + (FOLD_GAP - GAP if slot == SLOTS - 1 else 0)

    def place(self, row, slot):
        if row == 1:
            self.top.add(gdstk.Reference(self.cell, (self.left(slot), 0)))
        else:
            self.top.add(gdstk.Reference(self.cell, (self.left(slot) + self.width, 2 * HEIGHT), rotation=3.141592653589793))

    def point(self, row, slot, x, y):
        """A point given in the cell's own frame, in the line's frame."""
        if row == 1:
            return self.left(slot) + x, y
        return self.left(slot) + self.width - x, 2 * HEIGHT - y

    def span(self, row, y0, y1):
        if row == 1:
            return y0, y1
        return 2 * HEIGHT - y1, 2 * HEIGHT - y0

    def jumper(self, row, slot, y0, y1, layer=MET1):
        """Metal across the gap after slot, between y0 and y1 of the cell's own frame."""
        low, high = self.span(row, y0, y1)
        self.draw.rect(layer, self.left(slot) + self.width, low, self.left(slot + 1), high)


def draw_line(library, cell, width, pins):
    top = library.new_cell("delay_line")
    place = Placer(top, cell, width)
    draw = place.draw

    # row 1: input dummy, cells 1 to 8, end dummy; row 2 runs back: load dummy, cells 16 to 9, end dummy
    names = {1: ["in"] + [str(k) for k in range(1, 9)] + ["end1"],
             2: ["load"] + [str(k) for k in range(16, 8, -1)] + ["end2"]}
    for row in (1, 2):
        for slot in range(SLOTS):
            place.place(row, slot)

    # supplies and bias across every gap; the end dummies get no bias
    signal = (PAD_Y - SIGNAL / 2, PAD_Y + SIGNAL / 2)
    for row in (1, 2):
        for slot in range(SLOTS - 1):
            place.jumper(row, slot, 0, RAIL)
            place.jumper(row, slot, HEIGHT - RAIL, HEIGHT)
            if slot < SLOTS - 2:
                place.jumper(row, slot, *VCTRL_RAIL)
                place.jumper(row, slot, *VBP_RAIL)
                place.jumper(row, slot, *signal, MET2)

    # FOLD
    # Tap 8 climbs on met2 in the gap after cell 8 to the input of cell 9 right above it.
    x_fold = place.left(SLOTS - 2) + width + 0.4
    edge = place.left(SLOTS - 2) + width
    low, high = PAD_Y, 2 * HEIGHT - PAD_Y
    for y in (low, high):
        draw.hwire(edge, x_fold + SIGNAL / 2, y)
    draw.rect(MET2, x_fold - SIGNAL / 2, low, x_fold + SIGNAL / 2, high)

    # ROW-END DUMMIES
    # Input held at vss through met2, starving gates tied off beside the cell.
    end_left = place.left(SLOTS - 1)
    tie_x = end_left - 0.4
    draw.hwire(tie_x - 0.1, end_left, PAD_Y)
    draw.via(tie_x, 0.24)
    draw.rect(MET2, tie_x - 0.07, 0.24, tie_x + 0.07, PAD_Y)
    draw.rect(MET1, tie_x - 0.16, 0, end_left, RAIL)
    right = end_left + width
    draw.rect(MET1, right, 0, right + 0.6, VCTRL_RAIL[1])
    draw.rect(MET1, right, VBP_RAIL[0], right + 0.6, HEIGHT)
    draw.rect(MET1, right, VCTRL_RAIL[0], right + 0.6, VCTRL_RAIL[1])
    # row 2's end dummy is turned, so its input faces outward and its bias rails face the fold
    y_in = 2 * HEIGHT - PAD_Y
    tie_x = right + 0.4
    draw.hwire(right, tie_x + 0.1, y_in)
    draw.via(tie_x, 2 * HEIGHT - 0.24)
    draw.rect(MET2, tie_x - 0.07, y_in, tie_x + 0.07, 2 * HEIGHT - 0.24)
    draw.rect(MET1, right, 2 * HEIGHT - RAIL, tie_x + 0.16, 2 * HEIGHT)
    bias_x = end_left - 0.6
    vctrl_low, vctrl_high = place.span(2, *VCTRL_RAIL)
    vbp_low, vbp_high = place.span(2, *VBP_RAIL)
    draw.rect(MET1, bias_x, vctrl_low, end_left, 2 * HEIGHT)
    draw.rect(MET1, bias_x, HEIGHT, end_left, vbp_high)

    # BOTH ROWS' BIAS AND VSS
    # vctrl and vbp join at the input end, the two vss rails at the far end, all on met2.
    for rail, x in ((VCTRL_RAIL, -0.9), (VBP_RAIL, -0.4)):
        y = (rail[0] + rail[1]) / 2
        for row in (1, 2):
            low, high = place.span(row, *rail)
            draw.rect(MET1, x - 0.16, low, 0, high)
            draw.via(x, place.point(row, 0, 0, y)[1])
        draw.rect(MET2, x - 0.07, y, x + 0.07, 2 * HEIGHT - y)
    vss_x = right + 1.1
    for y in (0.24, 2 * HEIGHT - 0.24):
        draw.rect(MET1, right, y - 0.24, vss_x + 0.16, y + 0.24)
        draw.via(vss_x, y)
    draw.rect(MET2, vss_x - 0.07, 0.24, vss_x + 0.07, 2 * HEIGHT - 0.24)

    # WELL
    draw.rect(NWELL, -0.2, NWELL_BOTTOM, place.left(SLOTS - 1) + width + 0.2, 2 * HEIGHT - NWELL_BOTTOM)

    # PINS
    def label(text, layer, x, y):
        top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))

    label("clk_in", MET2_LABEL, 0.1, PAD_Y)
    label("vctrl", MET1_LABEL, 0.5, (VCTRL_RAIL[0] + VCTRL_RAIL[1]) / 2)
    label("vbp", MET1_LABEL, 0.5, (VBP_RAIL[0] + VBP_RAIL[1]) / 2)
    label("vdda", MET1_LABEL, 0.5, HEIGHT)
    label("vss", MET1_LABEL, 0.5, 0.24)
    for row in (1, 2):
        for slot, name in enumerate(names[row]):
            if not name.isdigit() and name != "in":
                continue
            tap = "0" if name == "in" else name
            for side in ("s", "d"):
                label(f"{side}{tap}", MET2_LABEL, *place.point(row, slot, *pins[side]))
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    library = gdstk.Library("delay_line", unit=1e-6, precision=1e-9)
    cell, width, pins = draw_cell(library)
    top = draw_line(library, cell, width, pins)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"delay_cell {width:.2f} x {HEIGHT:.2f} um, delay_line {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
