# ==============================================================================
# draw.py  rectangle drawing of the analog cells on sky130A
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
# GDS numbers from sky130A.map. Labels and pins sit on purposes 5 and 16 of
# the metal they name.

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

LABEL_PURPOSE = 5
PIN_PURPOSE   = 16

# routing levels, bottom up, with the cut above each and the pad a cut needs
LEVELS     = ("li", "met1", "met2", "met3")
CUT_ABOVE  = {"li": "mcon", "met1": "via", "met2": "via2"}
CUT_SIZE   = {"licon": 170, "mcon": 170, "via": 150, "via2": 200}
PAD_SIZE   = {"li": 330, "met1": 320, "met2": 380, "met3": 500}

# ------------------------------------------------------------------------------
# Drawing rules (nm)
# ------------------------------------------------------------------------------
# The kit's minimum values with a little room. Every coordinate is rounded to
# the 5 nm grid, and cuts keep their exact size.

GRID              = 5
DBU               = 0.001

STRIP             = 290     # contacted source or drain strip
ISLAND_GAP        = 350     # diffusion to diffusion between islands
ENDCAP            = 150     # poly past the diffusion at a plain gate end
HEAD              = 550     # poly past the diffusion at a contacted gate end
HEAD_CUT          = 300     # diffusion edge to the head's licon row
HEAD_PAD          = 220     # diffusion edge to the head's li and met1 pad
NPC_OVER          = 100
LICON_PITCH       = 340
LICON_IN_DIFF     = 60
LICON_IN_POLY     = 50
LI_OVER_LICON     = 80
MCON_PITCH        = 360
MCON_IN_MET1      = 60
COLUMN_MET1       = 260     # met1 over a strip, wide enough for via
TRACK             = 400     # met2 track and gate bus
SPINE             = 500     # met3 riser
IMPLANT_OVER      = 125
TAP               = 290     # tap ring width
TAP_LICON_END     = 130
NWELL_OVER_TAP    = 180
RING_CLEARANCE    = 900     # row outline to the inner edge of its tap ring


def snap(value):
    return GRID * int(round(value / GRID))


