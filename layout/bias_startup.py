# ----------------------------------------------------------------------------
# bias_startup.py : layout of the start-up, kick and bypass timer
# ----------------------------------------------------------------------------
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing  # noqa: E402

CELL = "bias_startup"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# name, w, l, left net, gate net, right net (um)
NMOS = [
    ("xnbs",  0.15, 1.0,  "vss",    "sense",  "bn1"),
    ("xnbi",  0.15, 10.0, "bn1",    "dly",    "bypass"),
    ("xndr2", 0.5,  0.13, "vss",    "en_b",   "dly"),
    ("xndr1", 0.5,  0.13, "dly",    "kick",   "vss"),
    ("xnsd",  0.15, 1.0,  "vss",    "sense",  "sense"),
    ("xnsr",  0.5,  0.13, "sense",  "en_b",   "vss"),
    ("xnsi",  6.0,  1.0,  "vss",    "sense",  "kick"),
    ("xnkd",  0.5,  0.13, "kick",   "en_b",   "vss"),
    ("xnk2",  2.0,  0.13, "vss",    "kick",   "vcascp"),
    ("xnk1",  4.0,  0.13, "ng",     "kick",   "pg"),
    ("xnng",  1.0,  0.13, "ng",     "en_b",   "vss"),
    ("xnei",  0.5,  0.13, "vss",    "en",     "en_b"),
]
PMOS = [
    ("xpei",  1.0,  0.13, "en_b",   "en",     "vdd"),
    ("xpbi",  0.15, 10.0, "vdd",    "dly",    "bypass"),
    ("xpd",   0.6,  6.6,  "vdd",    "pg",     "pd1"),
    ("xpdc",  0.6,  0.5,  "pd1",    "vcascp", "dly"),
    ("xps",   0.15, 6.6,  "vdd",    "pg",     "ps1"),
    ("xpsc",  0.15, 0.5,  "ps1",    "vcascp", "sense"),
    ("xpse",  0.5,  0.13, "vdd",    "en_b",   "pu1"),
    ("xpsu1", 0.15, 20.0, "pu1",    "vss",    "pu2"),
    ("xpsu2", 0.15, 20.0, "pu2",    "vss",    "pu3"),
    ("xpsu3", 0.15, 20.0, "pu3",    "vss",    "pu4"),
    ("xpsu4", 0.15, 20.0, "pu4",    "vss",    "kick"),
]
CAP_SIDE = 11.3

# Metal3 tracks above the row, bottom first
TRACKS = ["vss", "en", "en_b", "kick", "sense", "dly", "bypass", "pg", "ng", "vcascp"]
PORTS = ["vdd", "vss", "en", "en_b", "pg", "ng", "vcascp", "bypass"]

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# One row, nMOS left and pMOS right in one well. Each terminal jogs out on
# Metal1 and rises on Metal2 to its net's Metal3 track, and a terminal on vss
# or vdd drops on Metal1 to the rail under its group instead.
TRACK_Y0 = 4.6
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
RAIL_Y = (-2.8, -2.0)
JOG = 0.6
STUB = 0.3
GAP = 0.5
GROUP_GAP = 3.0
TAP_PITCH = 8.0

drawing = Drawing(CELL)
pcell, place = drawing.pcell, drawing.place
GATPOLY, CONT, METAL1, METAL2 = "GatPoly", "Cont", "Metal1", "Metal2"
METAL3, METAL4, METAL5, TOPMETAL1, NWELL = "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell"


def box(layer, x0, y0, x1, y1):
    drawing.rect(layer, x0, y0, x1, y1)


VIA12 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
VIA23 = pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
VIA15 = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=1, vn_rows=1)
VIA3T = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1)


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


stubs = {net: [] for net in TRACKS}


def stub_up(net, x, y):
    """Via at (x, y) and a Metal2 stub up to the net's track."""
    place(VIA12, x, y)
    box(METAL2, x - STUB / 2, y - 0.15, x + STUB / 2, track_y(net) + 0.15)
    place(VIA23, x, track_y(net))
    stubs[net].append(x)


# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------
def device(kind, x, w, l, left, gate, right, rail):
    """One transistor with its left side at x; returns its right edge and pads."""
    part = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
    place(part, x, 0)
    strips = sorted((shape.dbbox() for shape in part.shapes(drawing.layer(METAL1)).each()),
                    key=lambda strip: strip.left)
    poly = part.dbbox_per_layer(drawing.layer(GATPOLY))
    left_strip, right_strip = strips[0].moved(x, 0), strips[-1].moved(x, 0)
    middle = left_strip.center().y

    # gate contact above the active
    gate_x = x + poly.center().x
    gate_y = max(w, 0.3) + 0.7
    neck = min(poly.width() / 2, 0.15)
    box(GATPOLY, gate_x - neck, poly.top - 0.01, gate_x + neck, gate_y)
    box(GATPOLY, gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    box(METAL1, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    stub_up(gate, gate_x, gate_y)

    # source and drain jogs
    pads = {}
    for side, strip, net in (("left", left_strip, left), ("right", right_strip, right)):
        outer = strip.left - JOG if side == "left" else strip.right + JOG
        via_x = strip.left - JOG / 2 if side == "left" else strip.right + JOG / 2
        box(METAL1, outer, middle - 0.2, strip.right if side == "left" else strip.left, middle + 0.2)
        pads[side] = (outer, middle)
        if net == rail:
            inner = strip.right if side == "left" else strip.left
            box(METAL1, outer, middle, inner, RAIL_Y[1])
        elif net in TRACKS:
            stub_up(net, via_x, middle)
    return right_strip.right + JOG, pads


def row(devices, kind, x, rail):
    """Devices side by side; a net shared only by neighbours is a Metal1 bridge."""
    start, previous = x, None
    for name, w, l, left, gate, right in devices:
        x_left = x + JOG + 0.07
        x, pads = device(kind, x_left, w, l, left, gate, right, rail)
        if previous and previous[0] == left and left not in TRACKS and left != rail:
            (x0, y0), (x1, y1) = previous[1], pads["left"]
            box(METAL1, x0, min(y0, y1) - 0.15, x1, max(y0, y1) + 0.15)
        previous = (right, pads["right"])
        x += GAP
    return start, x


# timer capacitor at the left, its top plate on dly
cap = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
cap_x, cap_y = 0.0, track_y("dly") - CAP_SIDE / 2
place(cap, cap_x, cap_y)
tab_x = cap_x + CAP_SIDE + 1.6
box(TOPMETAL1, cap_x + CAP_SIDE - 1.0, track_y("dly") - 0.82, tab_x + 0.82, track_y("dly") + 0.82)
place(VIA3T, tab_x, track_y("dly"))
box(METAL4, tab_x - 0.2, track_y("dly") - 0.2, tab_x + 0.2, track_y("dly") + 0.2)
stubs["dly"].append(tab_x)

# bottom plate down to the vss rail
plate_x = cap_x + CAP_SIDE / 2
box(METAL5, plate_x - 0.3, cap_y, plate_x + 0.3, RAIL_Y[0] + 0.4)
place(VIA15, plate_x, RAIL_Y[0] + 0.4)

# via pads grown to the minimum metal area
for layer in (METAL2, METAL3, METAL4):
    box(layer, plate_x - 0.2, RAIL_Y[0] + 0.2, plate_x + 0.2, RAIL_Y[0] + 0.6)

nmos_start, nmos_end = row(NMOS, "nmos", tab_x + 2.5, "vss")
pmos_start, pmos_end = row(PMOS, "pmos", nmos_end + GROUP_GAP, "vdd")

# ----------------------------------------------------------------------------
# Rails, ties and the well
# ----------------------------------------------------------------------------
vss_left = cap_x - 1.0
box(METAL1, vss_left, RAIL_Y[0], nmos_end, RAIL_Y[1])
box(METAL1, pmos_start, RAIL_Y[0], pmos_end, RAIL_Y[1])

ptap = pcell("ptap1", w="0.78u", l="0.78u")
x = nmos_start
while x < nmos_end - 0.8:
    place(ptap, x, RAIL_Y[0] + 0.01)
    x += TAP_PITCH

ntap = pcell("ntap1", w="1u", l="1u")
x = pmos_start + 0.5
while x < pmos_end - 1.0:
    place(ntap, x, RAIL_Y[0] - 0.1)
    x += TAP_PITCH
box(NWELL, pmos_start - 0.5, RAIL_Y[0] - 0.6, pmos_end + 0.3, 3.8)

# vss track tied to the rail left of the nMOS
tie_x = nmos_start - 0.8
place(VIA12, tie_x, RAIL_Y[1] - 0.4)
box(METAL2, tie_x - STUB / 2, RAIL_Y[1] - 0.55, tie_x + STUB / 2, track_y("vss") + 0.15)
place(VIA23, tie_x, track_y("vss"))
stubs["vss"].append(tie_x)

# ----------------------------------------------------------------------------
# Tracks and port labels
# ----------------------------------------------------------------------------
for net, xs in stubs.items():
    y = track_y(net)
    box(METAL3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    if net in PORTS and net != "vss":
        drawing.label(3, net, min(xs), y)

rail_y = sum(RAIL_Y) / 2
drawing.label(1, "vss", vss_left + 0.5, rail_y)
drawing.label(1, "vdd", pmos_start + 0.3, rail_y)

drawing.write(out)
