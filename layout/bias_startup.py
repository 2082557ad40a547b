# ----------------------------------------------------------------------------
# bias_startup.py : layout of the start-up, kick, timers and boost
# ----------------------------------------------------------------------------
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing  # noqa: E402

CELL = "bias_startup"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Groups of one kind from left to right, each device as
# name, w, l, fingers, left net, gate net, right net (um).
# The kick and sense nodes carry only tens of nA, so their devices sit
# together across the middle nMOS group and their tracks stay short.
ROW = [
    ("nmos", [
        ("xnra",  0.15, 0.13, 1,  "vss",    "range",   "ra_b"),
        ("xnrd",  0.15, 4.0,  1,  "vss",    "ra_b",    "ra_d"),
        ("xcrd",  2.0,  2.0,  1,  "vss",    "ra_d",    "vss"),
        ("xnrn",  0.15, 0.13, 1,  "vss",    "ra_d",    "ra_dn"),
        ("xnqa",  0.15, 0.13, 1,  "vss",    "quarter", "qa_b"),
        ("xnqd",  0.15, 4.0,  1,  "vss",    "qa_b",    "qa_d"),
        ("xcqd",  2.0,  2.0,  1,  "vss",    "qa_d",    "vss"),
        ("xnqn",  0.15, 0.13, 1,  "vss",    "qa_d",    "qa_dn"),
        ("xnrr2", 0.3,  0.13, 1,  "vss",    "ra_dn",   "rr1"),
        ("xnrr1", 0.3,  0.13, 1,  "rr1",    "range",   "rearm_b"),
        ("xnrf1", 0.3,  0.13, 1,  "rearm_b", "ra_b",   "rf1"),
        ("xnrf2", 0.3,  0.13, 1,  "rf1",    "ra_d",    "vss"),
        ("xnqr2", 0.3,  0.13, 1,  "vss",    "qa_dn",   "qr1"),
        ("xnqr1", 0.3,  0.13, 1,  "qr1",    "quarter", "rearm_b"),
        ("xnqf1", 0.3,  0.13, 1,  "rearm_b", "qa_b",   "qf1"),
        ("xnqf2", 0.3,  0.13, 1,  "qf1",    "qa_d",    "vss"),
        ("xnre",  0.3,  0.13, 1,  "vss",    "rearm_b", "rearm"),
        ("xnng",  1.0,  0.13, 1,  "ng",     "en_b",    "vss"),
        ("xnei",  0.5,  0.13, 1,  "vss",    "en",      "en_b"),
    ]),
    ("pmos", [
        ("xpra",  0.3,  0.13, 1,  "vdd",    "range",   "ra_b"),
        ("xprd",  0.15, 1.0,  1,  "vdd",    "ra_b",    "ra_d"),
        ("xprn",  0.3,  0.13, 1,  "vdd",    "ra_d",    "ra_dn"),
        ("xpqa",  0.3,  0.13, 1,  "vdd",    "quarter", "qa_b"),
        ("xpqd",  0.15, 1.0,  1,  "vdd",    "qa_b",    "qa_d"),
        ("xpqn",  0.3,  0.13, 1,  "vdd",    "qa_d",    "qa_dn"),
        ("xprr1", 0.3,  0.13, 1,  "vdd",    "range",   "pa1"),
        ("xprr2", 0.3,  0.13, 1,  "pa1",    "ra_dn",   "vdd"),
        ("xprf1", 0.3,  0.13, 1,  "pa1",    "ra_b",    "pa2"),
        ("xprf2", 0.3,  0.13, 1,  "pa2",    "ra_d",    "pa1"),
        ("xpqr1", 0.3,  0.13, 1,  "pa2",    "quarter", "pa3"),
        ("xpqr2", 0.3,  0.13, 1,  "pa3",    "qa_dn",   "pa2"),
        ("xpqf1", 0.3,  0.13, 1,  "pa3",    "qa_b",    "rearm_b"),
        ("xpqf2", 0.3,  0.13, 1,  "rearm_b", "qa_d",   "pa3"),
        ("xpre",  0.3,  0.13, 1,  "vdd",    "rearm_b", "rearm"),
        ("xpei",  1.0,  0.13, 1,  "en_b",   "en",      "vdd"),
        ("xpse",  0.5,  0.13, 1,  "vdd",    "en_b",    "pu1"),
        ("xpsu1", 0.15, 20.0, 1,  "pu1",    "vss",     "pu2"),
        ("xpsu2", 0.15, 20.0, 1,  "pu2",    "vss",     "pu3"),
        ("xpsu3", 0.15, 20.0, 1,  "pu3",    "vss",     "pu4"),
        ("xpsu4", 0.15, 20.0, 1,  "pu4",    "vss",     "pu5"),
        ("xpsu5", 0.15, 20.0, 1,  "pu5",    "vss",     "pu6"),
        ("xpsu6", 0.15, 20.0, 1,  "pu6",    "vss",     "kick"),
    ]),
    ("nmos", [
        ("xndr1", 0.5,  0.13, 1,  "dly",    "kick",    "vss"),
        ("xnkd",  0.5,  0.13, 1,  "kick",   "en_b",    "vss"),
        ("xnk2",  2.0,  0.13, 1,  "vss",    "kick",    "vcascp"),
        ("xnk1",  4.0,  0.13, 1,  "ng",     "kick",    "pg"),
        ("xnsi",  4.5,  2.0,  30, "vss",    "sense",   "kick"),
        ("xnsd4", 0.15, 2.0,  1,  "vss",    "sense",   "sd3"),
        ("xnsd3", 0.15, 2.0,  1,  "sd3",    "sense",   "sd2"),
        ("xnsd2", 0.15, 2.0,  1,  "sd2",    "sense",   "sd1"),
        ("xnsd1", 0.15, 2.0,  1,  "sd1",    "sense",   "sense"),
        ("xnsr",  0.5,  0.13, 1,  "sense",  "en_b",    "vss"),
        ("xnbs",  0.15, 8.0,  1,  "vss",    "sense",   "bn1"),
        ("xnbi",  0.15, 10.0, 1,  "bn1",    "dly",     "bypass"),
    ]),
    ("pmos", [
        ("xpsc",  0.15, 0.5,  1,  "sense",  "vcascp",  "ps1"),
        ("xps",   0.15, 6.6,  1,  "ps1",    "pg",      "vdd"),
        ("xpbi",  0.15, 10.0, 1,  "vdd",    "dly",     "bypass"),
        ("xpdc",  0.6,  0.5,  1,  "dly",    "vcascp",  "pd1"),
        ("xpd",   0.6,  6.6,  1,  "pd1",    "pg",      "vdd"),
        ("xpbo",  27.0, 2.0,  3,  "vdd",    "pg",      "bo1"),
        ("xpbs",  1.0,  0.13, 1,  "bo1",    "bdly",    "vref"),
        ("xpbt",  0.7,  2.0,  1,  "bdly",   "pg",      "vdd"),
    ]),
    ("nmos", [
        ("xnbt",  0.5,  0.13, 1,  "bdly",   "en_b",    "vss"),
        ("xndr2", 0.5,  0.13, 1,  "vss",    "en_b",    "dly"),
        ("xndr3", 0.5,  0.13, 1,  "dly",    "rearm",   "vss"),
    ]),
]
RAILS = {"nmos": "vss", "pmos": "vdd"}

