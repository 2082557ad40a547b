# ----------------------------------------------------------------------------
# bias_range.py : layout of the range switches and their decode
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, device_width, finger_columns, finger_gates  # noqa: E402

# ============================================================================
# Constants (um)
# ============================================================================

FINGER_WIDTH   = 5.0
FINGER_LENGTH  = 0.13
SWITCHES       = [            # name, fingers, drain net, gate net
    ("xsw",  4, "rmid", "range"),
    ("xswl", 5, "rlow", "lowon"),
]
SWITCH_X       = 1.0
SWITCH_GAP     = 1.2
DRAIN_VIA_Y    = 2.5
VIA_ROWS       = 5
STRAP_Y        = (1.5, 3.5)    # drain straps on Metal2
GATE_Y         = FINGER_WIDTH + 0.38

RAIL_Y         = (-1.3, -0.5)  # vss and vdd rails on Metal1
DECODE_GAP     = 2.0
JOG            = 0.6
GAP            = 0.5
GROUP_GAP      = 3.0

TRACKS         = ["range", "quarter", "range_b", "lowon"]
TRACK_Y0       = 6.6
TRACK_PITCH    = 0.8
TRACK_WIDTH    = 0.3
STUB           = 0.3

# decode: name, w, left net, gate net, right net, at l = 0.13 um
NMOS = [
    ("xnri", 0.3, "vss",     "range",   "range_b"),
    ("xnnb", 0.3, "vss",     "quarter", "nna"),
    ("xnna", 0.3, "nna",     "range_b", "lowon"),
]
PMOS = [
    ("xpri", 0.3, "vdd",     "range",   "range_b"),
    ("xpnb", 0.3, "vdd",     "quarter", "lowon"),
    ("xpna", 0.3, "lowon",   "range_b", "vdd"),
]

cell = Drawing("bias_range")
device, via, rect, label, gate_bar = cell.device, cell.via, cell.rect, cell.label, cell.gate_bar
pcell, place = cell.pcell, cell.place
METAL1, METAL2, METAL3, NWELL = "Metal1", "Metal2", "Metal3", "NWell"
VIA12 = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
VIA23 = pcell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * TRACKS.index(net)


stubs = {net: [] for net in TRACKS}


def stub_up(net, x, y):
    """Via at (x, y) and a Metal2 stub up to the net's track."""
    place(VIA12, x, y)
    rect(METAL2, x - STUB / 2, y - 0.15, x + STUB / 2, track_y(net) + 0.15)
    place(VIA23, x, track_y(net))
    stubs[net].append(x)


# ============================================================================
# Switches
# ============================================================================
# Even columns are sources, dropped to the vss rail on Metal1; odd columns are
# drains, raised to their own Metal2 strap. Each gate bar rises to its track.

x = SWITCH_X
straps = {}
for name, fingers, drain, gate in SWITCHES:
    device("nmos", x, 0.0, w=f"{FINGER_WIDTH * fingers:g}u", l=f"{FINGER_LENGTH}u", ng=fingers)
    columns = finger_columns(x, FINGER_LENGTH, fingers)
    gates = finger_gates(x, FINGER_LENGTH, fingers)
    width = device_width(FINGER_LENGTH, fingers)

    gate_bar(x + 0.34, gates[-1] + FINGER_LENGTH / 2, GATE_Y, gates)
    stub_up(gate, (gates[0] + gates[-1]) / 2, GATE_Y)

    for cx in columns[0::2]:
        rect(METAL1, cx - 0.08, RAIL_Y[1] - 0.1, cx + 0.08, 0.0)
    for cx in columns[1::2]:
        via(cx, DRAIN_VIA_Y, METAL1, METAL2, rows=VIA_ROWS)
    rect(METAL2, x - 0.2, STRAP_Y[0], x + width + 0.2, STRAP_Y[1])
    straps[drain] = x + width / 2
    x += width + SWITCH_GAP

# ============================================================================
# Decode
# ============================================================================
# One row, nMOS left and pMOS right in one well, as in the start-up cell.
# Sources on a rail drop to it on Metal1, every other terminal rises on a
# Metal2 stub to its net's Metal3 track; nna joins two neighbours on Metal1.


def transistor(kind, x, w, left, gate, right, rail):
    """One finger with its left side at x; returns its right edge and pads."""
    gate_at, jogs, middle = cell.finger(kind, x, w, FINGER_LENGTH, JOG)
    stub_up(gate, *gate_at)

    pads = {}
    for side, net in (("left", left), ("right", right)):
        outer, via_x, inner = jogs[side]
        pads[side] = (outer, middle)
        if net == rail:
            rect(METAL1, outer, middle, inner, RAIL_Y[1])
        elif net in TRACKS:
            stub_up(net, via_x, middle)
    return jogs["right"][0], pads


def row(devices, kind, x, rail):
    """Devices side by side; a net shared only by neighbours is a Metal1 bridge."""
    start, previous = x, None
    for name, w, left, gate, right in devices:
        x, pads = transistor(kind, x + JOG + 0.07, w, left, gate, right, rail)
        if previous and previous[0] == left and left not in TRACKS and left != rail:
            (x0, y0), (x1, y1) = previous[1], pads["left"]
            rect(METAL1, x0, min(y0, y1) - 0.2, x1, max(y0, y1) + 0.2)
        previous = (right, pads["right"])
        x += GAP
    return start, x


nmos_start, nmos_end = row(NMOS, "nmos", x + DECODE_GAP - SWITCH_GAP, "vss")
pmos_start, pmos_end = row(PMOS, "pmos", nmos_end + GROUP_GAP, "vdd")
CELL_RIGHT = pmos_end + 0.5

# ============================================================================
# Rails, ties and tracks
# ============================================================================

rect(METAL1, 0.0, RAIL_Y[0], nmos_end, RAIL_Y[1])
device("ptap1", 0.25, RAIL_Y[0] + 0.01, w=f"{nmos_end - 0.5:.2f}u", l="0.78u")

rect(METAL1, pmos_start, RAIL_Y[0], CELL_RIGHT, RAIL_Y[1])
device("ntap1", pmos_start + 0.5, RAIL_Y[0] - 0.1, w=f"{pmos_end - pmos_start - 1.0:.2f}u", l="1u")
rect(NWELL, pmos_start - 0.5, RAIL_Y[0] - 0.6, pmos_end + 0.3, 2.0)

for net, xs in stubs.items():
    y = track_y(net)
    rect(METAL3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

# ============================================================================
# Labels
# ============================================================================

label(1, "vss",     0.5, sum(RAIL_Y) / 2)
label(1, "vdd",     pmos_start + 0.3, sum(RAIL_Y) / 2)
label(2, "rmid",    straps["rmid"], sum(STRAP_Y) / 2)
label(2, "rlow",    straps["rlow"], sum(STRAP_Y) / 2)
label(3, "range",   min(stubs["range"]), track_y("range"))
label(3, "quarter", min(stubs["quarter"]), track_y("quarter"))

cell.write(out)
