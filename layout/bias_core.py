# ----------------------------------------------------------------------------
# bias_core.py : layout of the K:1 beta-multiplier core
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing  # noqa: E402

# ============================================================================
# Constants
# ============================================================================

SEGMENT_LENGTH = 2.605         # rppd segment length, um
SEGMENT_WIDTH  = 2.0
UPPER_COUNT    = 5             # segments from src to rmid
MIDDLE_COUNT   = 6             # segments from rmid to rlow
LOWER_COUNT    = 13            # segments from rlow to vss

UNIT_WIDTH     = 10.0          # K:1 unit, two fingers
UNIT_LENGTH    = 0.55
UNIT_PITCH_X   = 3.2           # nMOS array pitch
UNIT_PITCH_Y   = UNIT_WIDTH / 2 + 1.2   # one finger's width and the gate bar's room
ARRAY_X        = 3.0
ARRAY_Y        = 3.5
TIE_X          = 19.0          # substrate tie right of the array
STRING_X       = 21.5          # left edge of the first dummy segment
STRING_Y       = 22.0          # bottom of the segment bodies
SEGMENT_PITCH  = 2.9
TRACK_PITCH    = 0.8           # strap levels beyond a row of heads
CASCODE_X      = 73.0
PMOS_X         = 3.0           # left edge of xpc1
PMOS_GAP       = 1.5           # between the cascodes and the mirror
CELL_WIDTH     = 99.8

NG_TRUNK_X     = 2.3
PG_TRUNK_X     = 97.3
M2D_DROP_X     = CASCODE_X + 0.8

cell = Drawing("bias_core")
device, via, rect, label, gate_bar = cell.device, cell.via, cell.rect, cell.label, cell.gate_bar
hwire, vwire = cell.hwire, cell.vwire
GATPOLY, METAL1, METAL2, METAL3 = "GatPoly", "Metal1", "Metal2", "Metal3"

# ============================================================================
# K:1 nMOS array
# ============================================================================
# 5 x 5 units: the nine real units in the middle, xm1 at the centre, a ring of
# dummies around them. Every unit has the same Metal1 and Metal2; only the
# Via2 positions differ. Each unit has its sources on the outer columns and
# its drain on the middle one. The Metal3 lines sit at one 0.8 um pitch
# across the whole array.

FINGER_PITCH = UNIT_LENGTH + 0.38
UNIT_COLUMNS = [0.15 + FINGER_PITCH * k for k in range(3)]
UNIT_GATES   = [0.34 + UNIT_LENGTH / 2 + FINGER_PITCH * k for k in range(2)]
GATE_Y       = UNIT_WIDTH / 2 + 0.38
LINE_X = {net: UNIT_COLUMNS[1] + offset
          for net, offset in (("vss", -1.2), ("ng", -0.4), ("src", 0.4), ("m2d", 1.2))}
STRAP_LEFT  = LINE_X["vss"] - 0.145
STRAP_RIGHT = LINE_X["m2d"] + 0.145
CENTRE = "xm1"
ORDER  = ["xm2a", "xm2b", "xm2c", "xm2d", CENTRE, "xm2e", "xm2f", "xm2g", "xm2h"]

ARRAY_TOP = ARRAY_Y + 4 * UNIT_PITCH_Y + GATE_Y + 0.2
NG_BUS_Y  = ARRAY_TOP + 0.72
SRC_BUS_Y = NG_BUS_Y + 0.8
M2D_BUS_Y = SRC_BUS_Y + 0.8
PMOS_Y    = M2D_BUS_Y + 2.1


def unit_nets(column, row):
    if not (1 <= column <= 3 and 1 <= row <= 3):
        return "dummy", "vss", "vss", "vss"
    name = ORDER[(row - 1) * 3 + (column - 1)]
    if name == CENTRE:
        return name, "vss", "ng", "ng"
    return name, "src", "m2d", "ng"


