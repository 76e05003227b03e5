# Post-script test helpers

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"


# Run one post script as signoff does
def post(module, arguments, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"measure.{module} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failed(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


# Sample piecewise-linear signals on a common grid
def write_table(path, signals, stop, step):
    names = ["time"] + list(signals)
    count = round(stop / step)
    rows = [" ".join(names)]
    for i in range(count + 1):
        when = i * step
        values = [when] + [linear(points, when) for points in signals.values()]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


# Write a table with a row at every corner point, so that steps stay sharp
def write_points(path, signals):
    times = sorted({time for points in signals.values() for time, _ in points})
    rows = [" ".join(["time"] + list(signals))]
    for when in times:
        values = [linear(points, when) for points in signals.values()]
        rows.append(" ".join(f"{value:.12e}" for value in [when] + values))
    path.write_text("\n".join(rows) + "\n")


def linear(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


NS = 1e-9


def rewrite(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))
