# Layers, rules and drawing primitives for the row

import klayout.db as db

# GDS layers of the kit
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "nwell": (31, 0),
    "boundary": (189, 0),
}

# Design rules used here, in um
ACTIV_WIDTH = 0.15
ACTIV_SPACE = 0.21
ACTIV_OVER_GATE = 0.23
GATE_SPACE = 0.18
GATE_ENDCAP = 0.18
GATE_TO_ACTIV = 0.07
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
CONT_TO_GATE = 0.11
POLY_CONT_TO_ACTIV = 0.14
M1_WIDTH = 0.16
M1_SPACE = 0.18
M1_ENDCAP = 0.05
M1_AREA = 0.09
VIA = 0.19
VIA_SPACE = 0.22
M1_OVER_VIA = 0.01
METAL_ENDCAP_VIA = 0.05
M2_WIDTH = 0.20
M2_SPACE = 0.21
M2_OVER_VIA = 0.005
M2_AREA = 0.144
M3_WIDTH = 0.20
M3_SPACE = 0.21
NWELL_OVER_PACTIV = 0.31
NWELL_TO_NACTIV = 0.31
NWELL_OVER_TIE = 0.24
NWELL_TO_SUBTIE = 0.24
PSD_OVER_PACTIV = 0.18
PSD_OVER_PGATE = 0.30
PSD_TO_NACTIV = 0.18
PSD_TO_NGATE = 0.30
PSD_OVER_SUBTIE = 0.03
PSD_SPACE = 0.31
TIE_AREA = 0.125

