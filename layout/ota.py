# ==============================================================================
# ota.py  drawing of the PMOS-input transconductor
# ==============================================================================

from kit import (
    Canvas, Tie, gate_bus, islands_width, merge_outlines, net_label, nm, ring_around,
    ring_port, riser, snap, square_port, strip_track, tail_wells, tap_ring, unit_row,
    via_stack, GUARD_MARGIN, HEAD, LOAD_FINGER, NWELL_OVER_TAP, PAD_SIZE, PAIR_FINGER,
    PORT_SQUARE, RING_CLEARANCE, SPINE, TAP, TRACK, WELL_GAP
)

TAIL_GROUPS   = (4, 3)  # units in each tail well
PAIR_FINGERS  = 4       # a side, half of them in each row
ROW_GAP       = 1600    # between the two pair rows, over the shared inn bus

PLUS          = ("mir", "inp")
MINUS         = ("out", "inn")


def pair_islands(first, second):
    """One pair row between cs dummies. Drain strips alternate between the
    two sides, starting with first at the left end, and every source strip
    is cs."""
    if PAIR_FINGERS % 2:
        raise ValueError("the pair needs an even finger count for its two rows")
    sides = [first if index % 2 == 0 else second for index in range(PAIR_FINGERS // 2 + 1)]
    nets = [sides[0][0]]
    for left, right in zip(sides, sides[1:]):
        nets += [left[1], "cs", right[1], right[0]]
    dummy = ["cs", Tie("cs"), "cs"]
    return [dummy, nets, dummy]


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

    # tail row in two wells, heads down on the pbias bus and dummies tied to vdd
    tails, tail_rings = tail_wells(canvas, TAP + GUARD_MARGIN + well_edge, row_y, TAIL_GROUPS, "cs")
    tail, tail_ring = tails[0], tail_rings[-1]

    # input pair, ABBA over BAAB with cs dummies on islands of their own
    pair_x = tail_ring.x1 + NWELL_OVER_TAP + WELL_GAP + well_edge
    pair_height = nm(PAIR_FINGER.width)
    lower = unit_row(canvas, PAIR_FINGER, pair_x, row_y, pair_islands(MINUS, PLUS), "pmos",
                     {"inn": "top", "inp": "bottom"}, tie_side="bottom")
    upper_y = row_y + pair_height + ROW_GAP
    upper = unit_row(canvas, PAIR_FINGER, pair_x, upper_y, pair_islands(PLUS, MINUS), "pmos",
                     {"inp": "top", "inn": "bottom"}, tie_side="top")
    pair_ring = ring_around(canvas, merge_outlines(lower.outline(), upper.outline()), "n")

    # load mirror centred under the pair
    load_width = islands_width(load_islands, nm(LOAD_FINGER.length))
    load_x = snap((lower.x0 + lower.x1) / 2 - load_width / 2)
    load = unit_row(canvas, LOAD_FINGER, load_x, load_y, load_islands, "nmos", "top",
                    tie_side="bottom")

    # guard ring around everything
    inp_x = pair_ring.x1 + NWELL_OVER_TAP + 1000
    wells_top = max(tail_ring.y1, pair_ring.y1) + NWELL_OVER_TAP
    guard = tap_ring(canvas, 0, 0,
                     max(inp_x + SPINE, load.x1) + GUARD_MARGIN + TAP,
                     wells_top + GUARD_MARGIN + TAP, "p")

    # tail wiring
    tail_vdd_y = tail.y0 + snap(2 * (tail.y1 - tail.y0) / 3)
    # The tail's cs track runs on at the height of the lower pair row's cs
    # track, so that the riser lands on one met2 line there.
    tail_cs_y = row_y + snap(pair_height / 2)
    cs_x = tail_ring.x1 + NWELL_OVER_TAP + WELL_GAP // 2
    label_x = guard.x0 + TAP + 300
    strip_track(canvas, tails, "vdd", tail_vdd_y, label_x, tail_ring.right() + PAD_SIZE["met2"] / 2)
    for ring in tail_rings:
        via_stack(canvas, ring.left(), tail_vdd_y, "li", "met2")
        via_stack(canvas, ring.right(), tail_vdd_y, "li", "met2")
    strip_track(canvas, tails, "cs", tail_cs_y, tail.x0, cs_x + SPINE)
    pbias_y0, pbias_y1 = tail.bus_span("bottom")
    gate_bus(canvas, tails, "pbias", pbias_y0, pbias_y1, label_x, tails[-1].x1)

    # pair wiring, the cs track passing over the ring without a contact
    near, middle, far = (snap(pair_height * share) for share in (0.2, 0.5, 0.8))
    rows = (("lower", lower, {"out": far, "cs": middle, "mir": near}),
            ("upper", upper, {"mir": far, "cs": middle, "out": near}))
    track_y = {}
    for name, row, offsets in rows:
        for net, offset in offsets.items():
            y = row.y0 + offset
            track_y[(name, net)] = y
            x0 = cs_x - SPINE if net == "cs" else row.x0
            strip_track(canvas, [row], net, y, x0, row.x1)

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
    mir_x = lower.x0 + snap((lower.x1 - lower.x0) / 4)
    out_x = lower.x1 - snap((lower.x1 - lower.x0) / 4)
    riser(canvas, cs_x, [track_y[("lower", "cs")], track_y[("upper", "cs")]])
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
    ring_port(canvas, "well", pair_ring)

    # The testbenches probe cs. The label keeps its name in the extraction
    # even when the match fails, as under a layout fault.
    net_label(canvas, "cs", "met3", cs_x, (track_y[("lower", "cs")] + track_y[("upper", "cs")]) / 2)
    return canvas
