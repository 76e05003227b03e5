# Common post-script code

import math
import os
import resource
import shutil
import sys
from pathlib import Path

from measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} not found on PATH")
    return path


def supply(given=None):
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply voltage {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply voltage {text!r} must be positive")
    return vdd


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


# CPU time of this process and of every subprocess that has ended, in seconds
def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run(name, body):
    try:
        body(sys.argv[1:])
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    note(f"{name}: CPU time {cpu_seconds():.1f} s, subprocesses included")
