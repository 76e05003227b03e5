# Search delay and VDDV droop

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.reference import ENTRIES
from measure.waves import read_table

MATCH = [f"v(m{row})" for row in range(ENTRIES)]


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


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.delay")
    parser.add_argument("--matched", type=int, required=True, help="the one matching row")
    parser.add_argument("--after", type=float, default=0.0,
                        help="take the first evaluate edge after this time in s")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)
    if not 0 <= options.matched < ENTRIES:
        raise MeasureError(f"--matched {options.matched} is not a row")

    vdd = supply(options.vdd)
    required = ["v(eval)", "v(vddv)"] + MATCH
    table = read_table(run_folder() / "delay.dat", required)
    search_ns, droop_mv = measure(table, vdd, options.matched, options.after)
    figure("search_ns", search_ns)
    figure("droop_mv", droop_mv)


if __name__ == "__main__":
    run("measure.delay", main)