def draw_unit(x, y, source, drain, gate):
    device("nmos", x, y, w=f"{UNIT_WIDTH}u", l=f"{UNIT_LENGTH}u", ng=2)
    gate_bar(x + 0.34, x + UNIT_GATES[-1] + UNIT_LENGTH / 2, y + GATE_Y,
             [x + gx for gx in UNIT_GATES])
    # gate bar out to the vss line, alike in every unit
    rect(METAL1, x + STRAP_LEFT - 0.2, y + GATE_Y - 0.11, x + 0.5, y + GATE_Y + 0.11)
    via(x + LINE_X[gate], y + GATE_Y, "Metal1", "Metal3", columns=2)

    for sx in (UNIT_COLUMNS[0], UNIT_COLUMNS[2]):
        via(x + sx, y + 1.2, "Metal1", "Metal2", rows=2)
    hwire(2, y + 1.2, x + STRAP_LEFT, x + STRAP_RIGHT)
    via(x + LINE_X[source], y + 1.2, "Metal2", "Metal3")

    via(x + UNIT_COLUMNS[1], y + 3.0, "Metal1", "Metal2", rows=2)
    hwire(2, y + 3.0, x + STRAP_LEFT, x + STRAP_RIGHT)
    via(x + LINE_X[drain], y + 3.0, "Metal2", "Metal3")


for column in range(5):
    for row in range(5):
        name, source, drain, gate = unit_nets(column, row)
        draw_unit(ARRAY_X + column * UNIT_PITCH_X, ARRAY_Y + row * UNIT_PITCH_Y,
                  source, drain, gate)

# column lines on Metal3, each ending on its bus above the array
for column in range(5):
    x0 = ARRAY_X + column * UNIT_PITCH_X
    vwire(3, x0 + LINE_X["vss"], 0.7, ARRAY_TOP - 0.1)
    via(x0 + LINE_X["vss"], 1.0, "Metal1", "Metal3", rows=2)
    if 1 <= column <= 3:
        vwire(3, x0 + LINE_X["ng"], ARRAY_Y + 0.8, NG_BUS_Y + 0.15)
        vwire(3, x0 + LINE_X["src"], ARRAY_Y + 0.8, SRC_BUS_Y + 0.15)
        vwire(3, x0 + LINE_X["m2d"], ARRAY_Y + 0.8, M2D_BUS_Y + 0.15)
        via(x0 + LINE_X["ng"], NG_BUS_Y, "Metal2", "Metal3")
        via(x0 + LINE_X["src"], SRC_BUS_Y, "Metal2", "Metal3")
        via(x0 + LINE_X["m2d"], M2D_BUS_Y, "Metal2", "Metal3")

# buses
first, last = ARRAY_X + UNIT_PITCH_X, ARRAY_X + 3 * UNIT_PITCH_X
hwire(2, NG_BUS_Y, NG_TRUNK_X - 0.15, last + LINE_X["ng"] + 0.15, width=0.4)
hwire(2, M2D_BUS_Y, first + LINE_X["m2d"] - 0.15, M2D_DROP_X + 0.15, width=0.4)

# substrate ties beside the array, for LU.b
for x in (0.5, TIE_X):
    device("ptap1", x, 2.3, w="1u", l=f"{ARRAY_TOP - 2.3:.2f}u")
    rect(METAL1, x + 0.08, 1.9, x + 0.92, 2.5)

# ============================================================================
# Wide-branch cascode
# ============================================================================
# 16 fingers at 1.38 um pitch: even columns m2d, odd columns pg

CASCODE_Y = ARRAY_Y
CASCODE_FINGERS = 16
device("nmos", CASCODE_X, CASCODE_Y, w="192u", l="1u", ng=CASCODE_FINGERS)
columns = [CASCODE_X + 0.15 + 1.38 * k for k in range(CASCODE_FINGERS + 1)]
gate_bar(CASCODE_X + 0.34, CASCODE_X + 1.34 + 1.38 * (CASCODE_FINGERS - 1), CASCODE_Y + 12.38,
         [CASCODE_X + 0.84 + 1.38 * k for k in range(CASCODE_FINGERS)])

for k, cx in enumerate(columns):
    via(cx, CASCODE_Y + (2.0 if k % 2 == 0 else 6.0), "Metal1", "Metal2", rows=2)
hwire(2, CASCODE_Y + 2.0, columns[0] - 0.1, columns[-1] + 0.1)
hwire(2, CASCODE_Y + 6.0, columns[1] - 0.1, PG_TRUNK_X + 0.15)
via(M2D_DROP_X, CASCODE_Y + 2.0, "Metal2", "Metal3")
via(PG_TRUNK_X, CASCODE_Y + 6.0, "Metal2", "Metal3")
vwire(3, M2D_DROP_X, CASCODE_Y + 1.85, M2D_BUS_Y + 0.15)
via(M2D_DROP_X, M2D_BUS_Y, "Metal2", "Metal3")

