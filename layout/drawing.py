# ----------------------------------------------------------------------------
# drawing.py : what the drawn cells' scripts share
# ----------------------------------------------------------------------------
# A layout of one top cell, the kit's PCells (library SG13_dev) placed at
# explicit coordinates, and straight boxes on the kit's layers. Every script
# in layout/ draws with these and nothing else.
import klayout.db as db

# the kit's layer map, for the drawn cells and for layout/rules.py
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}


# fingers of an nmos or pmos PCell placed with its left edge at x

def finger_columns(x, length, fingers):
    """Centres of the contact columns, sources and drains alternating."""
    return [x + 0.15 + (length + 0.38) * k for k in range(fingers + 1)]


def finger_gates(x, length, fingers):
    """Centres of the gates."""
    return [x + 0.34 + length / 2 + (length + 0.38) * k for k in range(fingers)]


def device_width(length, fingers=1):
    """Width of the PCell's active."""
    return (length + 0.38) * fingers + 0.3


class Drawing:
    """One cell: the layout, its top cell and the shapes drawn into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    # PCells

    def pcell(self, name, **params):
        """A variant of one of the kit's PCells, not yet placed."""
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def device(self, name, x, y, **params):
        """A PCell with every parameter given as the kit's string, placed at x, y."""
        cell = self.pcell(name, **{key: str(value) for key, value in params.items()})
        self.place(cell, x, y)
        return cell

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack centred at x, y; from Metal1 to Metal3 it gets a Metal2 pad
        of the minimum area, because the stack's own is 0.144 um^2 (M2.d)."""
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top,
                              vn_columns=columns, vn_rows=rows), x, y)
        if (bottom, top) == ("Metal1", "Metal3"):
            self.rect("Metal2", x - 0.2 * columns, y - 0.2 * rows, x + 0.2 * columns, y + 0.2 * rows)

    # shapes

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, metal, y, x1, x2, width=0.3):
        self.rect(METALS[metal], x1, y - width / 2, x2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width=0.3):
        self.rect(METALS[metal], x - width / 2, y1, x + width / 2, y2)

    def gate_bar(self, x1, x2, y, gates):
        """GatPoly bar across the gate stubs, one contact a gate, Metal1 on top."""
        self.rect("GatPoly", x1, y - 0.2, x2, y + 0.2)
        for gx in gates:
            self.via(gx, y, "GatPoly", "Metal1")
        self.rect("Metal1", x1 + 0.16, y - 0.11, x2 - 0.16, y + 0.11)

    def ntap_ring(self, left, right, bottom, top):
        """An n-well closed by a 1 um ntap ring (NBL.a), strips at bottom and top."""
        width = right - left
        self.device("ntap1", left, top, w=f"{width:.2f}u", l="1u")
        self.device("ntap1", left, bottom, w=f"{width:.2f}u", l="1u")
        for x in (left, right - 1.0):
            self.device("ntap1", x, bottom + 1.3, w="1u", l=f"{top - bottom - 1.6:.2f}u")
            self.rect("Metal1", x + 0.08, bottom + 0.7, x + 0.92, bottom + 1.6)
        self.rect("NWell", left - 0.24, bottom - 0.24, right + 0.24, top + 1.24)

    def finger(self, kind, x, w, l, jog):
        """One nmos or pmos finger with its left side at x, a gate contact above
        its active and a Metal1 jog out of each side. Returns the gate contact,
        the (outer end, via point, inner end) of each jog and the active's middle."""
        part = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
        self.place(part, x, 0)
        strips = sorted((shape.dbbox().moved(x, 0) for shape in part.shapes(self.layer("Metal1")).each()),
                        key=lambda strip: strip.left)
        poly = part.dbbox_per_layer(self.layer("GatPoly"))
        left, right = strips[0], strips[-1]
        middle = left.center().y

        gate_x = x + poly.center().x
        gate_y = max(w, 0.3) + 0.7
        neck = min(poly.width() / 2, 0.15)
        self.rect("GatPoly", gate_x - neck, poly.top - 0.01, gate_x + neck, gate_y)
        self.rect("GatPoly", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        self.rect("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
        self.rect("Metal1", gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)

        jogs = {"left": (left.left - jog, left.left - jog / 2, left.right),
                "right": (right.right + jog, right.right + jog / 2, right.left)}
        for outer, _, inner in jogs.values():
            self.rect("Metal1", outer, middle - 0.2, inner, middle + 0.2)
        return (gate_x, gate_y), jogs, middle

    def label(self, metal, text, x, y):
        """A port label on a metal's text layer in the top cell."""
        layer = self.layout.layer(*TEXT_LAYERS[METALS[metal]])
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(path)