# rows of fingers stacked one above the other, to keep the wiring of a long
# multi-finger device short
STACKED = {"xnsi": 3}

# name, side (um), top plate net and the device under its tab, bottom plates on vss
CAPS = [
    ("xcd",  11.3, "dly",  "xpdc"),
    ("xcbt", 8.0,  "bdly", "xpbt"),
]

# Metal3 tracks over the row, bottom first, with "" for a free slot. The kick
# and sense tracks have free slots beside them, and no two other moving nodes
# are neighbours.
TRACKS = ["kick", "", "range", "", "sense", "", "quarter", "vss", "bdly", "ra_b", "dly",
          "ra_d", "bypass", "ra_dn", "vref", "qa_b", "pg", "qa_d", "ng", "qa_dn", "vcascp",
          "en_b", "en", "rearm_b", "pa1", "pa2", "pa3", "rearm", "vdd"]
PORTS = ["vdd", "vss", "en", "en_b", "range", "quarter", "pg", "ng", "vcascp", "vref", "bypass"]

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# One row of alternating nMOS and pMOS groups, each on its own piece of rail
# tied to the rail's track. Each terminal jogs out on Metal1 and runs on
# Metal2 to its net's Metal3 track, a terminal on the rail drops to it on
# Metal1, and a net between neighbours only is a Metal1 bridge. A
# multi-finger device joins its gates in a poly bar and its other columns in
# a Metal2 strap. The capacitors lie over the tracks.
TRACK_Y0    = 2.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
RAIL_Y      = (-2.8, -2.0)
JOG         = 0.6
STUB        = 0.3
GAP         = 0.5
GROUP_GAP   = 3.0
TAP_PITCH   = 8.0
WELL_TOP    = 3.8
CAP_Y       = TRACK_Y0 - 0.45

drawing = Drawing(CELL)
pcell, place = drawing.pcell, drawing.place
GATPOLY, CONT, METAL1, METAL2 = "GatPoly", "Cont", "Metal1", "Metal2"
METAL3, METAL4, METAL5, TOPMETAL1, NWELL = "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell"


