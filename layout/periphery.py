# Match-line sense and header slice

import math

import draw
from draw import (ACTIV_SPACE, CONT, CONT_ACTIV, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SPACE,
                  CONT_TO_GATE, DOGBONE_TO_GATE, GATE_ENDCAP, GATE_SPACE, GATE_TO_ACTIV,
                  M1_AREA, M1_ENDCAP, M1_OVER_VIA, M1_SPACE, M1_WIDTH, M2_SPACE, M2_WIDTH,
                  M3_SPACE, M3_WIDTH, METAL_ENDCAP_VIA, ML_TRACK, NWELL_BOTTOM,
                  NWELL_OVER_PACTIV, NWELL_OVER_TIE, NWELL_TO_NACTIV, POLY_CONT_TO_ACTIV,
                  PSD_OVER_PACTIV, PSD_OVER_PGATE, PSD_OVER_SUBTIE, PSD_SPACE, PSD_TO_NACTIV, ROW_HEIGHT,
                  SIDE_MARGIN, VDD_RAIL, VDDV_RAIL, VIA, VSS_RAIL, WL_TRACK, snap)

# Metal1 over a contact or a via, and poly around a gate contact
CONTACT_PAD = CONT + 2 * M1_ENDCAP
VIA_PAD = VIA + 2 * M1_OVER_VIA
VIA_PAD_LONG = VIA + 2 * METAL_ENDCAP_VIA
POLY_PAD = CONT + 2 * CONT_IN_POLY

# Keep shapes that the mirrored neighbour repeats half a space from the top and bottom
EDGE_POLY = GATE_SPACE / 2
EDGE_M2 = M2_SPACE / 2

# Keep pSD this far from the sides, because the neighbour's may sit at the margin
SIDE_PSD = max(SIDE_MARGIN, PSD_SPACE - SIDE_MARGIN)

# Device rows: NMOS drains clear the VSS rail, PMOS sit between the VDD and VDDV rails
NMOS_Y = snap(VSS_RAIL[1] + M1_SPACE + CONTACT_PAD / 2)
PMOS_Y = snap((VDD_RAIL[1] + VDDV_RAIL[0]) / 2)

# Metal1 tracks between the NMOS drains and the VDD rail
TRACK_LOW = snap(NMOS_Y + CONTACT_PAD / 2 + M1_SPACE + VIA_PAD / 2)
TRACK_MID = snap(TRACK_LOW + VIA_PAD + M1_SPACE)
TRACK_HIGH = snap(TRACK_MID + VIA_PAD + M1_SPACE)

# Ties: the substrate tie's pSD stays half a space off the bottom edge
TIE_CONTACTS = 2
TIE_ACTIV = TIE_CONTACTS * CONT + (TIE_CONTACTS - 1) * CONT_SPACE + 2 * CONT_IN_ACTIV
TIE_PSD = TIE_ACTIV + 2 * PSD_OVER_SUBTIE
SUBTIE_Y = snap(max(VSS_RAIL[1], PSD_SPACE / 2 + PSD_OVER_SUBTIE + CONT_ACTIV / 2))
WELLTIE_Y = snap((VDD_RAIL[0] + VDD_RAIL[1]) / 2)

# Tie columns sit this far in from a side, so that each block is legal on its own
TIE_SIDE = snap(max(SIDE_PSD + TIE_PSD / 2, NWELL_OVER_TIE + TIE_ACTIV / 2))

# Top via onto the VDDV rail, kept inside the edge for the mirrored row
VDDV_VIA_Y = snap(ROW_HEIGHT - EDGE_M2 - VIA_PAD_LONG / 2)

# Match output leaves on Metal3 midway between the wordline and match-line tracks
MATCH_Y = snap((WL_TRACK[1] + ML_TRACK[0]) / 2)
ML_Y = snap((ML_TRACK[0] + ML_TRACK[1]) / 2)

# Contact-to-contact step across an activ gap
GROUP_STEP = snap(CONT_ACTIV + ACTIV_SPACE)

