# Row bench: one-bit mismatch delay and discharge release

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.waves import read_table

BITS = 16
LINES = [f"v(sl{side}_{bit})" for bit in range(BITS) for side in (1, 0)]

# The discharge device is taken as released at 20% of the supply, well under its
# threshold, and a search line as back up at 80%, where its PMOS is nearly off.
DISCHARGE_LEVEL = 0.2
LINE_LEVEL = 0.8

# The match output counts as released once it moves 10% of the supply off its evaluated level
RELEASE_STEP = 0.1


def measure(table, vdd):
    half = vdd / 2
    rise = table.crossing("v(eval)", half, rising=True)
    if rise is None:
        raise MeasureError(f"v(eval) never rises through {half:g} V")
    fall = table.crossing("v(eval)", half, rising=False, after=rise)
    if fall is None:
        raise MeasureError(f"v(eval) never falls through {half:g} V after {rise:g} s")

    # Time the mismatched row
    if table.value_at("v(match)", rise) <= half:
        raise MeasureError(f"v(match) is already below {half:g} V at the evaluate edge")
    sensed = table.crossing("v(match)", half, rising=False, after=rise)
    if sensed is None or sensed > fall:
        raise MeasureError("v(match) never falls through the half supply while eval is high")

    # Find the last search line back up
    last, last_name = None, None
    for name in LINES:
        if table.minimum(name, rise, fall) > half:
            continue
        back = table.crossing(name, LINE_LEVEL * vdd, rising=True, after=fall)
        if back is None:
            raise MeasureError(f"{name} never rises back through {LINE_LEVEL * vdd:g} V")
        if last is None or back > last:
            last, last_name = back, name
    if last is None:
        raise MeasureError("no search line fell while eval was high")

    # Time the discharge release
    release = table.crossing("v(xrow.xmlsa.dis)", DISCHARGE_LEVEL * vdd, rising=True, after=fall)
    if release is None:
        raise MeasureError("the discharge gate never rises after eval falls")

    # Time the match output leaving its evaluated level
    evaluated = table.value_at("v(match)", fall)
    rising = evaluated <= half
    level = evaluated + RELEASE_STEP * vdd if rising else evaluated - RELEASE_STEP * vdd
    leaves = table.crossing("v(match)", level, rising=rising, after=fall)
    if leaves is None:
        raise MeasureError(f"v(match) never leaves {evaluated:.4g} V by {RELEASE_STEP * vdd:g} V "
                           f"after eval falls at {fall * 1e9:.4f} ns")
    note(f"evaluate at {rise * 1e9:.4f} ns, match falls at {sensed * 1e9:.4f} ns, "
         f"{last_name} back at {last * 1e9:.4f} ns, discharge at {release * 1e9:.4f} ns, "
         f"eval falls at {fall * 1e9:.4f} ns, match leaves its level at {leaves * 1e9:.4f} ns")
    return (sensed - rise) * 1e9, (release - last) * 1e9, (leaves - fall) * 1e9


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.row")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    vdd = supply(options.vdd)
    table = read_table(run_folder() / "row.dat", ["v(eval)", "v(match)", "v(xrow.xmlsa.dis)"] + LINES)
    search_ns, release_ns, hold_ns = measure(table, vdd)
    figure("search_ns", search_ns)
    figure("release_ns", release_ns)
    figure("hold_ns", hold_ns)


if __name__ == "__main__":
    run("measure.row", main)
