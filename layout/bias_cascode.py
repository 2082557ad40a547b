# ----------------------------------------------------------------------------
# bias_cascode.py : layout of the wide-swing cascode bias
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, device_width, finger_columns, finger_gates  # noqa: E402

# ============================================================================
# Constants
# ============================================================================

GAP         = 1.0              # between the actives of neighbouring devices
NMOS_Y      = 3.5              # bottom of the nMOS actives
RING_Y      = NMOS_Y + 13.8    # bottom ntap strip
PMOS_Y      = RING_Y + 5.0     # bottom of the 9 um pMOS actives
TRIODE_Y    = PMOS_Y - 3.0     # 12 um xpdb, tops aligned
BAR_Y       = PMOS_Y + 9.38    # pMOS gate bars
VDD_Y       = PMOS_Y + 10.3    # top ntap strip
PMOS_X      = 3.0

STRAP_Y     = PMOS_Y + 1.5     # pq1, pdx and pc1
CASCN_Y     = PMOS_Y + 4.5     # vcascn and vcascc pickups
CASCP_Y     = PMOS_Y + 5.0     # vcascp pickup
EN_Y        = NMOS_Y + 1.2     # en_b line and the disable gates
NCX_Y       = NMOS_Y + 2.3
LOW_PICKUP  = NMOS_Y + 2.5     # vcascp on xnq
HIGH_PICKUP = NMOS_Y + 4.0     # vcascn and vcascc on their diodes

cell = Drawing("bias_cascode")
device, via, rect, label, gate_bar = cell.device, cell.via, cell.rect, cell.label, cell.gate_bar
hwire, vwire = cell.hwire, cell.vwire
GATPOLY, CONT, METAL1 = "GatPoly", "Cont", "Metal1"


def transistor(kind, x, y, w, length, fingers=1):
    """One PCell; returns its contact columns and gate centres."""
    device(kind, x, y, w=f"{w}u", l=f"{length}u", ng=fingers)
    return finger_columns(x, length, fingers), finger_gates(x, length, fingers)


def bar(x, length, fingers, top, gates):
    gate_bar(x + 0.34, x + 0.34 + (length + 0.38) * fingers - 0.38, top + 0.38, gates)


def to_bar(column, top, side):
    """Drain column up to its own gate bar, for a diode."""
    rect(METAL1, column - 0.08, top, column + 0.08, top + 0.49)
    rect(METAL1, column - 0.08 if side == "right" else column + 0.08, top + 0.27,
         column - 0.6 if side == "right" else column + 0.6, top + 0.49)


def drop(column, y, bottom):
    rect(METAL1, column - 0.08, bottom, column + 0.08, y)


def bridge(a, b, y):
    rect(METAL1, a - 0.08, y + 0.1, b + 0.08, y + 0.4)


def small_gate(gate, top):
    """Poly neck, pad and contact above a short gate's stub, on to Metal2."""
    rect(GATPOLY, gate - 0.065, top + 0.17, gate + 0.065, EN_Y)
    rect(GATPOLY, gate - 0.15, EN_Y - 0.15, gate + 0.15, EN_Y + 0.15)
    rect(CONT, gate - 0.08, EN_Y - 0.08, gate + 0.08, EN_Y + 0.08)
    rect(METAL1, gate - 0.2, EN_Y - 0.2, gate + 0.2, EN_Y + 0.2)
    via(gate, EN_Y, "Metal1", "Metal2")


# ============================================================================
# pMOS row
# ============================================================================
# xpq xpqc | xpda xpdb | xpcc xpc, every finger 9 um tall as in the core
# except the triode device. Gates of the four vcascp devices share one bar.

XPQ_X = PMOS_X
XPQC_X = XPQ_X + device_width(2.0) + GAP
XPDA_X = XPQC_X + device_width(0.5, 2) + GAP
XPDB_X = XPDA_X + device_width(0.5, 10) + GAP
XPCC_X = XPDB_X + device_width(1.5) + GAP
XPC_X = XPCC_X + device_width(0.5, 2) + GAP

