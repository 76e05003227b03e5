# Sequencer logic bench and reset test

import argparse
import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError
from measure.post import figure, note, run, run_folder, tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ninta_seq.sv"
MODEL = ROOT / "model" / "ninta_model.sv"
LOGIC_BENCH = ROOT / "bench" / "logic" / "ninta_logic_tb.sv"
RESET_BENCH = ROOT / "bench" / "logic" / "ninta_reset_tb.sv"

# Power-good delays from enable: the limit, and a fast wake that moves pg to other clock phases
WAKE_NS = (8.0, 4.0)

LOGIC_TOTAL = re.compile(r"^ninta_logic_tb: wake ([0-9.]+) ns, (\d+) searches, (\d+) writes, "
                         r"(\d+) checks, (\d+) failures$", re.MULTILINE)
RESET_TOTAL = re.compile(r"^ninta_reset_tb: (\d+) samples, (\d+) unknown output bits$", re.MULTILINE)


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def simulate(folder, name, top, sources, plusargs=()):
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"missing source {source}")

    # Compile
    image = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", top] + [str(s) for s in sources]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    messages = [line for line in (built.stdout + built.stderr).splitlines()
                if "sorry: ifnone" not in line]
    (folder / f"{name}.compile.log").write_text("\n".join(messages) + "\n")
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed on {name}: " + " | ".join(messages[-5:]))

    # Run
    note(f"logic: running {name}")
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode} on {name}, see {name}.log")
    return log


def logic_failures(log, name):
    totals = LOGIC_TOTAL.findall(log)
    if len(totals) != 1:
        raise MeasureError(f"{name} printed {len(totals)} final counts, not one")
    _, searches, writes, checks, failures = (float(totals[0][0]), *map(int, totals[0][1:]))
    if checks == 0 or searches == 0 or writes == 0:
        raise MeasureError(f"{name} ran {checks} checks, {searches} searches and {writes} writes")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            note(f"{name}: {line}")
    note(f"{name}: {searches} searches, {writes} writes, {checks} checks, {failures} failures")
    return failures


def unknown_outputs(log, name):
    totals = RESET_TOTAL.findall(log)
    if len(totals) != 1:
        raise MeasureError(f"{name} printed {len(totals)} final counts, not one")
    samples, unknown = map(int, totals[0])
    if samples == 0:
        raise MeasureError(f"{name} took no samples")
    for line in log.splitlines():
        if line.startswith("UNKNOWN"):
            note(f"{name}: {line}")
    note(f"{name}: {samples} samples, {unknown} unknown output bits")
    return unknown


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.logic")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "seq" / "ninta_seq.v",
                        help="gate netlist of the sequencer (written by make build)")
    options = parser.parse_args(arguments)
    folder = run_folder()
    models = kit_models()

    # Run the self-checking bench on the RTL at each wake delay, and on the netlist
    failures = 0
    for wake in WAKE_NS:
        name = f"logic_rtl_wake{wake:g}"
        log = simulate(folder, name, "ninta_logic_tb", [LOGIC_BENCH, RTL, MODEL],
                       [f"+wake_ns={wake}"])
        failures += logic_failures(log, name)
    name = f"logic_netlist_wake{WAKE_NS[0]:g}"
    log = simulate(folder, name, "ninta_logic_tb", [LOGIC_BENCH, options.netlist, MODEL, *models],
                   [f"+wake_ns={WAKE_NS[0]}"])
    failures += logic_failures(log, name)

    # Run the reset test on the RTL and on the netlist
    unknown = 0
    unknown += unknown_outputs(simulate(folder, "reset_rtl", "ninta_reset_tb", [RESET_BENCH, RTL]),
                               "reset_rtl")
    unknown += unknown_outputs(simulate(folder, "reset_netlist", "ninta_reset_tb",
                                        [RESET_BENCH, options.netlist, *models]), "reset_netlist")

    figure("failures", failures)
    figure("unknown_outputs", unknown)


if __name__ == "__main__":
    run("measure.logic", main)