# ============================================================================
# pMOS mirror
# ============================================================================
# dummy, ten two-finger groups and dummy as abutted PCells that share their
# end diffusions, with every shared column on vdd. Group k has its drain on
# column 2 + 2k. Ten equal groups cannot share one centroid, so the centroids
# of xp1 (A) and xp2 (B) lie 0.95 um apart about the middle of the mirror.

XPC1_X = PMOS_X
CASCODE_P_WIDTH = 17.9
MIRROR_X = XPC1_X + CASCODE_P_WIDTH + PMOS_GAP
GROUPS = "ABBAABBAAB"
MIRROR_WIDTH = 2 * 2.38 + 4.76 * len(GROUPS) + 0.3

device("pmos", MIRROR_X, PMOS_Y, w="9u", l="2u", ng=1)
for k in range(len(GROUPS)):
    device("pmos", MIRROR_X + 2.38 + 4.76 * k, PMOS_Y, w="18u", l="2u", ng=2)
device("pmos", MIRROR_X + 2.38 + 4.76 * len(GROUPS), PMOS_Y, w="9u", l="2u", ng=1)

mirror_columns = [MIRROR_X + 0.15 + 2.38 * k for k in range(2 * len(GROUPS) + 3)]
mirror_gates = [MIRROR_X + 1.34 + 2.38 * k for k in range(2 * len(GROUPS) + 2)]
gate_bar(mirror_gates[1] - 1.0, mirror_gates[-2] + 1.0, PMOS_Y + 9.38, mirror_gates[1:-1])

# dummy gates to vdd from below
for gx, cx in ((mirror_gates[0], mirror_columns[0]), (mirror_gates[-1], mirror_columns[-1])):
    rect(GATPOLY, gx - 1.0, PMOS_Y - 0.58, gx + 1.0, PMOS_Y - 0.18)
    via(gx, PMOS_Y - 0.38, "GatPoly", "Metal1")
    rect(METAL1, min(gx, cx) - 0.13, PMOS_Y - 0.48, max(gx, cx) + 0.13, PMOS_Y - 0.28)

# sources down to the ntap ring, drains up to Metal2
drains = {"A": [], "B": []}
for k, group in enumerate(GROUPS):
    drains[group].append(mirror_columns[2 + 2 * k])
for k, cx in enumerate(mirror_columns):
    if k % 2 == 1 or k in (0, len(mirror_columns) - 1):
        rect(METAL1, cx - 0.08, PMOS_Y - 2.3, cx + 0.08, PMOS_Y)
P1S_Y, P2S_Y = PMOS_Y + 3.5, PMOS_Y + 5.5
for cx in drains["A"]:
    via(cx, P1S_Y, "Metal1", "Metal2", rows=2)
for cx in drains["B"]:
    via(cx, P2S_Y, "Metal1", "Metal2", rows=2)

# ============================================================================
# pMOS cascodes
# ============================================================================
# two islands placed symmetrically about the mirror: even columns source,
# odd columns drain

XPC2_X = MIRROR_X + MIRROR_WIDTH + PMOS_GAP
CASCODE_P_FINGERS = 20
DRAIN_Y = PMOS_Y + 7.5
VCASCP_Y = PMOS_Y + 10.4
MIDDLE = CASCODE_P_FINGERS // 2

for x, source_y, drain_end, stub in ((XPC1_X, P1S_Y, NG_TRUNK_X, MIDDLE),
                                     (XPC2_X, P2S_Y, PG_TRUNK_X, MIDDLE - 1)):
    device("pmos", x, PMOS_Y, w="180u", l="0.5u", ng=CASCODE_P_FINGERS)
    cascode_columns = [x + 0.15 + 0.88 * k for k in range(CASCODE_P_FINGERS + 1)]
    gates = [x + 0.59 + 0.88 * k for k in range(CASCODE_P_FINGERS)]
    gate_bar(x + 0.34, x + CASCODE_P_WIDTH - 0.34, PMOS_Y + 9.38, gates)
    for k, cx in enumerate(cascode_columns):
        via(cx, source_y if k % 2 == 0 else DRAIN_Y, "Metal1", "Metal2", rows=2)
    hwire(2, DRAIN_Y, min(drain_end - 0.15, cascode_columns[1] - 0.1),
          max(drain_end + 0.15, cascode_columns[-2] + 0.1))
    via(drain_end, DRAIN_Y, "Metal2", "Metal3")
    via(gates[stub], PMOS_Y + 9.38, "Metal1", "Metal2")
    vwire(2, gates[stub], PMOS_Y + 9.38, VCASCP_Y)