def nm(microns):
    return snap(microns * 1000.0)


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose is not None:
            datatype = purpose
        key = (number, datatype)
        if key not in self.index:
            self.index[key] = self.layout.layer(number, datatype)
        return self.index[key]

    def box(self, name, x0, y0, x1, y1, purpose=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.layer(name, purpose)).insert(db.Box(x0, y0, x1, y1))

    def cut(self, name, x_center, y_center):
        size = CUT_SIZE[name]
        x0 = snap(x_center - size / 2)
        y0 = snap(y_center - size / 2)
        self.cell.shapes(self.layer(name)).insert(db.Box(x0, y0, x0 + size, y0 + size))

    def text(self, name, label, x, y, purpose=LABEL_PURPOSE):
        trans = db.Trans(db.Point(snap(x), snap(y)))
        self.cell.shapes(self.layer(name, purpose)).insert(db.Text(label, trans))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def cut_run(start, end, size, pitch):
    """Centres of a centred run of cuts whose edges lie within start..end."""
    start, end = snap(start), snap(end)
    count = int((end - start - size) // pitch) + 1
    if count < 1:
        raise ValueError(f"no room for a cut between {start} and {end}")
    span = (count - 1) * pitch + size
    first = snap(start + (end - start - span) / 2 + size / 2)
    return [first + index * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# Contacts, vias and ports
# ------------------------------------------------------------------------------

def strip_contacts(canvas, x_center, y0, y1):
    """Licon, li, mcon and met1 columns over one diffusion strip from y0 to
    y1. Returns the met1 column's y range."""
    licons = cut_run(y0 + LICON_IN_DIFF, y1 - LICON_IN_DIFF, CUT_SIZE["licon"], LICON_PITCH)
    for y in licons:
        canvas.cut("licon", x_center, y)
    half = CUT_SIZE["licon"] / 2
    li_bottom = licons[0] - half - LI_OVER_LICON
    li_top = licons[-1] + half + LI_OVER_LICON
    canvas.box("li", x_center - half, li_bottom, x_center + half, li_top)
    mcons = cut_run(max(li_bottom, y0 + LICON_IN_DIFF), min(li_top, y1 - LICON_IN_DIFF),
                    CUT_SIZE["mcon"], MCON_PITCH)
    for y in mcons:
        canvas.cut("mcon", x_center, y)
    top = mcons[-1] + CUT_SIZE["mcon"] / 2 + MCON_IN_MET1
    bottom = mcons[0] - CUT_SIZE["mcon"] / 2 - MCON_IN_MET1
    canvas.box("met1", x_center - COLUMN_MET1 / 2, bottom, x_center + COLUMN_MET1 / 2, top)
    return bottom, top


def via_stack(canvas, x, y, bottom, top):
    """Cuts and pads at (x, y) from routing level bottom up to level top."""
    first = LEVELS.index(bottom)
    last = LEVELS.index(top)
    for level in LEVELS[first:last + 1]:
        half = PAD_SIZE[level] / 2
        canvas.box(level, x - half, y - half, x + half, y + half)
    for level in LEVELS[first:last]:
        canvas.cut(CUT_ABOVE[level], x, y)


def port(canvas, net, level, x0, y0, x1, y1):
    """Pin shape and label of one port, on the metal that carries it."""
    canvas.box(level, x0, y0, x1, y1, purpose=PIN_PURPOSE)
    canvas.text(level, net, (x0 + x1) / 2, (y0 + y1) / 2)


PORT_SQUARE = 400


def square_port(canvas, net, level, x, y):
    """Port of PORT_SQUARE side centred on (x, y)."""
    half = PORT_SQUARE / 2
    port(canvas, net, level, x - half, y - half, x + half, y + half)


def net_label(canvas, net, level, x, y):
    """Label with no pin shape: the net keeps its name in Magic's extraction
    and is not taken for a port."""
    canvas.text(level, net, x, y)


# ------------------------------------------------------------------------------
# MOS finger row
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tie:
    """Dummy gate tied through li to the strips on either side of it."""
    net: str


@dataclass
class Strip:
    net: str
    x0: int
    x1: int
    y0: int
    y1: int
    column: tuple = None

    @property
    def x(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Gate:
    net: str
    x0: int
    x1: int
    side: str
    tie: bool
    pad: tuple = None          # met1 pad of a contacted head: x0, y0, x1, y1


@dataclass
class Row:
    x0: int
    y0: int
    x1: int
    y1: int
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    def outline(self):
        """Diffusion, poly and head pads, with the gate buses over them."""
        top = self.y1 + (HEAD + TRACK if any(g.side == "top" for g in self.gates) else ENDCAP)
        bottom = self.y0 - (HEAD + TRACK if any(g.side == "bottom" for g in self.gates) else ENDCAP)
        return self.x0, bottom, self.x1, top

    def bus_span(self, side):
        """y range of a gate bus over the heads of one side."""
        centre = self.head_y(side)
        return centre - TRACK / 2, centre + TRACK / 2

    def head_y(self, side):
        middle = HEAD_CUT + CUT_SIZE["licon"] / 2
        return self.y1 + middle if side == "top" else self.y0 - middle


def islands_width(islands, length):
    """Width of a row of these islands, diffusion edge to diffusion edge."""
    strips = sum(len(island[0::2]) for island in islands)
    gates = sum(len(island[1::2]) for island in islands)
    return strips * STRIP + gates * length + (len(islands) - 1) * ISLAND_GAP


def mos_row(canvas, x, y, width, length, islands, kind, head_side, tie_side="top"):
    """Row of gate fingers, all sizes in nm, from the lower left corner (x, y)
    of its diffusion.

    islands lists the diffusion islands from left to right, each as
    [strip, gate, strip, ..., gate, strip] nets, sharing diffusion inside an
    island. A gate given as Tie(net) is a dummy whose gate reaches both its
    strips through li on tie_side. head_side is "top" or "bottom" for every
    live gate, or a dict from gate net to side. kind "pmos" draws psdm (the
    caller draws the n-well), "nmos" nsdm.
    """
    row = Row(x0=x, y0=y, x1=x, y1=y + width)
    cursor = x
    for island in islands:
        start = cursor
        strip_nets, gate_nets = island[0::2], island[1::2]
        for index, net in enumerate(strip_nets):
            row.strips.append(Strip(net, cursor, cursor + STRIP, y, y + width))
            cursor += STRIP
            if index < len(gate_nets):
                gate = gate_nets[index]
                if isinstance(gate, Tie):
                    row.gates.append(Gate(gate.net, cursor, cursor + length, tie_side, True))
                else:
                    side = head_side if isinstance(head_side, str) else head_side[gate]
                    row.gates.append(Gate(gate, cursor, cursor + length, side, False))
                cursor += length
        canvas.box("diff", start, y, cursor, y + width)
        cursor += ISLAND_GAP
    row.x1 = cursor - ISLAND_GAP

    implant = "psdm" if kind == "pmos" else "nsdm"
    canvas.box(implant, row.x0 - IMPLANT_OVER, y - IMPLANT_OVER,
               row.x1 + IMPLANT_OVER, y + width + IMPLANT_OVER)

    for strip in row.strips:
        strip.column = strip_contacts(canvas, strip.x, strip.y0, strip.y1)

    for gate in row.gates:
        gate_head(canvas, row, gate)

    for side in ("top", "bottom"):
        if any(gate.side == side for gate in row.gates):
            centre = row.head_y(side)
            half = CUT_SIZE["licon"] / 2 + NPC_OVER
            canvas.box("npc", row.x0, centre - half, row.x1, centre + half)
    return row


def gate_head(canvas, row, gate):
    """Poly finger with its contacted head, li pad and, for a live gate, met1."""
    top = gate.side == "top"
    head_end = row.y1 + HEAD if top else row.y0 - HEAD
    plain_end = row.y0 - ENDCAP if top else row.y1 + ENDCAP
    canvas.box("poly", gate.x0, plain_end, gate.x1, head_end)

    centre = row.head_y(gate.side)
    licons = cut_run(gate.x0 + LICON_IN_POLY, gate.x1 - LICON_IN_POLY, CUT_SIZE["licon"], LICON_PITCH)
    for x in licons:
        canvas.cut("licon", x, centre)
    half = CUT_SIZE["licon"] / 2
    pad_near = row.y1 + HEAD_PAD if top else row.y0 - HEAD_PAD
    pad_x0 = licons[0] - half - LI_OVER_LICON
    pad_x1 = licons[-1] + half + LI_OVER_LICON

    if gate.tie:
        # li from the head over to both neighbouring strips
        neighbours = [s for s in row.strips if s.x1 == gate.x0 or s.x0 == gate.x1]
        for strip in neighbours:
            if strip.net != gate.net:
                raise ValueError(f"dummy on {gate.net} beside a strip on {strip.net}")
        x_low = min(s.x for s in neighbours) - half
        x_high = max(s.x for s in neighbours) + half
        canvas.box("li", x_low, pad_near, x_high, head_end)
        # start inside the strip so that the li column and the link merge
        inside = row.y1 - 400 if top else row.y0 + 400
        for strip in neighbours:
            canvas.box("li", strip.x - half, inside, strip.x + half, pad_near)
        return

    canvas.box("li", pad_x0, pad_near, pad_x1, head_end)
    mcons = cut_run(pad_x0 + MCON_IN_MET1, pad_x1 - MCON_IN_MET1, CUT_SIZE["mcon"], MCON_PITCH)
    for x in mcons:
        canvas.cut("mcon", x, centre)
    canvas.box("met1", pad_x0, pad_near, pad_x1, head_end)
    gate.pad = (pad_x0, min(pad_near, head_end), pad_x1, max(pad_near, head_end))


# ------------------------------------------------------------------------------
# Row wiring
# ------------------------------------------------------------------------------

def strip_track(canvas, rows, net, y, x0, x1):
    """Horizontal met2 track at y from x0 to x1, with a via onto every strip
    of net that it crosses."""
    canvas.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
    for row in rows:
        for strip in row.strips:
            if strip.net != net or not x0 <= strip.x <= x1:
                continue
            bottom, top = strip.column
            if bottom + 200 <= y <= top - 200:
                canvas.cut("via", strip.x, y)


def gate_bus(canvas, rows, net, y0, y1, x0, x1):
    """Horizontal met2 bus with a via onto every gate head of net under it."""
    canvas.box("met2", x0, y0, x1, y1)
    for row in rows:
        for gate in row.gates:
            if gate.net != net or gate.pad is None:
                continue
            pad_x0, pad_y0, pad_x1, pad_y1 = gate.pad
            y = (pad_y0 + pad_y1) / 2
            if y0 + 200 <= y <= y1 - 200:
                canvas.cut("via", (pad_x0 + pad_x1) / 2, y)


def spine(canvas, x, y0, y1, taps):
    """Vertical met3 riser at x with a via2 onto the met2 at each y in taps."""
    canvas.box("met3", x - SPINE / 2, y0, x + SPINE / 2, y1)
    for y in taps:
        canvas.cut("via2", x, y)


def riser(canvas, x, taps):
    """Spine that just spans its taps."""
    spine(canvas, x, min(taps) - SPINE / 2, max(taps) + SPINE / 2, taps)


# ------------------------------------------------------------------------------
# Wells and rings
# ------------------------------------------------------------------------------

@dataclass
class Ring:
    x0: int
    y0: int
    x1: int
    y1: int

    def left(self):
        return self.x0 + TAP // 2

    def right(self):
        return self.x1 - TAP // 2


def tap_ring(canvas, x0, y0, x1, y1, kind):
    """Contacted tap ring with li over it, outer edge x0, y0, x1, y1.
    kind "n" is an n-well tie (nsdm, and the n-well around it), "p" a
    p-substrate guard ring (psdm)."""
    sides = [
        (x0, y0, x1, y0 + TAP),
        (x0, y1 - TAP, x1, y1),
        (x0, y0, x0 + TAP, y1),
        (x1 - TAP, y0, x1, y1),
    ]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
    half = TAP / 2
    for y in (y0 + half, y1 - half):
        for x in cut_run(x0 + TAP_LICON_END, x1 - TAP_LICON_END, CUT_SIZE["licon"], LICON_PITCH):
            canvas.cut("licon", x, y)
    for x in (x0 + half, x1 - half):
        for y in cut_run(y0 + TAP + 170, y1 - TAP - 170, CUT_SIZE["licon"], LICON_PITCH):
            canvas.cut("licon", x, y)

    implant = "nsdm" if kind == "n" else "psdm"
    over = IMPLANT_OVER
    canvas.box(implant, x0 - over, y0 - over, x1 + over, y0 + TAP + over)
    canvas.box(implant, x0 - over, y1 - TAP - over, x1 + over, y1 + over)
    canvas.box(implant, x0 - over, y0 - over, x0 + TAP + over, y1 + over)
    canvas.box(implant, x1 - TAP - over, y0 - over, x1 + over, y1 + over)
    if kind == "n":
        canvas.box("nwell", x0 - NWELL_OVER_TAP, y0 - NWELL_OVER_TAP,
                   x1 + NWELL_OVER_TAP, y1 + NWELL_OVER_TAP)
    return Ring(x0, y0, x1, y1)


def ring_around(canvas, outline, kind, clearance=RING_CLEARANCE):
    x0, y0, x1, y1 = outline
    return tap_ring(canvas, x0 - clearance - TAP, y0 - clearance - TAP,
                    x1 + clearance + TAP, y1 + clearance + TAP, kind)


def merge_outlines(*outlines):
    return (min(o[0] for o in outlines), min(o[1] for o in outlines),
            max(o[2] for o in outlines), max(o[3] for o in outlines))


# ------------------------------------------------------------------------------
# Devices shared by the cells
# ------------------------------------------------------------------------------
# The bias mirror's tail replica and replica pair are drawn from these same
# units, in the same orientation, so that they match the OTA's.

@dataclass(frozen=True)
class Unit:
    width: float
    length: float


TAIL_UNIT    = Unit(width=21.0, length=1.5)
PAIR_FINGER  = Unit(width=11.6, length=1.5)
LOAD_FINGER  = Unit(width=4.0, length=6.0)


def unit_row(canvas, unit, x, y, islands, kind, head_side, tie_side="top"):
    return mos_row(canvas, x, y, nm(unit.width), nm(unit.length), islands, kind,
                   head_side, tie_side)


# ------------------------------------------------------------------------------
# ota
# ------------------------------------------------------------------------------

WELL_GAP      = 2000    # tail well to pair well, with the cs riser between
ROW_GAP       = 1600    # between the two pair rows, over the shared inn bus
GUARD_MARGIN  = 1500    # inside the guard ring


def draw_ota():
    canvas = Canvas("ota")
    well_edge = RING_CLEARANCE + TAP + NWELL_OVER_TAP

    # load mirror, interdigitated with end dummies
    load_y = TAP + GUARD_MARGIN + HEAD + TRACK
    load_islands = [
        ["vss", Tie("vss"), "vss"],
        ["mir", "mir", "vss", "mir", "out"],
        ["vss", Tie("vss"), "vss"],
    ]

    # wells start above the load mirror's gate bus
    well_y = load_y + nm(LOAD_FINGER.width) + HEAD + TRACK + 1500
    row_y = well_y + well_edge + HEAD + TRACK

    # tail row, heads down on the pbias bus and dummies tied to vdd
    tail_x = TAP + GUARD_MARGIN + well_edge
    tail_islands = [
        ["vdd", Tie("vdd"), "vdd", "pbias", "cs", "pbias", "vdd", "pbias", "cs", "pbias",
         "vdd", "pbias", "cs", "pbias", "vdd", "pbias", "cs"],
        ["vdd", Tie("vdd"), "vdd"],
    ]
    tail = unit_row(canvas, TAIL_UNIT, tail_x, row_y, tail_islands, "pmos", "bottom")
    tail_ring = ring_around(canvas, tail.outline(), "n")

    # input pair, ABBA over BAAB with cs dummies on islands of their own
    pair_x = tail_ring.x1 + NWELL_OVER_TAP + WELL_GAP + well_edge
    pair_height = nm(PAIR_FINGER.width)
    lower_islands = [
        ["cs", Tie("cs"), "cs"],
        ["out", "inn", "cs", "inp", "mir", "inp", "cs", "inn", "out"],
        ["cs", Tie("cs"), "cs"],
    ]
    upper_islands = [
        ["cs", Tie("cs"), "cs"],
        ["mir", "inp", "cs", "inn", "out", "inn", "cs", "inp", "mir"],
        ["cs", Tie("cs"), "cs"],
    ]
    lower = unit_row(canvas, PAIR_FINGER, pair_x, row_y, lower_islands, "pmos",
                     {"inn": "top", "inp": "bottom"}, tie_side="bottom")
    upper_y = row_y + pair_height + ROW_GAP
    upper = unit_row(canvas, PAIR_FINGER, pair_x, upper_y, upper_islands, "pmos",
                     {"inp": "top", "inn": "bottom"}, tie_side="top")
    pair_ring = ring_around(canvas, merge_outlines(lower.outline(), upper.outline()), "n")

    # load mirror centred under the pair
    load_width = islands_width(load_islands, nm(LOAD_FINGER.length))
    load_x = snap((lower.x0 + lower.x1) / 2 - load_width / 2)
    load = unit_row(canvas, LOAD_FINGER, load_x, load_y, load_islands, "nmos", "top",
                    tie_side="bottom")

    # guard ring around everything
    inp_x = pair_ring.x1 + NWELL_OVER_TAP + 1000
    guard = tap_ring(canvas, 0, 0,
                     max(inp_x + SPINE, load.x1) + GUARD_MARGIN + TAP,
                     pair_ring.y1 + NWELL_OVER_TAP + GUARD_MARGIN + TAP, "p")

    # tail wiring
    tail_vdd_y = tail.y0 + snap(2 * (tail.y1 - tail.y0) / 3)
    tail_cs_y = tail.y0 + snap((tail.y1 - tail.y0) / 3)
    cs_x = tail_ring.x1 + NWELL_OVER_TAP + WELL_GAP // 2
    label_x = guard.x0 + TAP + 300
    strip_track(canvas, [tail], "vdd", tail_vdd_y, label_x, tail_ring.right() + PAD_SIZE["met2"] / 2)
    via_stack(canvas, tail_ring.left(), tail_vdd_y, "li", "met2")
    via_stack(canvas, tail_ring.right(), tail_vdd_y, "li", "met2")
    strip_track(canvas, [tail], "cs", tail_cs_y, tail.x0, cs_x + SPINE)
    pbias_y0, pbias_y1 = tail.bus_span("bottom")
    gate_bus(canvas, [tail], "pbias", pbias_y0, pbias_y1, label_x, tail.x1)

    # pair wiring
    rows = (("lower", lower, {"out": 9400, "cs": 5800, "mir": 2200}),
            ("upper", upper, {"mir": 9400, "cs": 5800, "out": 2200}))
    track_y = {}
    for name, row, offsets in rows:
        for net, offset in offsets.items():
            y = row.y0 + offset
            track_y[(name, net)] = y
            x0 = cs_x - SPINE if net == "cs" else row.x0
            strip_track(canvas, [row], net, y, x0, row.x1)
            if net == "cs":
                via_stack(canvas, pair_ring.left(), y, "li", "met2")

    inp_top = upper.bus_span("top")
    inp_bottom = lower.bus_span("bottom")
    inn_span = (lower.bus_span("top")[0], upper.bus_span("bottom")[1])
    gate_bus(canvas, [upper], "inp", *inp_top, pair_x, inp_x + SPINE)
    gate_bus(canvas, [lower], "inp", *inp_bottom, pair_x, inp_x + SPINE)
    gate_bus(canvas, [lower, upper], "inn", *inn_span, pair_x, inp_x - SPINE)

    # load wiring
    load_tracks = {"out": 1000, "vss": 2000, "mir": 3000}
    for net, offset in load_tracks.items():
        y = load.y0 + offset
        track_y[("load", net)] = y
        if net == "vss":
            strip_track(canvas, [load], net, y, guard.left() - PAD_SIZE["met2"] / 2,
                        guard.right() + PAD_SIZE["met2"] / 2)
            via_stack(canvas, guard.left(), y, "li", "met2")
            via_stack(canvas, guard.right(), y, "li", "met2")
        else:
            strip_track(canvas, [load], net, y, load.x0, load.x1)
    mir_bus = load.bus_span("top")
    gate_bus(canvas, [load], "mir", *mir_bus, load.x0, load.x1)

    # risers
    mir_x = lower.x0 + 3400
    out_x = lower.x1 - 3400
    riser(canvas, cs_x, [tail_cs_y, track_y[("lower", "cs")], track_y[("upper", "cs")]])
    riser(canvas, mir_x, [track_y[("load", "mir")], (mir_bus[0] + mir_bus[1]) / 2,
                          track_y[("lower", "mir")], track_y[("upper", "mir")]])
    riser(canvas, out_x, [track_y[("load", "out")], track_y[("lower", "out")],
                          track_y[("upper", "out")]])
    riser(canvas, inp_x, [sum(inp_top) / 2, sum(inp_bottom) / 2])

    # ports
    edge = label_x + PORT_SQUARE / 2
    square_port(canvas, "vdd", "met2", edge, tail_vdd_y)
    square_port(canvas, "pbias", "met2", edge, (pbias_y0 + pbias_y1) / 2)
    square_port(canvas, "vss", "met2", guard.x0 + TAP + 600, track_y[("load", "vss")])
    square_port(canvas, "inp", "met3", inp_x, upper.y0 + (upper.y1 - upper.y0) / 2)
    square_port(canvas, "inn", "met2", inp_x - SPINE - PORT_SQUARE / 2,
                (inn_span[0] + inn_span[1]) / 2)
    square_port(canvas, "out", "met3", out_x,
                (track_y[("load", "out")] + track_y[("lower", "out")]) / 2)

    # The testbenches probe cs. The label keeps its name in the extraction
    # even when the match fails, as under a layout fault.
    net_label(canvas, "cs", "met3", cs_x, (tail_cs_y + track_y[("lower", "cs")]) / 2)
    return canvas


# ------------------------------------------------------------------------------
# bias_mirror
# ------------------------------------------------------------------------------

SINK_FINGER     = Unit(width=8.0, length=4.0)
CASCODE_FINGER  = Unit(width=8.0, length=1.5)
BIAS_PMOS       = Unit(width=4.0, length=3.0)
CASCODE_DIODE   = Unit(width=0.42, length=4.0)

BAND_GAP        = 1500    # between the NMOS rows
INNER_SPINE     = 600     # row edge to a riser inside its ring


def reach_column(canvas, strip, y0, y1):
    """Stretch the met1 column of a strip over y0..y1, past its diffusion."""
    bottom, top = strip.column
    bottom, top = min(bottom, y0), max(top, y1)
    canvas.box("met1", strip.x - COLUMN_MET1 / 2, bottom, strip.x + COLUMN_MET1 / 2, top)
    strip.column = (bottom, top)


def draw_bias_mirror():
    canvas = Canvas("bias_mirror")
    well_edge = RING_CLEARANCE + TAP + NWELL_OVER_TAP
    half_pad = PAD_SIZE["met2"] / 2

    # cascode on the left, nbias copies beside it, vcasc diode at the right
    band_y = TAP + GUARD_MARGIN + HEAD + TRACK
    cascode_islands = [["sx", "vcasc", "pbias", "vcasc", "sx", "vcasc", "pbias", "vcasc",
                        "sx", "vcasc", "pbias", "vcasc", "sx", "vcasc", "pbias", "vcasc", "sx"]]
    cascode = unit_row(canvas, CASCODE_FINGER, TAP + GUARD_MARGIN, band_y, cascode_islands,
                       "nmos", "top")

    sink_islands = [
        ["vss", Tie("vss"), "vss"],
        ["sx", "nbias", "vss", "nbias", "bn", "nbias", "pd"],
        ["vss", Tie("vss"), "vss"],
    ]
    sink = unit_row(canvas, SINK_FINGER, cascode.x1 + BAND_GAP, band_y, sink_islands,
                    "nmos", "bottom", tie_side="top")

    # The diode's head lines up with the cascode heads so that the vcasc bus
    # reaches both.
    diode_y = cascode.y1 - nm(CASCODE_DIODE.width)
    diode = unit_row(canvas, CASCODE_DIODE, sink.x1 + BAND_GAP, diode_y,
                     [["vss", "vcasc", "vcasc"]], "nmos", "top")

    # wells start above the vcasc bus
    well_y = cascode.y1 + HEAD + TRACK + 1500
    row_y = well_y + well_edge + HEAD + TRACK

    # tail replica, drawn as the ota tail with five units
    tail_x = TAP + GUARD_MARGIN + well_edge
    tail_islands = [
        ["vdd", Tie("vdd"), "vdd", "pbias", "csr", "pbias", "vdd", "pbias", "csr", "pbias",
         "vdd", "pbias", "csr"],
        ["vdd", Tie("vdd"), "vdd"],
    ]
    tail = unit_row(canvas, TAIL_UNIT, tail_x, row_y, tail_islands, "pmos", "bottom")
    tail_ring = ring_around(canvas, tail.outline(), "n")

    # replica pair in a well of its own on csr, dummies as in the ota pair
    gap_x = tail_ring.x1 + NWELL_OVER_TAP
    pbias_x = gap_x + WELL_GAP // 4
    csr_x = gap_x + 3 * WELL_GAP // 4
    pair_x = gap_x + WELL_GAP + well_edge
    pair_islands = [
        ["csr", Tie("csr"), "csr"],
        ["csr", "vcm", "pbias", "vcm", "csr", "vcm", "pbias", "vcm", "csr", "vcm", "pbias",
         "vcm", "csr"],
        ["csr", Tie("csr"), "csr"],
    ]
    pair = unit_row(canvas, PAIR_FINGER, pair_x, row_y, pair_islands, "pmos", "bottom",
                    tie_side="bottom")
    pair_ring = ring_around(canvas, pair.outline(), "n")

    # cascode bias mirror, its vdd strip on the tail's vdd track
    tail_vdd_y = tail.y0 + snap(2 * (tail.y1 - tail.y0) / 3)
    tail_csr_y = tail.y0 + snap((tail.y1 - tail.y0) / 3)
    mirror_tracks = {"pd": 1000, "vdd": 2000, "vcasc": 3000}
    mirror_x = pair_ring.x1 + NWELL_OVER_TAP + WELL_GAP + well_edge
    mirror_y = tail_vdd_y - mirror_tracks["vdd"]
    mirror = unit_row(canvas, BIAS_PMOS, mirror_x, mirror_y, [["pd", "pd", "vdd", "pd", "vcasc"]],
                      "pmos", "bottom")
    mirror_ring = ring_around(canvas, mirror.outline(), "n")
    pd_x = mirror.x0 - INNER_SPINE
    vcasc_x = mirror.x1 + INNER_SPINE

    # guard ring around everything
    guard = tap_ring(canvas, 0, 0,
                     max(mirror_ring.x1 + NWELL_OVER_TAP, diode.x1) + GUARD_MARGIN + TAP,
                     tail_ring.y1 + NWELL_OVER_TAP + GUARD_MARGIN + TAP, "p")
    label_x = guard.x0 + TAP + 300

    # NMOS wiring
    bottom_rows = [cascode, sink, diode]
    band_tracks = {"vss": 1000, "sx": 3000, "pbias": 5000, "pd": 7000}
    band = {net: band_y + offset for net, offset in band_tracks.items()}
    source = diode.strips[0]
    reach_column(canvas, source, band["vss"] - 400, source.y1)
    drain = diode.strips[-1]
    pad_x0, pad_y0, pad_x1, pad_y1 = diode.gates[0].pad
    reach_column(canvas, drain, drain.y0 + 100, pad_y1)
    canvas.box("met1", pad_x1 - 100, pad_y0, drain.x + COLUMN_MET1 / 2, pad_y1)

    strip_track(canvas, bottom_rows, "vss", band["vss"], guard.left() - half_pad,
                guard.right() + half_pad)
    via_stack(canvas, guard.left(), band["vss"], "li", "met2")
    via_stack(canvas, guard.right(), band["vss"], "li", "met2")
    sink_sx = next(s for s in sink.strips if s.net == "sx")
    sink_pd = next(s for s in sink.strips if s.net == "pd")
    strip_track(canvas, bottom_rows, "sx", band["sx"], cascode.x0, sink_sx.x + 200)
    strip_track(canvas, bottom_rows, "pbias", band["pbias"], cascode.x0, pbias_x + SPINE / 2)
    strip_track(canvas, bottom_rows, "pd", band["pd"], sink_pd.x - 200, pd_x + SPINE / 2)
    nbias_y0, nbias_y1 = sink.bus_span("bottom")
    gate_bus(canvas, [sink], "nbias", nbias_y0, nbias_y1, label_x, sink.x1)
    vcasc_bus = cascode.bus_span("top")
    gate_bus(canvas, [cascode, diode], "vcasc", *vcasc_bus, cascode.x0, vcasc_x + SPINE / 2)

    # tail wiring, vdd carried on to the bias mirror's well
    strip_track(canvas, [tail, mirror], "vdd", tail_vdd_y, label_x, mirror_ring.right() + half_pad)
    for ring in (tail_ring, mirror_ring):
        via_stack(canvas, ring.left(), tail_vdd_y, "li", "met2")
        via_stack(canvas, ring.right(), tail_vdd_y, "li", "met2")
    strip_track(canvas, [tail], "csr", tail_csr_y, tail.x0, csr_x + SPINE / 2)
    tail_bus = tail.bus_span("bottom")
    gate_bus(canvas, [tail], "pbias", *tail_bus, label_x, pbias_x + SPINE / 2)

    # pair wiring
    pair_pbias_y = pair.y0 + 2200
    pair_csr_y = pair.y0 + 5800
    strip_track(canvas, [pair], "pbias", pair_pbias_y, pbias_x - SPINE / 2, pair.x1)
    strip_track(canvas, [pair], "csr", pair_csr_y, csr_x - SPINE / 2, pair.x1)
    via_stack(canvas, pair_ring.left(), pair_csr_y, "li", "met2")
    vcm_bus = pair.bus_span("bottom")
    vcm_x = pair_ring.x1 + NWELL_OVER_TAP + WELL_GAP // 2
    gate_bus(canvas, [pair], "vcm", *vcm_bus, pair.x0, vcm_x + 200)

    # bias mirror wiring
    mirror_track_y = {net: mirror.y0 + offset for net, offset in mirror_tracks.items()}
    mirror_pd = mirror.strips[0]
    mirror_vcasc = mirror.strips[-1]
    strip_track(canvas, [mirror], "pd", mirror_track_y["pd"], pd_x - SPINE / 2, mirror_pd.x + 200)
    strip_track(canvas, [mirror], "vcasc", mirror_track_y["vcasc"], mirror_vcasc.x - 200,
                vcasc_x + SPINE / 2)
    pd_bus = mirror.bus_span("bottom")
    gate_bus(canvas, [mirror], "pd", *pd_bus, pd_x - SPINE / 2, mirror.x1)

    # risers
    riser(canvas, pbias_x, [band["pbias"], sum(tail_bus) / 2, pair_pbias_y])
    riser(canvas, csr_x, [tail_csr_y, pair_csr_y])
    riser(canvas, pd_x, [band["pd"], sum(pd_bus) / 2, mirror_track_y["pd"]])
    riser(canvas, vcasc_x, [sum(vcasc_bus) / 2, mirror_track_y["vcasc"]])

    # ports
    edge = label_x + PORT_SQUARE / 2
    square_port(canvas, "vdd", "met2", edge, tail_vdd_y)
    square_port(canvas, "pbias", "met2", edge, sum(tail_bus) / 2)
    square_port(canvas, "nbias", "met2", edge, (nbias_y0 + nbias_y1) / 2)
    square_port(canvas, "vss", "met2", guard.x0 + TAP + 600, band["vss"])
    square_port(canvas, "vcm", "met2", vcm_x, sum(vcm_bus) / 2)

    # The testbenches probe csr, which keeps its name under a layout fault
    # only with a label.
    net_label(canvas, "csr", "met3", csr_x, (tail_csr_y + pair_csr_y) / 2)
    return canvas


CELLS = {"ota": draw_ota, "bias_mirror": draw_bias_mirror}

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def write_png(gds, png, width=900, height=800):
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        raise FileNotFoundError(f"no layer colours at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the analog cells as GDS")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS), help="cells to draw")
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--png", help="also write a picture of the first cell here")
    args = parser.parse_args(argv)

    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        path = Path(args.out) / f"{name}.gds"
        CELLS[name]().write(path)
        print(f"wrote {path}")
    if args.png:
        write_png(Path(args.out) / f"{args.cells[0]}.gds", Path(args.png))
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
