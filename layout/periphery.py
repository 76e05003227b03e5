# Match-line sense and header slice

from cell import HEIGHT, RAILS, TRACKS, VDDV, WELL
from draw import box, centred, contact, gate, via

VDD, VDD_TOP = RAILS["vdd"]
ML_TRACK = TRACKS["ml"][0]
WL_LOW = sum(TRACKS["wl"][0]) / 2

# Rows: NMOS over the bottom VSS rail, PMOS between VDD and VDDV, and the top NMOS band
NMOS_Y = 0.51
PMOS_Y = (VDD[1] + VDDV[0]) / 2
TOP_Y = HEIGHT - NMOS_Y
LOW, MID, HIGH = 0.925, 1.34, 1.755
TOP_LOW, TOP_MID, TOP_HIGH = HEIGHT - LOW, HEIGHT - MID, HEIGHT - HIGH
MATCH_Y = 1.9
GATE_SPAN = (0.18, PMOS_Y + 0.48)


def frame(width):
    shapes = box("nwell", 0, WELL, width, HEIGHT - WELL) + box("boundary", 0, 0, width, HEIGHT)
    for rails in RAILS.values():
        for y0, y1 in rails:
            shapes += box("metal1", 0, y0, width, y1)
    for y0, y1 in TRACKS["wl"]:
        shapes += box("metal3", 0, y0, width, y1)
    return shapes


def diffusion(x0, x1, y, width):
    """Diffusion between two contact centres; a piece wider than its contact pads reaches on
    past them, so that it still ends 0.23 beyond the gate."""
    reach = 0.04 if width > 0.3 else 0.0
    return box("activ", x0 - reach, y - width / 2, x1 + reach, y + width / 2)


def to_rail(x, y):
    """Metal1 from a source contact to the rail beside its row."""
    rail = {NMOS_Y: 0.2, PMOS_Y: VDDV[0], TOP_Y: HEIGHT - 0.2}[y]
    return box("metal1", x - 0.08, y, x + 0.08, rail)


def output(x, track, nmos=True, top=None):
    """An inverter output: NMOS drain up to a track, Metal2 up to the PMOS drain, and on to top."""
    shapes = box("metal1", x - 0.08, NMOS_Y, x + 0.08, track) if nmos else []
    shapes += via(x, track, levels=(1,)) + box("metal2", x - 0.1, track, x + 0.1, top or PMOS_Y)
    shapes += via(x, PMOS_Y, levels=(1,), lower="v") + centred("metal1", x, PMOS_Y, 0.21, 0.43)
    return shapes + (via(x, top, levels=(1,)) if top else [])


def wire(y, x0, x1):
    return box("metal1", min(x0, x1) - 0.08, y - 0.08, max(x0, x1) + 0.08, y + 0.08)


def tap(x, y):
    return contact(x, y, on="gatpoly")


def contacts(y, *xs):
    return [shape for x in xs for shape in contact(x, y, metal="v")]


# Sense block, left to right: eval line, delay chain, discharge gate, buffer, sense
CHAIN_L, CHAIN_W = 0.5, 0.15
KEEPER_L, KEEPER_W = 2.5, 0.15
EVAL = 0.35
A = 0.76
B = A + 2.39
NOR = B + 2.39
BUF = NOR + 1.59
SENSE = BUF + 1.79
ML = SENSE + 0.41
MLSA_WIDTH = SENSE + 1.22