# Widen a narrow diffusion to this at a contact
CONT_ACTIV = CONT + 2 * CONT_IN_ACTIV
# Move a dogbone contact away from the gate, because the endcap must clear its wide part
DOGBONE_TO_GATE = GATE_TO_ACTIV + CONT_IN_ACTIV

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """One layout cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, name, x1, y1, x2, y2):
        """Label a port on metal: a pin shape and its text, over drawn metal."""
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.cell.shapes(self.layers[metal + "_pin"]).insert(text)

    def place(self, child, x=0.0, y=0.0, mirror_x=False):
        rotation = db.DTrans.M0 if mirror_x else db.DTrans.R0
        transform = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))

    # Contacts and vias

    def activ_contact(self, x, y, metal=True):
        self.centred("cont", x, y, CONT, CONT)
        self.centred("activ", x, y, CONT_ACTIV, CONT_ACTIV)
        if metal:
            self.centred("metal1", x, y, M1_WIDTH, CONT + 2 * M1_ENDCAP)

    def poly_contact(self, x, y, m1_vertical=True):
        self.centred("cont", x, y, CONT, CONT)
        self.centred("gatpoly", x, y, CONT + 2 * CONT_IN_POLY, CONT + 2 * CONT_IN_POLY)
        small, large = M1_WIDTH, CONT + 2 * M1_ENDCAP
        self.centred("metal1", x, y, *((small, large) if m1_vertical else (large, small)))

    def m1_pad(self, x, y, vertical=True, length=None):
        """Metal1 over one contact, with its endcaps along the given direction."""
        long_side = length if length is not None else M1_AREA / M1_WIDTH
        if vertical:
            self.centred("metal1", x, y, M1_WIDTH, long_side)
        else:
            self.centred("metal1", x, y, long_side, M1_WIDTH)

    def via1(self, x, y, m1_vertical=True, m2_vertical=True):
        self.centred("via1", x, y, VIA, VIA)
        small, large = VIA + 2 * M1_OVER_VIA, VIA + 2 * METAL_ENDCAP_VIA
        self.centred("metal1", x, y, *((small, large) if m1_vertical else (large, small)))
        small = max(M2_WIDTH, VIA + 2 * M2_OVER_VIA)
        self.centred("metal2", x, y, *((small, large) if m2_vertical else (large, small)))

    def via2(self, x, y, m2_vertical=True, m3_vertical=False):
        self.centred("via2", x, y, VIA, VIA)
        small, large = max(M2_WIDTH, VIA + 2 * M2_OVER_VIA), VIA + 2 * METAL_ENDCAP_VIA
        self.centred("metal2", x, y, *((small, large) if m2_vertical else (large, small)))
        self.centred("metal3", x, y, *((small, large) if m3_vertical else (large, small)))

    def tie(self, x, y, length, substrate, width=None):
        """A horizontal row of contacts on a tie diffusion centred on (x, y).

        A substrate tie is P+ and needs pSD, and its pSD must stay 0.3 from NMOS
        gates and 0.18 from N+ diffusion. A well tie is N+ inside the NWell and
        must sit 0.24 inside it. width, if given, stretches the diffusion along
        the row so that a single contact's tie keeps its area without growing tall.
        """
        count = max(1, int((length - 2 * CONT_IN_ACTIV + CONT_SPACE) // (CONT + CONT_SPACE)))
        span = count * CONT + (count - 1) * CONT_SPACE
        activ_width = max(span + 2 * CONT_IN_ACTIV, width or 0.0)
        height = max(CONT_ACTIV, TIE_AREA / activ_width)
        self.centred("activ", x, y, activ_width, height)
        self.centred("metal1", x, y, span + 2 * M1_ENDCAP, M1_WIDTH)
        for index in range(count):
            self.centred("cont", x - span / 2 + CONT / 2 + index * (CONT + CONT_SPACE), y, CONT, CONT)
        if substrate:
            self.centred("psd", x, y, activ_width + 2 * PSD_OVER_SUBTIE,
                         height + 2 * PSD_OVER_SUBTIE)

    # Transistors

    def strip(self, x, y, width, parts, pmos=False, contact_metal=True):
        """Draw a horizontal diffusion strip from its left end at x, centred on y.

        parts runs left to right: "c" is a contact column, ("c", extra) one moved
        right by extra, a number is a gate of that length, and ("g", length, extra)
        a gate moved right by extra. Gates are drawn over the diffusion with their
        endcaps only. Returns the x centres of the gates and of the contacts.
        With contact_metal False the contacts get no Metal1, for a caller that
        shapes its own.
        """
        narrow = width < CONT_ACTIV - 1e-9
        to_gate = max(CONT_TO_GATE, DOGBONE_TO_GATE) if narrow else CONT_TO_GATE
        gates, contacts = [], []
        cursor = x
        previous = None
        for part in parts:
            if part == "c" or (isinstance(part, tuple) and part[0] == "c"):
                extra = part[1] if isinstance(part, tuple) else 0.0
                if previous is None:
                    centre = cursor + CONT_IN_ACTIV + CONT / 2 + extra
                elif previous[0] == "g":
                    centre = previous[1] + previous[2] / 2 + to_gate + CONT / 2 + extra
                else:
                    centre = previous[1] + CONT + CONT_SPACE + extra
                contacts.append(snap(centre))
                previous = ("c", snap(centre), CONT)
            else:
                length, extra = (part, 0.0) if not isinstance(part, tuple) else (part[1], part[2])
                if previous is None:
                    centre = cursor + ACTIV_OVER_GATE + length / 2 + extra
                elif previous[0] == "g":
                    centre = previous[1] + previous[2] / 2 + GATE_SPACE + length / 2 + extra
                else:
                    centre = previous[1] + CONT / 2 + to_gate + length / 2 + extra
                gates.append((snap(centre), length))
                previous = ("g", snap(centre), length)
        if previous[0] == "c":
            right = previous[1] + CONT / 2 + CONT_IN_ACTIV
        else:
            right = previous[1] + previous[2] / 2 + ACTIV_OVER_GATE
        left = x

        self.box("activ", left, y - width / 2, right, y + width / 2)
        for centre in contacts:
            self.activ_contact(centre, y, metal=contact_metal)
        for centre, length in gates:
            reach = width / 2 + GATE_ENDCAP
            self.box("gatpoly", centre - length / 2, y - reach, centre + length / 2, y + reach)
        if pmos:
            grow_y = max(PSD_OVER_PGATE, (CONT_ACTIV - width) / 2 + PSD_OVER_PACTIV)
            self.box("psd", left - PSD_OVER_PACTIV, y - width / 2 - grow_y,
                     right + PSD_OVER_PACTIV, y + width / 2 + grow_y)
        return [centre for centre, _ in gates], contacts, (left, right)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Row plan, shared by every block of the row (um, from the row's bottom edge).
# Metal1 carries the rails along the row, Metal2 runs only across it (search
# lines, bitlines, eval and sleep) and Metal3 carries the match line and the
# wordline along it. The NWell covers the band from NWELL_BOTTOM to the top edge.
ROW_HEIGHT = 3.665
VSS_RAIL = (0.0, 0.20)
NWELL_BOTTOM = 1.365
VDD_RAIL = (2.185, 2.405)
VDDV_RAIL = (3.405, 3.665)
WL_TRACK = (0.385, 0.585)
ML_TRACK = (2.96, 3.16)
# Keep every shape but rails, wells and tracks this far inside a block's sides
SIDE_MARGIN = 0.15