# Move a short gate off a drain column that passes its contact, or ends there in a via
CLEAR_WIRE = snap(CONTACT_PAD / 2 + M1_SPACE + M1_WIDTH / 2)
CLEAR_VIA = snap(CONTACT_PAD / 2 + M1_SPACE + VIA_PAD_LONG / 2)


def to_gate(width, length):
    """Centre distance from a contact to a gate on a strip of this width."""
    narrow = width < CONT_ACTIV - 1e-9
    clearance = max(CONT_TO_GATE, DOGBONE_TO_GATE) if narrow else CONT_TO_GATE
    return snap(CONT / 2 + clearance + length / 2)


def parts_at(width, items):
    """Strip parts that put each contact ("c", x) and gate ("g", x, length) where asked."""
    clearance = to_gate(width, 0.0) - CONT / 2
    parts = []
    previous = None
    for item in items:
        if item[0] == "c":
            if previous is None:
                default = item[1]
            elif previous[0] == "g":
                default = previous[1] + previous[2] / 2 + clearance + CONT / 2
            else:
                default = previous[1] + CONT + CONT_SPACE
            extra = snap(item[1] - default)
            parts.append("c" if extra == 0 else ("c", extra))
        else:
            length = item[2]
            if previous[0] == "g":
                default = previous[1] + previous[2] / 2 + GATE_SPACE + length / 2
            else:
                default = previous[1] + CONT / 2 + clearance + length / 2
            extra = snap(item[1] - default)
            parts.append(length if extra == 0 else ("g", length, extra))
        if extra < 0:
            raise ValueError(f"strip item {item} is {-extra:.3f} um too close")
        previous = item
    return snap(items[0][1] - CONT / 2 - CONT_IN_ACTIV), parts


def devices(canvas, y, width, items, pmos=False):
    start, parts = parts_at(width, items)
    return canvas.strip(start, y, width, parts, pmos=pmos)


class Block:
    """Drawing helpers shared by both blocks."""

    def __init__(self, layout, name):
        self.canvas = draw.Canvas(layout, name)

    def frame(self, width):
        canvas = self.canvas
        canvas.box("boundary", 0, 0, width, ROW_HEIGHT)
        canvas.box("nwell", 0, NWELL_BOTTOM, width, ROW_HEIGHT)
        for rail in (VSS_RAIL, VDD_RAIL, VDDV_RAIL):
            canvas.box("metal1", 0, rail[0], width, rail[1])

    def wire(self, y, x1, x2):
        left, right = sorted((x1, x2))
        self.canvas.box("metal1", left - M1_WIDTH / 2, y - M1_WIDTH / 2,
                        right + M1_WIDTH / 2, y + M1_WIDTH / 2)

    def column(self, x, y1, y2):
        bottom, top = sorted((y1, y2))
        self.canvas.box("metal1", x - M1_WIDTH / 2, bottom, x + M1_WIDTH / 2, top)

    def m2_column(self, x, y1, y2):
        bottom, top = sorted((y1, y2))
        self.canvas.box("metal2", x - M2_WIDTH / 2, bottom - VIA_PAD_LONG / 2,
                        x + M2_WIDTH / 2, top + VIA_PAD_LONG / 2)

    def m2_line(self, x):
        self.canvas.box("metal2", x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, ROW_HEIGHT)

    def track_via(self, x, y):
        """Via1 on a horizontal Metal1 track under a vertical Metal2 column."""
        self.canvas.via1(x, y, m1_vertical=False, m2_vertical=True)

    def drain_pad(self, x, y):
        """Via1 over a PMOS drain contact, with enough Metal1 for the area rule."""
        self.canvas.via1(x, y)
        self.canvas.centred("metal1", x, y, VIA_PAD, max(VIA_PAD_LONG, M1_AREA / VIA_PAD))

    def to_vss(self, x):
        self.column(x, VSS_RAIL[0], NMOS_Y)

    def to_vddv(self, x):
        self.column(x, PMOS_Y, VDDV_RAIL[1])

    def gate(self, x, length, y1, y2):
        bottom, top = sorted((y1, y2))
        self.canvas.box("gatpoly", x - length / 2, bottom, x + length / 2, top)

    def gate_contact(self, x, y):
        self.canvas.poly_contact(x, y, m1_vertical=False)

    def ties(self, x, well=True):
        """Substrate tie on the VSS rail and well tie on the VDD rail, centred on x."""
        canvas = self.canvas
        canvas.tie(x, SUBTIE_Y, TIE_ACTIV, substrate=True)
        half = TIE_ACTIV / 2 - CONT_IN_ACTIV + M1_ENDCAP
        canvas.box("metal1", x - half, VSS_RAIL[0], x + half, SUBTIE_Y)
        if well:
            canvas.tie(x, WELLTIE_Y, TIE_ACTIV, substrate=False)


