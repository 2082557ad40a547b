# ----------------------------------------------------------------------------
# bias_tail.py : layout of the filtered, cascoded tail mirror
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, device_width, finger_columns, finger_gates  # noqa: E402

# ============================================================================
# Constants
# ============================================================================

SINK_FINGERS     = 54                            # dummy, 48 sink and 4 diode fingers, dummy
SINK_LENGTH      = 2.0
SINK_X           = 1.5
SINK_Y           = 3.5
DIODE_COLUMNS    = (14, 40)                      # vref drains, mirrored about column 27
CASCODE_FINGERS  = 48
CASCODE_LENGTH   = 1.0
CASCODE_X        = SINK_X
CASCODE_Y        = SINK_Y + 13.6
FINGER_WIDTH     = 10.0
RAIL_TOP         = 2.0

VTAIL_Y          = SINK_Y + FINGER_WIDTH + 0.38  # sink gate line
VREF_LINE_Y      = SINK_Y + 5.0
NT1_LINE_Y       = SINK_Y + 8.0
NT1_CASCODE_Y    = CASCODE_Y + 2.5
TAIL_LINE_Y      = CASCODE_Y + 7.5
MID_TAP_Y        = SINK_Y + FINGER_WIDTH + 1.4
STRAP_WIDTH      = 1.6                           # nt1 and tail
RISERS           = 8                             # nt1 between the rows

PMOS_Y           = 20.0
RING_X           = 69.5
PMOS_GAP         = 1.5
DUMMY_GAP        = 0.7                           # pSD of neighbours 0.34 apart (pSD.b)
DRAIN_Y          = PMOS_Y + 7.5                  # vref strap of xprc

VREF_X           = 112.5                         # vref riser from the diode line
VTAIL_X          = 116.0                         # vtail drop from the caps
# xnen and xbyp with their vtail columns under the drop
XNEN_X, XNEN_Y   = VTAIL_X - 0.66, MID_TAP_Y + 2.1
XBYP_X, XBYP_Y   = VTAIL_X - 0.66, MID_TAP_Y + 5.1

CAP_SIDE         = 60.0
CAP_PITCH        = 61.2                          # bottom plates of neighbouring caps abut
CAP_X            = 0.6
CAP_Y            = PMOS_Y + 13.2                 # block clear of the n-well ring
BLOCK_SIDE       = 2 * CAP_PITCH
BLOCK_BOTTOM     = CAP_Y - 0.6
PLATE_STRAP      = 1.2                           # vss to the bottom plates, left edge

RES_LENGTH       = 76.0
RES_X            = 126.0
RES_Y            = DRAIN_Y + 0.28                # bottom head on the vref strap
RES_TOP_Y        = RES_Y + RES_LENGTH + 0.28

cell = Drawing("bias_tail")
device, via, rect, label, gate_bar = cell.device, cell.via, cell.rect, cell.label, cell.gate_bar
hwire, vwire = cell.hwire, cell.vwire
GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5 = "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"
TOPMETAL1 = "TopMetal1"


def small_gate(x, y, width, length):
    """Gate of a one-finger device contacted above its active, off to the left."""
    gx = x + 0.34 + length / 2
    pad_x, pad_y = x - 0.25, y + width + 0.6
    rect(GATPOLY, gx - length / 2, y + width + 0.1, gx + length / 2, pad_y + 0.15)
    rect(GATPOLY, pad_x - 0.15, pad_y - 0.15, gx + length / 2, pad_y + 0.15)
    via(pad_x, pad_y, "GatPoly", "Metal1")
    rect(METAL1, pad_x - 0.2, pad_y - 0.2, pad_x + 0.2, pad_y + 0.2)
    return pad_x, pad_y


# ============================================================================
# Sink and reference diode row
# ============================================================================
# One row of 54 equal fingers. Odd columns and both ends are vss, the even
# columns are drains: the two at DIODE_COLUMNS on vref with their two fingers
# each, the other 24 on nt1. The sink gates have their own line on top, the
# diode pairs a bar below that ties them to their drain, and the end dummies
# a bar below on vss.

SINK_WIDTH = device_width(SINK_LENGTH, SINK_FINGERS)
device("nmos", SINK_X, SINK_Y, w=f"{FINGER_WIDTH * SINK_FINGERS:g}u", l=f"{SINK_LENGTH:g}u",
       ng=SINK_FINGERS)
sink_columns = finger_columns(SINK_X, SINK_LENGTH, SINK_FINGERS)
sink_gates = finger_gates(SINK_X, SINK_LENGTH, SINK_FINGERS)
last_finger = SINK_FINGERS - 1


def column_net(k):
    if k % 2 == 1 or k in (0, SINK_FINGERS):
        return "vss"
    return "vref" if k in DIODE_COLUMNS else "nt1"