def mlsa_shapes():
    nor_eval, nor_delayed, dis = NOR + 0.255, NOR + 0.795, NOR + 1.08
    gate2, gate1, sb = BUF + 0.455, BUF + 0.995, BUF + 1.28
    sense, keeper, discharge = SENSE + 0.39, ML - 0.22 - KEEPER_L / 2, ML + 0.255
    keeper_vss, keeper_tap = ML - 2 * 0.22 - KEEPER_L, keeper - KEEPER_L / 2 + 0.15
    shapes = [
        *frame(MLSA_WIDTH),
        *box("psd", A - 0.33, PMOS_Y - 0.6, SENSE + 1.005, PMOS_Y + 0.6),

        # Bring eval to the first inverter on the middle track and to the NOR on the high one
        *box("metal2", EVAL - 0.1, 0, EVAL + 0.1, HEIGHT), *via(EVAL, HIGH, levels=(1,)),
        *box("metal1", EVAL - 0.08, MID, EVAL + 0.08, HIGH),
        *wire(MID, EVAL, A + 0.47), *wire(HIGH, EVAL, nor_eval),
    ]

    # Draw the delay chain, two pairs of inverters sharing their sources
    for x in (A, B):
        for y in (NMOS_Y, PMOS_Y):
            shapes += diffusion(x, x + 1.88, y, CHAIN_W) + contacts(y, x, x + 0.94, x + 1.88)
            shapes += to_rail(x + 0.94, y)
        shapes += gate(x + 0.47, NMOS_Y - 0.255, PMOS_Y + 0.255, CHAIN_L) + tap(x + 0.47, MID)
        shapes += gate(x + 1.41, NMOS_Y - 0.255, PMOS_Y + 0.255, CHAIN_L) + tap(x + 1.41, LOW)
        shapes += output(x, LOW) + wire(LOW, x, x + 1.41) + output(x + 1.88, MID)
    shapes += wire(MID, A + 1.88, B + 0.47) + wire(MID, B + 1.88, nor_delayed)

    shapes += [
        # Draw the discharge gate, NMOS in parallel under a PMOS series pair
        *diffusion(NOR, NOR + 0.51, NMOS_Y, 0.3), *diffusion(NOR + 0.51, dis, NMOS_Y, 0.15),
        *diffusion(NOR, dis, PMOS_Y, 0.6),
        *contacts(NMOS_Y, NOR, NOR + 0.51, dis), *contacts(PMOS_Y, NOR, dis),
        *gate(nor_eval, *GATE_SPAN, 0.13), *gate(nor_delayed, *GATE_SPAN, 0.13),
        *to_rail(NOR, NMOS_Y), *to_rail(dis, NMOS_Y), *to_rail(NOR, PMOS_Y),
        *tap(nor_eval, HIGH), *tap(nor_delayed, MID),
        *box("metal1", NOR + 0.43, NMOS_Y, NOR + 0.59, LOW), *wire(LOW, NOR + 0.51, dis),
        *output(dis, LOW, nmos=False, top=TOP_HIGH), *wire(TOP_HIGH, dis, discharge),

        # Draw the output buffer, second stage on the left, out on the match track
        *diffusion(BUF, BUF + 0.71, NMOS_Y, 0.3), *diffusion(BUF + 0.71, sb, NMOS_Y, 0.15),
        *diffusion(BUF, BUF + 0.71, PMOS_Y, 0.6), *diffusion(BUF + 0.71, sb, PMOS_Y, 0.3),
        *contacts(NMOS_Y, BUF, BUF + 0.71, sb), *contacts(PMOS_Y, BUF, BUF + 0.71, sb),
        *gate(gate2, *GATE_SPAN, 0.13), *gate(gate1, *GATE_SPAN, 0.13),
        *to_rail(BUF + 0.71, NMOS_Y), *to_rail(BUF + 0.71, PMOS_Y),
        *output(BUF, LOW), *via(BUF, MATCH_Y, levels=(2,)),
        *box("metal3", 0, MATCH_Y - 0.1, BUF + 0.145, MATCH_Y + 0.1),
        *output(sb, LOW), *wire(LOW, sb, gate2), *tap(gate2, LOW), *tap(gate1, MID),

        # Draw the sense inverter and take its output to the buffer and the keeper
        *diffusion(SENSE, SENSE + 0.675, NMOS_Y, 0.3), *diffusion(SENSE, SENSE + 0.675, PMOS_Y, 0.15),
        *contacts(NMOS_Y, SENSE, SENSE + 0.675), *contacts(PMOS_Y, SENSE, SENSE + 0.675),
        *gate(sense, *GATE_SPAN, 0.13), *to_rail(SENSE + 0.675, NMOS_Y), *to_rail(SENSE + 0.675, PMOS_Y),
        *output(SENSE, MID, top=TOP_MID), *wire(MID, SENSE, gate1), *wire(TOP_MID, SENSE, keeper_tap),

        # Bring the match line down to the sense gate and up to the keeper's drain
        *box("metal3", ML - 0.145, ML_TRACK[0], MLSA_WIDTH, ML_TRACK[1]),
        *box("metal2", ML - 0.1, LOW, ML + 0.1, TOP_LOW), *via(ML, sum(ML_TRACK) / 2, levels=(2,)),
        *via(ML, LOW, levels=(1,)), *box("metal1", sense - 0.13, LOW - 0.105, sense + 0.31, LOW + 0.105),
        *tap(sense, LOW),
        *via(ML, TOP_LOW, levels=(1,)), *box("metal1", ML - 0.08, TOP_LOW, ML + 0.08, TOP_Y),

        # Draw the keeper and the discharge device in the top band, which is otherwise empty
        *diffusion(keeper_vss, ML, TOP_Y, KEEPER_W), *diffusion(ML, ML + 0.51, TOP_Y, 0.3),
        *contacts(TOP_Y, keeper_vss, ML, ML + 0.51),
        *to_rail(keeper_vss, TOP_Y), *to_rail(ML + 0.51, TOP_Y),
        *gate(keeper, TOP_Y - 0.255, TOP_Y + 0.255, KEEPER_L),
        *gate(keeper_tap, TOP_MID - 0.15, TOP_Y, 0.3), *tap(keeper_tap, TOP_MID),
        *gate(discharge, TOP_HIGH - 0.15, TOP_Y + 0.33, 0.13), *tap(discharge, TOP_HIGH),
    ]
    return shapes