def tie_clearance():
    """Distance from a tie column's centre to the first contact of NMOS and PMOS rows."""
    nmos = TIE_PSD / 2 + PSD_TO_NACTIV + CONT_ACTIV / 2
    pmos = TIE_ACTIV / 2 + PSD_TO_NACTIV + PSD_OVER_PACTIV + CONT_ACTIV / 2
    return snap(max(nmos, pmos))


def port(layer, x1, y1, x2, y2):
    return (layer, snap(x1), snap(y1), snap(x2), snap(y2))


def ceil_grid(value, grid=0.01):
    return round(math.ceil(value / grid - 1e-6) * grid, 4)


# Sense block

LONG = 0.5
SHORT = 0.13
KEEPER = 2.5


def mlsa_plan():
    """x centres of every contact column and gate of the sense block."""
    plan = {}
    tie_left = TIE_SIDE
    plan["tie_left"] = tie_left
    x = snap(tie_left + tie_clearance())

    # Place the delay chain: two pairs of inverters sharing their sources
    for index in (1, 3):
        plan[f"chain{index}_drain"] = x
        plan[f"chain{index}_gate"] = x = snap(x + to_gate(0.15, LONG))
        plan[f"chain{index}_source"] = x = snap(x + to_gate(0.15, LONG))
        plan[f"chain{index + 1}_gate"] = x = snap(x + to_gate(0.15, LONG))
        plan[f"chain{index + 1}_drain"] = x = snap(x + to_gate(0.15, LONG))
        x = snap(x + GROUP_STEP)
    plan["eval"] = snap(plan["chain1_drain"] - GROUP_STEP)

    # Place the discharge gate, NMOS in parallel under a PMOS series pair
    plan["nor_source"] = x
    plan["nor_eval"] = x = snap(x + to_gate(0.3, SHORT))
    plan["nor_drain"] = x = snap(x + to_gate(0.3, SHORT))
    plan["nor_delayed"] = x = snap(x + to_gate(0.15, SHORT))
    plan["nor_right"] = x = snap(x + to_gate(0.15, SHORT))
    x = snap(x + GROUP_STEP)

    # Place the output buffer, second stage on the left
    plan["buffer_match"] = x
    plan["buffer_gate2"] = x = snap(x + max(to_gate(0.3, SHORT), CLEAR_VIA))
    plan["buffer_source"] = x = snap(x + to_gate(0.3, SHORT))
    plan["buffer_gate1"] = x = snap(x + to_gate(0.15, SHORT))
    plan["buffer_sb"] = x = snap(x + to_gate(0.15, SHORT))
    x = snap(x + GROUP_STEP)

    # Place sense, keeper and discharge on one diffusion, nearest the cells
    plan["sense_s"] = x
    plan["sense_gate"] = x = snap(x + max(to_gate(0.15, SHORT), CLEAR_WIRE))
    plan["sense_source"] = x = snap(x + to_gate(0.15, SHORT))
    plan["keeper_gate"] = x = snap(x + to_gate(0.15, KEEPER))
    plan["ml"] = x = snap(x + to_gate(0.15, KEEPER))
    plan["discharge_gate"] = x = snap(x + to_gate(0.3, SHORT))
    plan["discharge_source"] = x = snap(x + to_gate(0.3, SHORT))

    # Leave out ties on the right, because the left ones are within latch-up reach
    plan["width"] = ceil_grid(x + CONT_ACTIV / 2 + SIDE_MARGIN)
    return plan


