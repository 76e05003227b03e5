# Storage and compare cell

import math

import draw
from draw import (CONT, CONT_ACTIV, CONT_IN_ACTIV, CONT_IN_POLY, CONT_TO_GATE, DOGBONE_TO_GATE,
                  GATE_ENDCAP, GATE_SPACE, GATE_TO_ACTIV, GRID, M1_AREA, M1_ENDCAP, M1_OVER_VIA,
                  M1_SPACE, M1_WIDTH, M2_AREA, M2_SPACE, M2_WIDTH, METAL_ENDCAP_VIA,
                  NWELL_OVER_PACTIV, NWELL_TO_NACTIV, POLY_CONT_TO_ACTIV, PSD_OVER_PACTIV, PSD_OVER_PGATE, PSD_OVER_SUBTIE,
                  PSD_TO_NACTIV, PSD_TO_NGATE, SIDE_MARGIN, VIA, snap)

# Device sizes from the schematic
NMOS_WIDTH = 0.15
LATCH_WIDTH = 0.15
LATCH_LENGTH = 0.5
COMPARE_WIDTH = 0.3
LENGTH = 0.13

# Centre distance of a narrow strip's contact and its neighbouring gate
NARROW_PITCH = CONT / 2 + DOGBONE_TO_GATE + LENGTH / 2
# Keep the db and d stripes straight through all three strips, so their pitch
# is the widest one a strip needs: the 0.5 long pull-ups either side of vdd
STRIPE_PITCH = LATCH_LENGTH + 2 * DOGBONE_TO_GATE + CONT

# Horizontal plan
BL_CONTACT_X = SIDE_MARGIN + CONT_ACTIV / 2
DB_STRIPE_X = snap(BL_CONTACT_X + 3 * NARROW_PITCH)
D_STRIPE_X = snap(DB_STRIPE_X + STRIPE_PITCH)
CELL_WIDTH = snap(D_STRIPE_X + 3 * NARROW_PITCH + CONT_ACTIV / 2 + SIDE_MARGIN)
# Push the bitline columns out to the side margin, away from the search columns
BL_X = snap(SIDE_MARGIN + M1_OVER_VIA + VIA / 2)
BLB_X = snap(CELL_WIDTH - BL_X)
CENTRE_X = CELL_WIDTH / 2
# Ties are one contact wide, stretched along the row to the minimum diffusion area
TIE_WIDTH = 0.42
# Above the latch the data stripes leave the wide pull-up gates at their inner
# edge, as far in as the well tie allows, to shorten the ml diffusion
DATA_GATE_X = snap(CENTRE_X - TIE_WIDTH / 2 - GATE_TO_ACTIV - LENGTH / 2)
assert DATA_GATE_X + LENGTH / 2 <= DB_STRIPE_X + LATCH_LENGTH / 2 + 1e-6
SEARCH_GATE_X = DB_STRIPE_X - LENGTH - GATE_SPACE
# Put each search contact flush with its gate's inner edge, 0.18 from the data stripe
SL0_X = snap(SEARCH_GATE_X + LENGTH / 2 - CONT_IN_POLY - CONT / 2)
SL1_X = snap(CELL_WIDTH - SL0_X)
WL_VIA_X = snap(SL0_X + M2_WIDTH + M2_SPACE)
WL_ISLAND_WIDTH = 0.4

# Metal1 round a via1: long side with endcaps, short side
VIA_PAD = (VIA + 2 * METAL_ENDCAP_VIA, VIA + 2 * M1_OVER_VIA)
# Centre distance of two 0.16 Metal1 wires, or of a wire and a flush contact bar
WIRE_PITCH = CONT + M1_SPACE


def area_length(width, area=M1_AREA):
    """Length that gives a shape of this width its minimum area, even when centred on the grid."""
    step = 2 * GRID
    return round(math.ceil(area / width / step - 1e-6) * step, 4)


# Vertical plan, derived from the row plan
ROW_HEIGHT = draw.ROW_HEIGHT
WL_Y = sum(draw.WL_TRACK) / 2
# Hang the wordline contacts low enough that their poly pads keep 0.07 from the dogbones
NMOS_Y = snap(WL_Y + CONT_ACTIV / 2 + GATE_TO_ACTIV + CONT / 2 + CONT_IN_POLY)
D_WIRE_Y = snap(NMOS_Y + WIRE_PITCH)
LATCH_Y = snap(draw.VDD_RAIL[0] - CONT / 2 - M1_ENDCAP - M1_SPACE)
DB_WIRE_Y = snap(LATCH_Y - WIRE_PITCH)
COMPARE_Y = sum(draw.ML_TRACK) / 2
SEARCH_Y = snap(COMPARE_Y - COMPARE_WIDTH / 2 - POLY_CONT_TO_ACTIV - CONT / 2)

