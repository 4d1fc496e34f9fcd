# ==============================================================================
# kit.py  sky130A layers and shared drawing primitives
# ==============================================================================

from dataclasses import dataclass, field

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


def reach_column(canvas, strip, y0, y1):
    """Stretch the met1 column of a strip over y0..y1, past its diffusion."""
    bottom, top = strip.column
    bottom, top = min(bottom, y0), max(top, y1)
    canvas.box("met1", strip.x - COLUMN_MET1 / 2, bottom, strip.x + COLUMN_MET1 / 2, top)
    strip.column = (bottom, top)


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


def ring_port(canvas, net, ring):
    """Port on met2 at the middle of a ring's top side, stacked down to its li."""
    x = snap((ring.x0 + ring.x1) / 2)
    y = ring.y1 - TAP / 2
    via_stack(canvas, x, y, "li", "met2")
    half = PORT_SQUARE / 2
    canvas.box("met2", x - half, y - half, x + half, y + half)
    square_port(canvas, net, "met2", x, y)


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


TAIL_UNIT    = Unit(width=42.0, length=3.0)
PAIR_FINGER  = Unit(width=8.2, length=1.4)
LOAD_FINGER  = Unit(width=6.0, length=9.0)


def unit_row(canvas, unit, x, y, islands, kind, head_side, tie_side="top"):
    return mos_row(canvas, x, y, nm(unit.width), nm(unit.length), islands, kind,
                   head_side, tie_side)


def tail_islands(units, drain):
    """Tail units in one island on pbias, sources and drains alternating,
    with a vdd dummy at each end."""
    nets = ["vdd", Tie("vdd"), "vdd"]
    for index in range(units):
        nets += ["pbias", drain if index % 2 == 0 else "vdd"]
    if nets[-1] == "vdd":
        return [nets + [Tie("vdd"), "vdd"]]
    return [nets, ["vdd", Tie("vdd"), "vdd"]]


def tail_wells(canvas, x, y, groups, drain):
    """Tail units in one n-well for each group, side by side from x, each with
    its tie ring. A single well of wide units leaves the middle of the row
    more than 15 um from its ring (LU.3). Returns the rows and the rings."""
    rows, rings = [], []
    for units in groups:
        row = unit_row(canvas, TAIL_UNIT, x, y, tail_islands(units, drain), "pmos", "bottom")
        ring = ring_around(canvas, row.outline(), "n")
        rows.append(row)
        rings.append(ring)
        x = ring.x1 + NWELL_OVER_TAP + WELL_GAP + RING_CLEARANCE + TAP + NWELL_OVER_TAP
    return rows, rings


# ------------------------------------------------------------------------------
# Cell spacing
# ------------------------------------------------------------------------------

WELL_GAP      = 2000    # tail well to pair well, with a riser between
GUARD_MARGIN  = 1500    # inside the guard ring