MLSA_PLAN = mlsa_plan()
MLSA_WIDTH = MLSA_PLAN["width"]
MLSA_PORTS = {
    "ml": port("metal3", MLSA_PLAN["ml"] - VIA_PAD_LONG / 2, ML_TRACK[0], MLSA_WIDTH, ML_TRACK[1]),
    "eval": port("metal2", MLSA_PLAN["eval"] - M2_WIDTH / 2, 0.0,
                 MLSA_PLAN["eval"] + M2_WIDTH / 2, ROW_HEIGHT),
    "match": port("metal3", SIDE_MARGIN, MATCH_Y - M3_WIDTH / 2,
                  MLSA_PLAN["buffer_match"] + VIA_PAD_LONG / 2, MATCH_Y + M3_WIDTH / 2),
    "vddv": port("metal1", 0.0, VDDV_RAIL[0], MLSA_WIDTH, VDDV_RAIL[1]),
    "vdd": port("metal1", 0.0, VDD_RAIL[0], MLSA_WIDTH, VDD_RAIL[1]),
    "vss": port("metal1", 0.0, VSS_RAIL[0], MLSA_WIDTH, VSS_RAIL[1]),
}


def draw_mlsa(layout):
    p = MLSA_PLAN
    block = Block(layout, "ninta_mlsa")
    canvas = block.canvas
    block.frame(MLSA_WIDTH)
    block.ties(p["tie_left"])

    # Draw the delay chain, L 0.5 throughout
    for first in (1, 3):
        second = first + 1
        items = [("c", p[f"chain{first}_drain"]), ("g", p[f"chain{first}_gate"], LONG),
                 ("c", p[f"chain{first}_source"]), ("g", p[f"chain{second}_gate"], LONG),
                 ("c", p[f"chain{second}_drain"])]
        devices(canvas, NMOS_Y, 0.15, items)
        devices(canvas, PMOS_Y, 0.15, items, pmos=True)
        for stage in (first, second):
            block.gate(p[f"chain{stage}_gate"], LONG, NMOS_Y, PMOS_Y)
        block.to_vss(p[f"chain{first}_source"])
        block.to_vddv(p[f"chain{first}_source"])

    # Draw the discharge gate
    devices(canvas, NMOS_Y, 0.3, [("c", p["nor_source"]), ("g", p["nor_eval"], SHORT),
                                  ("c", p["nor_drain"])])
    devices(canvas, NMOS_Y, 0.15, [("c", p["nor_drain"]), ("g", p["nor_delayed"], SHORT),
                                   ("c", p["nor_right"])])
    devices(canvas, PMOS_Y, 0.6, [("c", p["nor_source"]), ("g", p["nor_eval"], SHORT),
                                  ("g", p["nor_delayed"], SHORT), ("c", p["nor_right"])],
            pmos=True)
    for name in ("nor_eval", "nor_delayed"):
        block.gate(p[name], SHORT, NMOS_Y, PMOS_Y)
    block.to_vss(p["nor_source"])
    block.to_vss(p["nor_right"])
    block.to_vddv(p["nor_source"])

    # Draw the output buffer
    devices(canvas, NMOS_Y, 0.3, [("c", p["buffer_match"]), ("g", p["buffer_gate2"], SHORT),
                                  ("c", p["buffer_source"])])
    devices(canvas, NMOS_Y, 0.15, [("c", p["buffer_source"]), ("g", p["buffer_gate1"], SHORT),
                                   ("c", p["buffer_sb"])])
    devices(canvas, PMOS_Y, 0.6, [("c", p["buffer_match"]), ("g", p["buffer_gate2"], SHORT),
                                  ("c", p["buffer_source"])], pmos=True)
    devices(canvas, PMOS_Y, 0.3, [("c", p["buffer_source"]), ("g", p["buffer_gate1"], SHORT),
                                  ("c", p["buffer_sb"])], pmos=True)
    for name in ("buffer_gate1", "buffer_gate2"):
        block.gate(p[name], SHORT, NMOS_Y, PMOS_Y)
    block.to_vss(p["buffer_source"])
    block.to_vddv(p["buffer_source"])

    # Draw sense, keeper and discharge; the keeper sits beside the sense NMOS, both upright
    devices(canvas, NMOS_Y, 0.3, [("c", p["sense_s"]), ("g", p["sense_gate"], SHORT),
                                  ("c", p["sense_source"])])
    devices(canvas, NMOS_Y, 0.15, [("c", p["sense_source"]), ("g", p["keeper_gate"], KEEPER),
                                   ("c", p["ml"])])
    devices(canvas, NMOS_Y, 0.3, [("c", p["ml"]), ("g", p["discharge_gate"], SHORT),
                                  ("c", p["discharge_source"])])
    devices(canvas, PMOS_Y, 0.15, [("c", p["sense_s"]), ("g", p["sense_gate"], SHORT),
                                   ("c", p["sense_source"])], pmos=True)
    block.gate(p["sense_gate"], SHORT, NMOS_Y, PMOS_Y)
    keeper_tap = snap(p["keeper_gate"] - KEEPER / 2 + POLY_PAD / 2)
    block.gate(keeper_tap, POLY_PAD, NMOS_Y, TRACK_MID)
    block.gate(p["discharge_gate"], SHORT, NMOS_Y, TRACK_HIGH)
    block.to_vss(p["sense_source"])
    block.to_vss(p["discharge_source"])
    block.to_vddv(p["sense_source"])

    # Route eval from its line to the first inverter and the discharge gate
    eval_x = p["eval"]
    block.m2_line(eval_x)
    block.track_via(eval_x, TRACK_HIGH)
    block.column(eval_x, TRACK_MID, TRACK_HIGH)
    block.wire(TRACK_MID, eval_x, p["chain1_gate"])
    block.gate_contact(p["chain1_gate"], TRACK_MID)
    block.wire(TRACK_HIGH, eval_x, p["nor_eval"])
    block.gate_contact(p["nor_eval"], TRACK_HIGH)

    # Join each inverter output over Metal2 and carry it to the next gate
    hops = [("chain1_drain", TRACK_LOW, "chain2_gate"), ("chain2_drain", TRACK_MID, "chain3_gate"),
            ("chain3_drain", TRACK_LOW, "chain4_gate"), ("chain4_drain", TRACK_MID, "nor_delayed"),
            ("buffer_sb", TRACK_LOW, "buffer_gate2"), ("sense_s", TRACK_MID, "buffer_gate1")]
    for drain, track, target in hops:
        x = p[drain]
        block.column(x, NMOS_Y, track)
        block.track_via(x, track)
        block.m2_column(x, track, PMOS_Y)
        block.drain_pad(x, PMOS_Y)
        block.wire(track, x, p[target])
        block.gate_contact(p[target], track)

    # Route the discharge gate's output to the discharge device
    x = p["nor_right"]
    block.column(p["nor_drain"], NMOS_Y, TRACK_LOW)
    block.wire(TRACK_LOW, p["nor_drain"], x)
    block.track_via(x, TRACK_LOW)
    block.track_via(x, TRACK_HIGH)
    block.m2_column(x, TRACK_LOW, PMOS_Y)
    block.drain_pad(x, PMOS_Y)
    block.wire(TRACK_HIGH, x, p["discharge_gate"])
    block.gate_contact(p["discharge_gate"], TRACK_HIGH)

    # Feed the sense output back to the keeper at its near end, short of the match line
    block.wire(TRACK_MID, p["sense_s"], keeper_tap)
    block.gate_contact(keeper_tap, TRACK_MID)

    # Bring the match line down from Metal3 to the sense gate and the drains
    x = p["ml"]
    canvas.box("metal3", x - VIA_PAD_LONG / 2, ML_TRACK[0], MLSA_WIDTH, ML_TRACK[1])
    canvas.via2(x, ML_Y, m3_vertical=False)
    block.m2_column(x, TRACK_LOW, ML_Y)
    block.track_via(x, TRACK_LOW)
    block.column(x, NMOS_Y, TRACK_LOW)
    block.wire(TRACK_LOW, x, p["sense_gate"])
    block.gate_contact(p["sense_gate"], TRACK_LOW)

    # Take the match output up to its Metal3 track
    x = p["buffer_match"]
    block.column(x, NMOS_Y, TRACK_LOW)
    block.track_via(x, TRACK_LOW)
    block.m2_column(x, TRACK_LOW, PMOS_Y)
    block.drain_pad(x, PMOS_Y)
    canvas.via2(x, MATCH_Y, m3_vertical=False)
    _, x1, y1, x2, y2 = MLSA_PORTS["match"]
    canvas.box("metal3", x1, y1, x2, y2)
    return canvas