# Header slice: two 2 um fingers and the straps that join the row's paired rails
HEADER_L, HEADER_W = 0.3, 2.0
SLEEP = 0.46
HEADER = 1.03
DRAIN = HEADER + 1.36
STRAPS = {"vss": HEADER + 2.2, "vdd": HEADER + 2.7, "wl": HEADER + 3.2}
HEADER_WIDTH = HEADER + 3.63
HEADER_SPAN = (VDD[0] - 0.05, VDD[0] - 0.05 + HEADER_W)


def column(x, vddv):
    """Contacts up a drain column to VDDV, or up a source column to both VDD rails."""
    if vddv:
        ys, bar = (VDDV[0] + 0.11, VDDV[0] - 0.23, VDDV[0] - 0.57), (VDDV[0] - 0.79, VDDV[0])
    else:
        ys, bar = (VDD[0] + 0.11, VDD[0] + 0.45, VDD[0] + 0.79, VDD_TOP[0] + 0.11), (VDD[0], VDDV[0] - 0.18)
    return box("metal1", x - 0.08, bar[0], x + 0.08, bar[1]) + [
        shape for y in ys for shape in centred("cont", x, y, 0.16, 0.16)]


def header_shapes():
    fingers = (HEADER + 0.34, HEADER + 1.02)
    shapes = [
        *frame(HEADER_WIDTH),

        # Place a well tie under VDD, with the sleep line over it
        *centred("activ", SLEEP - 0.01, sum(VDD) / 2, 0.42, 0.3),
        *centred("cont", SLEEP - 0.01, sum(VDD) / 2, 0.16, 0.16),
        *box("metal2", SLEEP - 0.1, 0, SLEEP + 0.1, HEIGHT),

        # Draw the header fingers, drains outside, gates strapped below to the sleep line
        *box("activ", HEADER - 0.15, HEADER_SPAN[0], DRAIN + 0.15, HEADER_SPAN[1]),
        *box("psd", HEADER - 0.33, HEADER_SPAN[0] - 0.3, DRAIN + 0.33, HEADER_SPAN[1] + 0.3),
        *gate(fingers[0], HEADER_SPAN[0] - 0.18, HEADER_SPAN[1] + 0.18, HEADER_L),
        *gate(fingers[1], HEADER_SPAN[0] - 0.18, HEADER_SPAN[1] + 0.18, HEADER_L),
        *box("gatpoly", fingers[0] - 0.15, 1.85, fingers[1] + 0.15, HEADER_SPAN[0] - 0.18),
        *tap(fingers[0], 2.0), *via(SLEEP, 2.0, levels=(1,)), *wire(2.0, SLEEP, fingers[0]),
        *column(HEADER, True), *column(HEADER + 0.68, False), *column(DRAIN, True),

        # Strap the two VSS rails, the two VDD rails and the two wordline tracks
        *box("metal2", STRAPS["vss"] - 0.1, 0.3, STRAPS["vss"] + 0.1, HEIGHT - 0.3),
        *via(STRAPS["vss"], 0.3, levels=(1,)), *via(STRAPS["vss"], HEIGHT - 0.3, levels=(1,)),
        *box("metal1", STRAPS["vss"] - 0.145, HEIGHT - 0.405, STRAPS["vss"] + 0.145, HEIGHT),
        *box("metal2", STRAPS["vdd"] - 0.1, sum(VDD) / 2, STRAPS["vdd"] + 0.1, sum(VDD_TOP) / 2),
        *via(STRAPS["vdd"], sum(VDD) / 2, levels=(1,)), *via(STRAPS["vdd"], sum(VDD_TOP) / 2, levels=(1,)),
        *box("metal2", STRAPS["wl"] - 0.1, WL_LOW, STRAPS["wl"] + 0.1, HEIGHT - WL_LOW),
        *via(STRAPS["wl"], WL_LOW, levels=(2,)), *via(STRAPS["wl"], HEIGHT - WL_LOW, levels=(2,)),
    ]
    return shapes

