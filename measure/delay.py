# Search delay and VDDV droop

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import ENTRIES
from measure.waves import read_table

MATCH = [f"v(m{row})" for row in range(ENTRIES)]
WAKE_LEVEL = 0.95


def measure(table, vdd, matched, after=0.0):
    half = vdd / 2
    end = table.span()[1]

    # Find the evaluate edge
    evaluate = table.crossing("v(eval)", half, rising=True, after=after)
    if evaluate is None:
        raise MeasureError(f"v(eval) never rises through {half:g} V after {after:g} s")

    # Check that the matched row holds
    low = table.minimum(MATCH[matched], evaluate, end)
    if low <= half:
        raise MeasureError(f"matched row {MATCH[matched]} falls to {low:.4g} V, "
                           f"below {half:g} V, after the evaluate edge")

    # Time the last mismatched row
    last, last_name = None, None
    for row, name in enumerate(MATCH):
        if row == matched:
            continue
        if table.value_at(name, evaluate) <= half:
            raise MeasureError(f"{name} is already below {half:g} V at the evaluate edge")
        fall = table.crossing(name, half, rising=False, after=evaluate)
        if fall is None:
            raise MeasureError(f"mismatched row {name} never falls through {half:g} V")
        if last is None or fall > last:
            last, last_name = fall, name
    note(f"evaluate edge at {evaluate * 1e9:.4f} ns, last fall {last_name} "
         f"at {last * 1e9:.4f} ns")

    droop = vdd - table.minimum("v(vddv)", evaluate, end)
    return (last - evaluate) * 1e9, droop * 1e3


# Time the gated rail from the fall of sleep to 95% of the supply
def wake(table, vdd):
    half = vdd / 2
    release = table.crossing("v(sleep)", half, rising=False)
    if release is None:
        raise MeasureError(f"v(sleep) never falls through {half:g} V")
    if table.value_at("v(vddv)", release) >= WAKE_LEVEL * vdd:
        raise MeasureError(f"v(vddv) is already above {WAKE_LEVEL:g} of the supply when sleep falls")
    ready = table.crossing("v(vddv)", WAKE_LEVEL * vdd, rising=True, after=release)
    if ready is None:
        raise MeasureError(f"v(vddv) never rises through {WAKE_LEVEL * vdd:g} V after sleep falls")
    note(f"sleep falls at {release * 1e9:.4f} ns, vddv up at {ready * 1e9:.4f} ns")
    return (ready - release) * 1e9


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.delay")
    parser.add_argument("--matched", type=int, required=True, help="the one matching row")
    parser.add_argument("--after", type=float, default=0.0,
                        help="take the first evaluate edge after this time in s")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--wake", action="store_true",
                        help="also time the gated rail after sleep falls")
    options = parser.parse_args(arguments)
    if not 0 <= options.matched < ENTRIES:
        raise MeasureError(f"--matched {options.matched} is not a row")

    vdd = supply(options.vdd)
    required = ["v(eval)", "v(vddv)"] + MATCH + (["v(sleep)"] if options.wake else [])
    table = read_table(run_folder() / "delay.dat", required)
    search_ns, droop_mv = measure(table, vdd, options.matched, options.after)
    wake_ns = wake(table, vdd) if options.wake else None
    figure("search_ns", search_ns)
    figure("droop_mv", droop_mv)
    if wake_ns is not None:
        figure("wake_ns", wake_ns)


if __name__ == "__main__":
    run("measure.delay", main)