# Header slice

HEADER_LENGTH = 0.3
HEADER_FINGERS = 4
HEADER_TOTAL = 4.0
DECAP_LENGTH = 4.0
DECAP_TOTAL = 4.0

# PMOS fingers top out where their pSD keeps half a space from the top edge
HEADER_TOP = snap(ROW_HEIGHT - PSD_SPACE / 2 - PSD_OVER_PGATE)
HEADER_FINGER = snap(HEADER_TOTAL / HEADER_FINGERS)
HEADER_Y = snap(HEADER_TOP - HEADER_FINGER / 2)
HEADER_GATE_Y = snap(VDD_RAIL[0] - M1_SPACE - VIA_PAD_LONG / 2)

# Decoupling NMOS between the poly endcap limit and the NWell clearance
DECAP_BOTTOM = snap(EDGE_POLY + GATE_ENDCAP)
DECAP_TOP = snap(NWELL_BOTTOM - NWELL_TO_NACTIV)
DECAP_Y = snap((DECAP_BOTTOM + DECAP_TOP) / 2)
DECAP_GATE_Y = snap(DECAP_TOP + POLY_CONT_TO_ACTIV + CONT / 2)
DECAP_HOPS = 3


def decap_widths():
    """Split the decoupling width into as few pieces as fit the band, widest first."""
    tallest = math.floor((DECAP_TOP - DECAP_BOTTOM) / draw.GRID + 1e-6) * draw.GRID
    count = math.ceil(DECAP_TOTAL / tallest - 1e-9)
    base = math.floor(DECAP_TOTAL / count / 0.01 + 1e-9) * 0.01
    first = snap(DECAP_TOTAL - (count - 1) * base)
    if first > tallest + 1e-9:
        raise ValueError(f"decoupling piece {first} does not fit the band of {tallest}")
    return [first] + [snap(base)] * (count - 1)


