# Wire capacitance of nets in an extracted netlist

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from measure import MeasureError
from measure.post import run

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)(f|F)?", text, re.IGNORECASE)
    if not match:
        raise MeasureError(f"capacitor value {text!r} cannot be read")
    try:
        number = float(match[1])
    except ValueError:
        raise MeasureError(f"capacitor value {text!r} cannot be read") from None
    return number * SCALE[match[2].lower()]


# Sum each net's capacitors, to ground and to other nets alike
def wiring(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    total = Counter()
    capacitors = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path}: capacitor line {line!r} has no value")
        farads = value(fields[3])
        total[fields[1].lower()] += farads
        total[fields[2].lower()] += farads
        capacitors += 1
    if not capacitors:
        raise MeasureError(f"{path}: no capacitors")
    return total


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args(arguments)

    total = wiring(options.netlist)
    for net in options.nets:
        if net.lower() not in total:
            raise MeasureError(f"{options.netlist}: no capacitor on net {net}")
        print(f"{net} = {total[net.lower()] * 1e15:.3f} fF")


if __name__ == "__main__":
    run("measure.wiring", main)