pq_columns, pq_gates = transistor("pmos", XPQ_X, PMOS_Y, 9, 2.0)
pqc_columns, pqc_gates = transistor("pmos", XPQC_X, PMOS_Y, 18, 0.5, 2)
pda_columns, pda_gates = transistor("pmos", XPDA_X, PMOS_Y, 90, 0.5, 10)
pdb_columns, pdb_gates = transistor("pmos", XPDB_X, TRIODE_Y, 12, 1.5)
pcc_columns, pcc_gates = transistor("pmos", XPCC_X, PMOS_Y, 18, 0.5, 2)
pc_columns, pc_gates = transistor("pmos", XPC_X, PMOS_Y, 9, 2.0)

# gate bars
bar(XPQ_X, 2.0, 1, PMOS_Y + 9.0, pq_gates)
bar(XPC_X, 2.0, 1, PMOS_Y + 9.0, pc_gates)
gate_bar(XPQC_X + 0.34, XPCC_X + 0.34 + 0.88 * 2 - 0.38, BAR_Y,
         pqc_gates + pda_gates + pdb_gates + pcc_gates)

# xpda drains up into the vcascp bar
for cx in pda_columns[1::2]:
    rect(METAL1, cx - 0.08, PMOS_Y + 9.0, cx + 0.08, BAR_Y)

# pq1, pdx and pc1 straps
for group in ([pq_columns[1]] + pqc_columns[0::2],
              pda_columns[0::2] + [pdb_columns[1]],
              pcc_columns[0::2] + [pc_columns[0]]):
    for cx in group:
        via(cx, STRAP_Y, "Metal1", "Metal2", rows=2)
    hwire(2, STRAP_Y, min(group) - 0.1, max(group) + 0.1)

# vdd sources down to the ring
for cx, y in ((pq_columns[0], PMOS_Y), (pdb_columns[0], TRIODE_Y), (pc_columns[1], PMOS_Y)):
    drop(cx, y, RING_Y + 0.7)

# pg over both mirror fingers
for gx in (pq_gates[0], pc_gates[0]):
    via(gx, BAR_Y, "Metal1", "Metal2")
hwire(2, BAR_Y, pq_gates[0] - 0.15, pc_gates[0] + 0.15)

# ============================================================================
# nMOS row
# ============================================================================
# xndb xnda xnen | xnq | xnenc xndc xndd, each diode's drain under the
# pickup of its pMOS branch, so the three outputs rise straight on Metal3

VCASCN_X = pqc_columns[1]
VCASCP_X = pda_columns[5]
VCASCC_X = pcc_columns[1]

XNDA_X = VCASCN_X - 0.15 - 1.38
XNDB_X = XNDA_X - GAP - device_width(2.0)
XNEN_X = XNDA_X + device_width(1.0) + GAP
XNQ_X = VCASCP_X - 0.15 - 0.93
XNDC_X = VCASCC_X - 0.15
XNENC_X = XNDC_X - GAP - device_width(0.13)
XNDD_X = XNDC_X + device_width(1.0, 2) + GAP

ndb_columns, ndb_gates = transistor("nmos", XNDB_X, NMOS_Y, 7.9, 2.0)
nda_columns, nda_gates = transistor("nmos", XNDA_X, NMOS_Y, 7.9, 1.0)
nen_columns, nen_gates = transistor("nmos", XNEN_X, NMOS_Y, 0.5, 0.13)
nq_columns, nq_gates = transistor("nmos", XNQ_X, NMOS_Y, 5, 0.55)
nenc_columns, nenc_gates = transistor("nmos", XNENC_X, NMOS_Y, 0.5, 0.13)
ndc_columns, ndc_gates = transistor("nmos", XNDC_X, NMOS_Y, 24, 1.0, 2)
ndd_columns, ndd_gates = transistor("nmos", XNDD_X, NMOS_Y, 3.3, 2.0)

