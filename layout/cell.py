# Ternary storage and compare cell

from draw import box, centred, contact, gate, turned, via

# Device sizes from the schematic, in um
ACCESS_L, ACCESS_W = 0.13, 0.18
DOWN_L, DOWN_W = 0.13, 0.18
UP_L, UP_W = 0.8, 0.15
COMPARE_L, COMPARE_W = 0.13, 0.3

# Contact centre to the edge of a gate on a strip narrower than its pad, and gate space
DOG = 0.22
GAP = 0.18

# NMOS strip: blx | access | x | down down | vss | down down | xb | access | blxb
# A stripe's outer contact clears both its fingers and the wide pull-up above them.
FINGER = (DOWN_L + GAP) / 2
SIDE = max(FINGER + DOWN_L / 2 + DOG, UP_L / 2 + DOG - 0.18)
C0 = 0.3
G1 = C0 + DOG + ACCESS_L / 2
C1 = G1 + ACCESS_L / 2 + DOG
XB_STRIPE = C1 + SIDE
X_STRIPE = XB_STRIPE + UP_L + 2 * DOG
VSS_X = XB_STRIPE + FINGER + DOWN_L / 2 + DOG
C3 = X_STRIPE + SIDE
G4 = C3 + DOG + ACCESS_L / 2
C4 = G4 + ACCESS_L / 2 + DOG
WIDTH = C4 + 0.3

# PMOS latch strip: x | up | vdd | up | xb
P1 = XB_STRIPE - UP_L / 2 - DOG
P2 = XB_STRIPE + UP_L / 2 + DOG
P3 = X_STRIPE + UP_L / 2 + DOG

# Compare strip, centred: vddv | sl0 | y | ml | x | sl1 | vddv
MID = round(WIDTH / 2 / 0.005) * 0.005
DATA = 0.345
SEARCH = DATA + COMPARE_L + GAP
VDDV_X = SEARCH + COMPARE_L / 2 + 0.19

# Metal2 columns; each latch's far bitline leaves its contact through a Metal1 jog
COLUMNS = {"blx": 0.255, "blyb": 0.665, "sl0": MID - SEARCH + COMPARE_L / 2 - 0.15,
           "sl1": MID + SEARCH - COMPARE_L / 2 + 0.15, "blxb": WIDTH - 0.665, "bly": WIDTH - 0.255}

# Rows of the X half, from the bottom edge
NMOS_W = max(ACCESS_W, DOWN_W)
WL_Y = 0.485
NMOS_Y = 0.995 + NMOS_W / 2
X_WIRE = NMOS_Y + NMOS_W / 2 + 0.25
XB_WIRE = X_WIRE + 0.34
PMOS_Y = XB_WIRE + max(0.34, 0.22 + UP_W / 2)
WELL = round((NMOS_Y + PMOS_Y) / 2 / 0.005) * 0.005
VDD = (PMOS_Y + 0.31, PMOS_Y + 0.53)
COMPARE_Y = VDD[1] + 0.535 + max(COMPARE_W, 0.3) / 2
HEIGHT = 2 * COMPARE_Y
SEARCH_Y = COMPARE_Y - COMPARE_W / 2 - 0.22
VDDV = (COMPARE_Y + 0.285, COMPARE_Y + 0.505)

# Tracks and rails that blocks beside the cell continue
RAILS = {"vss": [(0.0, 0.2), (HEIGHT - 0.2, HEIGHT)], "vdd": [VDD, (HEIGHT - VDD[1], HEIGHT - VDD[0])],
         "vddv": [VDDV]}
TRACKS = {"wl": [(WL_Y - 0.1, WL_Y + 0.1), (HEIGHT - WL_Y - 0.1, HEIGHT - WL_Y + 0.1)],
          "ml": [(COMPARE_Y - 0.1, COMPARE_Y + 0.1)]}


def strip(centres, y, widths):
    """Diffusion from contact to contact, each piece as wide as its device."""
    return [shape for left, right, width in zip(centres, centres[1:], widths)
            for shape in box("activ", left, y - width / 2, right, y + width / 2)]