def header_plan():
    plan = {}
    tie_left = TIE_SIDE
    plan["tie_left"] = tie_left
    first = snap(tie_left + tie_clearance())

    # Step the header fingers, drain and source columns alternating
    plan["sleep"] = snap(first - GROUP_STEP)
    columns, gates = [first], []
    for _ in range(HEADER_FINGERS):
        gates.append(snap(columns[-1] + to_gate(HEADER_FINGER, HEADER_LENGTH)))
        columns.append(snap(gates[-1] + to_gate(HEADER_FINGER, HEADER_LENGTH)))
    plan["header_columns"], plan["header_gates"] = columns, gates

    # Step the decoupling gates; the narrow piece's gate clears the wide activ's end
    widths = decap_widths()
    columns, gates = [first], []
    for index, width in enumerate(widths):
        step = to_gate(width, DECAP_LENGTH)
        if index and width < widths[index - 1]:
            step = max(step, snap(CONT_ACTIV / 2 + GATE_TO_ACTIV + DECAP_LENGTH / 2))
        gates.append(snap(columns[-1] + step))
        columns.append(snap(gates[-1] + to_gate(width, DECAP_LENGTH)))
    plan["decap_columns"], plan["decap_gates"], plan["decap_widths"] = columns, gates, widths

    # Spread the hops to VDDV over the gates right of the header fingers
    clear = plan["header_columns"][-1] + CONT_ACTIV / 2 + PSD_OVER_PACTIV + M1_SPACE + VIA_PAD
    free = [x for x in gates if x - DECAP_LENGTH / 2 > clear]
    chosen = sorted({round(index * (len(free) - 1) / max(1, DECAP_HOPS - 1))
                     for index in range(DECAP_HOPS)})
    plan["decap_hops"] = [free[index] for index in chosen]

    plan["tie_right"] = x = snap(max(plan["header_columns"][-1], columns[-1]) + tie_clearance())
    plan["width"] = ceil_grid(x + TIE_SIDE)
    return plan