hwire(2, P1S_Y, XPC1_X + 0.05, max(drains["A"]) + 0.1)
hwire(2, P2S_Y, min(drains["B"]) - 0.1, XPC2_X + CASCODE_P_WIDTH - 0.05)
hwire(2, VCASCP_Y, XPC1_X + 0.59 + 0.88 * MIDDLE - 0.15,
      XPC2_X + 0.59 + 0.88 * (MIDDLE - 1) + 0.15)

# pg: mirror gate bar over to the trunk
via(mirror_gates[-2], PMOS_Y + 9.38, "Metal1", "Metal3", columns=2)
hwire(3, PMOS_Y + 9.38, mirror_gates[-2], PG_TRUNK_X + 0.15)

# ============================================================================
# en pull-up
# ============================================================================

XPEN_X = XPC2_X + CASCODE_P_WIDTH + 1.0
device("pmos", XPEN_X, PMOS_Y, w="1u", l="0.13u", ng=1)
rect(METAL1, XPEN_X + 0.07, PMOS_Y - 2.3, XPEN_X + 0.23, PMOS_Y)
rect(GATPOLY, XPEN_X + 0.34, PMOS_Y + 1.18, XPEN_X + 0.47, PMOS_Y + 1.5)
via(XPEN_X + 0.405, PMOS_Y + 1.6, "GatPoly", "Metal1")
rect(METAL1, XPEN_X + 0.1, PMOS_Y + 1.52, XPEN_X + 0.7, PMOS_Y + 1.82)
via(XPEN_X + 0.66, PMOS_Y + 0.5, "Metal1", "Metal2", rows=2)
hwire(2, PMOS_Y + 0.5, XPEN_X + 0.56, PG_TRUNK_X + 0.15)
via(PG_TRUNK_X, PMOS_Y + 0.5, "Metal2", "Metal3")

# ============================================================================
# Trunks
# ============================================================================

vwire(3, PG_TRUNK_X, CASCODE_Y + 5.85, PMOS_Y + 9.53)
vwire(3, NG_TRUNK_X, NG_BUS_Y - 0.15, DRAIN_Y + 0.15)
via(NG_TRUNK_X, NG_BUS_Y, "Metal2", "Metal3")

# ============================================================================
# Source string
# ============================================================================
# One row of 25 slots between the end dummies. With five and thirteen
# segments no row of 24 centres all three parts, so the middle slot holds a
# third dummy and each part is centred on it exactly. The upper part runs
# from src left to right, the middle part from rmid right to left and the
# lower part from rlow left to right, each alternating between top and
# bottom heads. Every strap gets the first free Metal2 track at its end, and
# the vss rail runs outside the top tracks.

PATTERN = "LMULLMULLMLLDULMLULMLLUML"
slots_of = {part: [slot for slot, kind in enumerate(PATTERN) if kind == part] for part in "UMLD"}
centre = (len(PATTERN) - 1) / 2
for part, count in (("U", UPPER_COUNT), ("M", MIDDLE_COUNT), ("L", LOWER_COUNT)):
    assert len(slots_of[part]) == count, f"part {part} needs {count} slots"
    assert sum(slots_of[part]) == centre * count, f"part {part} is off the common centroid"
upper, middle, lower = slots_of["U"], slots_of["M"][::-1], slots_of["L"]
dummies = [-1, len(PATTERN)] + slots_of["D"]

BOTTOM_HEAD = STRING_Y - 0.28
TOP_HEAD = STRING_Y + SEGMENT_LENGTH + 0.28
NEAR = 0.9


def slot_x(slot):
    return STRING_X + SEGMENT_PITCH * (slot + 1) + SEGMENT_WIDTH / 2


def other(end):
    return "bottom" if end == "top" else "top"


def level(end, track):
    offset = NEAR + TRACK_PITCH * track
    return TOP_HEAD + offset if end == "top" else BOTTOM_HEAD - offset


def riser(slot, end, y):
    """Metal1 from a segment head to a strap level, with a via to Metal2."""
    x = slot_x(slot)
    vwire(1, x, TOP_HEAD if end == "top" else BOTTOM_HEAD, y, width=0.4)
    via(x, y, "Metal1", "Metal2")
    return x