# diodes
bar(XNDB_X, 2.0, 1, NMOS_Y + 7.9, ndb_gates)
bar(XNDA_X, 1.0, 1, NMOS_Y + 7.9, nda_gates)
bar(XNDC_X, 1.0, 2, NMOS_Y + 12.0, ndc_gates)
bar(XNDD_X, 2.0, 1, NMOS_Y + 3.3, ndd_gates)
to_bar(ndb_columns[1], NMOS_Y + 7.9, "right")
to_bar(nda_columns[1], NMOS_Y + 7.9, "right")
to_bar(ndc_columns[0], NMOS_Y + 12.0, "left")
to_bar(ndc_columns[2], NMOS_Y + 12.0, "right")
to_bar(ndd_columns[0], NMOS_Y + 3.3, "left")

# ng: the bar is widened to the columns for Metal1 area
gate_bar(XNQ_X + 0.15, XNQ_X + device_width(0.55) - 0.15, NMOS_Y + 5.38, nq_gates)

# ndx, vcascn and vcascc between neighbours, ncx on Metal2
bridge(ndb_columns[1], nda_columns[0], NMOS_Y)
bridge(nda_columns[1], nen_columns[0], NMOS_Y)
bridge(nenc_columns[1], ndc_columns[0], NMOS_Y)
for cx in (ndc_columns[1], ndd_columns[0]):
    via(cx, NCX_Y, "Metal1", "Metal2", rows=2)
hwire(2, NCX_Y, ndc_columns[1] - 0.1, ndd_columns[0] + 0.1)

# en_b across to both disable devices
small_gate(nen_gates[0], NMOS_Y + 0.5)
small_gate(nenc_gates[0], NMOS_Y + 0.5)
hwire(2, EN_Y, nen_gates[0] - 0.15, nenc_gates[0] + 0.15)

# vss sources down to the rail
for cx in (ndb_columns[0], nen_columns[1], nq_columns[0], nenc_columns[0], ndd_columns[1]):
    drop(cx, NMOS_Y, 1.9)

# ============================================================================
# Outputs
# ============================================================================

for x, low, high in ((VCASCN_X, HIGH_PICKUP, CASCN_Y),
                     (VCASCP_X, LOW_PICKUP, CASCP_Y),
                     (VCASCC_X, HIGH_PICKUP, CASCN_Y)):
    via(x, low, "Metal1", "Metal3")
    via(x, high, "Metal1", "Metal3")
    vwire(3, x, low - 0.15, high + 0.15)

# ============================================================================
# Rails and n-well
# ============================================================================

CELL_WIDTH = round(max(XPC_X + device_width(2.0) + 3.0, XNDD_X + device_width(2.0) + 1.1), 1)

rect(METAL1, 0.0, 0.0, CELL_WIDTH, 2.0)
device("ptap1", 0.5, 0.5, w=f"{CELL_WIDTH - 1.0:.2f}u", l="1u")

rect(METAL1, 0.0, VDD_Y - 0.5, CELL_WIDTH, VDD_Y + 1.5)
cell.ntap_ring(0.5, CELL_WIDTH - 0.5, RING_Y, VDD_Y)

# ============================================================================
# Labels
# ============================================================================

CHANNEL_Y = RING_Y - 1.0

label(1, "vdd",    2.0, VDD_Y + 0.5)
label(1, "vss",    2.0, 1.0)
label(2, "en_b",   (nen_gates[0] + nenc_gates[0]) / 2, EN_Y)
label(2, "pg",     (pq_gates[0] + pc_gates[0]) / 2, BAR_Y)
label(1, "ng",     nq_gates[0], NMOS_Y + 5.38)
label(3, "vcascp", VCASCP_X, CHANNEL_Y)
label(3, "vcascn", VCASCN_X, CHANNEL_Y)
label(3, "vcascc", VCASCC_X, CHANNEL_Y)

cell.write(out)