def pull_downs(stripe):
    """Two stacked fingers under one stripe, joined level with the poly contact on the x stripe."""
    top = X_WIRE - 0.15
    return (gate(stripe - FINGER, NMOS_Y - DOWN_W / 2 - GAP, top, DOWN_L)
            + gate(stripe + FINGER, NMOS_Y - DOWN_W / 2 - GAP, top, DOWN_L)
            + box("gatpoly", stripe - FINGER - DOWN_L / 2, top, stripe + FINGER + DOWN_L / 2,
                  PMOS_Y - UP_W / 2 - GAP))


def latch():
    """The X latch, its access devices and its ties; the Y latch is this turned half round."""
    wl_contact = VSS_X + 0.39
    wl_via = min(wl_contact + 0.06, MID + 0.27)
    tie = VSS_X - 0.15
    return [
        # Draw the rails, the substrate tie and the vss column
        *box("metal1", 0, 0, WIDTH, 0.2), *box("metal1", 0, VDD[0], WIDTH, VDD[1]),
        *box("activ", tie - 0.21, 0.105, tie + 0.21, 0.405), *centred("cont", tie, 0.255, 0.16, 0.16),
        *box("psd", tie - 0.6, 0, tie + 0.3, 0.435),
        *box("metal1", tie - 0.13, 0, VSS_X + 0.08, 0.335),
        *box("metal1", VSS_X - 0.08, 0.2, VSS_X + 0.08, NMOS_Y),

        # Draw the NMOS strip and its stacked fingers
        *strip([C0, C1, VSS_X, C3, C4], NMOS_Y, [ACCESS_W, DOWN_W, DOWN_W, ACCESS_W]),
        *contact(C0, NMOS_Y, metal=None), *contact(C1, NMOS_Y), *contact(VSS_X, NMOS_Y),
        *contact(C3, NMOS_Y), *contact(C4, NMOS_Y, metal="v"),
        *pull_downs(XB_STRIPE), *pull_downs(X_STRIPE),

        # Join the access gates under the strip and stack vias up to the wordline
        *gate(G1, 0.475, NMOS_Y + ACCESS_W / 2 + GAP, ACCESS_L),
        *gate(G4, 0.475, NMOS_Y + ACCESS_W / 2 + GAP, ACCESS_L),
        *box("gatpoly", G1 - ACCESS_L / 2, 0.475, G4 + ACCESS_L / 2, 0.605),
        *contact(wl_contact, WL_Y, on="gatpoly", metal=None),
        *box("metal1", wl_contact - 0.13, WL_Y - 0.105, wl_contact + 0.3, WL_Y + 0.105),
        *via(wl_via, WL_Y, pad=(0.32, 0.45)),

        # Draw the PMOS latch strip
        *strip([P1, P2, P3], PMOS_Y, [UP_W, UP_W]),
        *contact(P1, PMOS_Y, metal="v"), *contact(P2, PMOS_Y), *contact(P3, PMOS_Y, metal="v"),
        *gate(XB_STRIPE, PMOS_Y - UP_W / 2 - GAP, PMOS_Y + UP_W / 2 + GAP, UP_L),
        *gate(X_STRIPE, PMOS_Y - UP_W / 2 - GAP, PMOS_Y + UP_W / 2 + GAP, UP_L),
        *box("psd", P1 - 0.33, PMOS_Y - 0.33, P3 + 0.33, PMOS_Y + 0.33),
        *box("psd", XB_STRIPE - UP_L / 2 - 0.3, PMOS_Y - UP_W / 2 - 0.3,
             X_STRIPE + UP_L / 2 + 0.3, PMOS_Y + UP_W / 2 + 0.3),
        *box("metal1", P2 - 0.08, PMOS_Y, P2 + 0.08, VDD[0]),

        # Wire node x to both drains and to the x stripe
        *box("metal1", P1 - 0.08, NMOS_Y - 0.08, C1, NMOS_Y + 0.08),
        *box("metal1", P1 - 0.08, NMOS_Y - 0.08, P1 + 0.08, PMOS_Y),
        *contact(X_STRIPE - FINGER - DOWN_L / 2 + 0.15, X_WIRE, on="gatpoly"),
        *box("metal1", P1 - 0.08, X_WIRE - 0.08, X_STRIPE - FINGER - DOWN_L / 2 + 0.15, X_WIRE + 0.08),

        # Wire node xb the same way across the cell
        *box("metal1", C3, NMOS_Y - 0.08, P3 + 0.08, NMOS_Y + 0.08),
        *box("metal1", P3 - 0.08, NMOS_Y - 0.08, P3 + 0.08, PMOS_Y),
        *contact(XB_STRIPE + FINGER + DOWN_L / 2 - 0.15, XB_WIRE, on="gatpoly"),
        *box("metal1", XB_STRIPE + FINGER + DOWN_L / 2 - 0.15, XB_WIRE - 0.08, P3 + 0.08, XB_WIRE + 0.08),

        # Take blx up from its contact, and jog blxb down and across to its column
        *box("metal1", 0.15, NMOS_Y - 0.2, C0 + 0.08, NMOS_Y + 0.2),
        *via(COLUMNS["blx"], NMOS_Y, levels=(1,), lower="v"),
        *box("metal1", C4 - 0.08, WL_Y - 0.105, C4 + 0.08, NMOS_Y),
        *box("metal1", COLUMNS["blxb"] - 0.145, WL_Y - 0.105, C4 + 0.08, WL_Y + 0.105),
        *via(COLUMNS["blxb"], WL_Y, levels=(1,)),

        # Carry the x stripe up through the compare strip
        *gate(MID + DATA, PMOS_Y + UP_W / 2 + GAP, COMPARE_Y + COMPARE_W / 2 + GAP, COMPARE_L),
    ]