assert DB_WIRE_Y - D_WIRE_Y >= WIRE_PITCH - 1e-6, "latch strip too close to the NMOS strip"
assert WL_Y - VIA_PAD[1] / 2 - draw.VSS_RAIL[1] >= M1_SPACE - 1e-6, "wordline too close to VSS"
assert SEARCH_Y - VIA_PAD[1] / 2 - draw.VDD_RAIL[1] >= M1_SPACE - 1e-6, "search contacts too close to VDD"
assert NMOS_Y + CONT_ACTIV / 2 + NWELL_TO_NACTIV <= draw.NWELL_BOTTOM + 1e-6, "NWell too low"
assert LATCH_Y - CONT_ACTIV / 2 - NWELL_OVER_PACTIV >= draw.NWELL_BOTTOM - 1e-6, "NWell too high"
# The well tie sits between the latch's and the compare strip's pSD
assert (COMPARE_Y - LATCH_Y - (LATCH_WIDTH + COMPARE_WIDTH) / 2 - 2 * PSD_OVER_PGATE
        >= CONT_ACTIV + 2 * PSD_OVER_SUBTIE - 1e-6), "no room for the well tie"
# Mirrored rows put two compare pSD edges 0.31 apart across the top edge
assert ROW_HEIGHT - COMPARE_Y - COMPARE_WIDTH / 2 - PSD_OVER_PGATE >= 0.155 - 1e-6, "pSD too near the top"


def _column(x):
    return ("metal2", snap(x - M2_WIDTH / 2), 0.0, snap(x + M2_WIDTH / 2), ROW_HEIGHT)


def _track(layer, span):
    return (layer, 0.0, span[0], CELL_WIDTH, span[1])


PORTS = {
    "bl": _column(BL_X),
    "blb": _column(BLB_X),
    "sl0": _column(SL0_X),
    "sl1": _column(SL1_X),
    "wl": _track("metal3", draw.WL_TRACK),
    "ml": _track("metal3", draw.ML_TRACK),
    "vss": _track("metal1", draw.VSS_RAIL),
    "vdd": _track("metal1", draw.VDD_RAIL),
    "vddv": _track("metal1", draw.VDDV_RAIL),
}


def _via_stack(canvas, x, y, m1_vertical=True, grow=0.0):
    """Via1 and via2 on one spot, on a Metal2 island of the minimum area.

    The island is a tall column, or with grow a block that wide reaching
    towards +x (or -x for a negative grow) from the via.
    """
    canvas.via1(x, y, m1_vertical=m1_vertical)
    canvas.via2(x, y)
    if grow:
        edge = x - math.copysign(M2_WIDTH / 2, grow)
        height = area_length(abs(grow), M2_AREA)
        canvas.box("metal2", edge, y - height / 2, edge + grow, y + height / 2)
    else:
        canvas.centred("metal2", x, y, M2_WIDTH, area_length(M2_WIDTH, M2_AREA))