HEADER_PLAN = header_plan()
HEADER_WIDTH = HEADER_PLAN["width"]
HEADER_PORTS = {
    "sleep": port("metal2", HEADER_PLAN["sleep"] - M2_WIDTH / 2, 0.0,
                  HEADER_PLAN["sleep"] + M2_WIDTH / 2, ROW_HEIGHT),
    "vddv": port("metal1", 0.0, VDDV_RAIL[0], HEADER_WIDTH, VDDV_RAIL[1]),
    "vdd": port("metal1", 0.0, VDD_RAIL[0], HEADER_WIDTH, VDD_RAIL[1]),
    "vss": port("metal1", 0.0, VSS_RAIL[0], HEADER_WIDTH, VSS_RAIL[1]),
}


def contact_row(x1, x2):
    """Contacts at the minimum pitch, centred between x1 and x2."""
    pitch = CONT + CONT_SPACE
    count = max(1, int((x2 - x1 - CONT) // pitch) + 1)
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    return [snap(start + index * pitch) for index in range(count)]


def draw_header(layout):
    p = HEADER_PLAN
    block = Block(layout, "ninta_header")
    canvas = block.canvas
    block.frame(HEADER_WIDTH)
    block.ties(p["tie_left"])
    block.ties(p["tie_right"])

    # Draw the header fingers
    columns, gates = p["header_columns"], p["header_gates"]
    items = []
    for column, gate in zip(columns, gates):
        items += [("c", column), ("g", gate, HEADER_LENGTH)]
    items.append(("c", columns[-1]))
    start, parts = parts_at(HEADER_FINGER, items)
    canvas.strip(start, HEADER_Y, HEADER_FINGER, parts, pmos=True, contact_metal=False)

    # Add contacts up each column: sources reach down to VDD, drains up to VDDV
    # Their Metal1 ends run along the row, because a drain's lowest contact sits
    # too near the VDD rail for an endcap below it.
    pitch = CONT + CONT_SPACE
    reach = HEADER_FINGER / 2 - CONT_IN_ACTIV - CONT / 2
    steps = int(reach / pitch + 1e-9)
    drain_lowest = VDD_RAIL[1] + M1_SPACE + M1_WIDTH / 2
    for index, x in enumerate(columns):
        ys = [snap(HEADER_Y + step * pitch) for step in range(-steps, steps + 1)]
        if index % 2:
            ys = [y for y in ys if y >= drain_lowest - 1e-9]
            block.column(x, min(ys) - M1_WIDTH / 2, VDDV_RAIL[1])
        else:
            block.column(x, VDD_RAIL[0], max(ys) + M1_WIDTH / 2)
        for y in ys:
            canvas.centred("cont", x, y, CONT, CONT)
            canvas.centred("metal1", x, y, CONTACT_PAD, M1_WIDTH)

    # Tie the gates together below the fingers and bring sleep in on Metal1
    strap_top = HEADER_Y - HEADER_FINGER / 2 - GATE_ENDCAP
    canvas.box("gatpoly", gates[0] - HEADER_LENGTH / 2, HEADER_GATE_Y - POLY_PAD / 2,
               gates[-1] + HEADER_LENGTH / 2, strap_top)
    for x in gates:
        block.gate_contact(x, HEADER_GATE_Y)
    sleep = p["sleep"]
    block.m2_line(sleep)
    canvas.via1(sleep, HEADER_GATE_Y)
    block.wire(HEADER_GATE_Y, sleep, gates[-1])

    # Draw the decoupling NMOS, one strip piece per gate
    columns, gates, widths = p["decap_columns"], p["decap_gates"], p["decap_widths"]
    for index, (gate, width) in enumerate(zip(gates, widths)):
        devices(canvas, DECAP_Y, width, [("c", columns[index]), ("g", gate, DECAP_LENGTH),
                                         ("c", columns[index + 1])])
    for x in columns:
        block.column(x, VSS_RAIL[0], DECAP_Y)

    # Contact every gate along its top edge and join them on Metal1
    for gate, width in zip(gates, widths):
        left, right = gate - DECAP_LENGTH / 2, gate + DECAP_LENGTH / 2
        canvas.box("gatpoly", left, DECAP_Y + width / 2, right, DECAP_GATE_Y + POLY_PAD / 2)
        for x in contact_row(left + CONT_IN_POLY, right - CONT_IN_POLY):
            canvas.centred("cont", x, DECAP_GATE_Y, CONT, CONT)
    first = contact_row(gates[0] - DECAP_LENGTH / 2 + CONT_IN_POLY,
                        gates[0] + DECAP_LENGTH / 2 - CONT_IN_POLY)[0]
    last = contact_row(gates[-1] - DECAP_LENGTH / 2 + CONT_IN_POLY,
                       gates[-1] + DECAP_LENGTH / 2 - CONT_IN_POLY)[-1]
    canvas.box("metal1", first - CONTACT_PAD / 2, DECAP_GATE_Y - M1_WIDTH / 2,
               last + CONTACT_PAD / 2, DECAP_GATE_Y + M1_WIDTH / 2)

    # Hop the decoupling gate over the VDD rail to VDDV, clear of the header fingers
    for x in p["decap_hops"]:
        block.track_via(x, DECAP_GATE_Y)
        block.m2_column(x, DECAP_GATE_Y, VDDV_VIA_Y)
        canvas.via1(x, VDDV_VIA_Y)
    return canvas


def check_plan():
    """Fail early, with a reason, when the row plan no longer leaves room for these blocks."""
    drain_pad = max(VIA_PAD_LONG, M1_AREA / VIA_PAD)
    header_bottom = HEADER_TOP - HEADER_FINGER
    limits = [
        (NMOS_Y + 0.15 <= NWELL_BOTTOM - NWELL_TO_NACTIV, "NMOS rows reach the NWell"),
        (NMOS_Y - 0.15 - GATE_ENDCAP >= EDGE_POLY, "NMOS endcaps reach the bottom edge"),
        (TRACK_LOW - CONT / 2 >= NMOS_Y + 0.15 + POLY_CONT_TO_ACTIV,
         "the lowest gate contacts touch the NMOS diffusion"),
        (TRACK_HIGH + VIA_PAD / 2 + M1_SPACE <= VDD_RAIL[0],
         "three Metal1 tracks do not fit under the VDD rail"),
        (PMOS_Y - 0.3 >= NWELL_BOTTOM + NWELL_OVER_PACTIV, "PMOS rows leave the NWell"),
        (PMOS_Y + 0.3 + PSD_OVER_PGATE <= ROW_HEIGHT - PSD_SPACE / 2,
         "PMOS pSD reaches the top edge"),
        (PMOS_Y - drain_pad / 2 >= VDD_RAIL[1] + M1_SPACE
         and PMOS_Y + drain_pad / 2 <= VDDV_RAIL[0] - M1_SPACE,
         "PMOS drain pads do not fit between the VDD and VDDV rails"),
        (MATCH_Y - M3_WIDTH / 2 >= WL_TRACK[1] + M3_SPACE
         and MATCH_Y + M3_WIDTH / 2 <= ML_TRACK[0] - M3_SPACE,
         "the match track does not fit between the wordline and match-line tracks"),
        (header_bottom >= NWELL_BOTTOM + NWELL_OVER_PACTIV, "header fingers leave the NWell"),
        (HEADER_GATE_Y + CONT / 2 + POLY_CONT_TO_ACTIV <= header_bottom,
         "the sleep contacts touch the header diffusion"),
        (HEADER_GATE_Y - VIA_PAD_LONG / 2 >= DECAP_GATE_Y + VIA_PAD / 2 + M1_SPACE,
         "the sleep and decoupling gate wires collide"),
        (DECAP_Y + CONTACT_PAD / 2 + M1_SPACE <= DECAP_GATE_Y - VIA_PAD / 2,
         "decoupling gate wire touches its source and drain contacts"),
    ]
    problems = [reason for fits, reason in limits if not fits]
    if problems:
        raise ValueError("row plan leaves no room: " + "; ".join(problems))


check_plan()