def compare():
    left, right = MID - VDDV_X, MID + VDDV_X
    shapes = [
        *box("nwell", 0, WELL, WIDTH, HEIGHT - WELL),
        *box("activ", left - 0.15, COMPARE_Y - COMPARE_W / 2, right + 0.15, COMPARE_Y + COMPARE_W / 2),
        *box("psd", left - 0.33, COMPARE_Y - COMPARE_W / 2 - 0.3, right + 0.33,
             COMPARE_Y + COMPARE_W / 2 + 0.3),
        *box("metal1", 0, VDDV[0], WIDTH, VDDV[1]),

        # Place one well tie beside the search contacts, a margin in from the well's side
        *box("activ", WIDTH - 0.54, SEARCH_Y - 0.21, WIDTH - 0.24, SEARCH_Y + 0.21),
        *contact(WIDTH - 0.39, SEARCH_Y, metal="v"),
        *box("metal1", WIDTH - 0.47, VDD[1], WIDTH - 0.31, SEARCH_Y),

        # Stack vias from the shared ml contact up to the match-line track
        *contact(MID, COMPARE_Y, metal=None),
        *box("metal1", MID - 0.215, COMPARE_Y - 0.105, MID + 0.215, COMPARE_Y + 0.105),
        *via(MID, COMPARE_Y, pad=(0.2, 0.72)),
    ]
    for side in (-1, 1):
        search, pad = MID + side * SEARCH, COLUMNS["sl1" if side > 0 else "sl0"]
        shapes += contact(MID + side * VDDV_X, COMPARE_Y)
        shapes += box("metal1", MID + side * VDDV_X - 0.08, COMPARE_Y, MID + side * VDDV_X + 0.08, VDDV[0])
        shapes += gate(search, SEARCH_Y - 0.15, COMPARE_Y + COMPARE_W / 2 + GAP, COMPARE_L)
        shapes += contact(pad, SEARCH_Y, on="gatpoly", metal=None)
        shapes += box("metal1", pad - 0.215, SEARCH_Y - 0.105, pad + 0.215, SEARCH_Y + 0.105)
        shapes += via(pad, SEARCH_Y, levels=(1,))
    return shapes


def cell_shapes():
    shapes = latch()
    shapes += turned(shapes, WIDTH, HEIGHT) + compare()
    for x in COLUMNS.values():
        shapes += box("metal2", x - 0.1, 0, x + 0.1, HEIGHT)
    for tracks in TRACKS.values():
        for y0, y1 in tracks:
            shapes += box("metal3", 0, y0, WIDTH, y1)
    return shapes + box("boundary", 0, 0, WIDTH, HEIGHT)