def box(layer, x0, y0, x1, y1):
    drawing.rect(layer, x0, y0, x1, y1)


VIA12 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
VIA23 = pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
VIA35 = pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=1, vn_rows=1)
VIA3T = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1)


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


stubs = {net: [] for net in TRACKS if net}
spans = {}


def riser(net, x, y):
    """Metal2 from y to the net's track, with the via onto the track."""
    low, high = sorted((y, track_y(net)))
    box(METAL2, x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
    place(VIA23, x, track_y(net))
    stubs[net].append(x)


def stub(net, x, y):
    """Via at (x, y) and a Metal2 stub to the net's track."""
    place(VIA12, x, y)
    riser(net, x, y)


def shapes_by_column(part, layer, x):
    """One box per column of a PCell's layer, left to right, placed at x."""
    boxes = {}
    for shape in part.shapes(drawing.layer(layer)).each():
        found = shape.dbbox().moved(x, 0)
        boxes[round(found.left, 3)] = found
    return [boxes[left] for left in sorted(boxes)]


# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
def device(kind, x, w, l, left, gate, right, rail):
    """One transistor with its left side at x; returns its right edge and pads."""
    gate_at, jogs, middle = drawing.finger(kind, x, w, l, JOG)
    stub(gate, *gate_at)

    pads = {}
    for side, net in (("left", left), ("right", right)):
        outer, via_x, inner = jogs[side]
        pads[side] = (outer, middle)
        if net == rail:
            box(METAL1, outer, middle, inner, RAIL_Y[1])
        elif net in TRACKS:
            stub(net, via_x, middle)
    return jogs["right"][0], pads


def fingers(kind, x, w, l, count, left, gate, right, rail, rows=1):
    """A multi-finger transistor with its left side at x and its fingers in
    equal rows one above the other, returning its right edge and pads. Even
    columns are the left net and odd ones the right net, and one of the two is
    the rail. The gate rises at the right end and the strap at the left."""
    per_row = count // rows
    part = pcell(kind, w=f"{w / rows:g}u", l=f"{l}u", ng=per_row)
    strips = shapes_by_column(part, METAL1, x)
    polys = shapes_by_column(part, GATPOLY, x)
    # rows just over the active spacing apart, so that the gates of a column meet
    pitch = max(w / count, 0.3) + 0.24
    for index in range(rows):
        place(part, x, index * pitch)

    # each gate runs up through the rows, and a poly bar on top joins them
    top = (rows - 1) * pitch
    for index in range(rows - 1):
        for poly in polys:
            box(GATPOLY, poly.left, index * pitch + poly.top - 0.01,
                poly.right, (index + 1) * pitch + poly.bottom + 0.01)
    bar_y = top + polys[0].top + 0.14
    gates = [poly.center().x for poly in polys]
    box(GATPOLY, polys[0].left, bar_y - 0.15, polys[-1].right, bar_y + 0.15)
    box(CONT, gates[-1] - 0.08, bar_y - 0.08, gates[-1] + 0.08, bar_y + 0.08)
    box(METAL1, gates[-1] - 0.2, bar_y - 0.2, gates[-1] + 0.2, bar_y + 0.2)
    stub(gate, gates[-1], bar_y)

    # columns run up through the rows, rail columns drop and the others meet in a strap
    strapped = []
    for index, strip in enumerate(strips):
        box(METAL1, strip.left, strip.bottom, strip.right, top + strip.top)
        net = left if index % 2 == 0 else right
        if net == rail:
            box(METAL1, strip.left, strip.bottom, strip.right, RAIL_Y[1])
            continue
        centre = strip.center()
        place(VIA12, centre.x, centre.y)
        # the column alone is too narrow for the via, and in one row under the minimum area
        box(METAL1, centre.x - 0.15, centre.y - 0.2, centre.x + 0.15, centre.y + 0.2)
        strapped.append((net, centre))
    assert len({net for net, _ in strapped}) == 1, f"{left}/{right}: one side must be the rail"
    net, first = strapped[0]
    last = strapped[-1][1]
    box(METAL2, first.x - 0.15, first.y - 0.1, last.x + 0.15, first.y + 0.1)
    if net in TRACKS:
        riser(net, first.x, first.y)

    # jogs of the end columns off the rail, for a bridge
    pads = {}
    ends = (("left", strips[0], left), ("right", strips[-1], right if per_row % 2 else left))
    for side, strip, end_net in ends:
        outer = strip.left - JOG if side == "left" else strip.right + JOG
        y = strip.center().y
        pads[side] = (outer, y)
        if end_net != rail:
            box(METAL1, outer, y - 0.2, strip.right if side == "left" else strip.left, y + 0.2)
    return strips[-1].right + JOG, pads


def row(devices, kind, x, rail):
    """Devices side by side; a net shared only by neighbours is a Metal1 bridge."""
    start, previous = x, None
    for name, w, l, count, left, gate, right in devices:
        x_left = x + JOG + 0.07
        if count > 1:
            x, pads = fingers(kind, x_left, w, l, count, left, gate, right, rail,
                              STACKED.get(name, 1))
        else:
            x, pads = device(kind, x_left, w, l, left, gate, right, rail)
        spans[name] = (x_left, x)

        # a net on neither rail nor track must be shared with the neighbour
        before = previous[0] if previous else None
        for net in {left, before} - set(TRACKS) - {rail, None}:
            assert before == left, f"{name}: {net} has no neighbour"
        if before == left and left not in TRACKS and left != rail:
            (x0, y0), (x1, y1) = previous[1], pads["left"]
            box(METAL1, x0, min(y0, y1) - 0.15, x1, max(y0, y1) + 0.15)
        previous = (right, pads["right"])
        x += GAP
    assert right in TRACKS or right == rail, f"{right}: ends a group unconnected"
    return start, x


# ----------------------------------------------------------------------------
# Groups, rails, ties and wells
# ----------------------------------------------------------------------------
ntap = pcell("ntap1", w="1u", l="1u")
ptap = pcell("ptap1", w="0.78u", l="0.78u")
rail_pieces = {}

x = 0.0
for kind, devices in ROW:
    rail = RAILS[kind]
    start, end = row(devices, kind, x, rail)
    box(METAL1, start - 1.0, RAIL_Y[0], end, RAIL_Y[1])
    rail_pieces.setdefault(rail, start - 1.0)

    # ties and well
    if kind == "nmos":
        tap_x = start
        while tap_x < end - 0.8:
            place(ptap, tap_x, RAIL_Y[0] + 0.01)
            tap_x += TAP_PITCH
    else:
        tap_x = start + 0.5
        while tap_x < end - 1.0:
            place(ntap, tap_x, RAIL_Y[0] - 0.1)
            tap_x += TAP_PITCH
        well_top = max([WELL_TOP] + [w / count + 0.5 for _, w, _, count, *_ in devices])
        box(NWELL, start - 0.5, RAIL_Y[0] - 0.6, end + 0.3, well_top)

    # rail piece up to its track
    tie_x = start - 0.8
    place(VIA12, tie_x, RAIL_Y[1] - 0.4)
    box(METAL2, tie_x - STUB / 2, RAIL_Y[1] - 0.55, tie_x + STUB / 2, track_y(rail) + 0.15)
    place(VIA23, tie_x, track_y(rail))
    stubs[rail].append(tie_x)
    x = end + GROUP_GAP


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# Each top plate reaches its track through a TopMetal1 tab at its right, over
# the device named, and each bottom plate drops on a via stack to vss.
def capacitor(name, side, net, under):
    left, right = spans[under]
    tab_x = (left + right) / 2
    x = tab_x - side - 1.6
    y = track_y(net)
    place(pcell("cmim", w=f"{side}u", l=f"{side}u"), x, CAP_Y)
    for track in (net, "vss"):
        assert CAP_Y + 0.5 < track_y(track) < CAP_Y + side - 0.5, \
            f"{name}: the {track} track is not under the plate"

    # top plate tab
    box(TOPMETAL1, x + side - 1.0, y - 0.82, tab_x + 0.82, y + 0.82)
    place(VIA3T, tab_x, y)
    box(METAL4, tab_x - 0.2, y - 0.2, tab_x + 0.2, y + 0.2)
    stubs[net].append(tab_x)

    # bottom plate onto the vss track, with the via pads grown to the minimum area
    plate_x = x + side / 2
    place(VIA35, plate_x, track_y("vss"))
    box(METAL4, plate_x - 0.2, track_y("vss") - 0.2, plate_x + 0.2, track_y("vss") + 0.2)
    stubs["vss"].append(plate_x)
    return x - 0.6, tab_x + 0.82


plates = sorted(capacitor(*cap) for cap in CAPS)
for (_, right), (left, _) in zip(plates, plates[1:]):
    assert left - right > 1.0, "capacitors overlap"

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------
for net, xs in stubs.items():
    y = track_y(net)
    box(METAL3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    if net in PORTS and net not in RAILS.values():
        drawing.label(3, net, min(xs), y)

rail_y = sum(RAIL_Y) / 2
for rail, left in rail_pieces.items():
    drawing.label(1, rail, left + 0.5, rail_y)

drawing.write(out)
