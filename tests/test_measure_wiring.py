# Extracted wiring capacitance tests

import pytest

from measure import MeasureError
from measure.wiring import main, wiring

CASE = "tests/cases/wiring.spice"


def test_sums(capsys):
    total = wiring(CASE)
    print(f"totals {dict(total)}")
    assert total["a"] == pytest.approx(1.75e-15)
    assert total["b"] == pytest.approx(2.25e-15)
    capsys.readouterr()
    main([CASE, "a", "B"])
    assert capsys.readouterr().out.splitlines() == ["a = 1.750 fF", "B = 2.250 fF"]


def test_missing_net_and_garbage(tmp_path):
    with pytest.raises(MeasureError, match="no capacitor on net c"):
        main([CASE, "c"])
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 a vss lots\n")
    with pytest.raises(MeasureError, match="cannot be read"):
        wiring(bad)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no capacitors"):
        wiring(empty)
