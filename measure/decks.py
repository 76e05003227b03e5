# Decks run by command benches

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError
from measure.post import note, tool

ROOT = Path(__file__).resolve().parents[1]

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_FAILURE = re.compile(r"(^error|\berror:|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|can't find|not found|\bfailed!)",
                           re.IGNORECASE | re.MULTILINE)


# Names of the subcircuits in a netlist
def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


# Inline a deck's own includes, dropping files whose blocks the netlist provides
def inline(path, provided, depth=0):
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = Path(os.path.expandvars(found.group(1)))
        if "$" in str(target):
            raise MeasureError(f"{path}: unset variable in {line.strip()}")
        if not target.is_absolute():
            target = (path.parent / target).resolve()
        if not target.is_file():
            raise MeasureError(f"{path}: included file {target} does not exist")

        # Keep kit files as includes, and drop blocks that the signoff netlist provides
        if not str(target).startswith(str(ROOT)):
            lines.append(f".include {target}")
            continue
        inner = target.read_text()
        defined = subcircuits(inner)
        if defined and defined <= provided:
            lines.append(f"* {target.name} comes from the signoff netlist")
            continue
        lines.append(f"* from {target.relative_to(ROOT)}")
        lines.extend(inline(target, provided, depth + 1).splitlines())
    return "\n".join(lines)


# Write a runnable deck: title, corner header, netlist, then the deck's body
def write_deck(source, folder, header, netlist, provided, extra=""):
    body = inline(source, provided).splitlines()
    if not body or not body[0].strip() or body[0].lstrip().startswith((".", "*")):
        raise MeasureError(f"{source}: the first line must be a title")
    text = [body[0], f".include {header}", f".include {netlist}"]
    if extra:
        text.append(extra)
    text.extend(body[1:])
    deck = folder / Path(source).name
    deck.write_text("\n".join(text) + "\n")
    return deck


# Give the run folder the kit's device libraries
def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]
    for library in libraries:
        if not (osdi / library).is_file():
            raise MeasureError(f"missing device library {osdi / library}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / library}" for library in libraries]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# Run one deck and return its log
def ngspice(deck, label):
    folder = deck.parent
    environment = dict(os.environ, PDK="ihp-sg13g2")
    note(f"{label}: running {deck.name}")
    done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck.name}, "
                           f"see {deck.stem}.log")
    failure = SPICE_FAILURE.search(log)
    if failure:
        line = log[:failure.end()].splitlines()[-1].strip()
        raise MeasureError(f"{deck.name}: ngspice reported '{line}', see {deck.stem}.log")
    return log



def signoff_file(variable):
    text = os.environ.get(variable)
    if not text:
        raise MeasureError(f"{variable} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{variable} {text} is not a file")
    return path