def finger_role(f):
    if f in (0, last_finger):
        return "dummy"
    if f in DIODE_COLUMNS or f + 1 in DIODE_COLUMNS:
        return "diode"
    return "sink"


assert [finger_role(f) for f in range(SINK_FINGERS)].count("sink") == 48
assert [finger_role(f) for f in range(SINK_FINGERS)].count("diode") == 4

# sink gate line, one poly bar for each run of sink fingers
runs, run = [], []
for f in range(SINK_FINGERS):
    if finger_role(f) == "sink":
        run.append(f)
    elif run:
        runs.append(run)
        run = []
for run in runs:
    rect(GATPOLY, sink_gates[run[0]] - SINK_LENGTH / 2, VTAIL_Y - 0.2,
         sink_gates[run[-1]] + SINK_LENGTH / 2, VTAIL_Y + 0.2)
    for f in run:
        via(sink_gates[f], VTAIL_Y, "GatPoly", "Metal1")
sink_line_left = sink_gates[runs[0][0]] - SINK_LENGTH / 2 + 0.16
sink_line_right = sink_gates[runs[-1][-1]] + SINK_LENGTH / 2 - 0.16
hwire(1, VTAIL_Y, sink_line_left, sink_line_right, width=0.22)

# diode pairs, gate bar below tied to the drain between them
for k in DIODE_COLUMNS:
    pair = [sink_gates[k - 1], sink_gates[k]]
    gate_bar(pair[0] - SINK_LENGTH / 2, pair[1] + SINK_LENGTH / 2, SINK_Y - 0.38, pair)
    rect(METAL1, sink_columns[k] - 0.08, SINK_Y - 0.49, sink_columns[k] + 0.08, SINK_Y)

# end dummies, gate bar below tied to the outer column
for f, k in ((0, 0), (last_finger, SINK_FINGERS)):
    gx = sink_gates[f]
    gate_bar(gx - SINK_LENGTH / 2, gx + SINK_LENGTH / 2, SINK_Y - 0.38, [gx])
    rect(METAL1, min(gx, sink_columns[k]) - 0.08, SINK_Y - 0.49,
         max(gx, sink_columns[k]) + 0.08, SINK_Y - 0.27)

# sources down to the rail, drains up to their lines
for k, cx in enumerate(sink_columns):
    net = column_net(k)
    if net == "vss":
        rect(METAL1, cx - 0.08, RAIL_TOP - 0.1, cx + 0.08, SINK_Y)
    elif net == "vref":
        via(cx, VREF_LINE_Y, "Metal1", "Metal2", rows=2)
    else:
        via(cx, NT1_LINE_Y, "Metal1", "Metal2", rows=3)
nt1_columns = [cx for k, cx in enumerate(sink_columns) if column_net(k) == "nt1"]
hwire(2, NT1_LINE_Y, nt1_columns[0] - 0.3, nt1_columns[-1] + 0.3, width=STRAP_WIDTH)
hwire(2, VREF_LINE_Y, sink_columns[DIODE_COLUMNS[0]] - 0.2, VREF_X + 0.2, width=0.3)

# ============================================================================
# Sink cascode row
# ============================================================================
# 48 fingers above the left half of the sink: even columns nt1, odd columns
# tail. The pMOS copy, bypass and disable take the right half.

CASCODE_WIDTH = device_width(CASCODE_LENGTH, CASCODE_FINGERS)
device("nmos", CASCODE_X, CASCODE_Y, w=f"{FINGER_WIDTH * CASCODE_FINGERS:g}u",
       l=f"{CASCODE_LENGTH:g}u", ng=CASCODE_FINGERS)
cascode_columns = finger_columns(CASCODE_X, CASCODE_LENGTH, CASCODE_FINGERS)
cascode_gates = finger_gates(CASCODE_X, CASCODE_LENGTH, CASCODE_FINGERS)
CASCODE_GATE_Y = CASCODE_Y + FINGER_WIDTH + 0.38
gate_bar(CASCODE_X + 0.34, CASCODE_X + CASCODE_WIDTH - 0.34, CASCODE_GATE_Y, cascode_gates)

for k, cx in enumerate(cascode_columns):
    via(cx, NT1_CASCODE_Y if k % 2 == 0 else TAIL_LINE_Y, "Metal1", "Metal2", rows=3)
hwire(2, NT1_CASCODE_Y, cascode_columns[0] - 0.3, cascode_columns[-1] + 0.3, width=STRAP_WIDTH)
hwire(2, TAIL_LINE_Y, cascode_columns[1] - 0.3, cascode_columns[-2] + 0.3, width=STRAP_WIDTH)

# nt1 risers between the two rows
riser_pitch = (cascode_columns[-3] - cascode_columns[2]) / (RISERS - 1)
for k in range(RISERS):
    vwire(2, round(cascode_columns[2] + riser_pitch * k, 2), NT1_LINE_Y, NT1_CASCODE_Y, width=1.5)

