# ==============================================================================
# bias_mirror.py  drawing of the tail bias mirror
# ==============================================================================

from kit import (
    Canvas, Tie, Unit, gate_bus, net_label, nm, reach_column, ring_around, ring_port, riser,
    snap, square_port, strip_track, tail_wells, tap_ring, unit_row, via_stack,
    GUARD_MARGIN, HEAD, NWELL_OVER_TAP, PAD_SIZE, PAIR_FINGER, PORT_SQUARE, RING_CLEARANCE,
    SPINE, TAP, TRACK, WELL_GAP
)

REPLICA_GROUPS  = (5, 5)   # replica units in each well
REPLICA_FINGERS = 12

SINK_FINGER     = Unit(width=4.0, length=20.0)
CASCODE_FINGER  = Unit(width=8.0, length=1.5)

BAND_GAP        = 1500    # between the NMOS rows
STACK_GAP       = 800     # between the two rows of the sink stack
NBIAS_RISER     = 1000    # sink row edge to the riser joining its two nbias buses


def draw_bias_mirror():
    canvas = Canvas("bias_mirror")
    well_edge = RING_CLEARANCE + TAP + NWELL_OVER_TAP
    half_pad = PAD_SIZE["met2"] / 2

    # Cascode on the left, the two sink stacks beside it as two rows, the
    # upper devices over the lower ones, so that 40 um of gate length folds
    # into half the width. The upper row lines up with the cascode's top, so
    # one nbias bus serves both heads.
    sink_height = nm(SINK_FINGER.width)
    lower_y = TAP + GUARD_MARGIN + HEAD + TRACK
    upper_y = lower_y + sink_height + STACK_GAP
    band_y = upper_y + sink_height - nm(CASCODE_FINGER.width)
    cascode_islands = [["sx", "nbias", "pbias", "nbias", "sx", "nbias", "pbias", "nbias",
                        "sx", "nbias", "pbias", "nbias", "sx", "nbias", "pbias", "nbias", "sx"]]
    cascode = unit_row(canvas, CASCODE_FINGER, TAP + GUARD_MARGIN, band_y, cascode_islands,
                       "nmos", "top")
    sink_x = cascode.x1 + BAND_GAP
    sink_upper = unit_row(canvas, SINK_FINGER, sink_x, upper_y,
                          [["sx", "nbias", "sm", "nbias", "sx"]], "nmos", "top")
    sink_lower = unit_row(canvas, SINK_FINGER, sink_x, lower_y,
                          [["vss", "nbias", "sm", "nbias", "vss"]], "nmos", "bottom")

    # wells start above the nbias bus
    well_y = cascode.y1 + HEAD + TRACK + 1500
    row_y = well_y + well_edge + HEAD + TRACK

    # tail replica, drawn as the ota tail in two wells
    tails, tail_rings = tail_wells(canvas, TAP + GUARD_MARGIN + well_edge, row_y, REPLICA_GROUPS,
                                   "csr")
    tail, tail_ring = tails[0], tail_rings[-1]

    # replica pair in a well of its own, dummies as in the ota pair
    gap_x = tail_ring.x1 + NWELL_OVER_TAP
    pbias_x = gap_x + WELL_GAP // 4
    csr_x = gap_x + 3 * WELL_GAP // 4
    pair_x = gap_x + WELL_GAP + well_edge
    fingers = ["csr"]
    for index in range(REPLICA_FINGERS):
        fingers += ["vcm", "pbias" if index % 2 == 0 else "csr"]
    pair_islands = [["csr", Tie("csr"), "csr"], fingers, ["csr", Tie("csr"), "csr"]]
    pair = unit_row(canvas, PAIR_FINGER, pair_x, row_y, pair_islands, "pmos", "bottom",
                    tie_side="bottom")
    pair_ring = ring_around(canvas, pair.outline(), "n")
    vcm_x = pair_ring.x1 + NWELL_OVER_TAP + WELL_GAP // 2
    nbias_x = sink_upper.x1 + NBIAS_RISER

    # guard ring around everything
    guard = tap_ring(canvas, 0, 0,
                     max(vcm_x + PORT_SQUARE, nbias_x + SPINE) + GUARD_MARGIN + TAP,
                     tail_ring.y1 + NWELL_OVER_TAP + GUARD_MARGIN + TAP, "p")
    label_x = guard.x0 + TAP + 300

    # NMOS wiring
    bottom_rows = [cascode, sink_upper, sink_lower]
    band = {"vss": lower_y + 1500, "pbias": lower_y + 3000, "sx": upper_y + sink_height / 2}
    strip_track(canvas, bottom_rows, "vss", band["vss"], guard.left() - half_pad,
                guard.right() + half_pad)
    via_stack(canvas, guard.left(), band["vss"], "li", "met2")
    via_stack(canvas, guard.right(), band["vss"], "li", "met2")
    strip_track(canvas, bottom_rows, "sx", band["sx"], cascode.x0, sink_upper.strips[-1].x + 200)
    middle = len(sink_upper.strips) // 2
    strip_track(canvas, bottom_rows, "pbias", band["pbias"], cascode.x0, pbias_x + SPINE / 2)
    reach_column(canvas, sink_lower.strips[middle], sink_lower.strips[middle].y0,
                 sink_upper.strips[middle].y1)
    nbias_bus = cascode.bus_span("top")
    gate_bus(canvas, [cascode, sink_upper], "nbias", *nbias_bus, label_x, nbias_x + SPINE / 2)
    lower_bus = sink_lower.bus_span("bottom")
    gate_bus(canvas, [sink_lower], "nbias", *lower_bus, sink_lower.x0, nbias_x + SPINE / 2)
    riser(canvas, nbias_x, [sum(nbias_bus) / 2, sum(lower_bus) / 2])

    # tail wiring
    tail_vdd_y = tail.y0 + snap(2 * (tail.y1 - tail.y0) / 3)
    tail_csr_y = tail.y0 + snap((tail.y1 - tail.y0) / 3)
    strip_track(canvas, tails, "vdd", tail_vdd_y, label_x, tail_ring.right() + half_pad)
    for ring in tail_rings:
        via_stack(canvas, ring.left(), tail_vdd_y, "li", "met2")
        via_stack(canvas, ring.right(), tail_vdd_y, "li", "met2")
    strip_track(canvas, tails, "csr", tail_csr_y, tail.x0, csr_x + SPINE / 2)
    tail_bus = tail.bus_span("bottom")
    gate_bus(canvas, tails, "pbias", *tail_bus, label_x, pbias_x + SPINE / 2)

    # pair wiring
    pair_height = pair.y1 - pair.y0
    pair_pbias_y = pair.y0 + snap(pair_height / 5)
    pair_csr_y = pair.y0 + snap(pair_height / 2)
    strip_track(canvas, [pair], "pbias", pair_pbias_y, pbias_x - SPINE / 2, pair.x1)
    strip_track(canvas, [pair], "csr", pair_csr_y, csr_x - SPINE / 2, pair.x1)
    vcm_bus = pair.bus_span("bottom")
    gate_bus(canvas, [pair], "vcm", *vcm_bus, pair.x0, vcm_x + 200)

    # risers
    riser(canvas, pbias_x, [band["pbias"], sum(tail_bus) / 2, pair_pbias_y])
    riser(canvas, csr_x, [tail_csr_y, pair_csr_y])

    # ports
    edge = label_x + PORT_SQUARE / 2
    square_port(canvas, "vdd", "met2", edge, tail_vdd_y)
    square_port(canvas, "pbias", "met2", edge, sum(tail_bus) / 2)
    square_port(canvas, "nbias", "met2", edge, sum(nbias_bus) / 2)
    square_port(canvas, "vss", "met2", guard.x0 + TAP + 600, band["vss"])
    square_port(canvas, "vcm", "met2", vcm_x, sum(vcm_bus) / 2)
    ring_port(canvas, "well", pair_ring)

    # The testbenches probe csr, which keeps its name under a layout fault
    # only with a label.
    net_label(canvas, "csr", "met3", csr_x, (tail_csr_y + pair_csr_y) / 2)
    return canvas
