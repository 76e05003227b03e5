# Search energy

import argparse

from measure import MeasureError
from measure.post import figure, note, run, run_folder, supply
from measure.waves import read_table

SUPPLY = "i(vmacro)"


def measure(table, vdd, start, period, searches):
    stop = start + searches * period

    # ngspice gives a source's branch current as negative while it delivers power.
    charge = -table.integral(SUPPLY, start, stop)
    if charge <= 0:
        raise MeasureError(f"the supply takes in {-charge:.4g} C from {start:g} s to {stop:g} s "
                           f"instead of delivering it (check the sign of {SUPPLY})")
    note(f"{charge * 1e12:.4g} pC delivered from {start * 1e9:g} ns to {stop * 1e9:g} ns")
    return vdd * charge / searches * 1e12


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.energy")
    parser.add_argument("--start", type=float, required=True, help="first search edge in s")
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--searches", type=int, required=True, help="searches in the window")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    options = parser.parse_args(arguments)
    if options.period <= 0 or options.searches <= 0:
        raise MeasureError("--period and --searches must be positive")

    vdd = supply(options.vdd)
    table = read_table(run_folder() / "energy.dat", [SUPPLY])
    figure("search_pj", measure(table, vdd, options.start, options.period, options.searches))


if __name__ == "__main__":
    run("measure.energy", main)
