# Sequencer flow figures

import argparse
import math
import re
from pathlib import Path

from measure import MeasureError
from measure.leakage import read_cells
from measure.post import figure, note, run, run_folder

CORNERS = ("slow", "fast")
TIMING_KEYS = ("liberty", "setup_slack_ns", "hold_slack_ns", "setup_from", "setup_to", "hold_from", "hold_to")
DECAP = re.compile(r"sg13g2_decap_\d+")

# A slack beyond this many ns means that the report is not of this design
SLACK_RANGE = 1000.0


# Count the violations of the router's check
def read_violations(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such route check report") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    count = 0
    for number, line in enumerate(lines, 1):
        if line.startswith("violation type: ") and line[16:].strip():
            count += 1
        elif re.fullmatch(r"\tsrcs:.*", line) or re.fullmatch(r"\tbbox = \(.*\) on Layer \S+", line):
            if count == 0:
                raise MeasureError(f"{path}:{number}: {line.strip()!r} comes before any violation")
        elif line.strip():
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
    return count


# Read one corner's slack report
def read_timing(path, corner):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such timing report") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    values = {}
    for number, line in enumerate(lines, 1):
        key, _, value = line.strip().partition(" ")
        if key not in TIMING_KEYS or not value.strip():
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
        if key in values:
            raise MeasureError(f"{path}:{number}: {key} is given twice")
        values[key] = value.strip()
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")

    # Check that the run read this corner's Liberty
    liberty = Path(values["liberty"]).name
    if f"_{corner}_" not in liberty:
        raise MeasureError(f"{path}: timed with {liberty}, not the {corner} Liberty")

    slacks = {}
    for key in ("setup_from", "setup_to", "hold_from", "hold_to"):
        if values[key] == "none" or len(values[key].split()) != 1:
            raise MeasureError(f"{path}: {key} {values[key]!r} names no pin or port")
        slacks[key] = values[key]
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if values[key] == "none":
            raise MeasureError(f"{path}: {key} none, so no path was timed")
        try:
            slack = float(values[key])
        except ValueError:
            raise MeasureError(f"{path}: {key} {values[key]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_RANGE:
            raise MeasureError(f"{path}: {key} {values[key]} ns is out of range")
        slacks[key] = slack
    return slacks


# Count the decap cells placed
def decap_cells(path):
    counts = read_cells(path)["ninta_seq"]
    if not isinstance(counts, dict) or not counts or not all(
            isinstance(count, int) and count >= 0 for count in counts.values()):
        raise MeasureError(f"{path}: module ninta_seq has no cell counts (num_cells_by_type)")
    placed = sum(counts.values())
    decaps = sum(count for cell, count in counts.items() if DECAP.fullmatch(cell.lstrip("\\")))
    note(f"{placed} placed instances of {len(counts)} cells, {decaps} of them decap cells")
    return decaps


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("folder", nargs="?", help="flow output folder (default: SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    folder = Path(options.folder) if options.folder else run_folder()
    reports = folder / "signoff"
    if not reports.is_dir():
        raise MeasureError(f"{reports}: no report folder (did flow/run.sh finish?)")

    violations = read_violations(reports / "route_drc.rpt")
    decaps = decap_cells(reports / "cells.json")
    setup = {}
    hold = {}
    for corner in CORNERS:
        slacks = read_timing(reports / f"timing_{corner}.rpt", corner)
        setup[corner] = slacks["setup_slack_ns"]
        hold[corner] = slacks["hold_slack_ns"]
        note(f"{corner}: setup slack {setup[corner]:.4f} ns from {slacks['setup_from']} to {slacks['setup_to']}, "
             f"hold slack {hold[corner]:.4f} ns from {slacks['hold_from']} to {slacks['hold_to']}")

    # Name the worst corner of each
    worst_setup = min(setup, key=setup.get)
    worst_hold = min(hold, key=hold.get)
    note(f"worst setup at the {worst_setup} corner, worst hold at the {worst_hold} corner")
    figure("route_violations", violations)
    figure("setup_slack_ns", setup[worst_setup])
    figure("hold_slack_ns", hold[worst_hold])
    figure("decap_cells", decaps)


if __name__ == "__main__":
    run("measure.flow", main)