def draw_cell(layout):
    canvas = draw.Canvas(layout, "ninta_cell")

    def m1(x1, y1, x2, y2):
        canvas.box("metal1", x1, y1, x2, y2)

    half = CONT / 2
    bar = CONT / 2 + M1_ENDCAP
    line = M1_WIDTH / 2

    # Draw rails, tracks, columns and well
    for name in ("vss", "vdd", "vddv", "wl", "ml", "bl", "blb", "sl0", "sl1"):
        layer, x1, y1, x2, y2 = PORTS[name]
        canvas.box(layer, x1, y1, x2, y2)
    canvas.box("nwell", 0.0, draw.NWELL_BOTTOM, CELL_WIDTH, ROW_HEIGHT)

    # Draw the NMOS strip: bl | access | d | pull-down | vss | pull-down | db | access | blb
    spread = (STRIPE_PITCH - 2 * NARROW_PITCH) / 2
    gates, contacts, _ = canvas.strip(
        SIDE_MARGIN, NMOS_Y, NMOS_WIDTH,
        ["c", LENGTH, "c", LENGTH, ("c", spread), ("g", LENGTH, spread), "c", LENGTH, "c"],
        contact_metal=False)
    access_left, pull_db, pull_d, access_right = gates
    bl_x, d_x, vss_x, db_x, blb_x = contacts
    assert abs(pull_db - DB_STRIPE_X) < 1e-6 and abs(pull_d - D_STRIPE_X) < 1e-6

    # Draw the latch PMOS strip: d | pull-up | vdd | pull-up | db
    start = DB_STRIPE_X - LATCH_LENGTH / 2 - DOGBONE_TO_GATE - CONT - CONT_IN_ACTIV
    gates, contacts, (latch_left, latch_right) = canvas.strip(
        start, LATCH_Y, LATCH_WIDTH, ["c", LATCH_LENGTH, "c", LATCH_LENGTH, "c"],
        contact_metal=False)
    assert abs(gates[0] - DB_STRIPE_X) < 1e-6 and abs(gates[1] - D_STRIPE_X) < 1e-6
    latch_d_x, vdd_x, latch_db_x = contacts

    # Cover the latch with pSD 0.3 round its gates but only 0.18 round its
    # diffusion, so that the well tie fits above the vdd contact
    reach = CONT_ACTIV / 2 + PSD_OVER_PACTIV
    canvas.box("psd", latch_left - PSD_OVER_PACTIV, LATCH_Y - reach,
               latch_right + PSD_OVER_PACTIV, LATCH_Y + reach)
    reach = LATCH_WIDTH / 2 + PSD_OVER_PGATE
    canvas.box("psd", DB_STRIPE_X - LATCH_LENGTH / 2 - PSD_OVER_PGATE, LATCH_Y - reach,
               D_STRIPE_X + LATCH_LENGTH / 2 + PSD_OVER_PGATE, LATCH_Y + reach)

    # Draw the compare PMOS strip: vddv | MS0 | MD0 | ml | MD1 | MS1 | vddv
    outer = DATA_GATE_X - SEARCH_GATE_X - LENGTH - GATE_SPACE
    inner = CENTRE_X - DATA_GATE_X - LENGTH / 2 - CONT_TO_GATE - half
    start = SEARCH_GATE_X - LENGTH / 2 - CONT_TO_GATE - CONT - CONT_IN_ACTIV
    gates, contacts, _ = canvas.strip(
        start, COMPARE_Y, COMPARE_WIDTH,
        ["c", LENGTH, ("g", LENGTH, outer), ("c", inner), ("g", LENGTH, inner), ("g", LENGTH, outer), "c"],
        pmos=True, contact_metal=False)
    search0_gate, data0_gate, data1_gate, search1_gate = gates
    vddv_left, ml_x, vddv_right = contacts
    assert abs(data0_gate - DATA_GATE_X) < 1e-6 and abs(ml_x - CENTRE_X) < 1e-6

    # Join the strips' gates with poly stripes
    nmos_top = NMOS_Y + NMOS_WIDTH / 2 + GATE_ENDCAP
    latch_bottom = LATCH_Y - LATCH_WIDTH / 2 - GATE_ENDCAP
    latch_top = LATCH_Y + LATCH_WIDTH / 2 + GATE_ENDCAP
    compare_bottom = COMPARE_Y - COMPARE_WIDTH / 2 - GATE_ENDCAP
    for x in (DB_STRIPE_X, D_STRIPE_X):
        canvas.box("gatpoly", x - LENGTH / 2, nmos_top, x + LENGTH / 2, latch_bottom)
    for x in (DATA_GATE_X, CELL_WIDTH - DATA_GATE_X):
        canvas.box("gatpoly", x - LENGTH / 2, latch_top, x + LENGTH / 2, compare_bottom)

    # Centre the storage nodes' Metal1 columns between the crossing wires' ends and the bitline pads
    db_column = snap((D_STRIPE_X + LENGTH / 2 - CONT_IN_POLY + M1_ENDCAP + M1_SPACE + line
                      + blb_x - M1_WIDTH / 2 - M1_ENDCAP - M1_SPACE - line) / 2)
    d_column = snap(CELL_WIDTH - db_column)

    # Wire node d: NMOS drain, latch drain and a poly contact on the d stripe
    m1(d_column - line, NMOS_Y - half, d_x + bar, NMOS_Y + half)
    m1(d_column - line, NMOS_Y - half, d_column + line, LATCH_Y + bar)
    m1(latch_d_x - line, LATCH_Y - bar, latch_d_x + line, LATCH_Y + bar)
    m1(latch_d_x - line, LATCH_Y - half, d_column, LATCH_Y + half)
    # Keep the d contact flush with the stripe's outer edge, 0.07 off the db dogbone
    d_contact = D_STRIPE_X + LENGTH / 2 - CONT_IN_POLY - half
    canvas.poly_contact(d_contact, D_WIRE_Y, m1_vertical=False)
    m1(d_column - line, D_WIRE_Y - half, d_contact + bar, D_WIRE_Y + half)

    # Wire node db, the mirror image
    m1(db_x - bar, NMOS_Y - half, db_column + line, NMOS_Y + half)
    m1(db_column - line, NMOS_Y - half, db_column + line, LATCH_Y + bar)
    m1(latch_db_x - line, LATCH_Y - bar, latch_db_x + line, LATCH_Y + bar)
    m1(db_column, LATCH_Y - half, latch_db_x + line, LATCH_Y + half)
    db_contact = DB_STRIPE_X - LENGTH / 2 + CONT_IN_POLY + half
    canvas.poly_contact(db_contact, DB_WIRE_Y, m1_vertical=False)
    m1(db_contact - bar, DB_WIRE_Y - half, db_column + line, DB_WIRE_Y + half)

    # Tie the sources to their rails, each bar flush on the side facing the crossing wires
    m1(vss_x - bar, NMOS_Y - half, vss_x + bar, NMOS_Y + half)
    m1(vss_x - line, draw.VSS_RAIL[1], vss_x + line, NMOS_Y)
    m1(vdd_x - bar, LATCH_Y - half, vdd_x + bar, LATCH_Y + half)
    m1(vdd_x - line, LATCH_Y, vdd_x + line, draw.VDD_RAIL[0])
    for x in (vddv_left, vddv_right):
        m1(x - bar, COMPARE_Y - half, x + bar, COMPARE_Y + half)
        m1(x - line, COMPARE_Y, x + line, draw.VDDV_RAIL[0])

    # Place the substrate tie under the vss contact
    tie_y = NMOS_Y - CONT_ACTIV / 2 - PSD_TO_NACTIV - PSD_OVER_SUBTIE - CONT_ACTIV / 2
    canvas.tie(vss_x, tie_y, CONT_ACTIV, substrate=True, width=TIE_WIDTH)
    m1(vss_x - bar, draw.VSS_RAIL[1], vss_x + bar, tie_y + half)
    # Widen its pSD under the pull-downs, 0.3 below their gates, because pSD needs 0.25 um2
    canvas.box("psd", DB_STRIPE_X, tie_y - CONT_ACTIV / 2 - PSD_OVER_SUBTIE,
               D_STRIPE_X, NMOS_Y - NMOS_WIDTH / 2 - PSD_TO_NGATE)

    # Place the well tie over the vdd contact, its contact on the VDD rail
    well_tie_y = LATCH_Y + LATCH_WIDTH / 2 + PSD_OVER_PGATE + PSD_OVER_SUBTIE + CONT_ACTIV / 2
    canvas.tie(vdd_x, well_tie_y, CONT_ACTIV, substrate=False, width=TIE_WIDTH)

    # Connect the bitlines: via1 above each end contact
    for contact, column in ((bl_x, BL_X), (blb_x, BLB_X)):
        side = math.copysign(1.0, contact - column)
        edge = column - side * VIA_PAD[1] / 2
        pad_top = NMOS_Y - bar + area_length(abs(contact + side * bar - edge))
        m1(edge, NMOS_Y - bar, contact + side * bar, pad_top)
        canvas.via1(column, pad_top - METAL_ENDCAP_VIA - VIA / 2)

    # Connect the wordline: a poly contact beside each access gate, wired inward to a via stack
    for gate, step in ((access_left, 1), (access_right, -1)):
        contact = gate + step * LENGTH
        via = WL_VIA_X if step == 1 else CELL_WIDTH - WL_VIA_X
        canvas.box("gatpoly", gate - LENGTH / 2, WL_Y, gate + LENGTH / 2, NMOS_Y)
        canvas.poly_contact(contact, WL_Y, m1_vertical=False)
        m1(min(contact - bar, via), WL_Y - half, max(contact + bar, via), WL_Y + half)
        # Grow the island away from the search column beside it, to cut their coupling
        _via_stack(canvas, via, WL_Y, m1_vertical=False, grow=step * WL_ISLAND_WIDTH)

    # Connect the search lines: a poly contact under each search gate with via1 on it
    for gate, step in ((search0_gate, 1), (search1_gate, -1)):
        contact = gate + step * (LENGTH / 2 - CONT_IN_POLY - half)
        canvas.poly_contact(contact, SEARCH_Y, m1_vertical=False)
        canvas.via1(contact, SEARCH_Y, m1_vertical=False)
        edge = contact - step * VIA_PAD[0] / 2
        m1(edge, SEARCH_Y - VIA_PAD[1] / 2, edge + step * area_length(VIA_PAD[1]), SEARCH_Y + VIA_PAD[1] / 2)

    # Connect the match line: one via stack on the shared ml contact
    canvas.centred("metal1", ml_x, COMPARE_Y, area_length(VIA_PAD[0]), VIA_PAD[0])
    _via_stack(canvas, ml_x, COMPARE_Y)

    canvas.box("boundary", 0.0, 0.0, CELL_WIDTH, ROW_HEIGHT)
    return canvas