# ============================================================================
# Substrate ties and rail
# ============================================================================
# a tie strip under the sink and one between the rows, so both rows lie
# within reach (LU.b)

CELL_WIDTH = SINK_X + SINK_WIDTH + 1.6
rect(METAL1, 0.0, 0.0, CELL_WIDTH, RAIL_TOP)
device("ptap1", 0.5, 0.5, w=f"{CELL_WIDTH - 1.0:.2f}u", l="1u")
device("ptap1", SINK_X, MID_TAP_Y, w=f"{SINK_WIDTH:.2f}u", l="1u")
for x, inner in ((SINK_X - 0.8, SINK_X + 1.0), (SINK_X + SINK_WIDTH + 0.8, SINK_X + SINK_WIDTH - 1.0)):
    vwire(1, x, 1.0, MID_TAP_Y + 1.0, width=0.5)
    hwire(1, MID_TAP_Y + 0.5, x, inner, width=0.8)

# ============================================================================
# Filter caps
# ============================================================================
# 2 x 2 block above the rows, top plates joined on TopMetal1 across the
# middle, bottom plates on Metal5 down the left edge to the vss rail

for column in range(2):
    for row in range(2):
        device("cmim", CAP_X + column * CAP_PITCH, CAP_Y + row * CAP_PITCH,
               w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
seam = (CAP_PITCH + CAP_SIDE) / 2
rect(TOPMETAL1, CAP_X + seam - 2.0, CAP_Y + 1.0, CAP_X + seam + 2.0, CAP_Y + BLOCK_SIDE - 2.2)
rect(TOPMETAL1, CAP_X + 1.0, CAP_Y + seam - 2.0, CAP_X + BLOCK_SIDE - 2.2, CAP_Y + seam + 2.0)

rect(METAL5, 0.0, 0.0, PLATE_STRAP, BLOCK_BOTTOM + 1.0)
for y in (1.0, MID_TAP_Y - 1.0):
    via(PLATE_STRAP / 2, y, "Metal1", "Metal5", columns=2, rows=2)


def top_plate_tab(x, y):
    """TopMetal1 stack down to Metal2 at x, y, outside the bottom plates."""
    via(x, y, "Metal3", "TopMetal1")
    via(x, y, "Metal2", "Metal3")
    for layer in (METAL2, METAL3, METAL4):
        rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# vtail tab below the lower right cap
tab_y = BLOCK_BOTTOM - 1.4
rect(TOPMETAL1, VTAIL_X - 0.82, tab_y - 0.82, VTAIL_X + 0.82, CAP_Y + 1.0)
top_plate_tab(VTAIL_X, tab_y)

# ============================================================================
# Filter resistor, bypass and disable
# ============================================================================
# the rppd runs up the right side of the block, vref at its foot on the
# xprc drain strap, vtail at its head on a tab off the upper right cap

device("rppd", RES_X, RES_Y, w="0.5u", l=f"{RES_LENGTH:g}u")
res_mid = RES_X + 0.25
via(res_mid, DRAIN_Y, "Metal1", "Metal2")
via(res_mid, RES_TOP_Y, "Metal1", "Metal2")
top_plate_tab(res_mid, RES_TOP_Y)
rect(TOPMETAL1, CAP_X + CAP_PITCH + CAP_SIDE - 1.0, RES_TOP_Y - 0.82, res_mid + 0.82, RES_TOP_Y + 0.82)

# xnen: vss on the left column down to the tie, vtail on the right
device("nmos", XNEN_X, XNEN_Y, w="1u", l="0.13u", ng=1)
en_b_pad = small_gate(XNEN_X, XNEN_Y, 1.0, 0.13)
rect(METAL1, XNEN_X + 0.07, MID_TAP_Y + 0.5, XNEN_X + 0.23, XNEN_Y)
via(VTAIL_X, XNEN_Y + 0.5, "Metal1", "Metal3")

# xbyp: vref on the left column, vtail on the right
device("nmos", XBYP_X, XBYP_Y, w="2u", l="0.13u", ng=1)
bypass_pad = small_gate(XBYP_X, XBYP_Y, 2.0, 0.13)
via(XBYP_X + 0.15, XBYP_Y + 0.4, "Metal1", "Metal2")
hwire(2, XBYP_Y + 0.4, VREF_X - 0.15, XBYP_X + 0.3)
via(VTAIL_X, XBYP_Y + 1.6, "Metal1", "Metal3")

# vtail drop from the tab over both devices to the sink gate line
via(VTAIL_X, VTAIL_Y, "Metal1", "Metal3")
vwire(3, VTAIL_X, VTAIL_Y - 0.2, tab_y + 0.2, width=0.4)

# vref riser from the diode line up to the xprc drain strap
for y in (VREF_LINE_Y, XBYP_Y + 0.4, DRAIN_Y):
    via(VREF_X, y, "Metal2", "Metal3")
vwire(3, VREF_X, VREF_LINE_Y - 0.2, DRAIN_Y + 0.2, width=0.4)

# ============================================================================
# pMOS copy
# ============================================================================
# like the core's mirror and cascodes: 9 um fingers, gates up to a bar on
# top, sources down to the ntap ring. xpr between two dummy fingers on vdd,
# then xprc (even columns pr1, odd columns vref) on the side of the filter.

XPRC_WIDTH      = 9.1
XPR_WIDTH       = 12.2
DUMMY_WIDTH     = 2.68
LEFT_DUMMY_X    = RING_X + 1.0 + PMOS_GAP
XPR_X           = LEFT_DUMMY_X + DUMMY_WIDTH + DUMMY_GAP
RIGHT_DUMMY_X   = XPR_X + XPR_WIDTH + DUMMY_GAP
XPRC_X          = RIGHT_DUMMY_X + DUMMY_WIDTH + PMOS_GAP
RING_RIGHT      = XPRC_X + XPRC_WIDTH + PMOS_GAP + 1.0
PR1_Y           = PMOS_Y + 3.5
PMOS_GATE_Y     = PMOS_Y + 9.38

device("pmos", XPR_X, PMOS_Y, w="45u", l="2u", ng=5)
xpr_columns = finger_columns(XPR_X, 2.0, 5)
xpr_gates = finger_gates(XPR_X, 2.0, 5)
gate_bar(xpr_gates[0] - 1.0, xpr_gates[-1] + 1.0, PMOS_GATE_Y, xpr_gates)
for k, cx in enumerate(xpr_columns):
    if k % 2 == 0:
        rect(METAL1, cx - 0.08, PMOS_Y - 2.3, cx + 0.08, PMOS_Y)
    else:
        via(cx, PR1_Y, "Metal1", "Metal2", rows=2)

device("pmos", XPRC_X, PMOS_Y, w="90u", l="0.5u", ng=10)
xprc_columns = finger_columns(XPRC_X, 0.5, 10)
xprc_gates = finger_gates(XPRC_X, 0.5, 10)
gate_bar(XPRC_X + 0.34, XPRC_X + XPRC_WIDTH - 0.34, PMOS_GATE_Y, xprc_gates)
for k, cx in enumerate(xprc_columns):
    via(cx, PR1_Y if k % 2 == 0 else DRAIN_Y, "Metal1", "Metal2", rows=2)
hwire(2, PR1_Y, xpr_columns[1] - 0.1, xprc_columns[-1] + 0.1)
hwire(2, DRAIN_Y, xprc_columns[1] - 0.1, res_mid + 0.15)

# dummies, every terminal on vdd
for x in (LEFT_DUMMY_X, RIGHT_DUMMY_X):
    device("pmos", x, PMOS_Y, w="9u", l="2u", ng=1)
    gx = x + 1.34
    rect(GATPOLY, gx - 1.0, PMOS_Y - 0.58, gx + 1.0, PMOS_Y - 0.18)
    via(gx, PMOS_Y - 0.38, "GatPoly", "Metal1")
    rect(METAL1, x + 0.02, PMOS_Y - 0.48, gx + 0.13, PMOS_Y - 0.28)
    for cx in (x + 0.15, x + DUMMY_WIDTH - 0.15):
        rect(METAL1, cx - 0.08, PMOS_Y - 2.3, cx + 0.08, PMOS_Y)

# ntap ring and well
VDD_Y = PMOS_Y + 11.0
ring_bottom = PMOS_Y - 3.0
rect(METAL1, RING_X, VDD_Y - 0.5, RING_RIGHT, VDD_Y + 1.5)
cell.ntap_ring(RING_X, RING_RIGHT, ring_bottom, VDD_Y)

# ============================================================================
# Labels
# ============================================================================

label(1, "vdd",    RING_X + 2.0, VDD_Y + 0.5)
label(1, "vss",    2.0, 1.0)
label(1, "en_b",   *en_b_pad)
label(1, "bypass", *bypass_pad)
label(1, "pg",     xpr_gates[2], PMOS_GATE_Y)
label(1, "vcascp", xprc_gates[5], PMOS_GATE_Y)
label(1, "vcascn", cascode_gates[24], CASCODE_GATE_Y)
label(2, "tail",   cascode_columns[24], TAIL_LINE_Y)
label(3, "vtail",  VTAIL_X, (VTAIL_Y + XNEN_Y) / 2)
label(3, "vref",   VREF_X, (VREF_LINE_Y + DRAIN_Y) / 2)

cell.write(out)
