# ----------------------------------------------------------------------------
# bias_range.py : layout of the range switch
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, device_width, finger_columns, finger_gates  # noqa: E402

# ============================================================================
# Constants
# ============================================================================

FINGERS        = 12
FINGER_WIDTH   = 5.0
FINGER_LENGTH  = 0.13
SWITCH_X       = 1.0           # left edge of the switch
SWITCH_Y       = 2.3           # bottom of its active
SWITCH_WIDTH   = device_width(FINGER_LENGTH, FINGERS)
CELL_RIGHT     = SWITCH_X + SWITCH_WIDTH + 0.5

RAIL_TOP       = 1.5           # vss rail on Metal1, from y = 0
TAP_Y          = 0.25
SOURCE_VIA_Y   = SWITCH_Y + 1.15
DRAIN_VIA_Y    = SWITCH_Y + 3.85
VIA_ROWS       = 5
STRAP_GAP_Y    = SWITCH_Y + 2.5 # between the vss and rmid straps on Metal2
RMID_TOP       = SWITCH_Y + 6.2
GATE_Y         = SWITCH_Y + FINGER_WIDTH + 0.38

cell = Drawing("bias_range")
device, via, rect, label, gate_bar = cell.device, cell.via, cell.rect, cell.label, cell.gate_bar
METAL1, METAL2 = "Metal1", "Metal2"

# ============================================================================
# Switch
# ============================================================================
# Even columns are sources on vss, odd columns drains on rmid. Both straps
# reach the right edge and stop there, so that a second switch and its decode
# can be placed beside this one and continue them.

device("nmos", SWITCH_X, SWITCH_Y, w=f"{FINGER_WIDTH * FINGERS:g}u", l=f"{FINGER_LENGTH}u",
       ng=FINGERS)
columns = finger_columns(SWITCH_X, FINGER_LENGTH, FINGERS)
gates = finger_gates(SWITCH_X, FINGER_LENGTH, FINGERS)
sources, drains = columns[0::2], columns[1::2]

gate_bar(SWITCH_X + 0.34, gates[-1] + FINGER_LENGTH / 2, GATE_Y, gates)

# sources down to the rail and up to the vss strap
for cx in sources:
    rect(METAL1, cx - 0.08, RAIL_TOP - 0.1, cx + 0.08, SWITCH_Y)
    via(cx, SOURCE_VIA_Y, METAL1, METAL2, rows=VIA_ROWS)

# drains up to the rmid strap
for cx in drains:
    via(cx, DRAIN_VIA_Y, METAL1, METAL2, rows=VIA_ROWS)

# ============================================================================
# Straps, rail and ties
# ============================================================================

rect(METAL2, SWITCH_X - 0.2, 0.2, CELL_RIGHT, STRAP_GAP_Y - 0.2)
rect(METAL2, SWITCH_X - 0.2, STRAP_GAP_Y + 0.2, CELL_RIGHT, RMID_TOP)

rect(METAL1, 0.0, 0.0, CELL_RIGHT, RAIL_TOP)
device("ptap1", 0.25, TAP_Y, w=f"{CELL_RIGHT - 0.5:.2f}u", l="1u")
for cx in sources:
    via(cx, RAIL_TOP / 2, METAL1, METAL2, rows=2)

# ============================================================================
# Labels
# ============================================================================

label(1, "vss",   0.5, RAIL_TOP / 2)
label(2, "rmid",  SWITCH_X + SWITCH_WIDTH / 2, RMID_TOP - 0.5)
label(1, "range", (gates[0] + gates[-1]) / 2, GATE_Y)

cell.write(out)
