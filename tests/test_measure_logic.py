import pytest

from measure import MeasureError
from measure.logic import logic_failures, unknown_outputs
from posts import figures, post

LOGIC_LOG = """ninta_logic_tb: exact searches
FAIL exact searches, edge 44 at 870.000 ns: hit 1 index 10, expected 1 4
ninta_logic_tb: wake 8.00 ns, 116 searches, 20 writes, 1194 checks, 1 failures
"""


def test_logic_count():
    assert logic_failures(LOGIC_LOG, "case") == 1


def test_logic_count_missing():
    with pytest.raises(MeasureError, match="0 final counts"):
        logic_failures("ninta_logic_tb: exact searches\n", "case")


def test_logic_count_twice():
    with pytest.raises(MeasureError, match="2 final counts"):
        logic_failures(LOGIC_LOG + LOGIC_LOG, "case")


def test_logic_ran_nothing():
    log = "ninta_logic_tb: wake 8.00 ns, 0 searches, 0 writes, 0 checks, 0 failures\n"
    with pytest.raises(MeasureError, match="ran 0 checks"):
        logic_failures(log, "case")


def test_reset_count():
    log = ("UNKNOWN reset asserted at 1.000 ns: 3 output bits\n"
           "ninta_reset_tb: 15 samples, 3 unknown output bits\n")
    assert unknown_outputs(log, "case") == 3


def test_reset_count_garbled():
    with pytest.raises(MeasureError, match="0 final counts"):
        unknown_outputs("ninta_reset_tb: 15 samples, some unknown output bits\n", "case")


# Run both testbenches on the RTL and on the netlist that make build writes
def test_logic_bench(tmp_path):
    values = figures(post("logic", [], tmp_path))
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0


def test_logic_bench_missing_netlist(tmp_path):
    done = post("logic", ["--netlist", str(tmp_path / "absent.v")], tmp_path)
    assert done.returncode != 0
    assert "missing source" in done.stderr
