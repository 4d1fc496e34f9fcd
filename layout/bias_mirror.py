# ==============================================================================
# bias_mirror.py  drawing of the tail bias mirror
# ==============================================================================

from kit import (
    Canvas, Tie, Unit, gate_bus, net_label, nm, reach_column, ring_around, ring_port, riser,
    snap, square_port, strip_track, tail_islands, tap_ring, unit_row, via_stack, COLUMN_MET1,
    GUARD_MARGIN, HEAD, NWELL_OVER_TAP, PAD_SIZE, PAIR_FINGER, PORT_SQUARE, RING_CLEARANCE,
    SPINE, TAIL_UNIT, TAP, TRACK, WELL_GAP
)

REPLICA_UNITS   = 5
REPLICA_FINGERS = 6

SINK_FINGER     = Unit(width=8.0, length=4.0)
CASCODE_FINGER  = Unit(width=8.0, length=1.5)
BIAS_PMOS       = Unit(width=4.0, length=3.0)
CASCODE_DIODE   = Unit(width=0.42, length=4.0)

BAND_GAP        = 1500    # between the NMOS rows
INNER_SPINE     = 600     # row edge to a riser inside its ring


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

    # tail replica, drawn as the ota tail
    tail_x = TAP + GUARD_MARGIN + well_edge
    tail = unit_row(canvas, TAIL_UNIT, tail_x, row_y, tail_islands(REPLICA_UNITS, "csr"),
                    "pmos", "bottom")
    tail_ring = ring_around(canvas, tail.outline(), "n")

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
    pair_height = pair.y1 - pair.y0
    pair_pbias_y = pair.y0 + snap(pair_height / 5)
    pair_csr_y = pair.y0 + snap(pair_height / 2)
    strip_track(canvas, [pair], "pbias", pair_pbias_y, pbias_x - SPINE / 2, pair.x1)
    strip_track(canvas, [pair], "csr", pair_csr_y, csr_x - SPINE / 2, pair.x1)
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
    ring_port(canvas, "well", pair_ring)

    # The testbenches probe csr, which keeps its name under a layout fault
    # only with a label.
    net_label(canvas, "csr", "met3", csr_x, (tail_csr_y + pair_csr_y) / 2)
    return canvas
