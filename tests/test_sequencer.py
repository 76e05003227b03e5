"""Sequencer directed test."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_MODELS = [CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v"]

# The same test runs on the RTL and on the routed netlist that the transistor
# benches use, which `make build` writes.
DESIGNS = {
    "rtl": ROOT / "rtl" / "ninta_seq.sv",
    "netlist": ROOT / "build" / "seq" / "ninta_seq.v",
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH (Icarus Verilog is required)")
    return path


@pytest.mark.parametrize("design", DESIGNS)
def test_sequencer(tmp_path, design):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    sources = [ROOT / "tests" / "seq_tb.sv", DESIGNS[design], *KIT_MODELS]
    for source in sources:
        if not source.is_file():
            hint = " (run make build)" if design == "netlist" else ""
            pytest.fail(f"missing source {source}{hint}")

    # Compile into the temporary folder
    image = tmp_path / "seq_tb.vvp"
    command = [iverilog, "-g2012", "-o", str(image), "-s", "seq_tb"]
    command += [str(source) for source in sources]
    print("compiling:", " ".join(command), flush=True)
    built = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)

    # Hide the kit models' ifnone notices, which concern specify paths that
    # are not simulated
    messages = (built.stdout + built.stderr).splitlines()
    shown = [line for line in messages if "sorry: ifnone" not in line]
    if shown:
        print("\n".join(shown), flush=True)
    print(f"{len(messages) - len(shown)} ifnone notices from the kit models hidden", flush=True)
    assert built.returncode == 0, "iverilog failed"

    # Run and read the final count
    print(f"running seq_tb on the {design}", flush=True)
    run = subprocess.run([vvp, "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    print(log, flush=True)
    (tmp_path / "seq_tb.log").write_text(log)
    assert run.returncode == 0, f"vvp exited with {run.returncode}"

    totals = re.findall(r"^seq_tb: (\d+) checks, (\d+) failures$", log, re.MULTILINE)
    assert totals, "seq_tb printed no final count"
    checks, failures = (int(value) for value in totals[-1])
    print(f"seq_tb: {checks} checks, {failures} failures", flush=True)
    assert checks > 0, "seq_tb ran no checks"
    assert failures == 0, f"seq_tb reported {failures} failures"