def on_riser(slot, end):
    """A point on the Metal1 riser at one end of a segment, for a label."""
    return slot_x(slot), TOP_HEAD + 0.5 if end == "top" else BOTTOM_HEAD - 0.5


for slot in range(-1, len(PATTERN) + 1):
    device("rppd", STRING_X + SEGMENT_PITCH * (slot + 1), STRING_Y,
           w=f"{SEGMENT_WIDTH}u", l=f"{SEGMENT_LENGTH}u")

# chains and taps
straps = {"top": [], "bottom": []}


def chain(slots, entry):
    """Straps along one part; returns the end at which its last segment leaves."""
    end = other(entry)
    for a, b in zip(slots, slots[1:]):
        straps[end].append((a, b))
        end = other(end)
    return end


SRC_END = "top"
straps[SRC_END].append((upper[0], upper[0]))
upper_exit = chain(upper, SRC_END)
straps[upper_exit].append((upper[-1], middle[0]))
middle_exit = chain(middle, upper_exit)
straps[middle_exit].append((middle[-1], lower[0]))
lower_exit = chain(lower, middle_exit)
assert lower_exit == "top", "the lower part must end under the vss rail"

# tracks by first fit, which is optimal for intervals
tracks = {}
track_count = {}
for end, spans in straps.items():
    track_ends = []
    for a, b in sorted(spans, key=min):
        track = next((k for k, right in enumerate(track_ends) if right < min(a, b)), len(track_ends))
        track_ends[track:track + 1] = [max(a, b)]
        tracks[a, b] = (end, track)
    track_count[end] = len(track_ends)

for (a, b), (end, track) in tracks.items():
    y = level(end, track)
    xs = [riser(slot, end, y) for slot in {a, b}]
    hwire(2, y, min(xs) - 0.145, max(xs) + 0.145)

# src from the first upper segment up to the bus over the array
src_x, src_y = slot_x(upper[0]), level(*tracks[upper[0], upper[0]])
via(src_x, src_y, "Metal1", "Metal3")
vwire(3, src_x, src_y, SRC_BUS_Y + 0.15)
via(src_x, SRC_BUS_Y, "Metal2", "Metal3")
hwire(2, SRC_BUS_Y, first + LINE_X["src"] - 0.15, src_x + 0.15, width=0.4)

# vss at the last lower segment and the dummies, over to the array's tie
RAIL_Y = level("top", track_count["top"])
for slot in [lower[-1]] + dummies:
    riser(slot, "top", RAIL_Y)
for slot in dummies:
    vwire(1, slot_x(slot), BOTTOM_HEAD, TOP_HEAD, width=0.4)
hwire(2, RAIL_Y, TIE_X + 0.35, slot_x(len(PATTERN)) + 0.145, width=0.4)
via(TIE_X + 0.5, RAIL_Y, "Metal1", "Metal2")

# ============================================================================
# Rails and n-well
# ============================================================================

VDD_Y = PMOS_Y + 11.0
rect(METAL1, 0.0, 0.0, CELL_WIDTH, 2.0)
device("ptap1", 0.5, 0.5, w=f"{CELL_WIDTH - 1.0}u", l="1u")

rect(METAL1, 0.0, VDD_Y - 0.5, CELL_WIDTH, VDD_Y + 1.5)
ring_bottom = PMOS_Y - 3.0
cell.ntap_ring(0.5, CELL_WIDTH - 0.5, ring_bottom, VDD_Y)

# ============================================================================
# Labels
# ============================================================================

label(1, "vdd",    2.0, VDD_Y + 0.5)
label(1, "vss",    2.0, 1.0)
label(1, "en",     XPEN_X + 0.4, PMOS_Y + 1.67)
label(1, "pg",     mirror_gates[len(GROUPS)], PMOS_Y + 9.38)
label(2, "ng",     NG_TRUNK_X + 1.0, NG_BUS_Y)
label(1, "vcascp", XPC1_X + 1.5, PMOS_Y + 9.38)
label(1, "vcascc", CASCODE_X + 5.0, CASCODE_Y + 12.38)
label(1, "rmid",   *on_riser(upper[-1], upper_exit))
label(1, "rlow",   *on_riser(middle[-1], middle_exit))
label(3, "src",    src_x, (SRC_BUS_Y + src_y) / 2)

cell.write(out)
