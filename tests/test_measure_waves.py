# Waveform table tests

import pytest

from measure import MeasureError
from measure.waves import read_table


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def pulse(tmp_path):
    # v(a): 0 until 1 ns, ramps to 1.2 V at 2 ns, holds, falls to 0 from 5 ns to 6 ns.
    # i(v1): constant -2 mA.
    names = ["time", "v(a)", "i(v1)"]
    rows = [(0, 0, -2e-3), (1e-9, 0, -2e-3), (2e-9, 1.2, -2e-3), (5e-9, 1.2, -2e-3),
            (6e-9, 0, -2e-3), (8e-9, 0, -2e-3)]
    return read_table(write(tmp_path / "pulse.dat", names, rows))


def test_crossings(pulse):
    rise = pulse.crossing("v(a)", 0.6, rising=True)
    fall = pulse.crossing("v(a)", 0.6, rising=False)
    print(f"rise {rise:.4e} s, fall {fall:.4e} s")
    assert rise == pytest.approx(1.5e-9)
    assert fall == pytest.approx(5.5e-9)
    assert pulse.crossing("v(a)", 0.3, rising=True) == pytest.approx(1.25e-9)
    assert pulse.crossing("v(a)", 0.6, rising=True, after=1.6e-9) is None
    assert pulse.crossing("v(a)", 0.6, rising=False, after=5.6e-9) is None


def test_window_figures(pulse):
    assert pulse.integral("i(v1)", 1e-9, 7e-9) == pytest.approx(-12e-12)
    assert pulse.integral("v(a)", 1e-9, 6e-9) == pytest.approx(1.2 * 4e-9)
    assert pulse.mean("v(a)", 1.5e-9, 2e-9) == pytest.approx(0.9)
    assert pulse.minimum("v(a)", 1.5e-9, 5.25e-9) == pytest.approx(0.6)
    assert pulse.maximum("v(a)", 0, 1.5e-9) == pytest.approx(0.6)
    assert pulse.value_at("v(a)", 5.75e-9) == pytest.approx(0.3)


def test_window_outside_table(pulse):
    with pytest.raises(MeasureError, match="outside the table"):
        pulse.integral("i(v1)", 1e-9, 9e-9)


def test_column_names(tmp_path):
    names = ["time", "V(XMACRO.M1)", "v(xmacro.m10)", "v(m11)", "v(xa.n)", "v(xb.n)"]
    table = read_table(write(tmp_path / "names.dat", names, [(0, 1, 2, 3, 4, 5), (1, 1, 2, 3, 4, 5)]))
    assert table.column("v(m1)")[0] == 1
    assert table.column("v(m10)")[0] == 2
    assert table.column("V(M11)")[0] == 3
    with pytest.raises(MeasureError, match="ambiguous"):
        table.column("v(n)")
    with pytest.raises(MeasureError, match="no column v\\(m2\\)"):
        table.column("v(m2)")


def test_extracted_names(tmp_path):
    names = ["time", "v(xrow.xmlsa_dis)", "v(xrow.ml)"]
    table = read_table(write(tmp_path / "row.dat", names, [(0, 0.1, 0.2), (1e-9, 0.3, 0.4)]))
    print(f"columns {table.names}")
    assert table.column("v(xrow.xmlsa.dis)") == [0.1, 0.3]
    assert table.column("v(xrow.ml)") == [0.2, 0.4]
    with pytest.raises(MeasureError, match="no column"):
        table.find("v(xrow.xcell0.d)")


def test_ngspice_layout(tmp_path):
    path = tmp_path / "spaced.dat"
    path.write_text(" time            v(a)           \n"
                    " 0.00000000e+00  1.00000000e+00 \n"
                    " 1.00000000e-09  2.00000000e+00 \n")
    assert read_table(path).value_at("v(a)", 0.5e-9) == pytest.approx(1.5)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 x\n", "line 3: 'x' is not a finite number"),
    ("time v(a)\n0 1\n1e-9 nan\n", "not a finite number"),
    ("time v(a)\n0 1\n1e-9 1 2\n", "line 3 has 3 fields"),
    ("time v(a)\n0 1\n1e-9\n", "line 3 has 1 fields"),
    ("0 1\n1e-9 2\n", "must name the columns"),
    ("v(a) time\n0 1\n1e-9 2\n", "must name the columns"),
    ("time v(a)\n0 1\n", "fewer than two rows"),
    ("time v(a)\n0 1\n2e-9 1\n1e-9 1\n", "time runs backwards"),
    ("", "empty file"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.dat")
    path = write(tmp_path / "short.dat", ["time", "v(a)"], [(0, 0), (1, 1)])
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        read_table(path, ["v(a)", "v(b)"])
