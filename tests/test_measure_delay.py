# Delay post-script tests

import pytest

from posts import NS, failed, figures, post, write_table


def delay_signals(latest=9, dips=(1.15, 1.11), matched_low=None):
    # Eval falls at 0.55 ns and rises through 0.6 V at 2.1 ns.
    signals = {"v(eval)": [(0, 1.2), (0.5 * NS, 1.2), (0.6 * NS, 0), (2.0 * NS, 0), (2.2 * NS, 1.2)]}
    for row in range(16):
        if row == 3:
            points = [(0, 1.2)]
            if matched_low is not None:
                points += [(5.0 * NS, 1.2), (5.2 * NS, matched_low), (5.4 * NS, 1.2)]
        else:
            # Every mismatched row falls through 0.6 V by 3.35 ns, the latest one at 4.7 ns,
            # and rises again at 6.1 ns. Row 0 also dips before the evaluate edge.
            start = 4.6 * NS if row == latest else (2.5 + 0.05 * row) * NS
            points = [(0, 1.2), (start, 1.2), (start + 0.2 * NS, 0), (6.0 * NS, 0), (6.2 * NS, 1.2)]
            if row == 0:
                points = [(0, 1.2), (1.0 * NS, 1.2), (1.2 * NS, 0), (1.4 * NS, 1.2)] + points[1:]
        signals[f"v(xmacro.m{row})"] = points

    # VDDV dips to 0.9 V before the evaluate edge, then twice after it.
    signals["v(xmacro.vddv)"] = [
        (0, 1.2), (1.0 * NS, 0.9), (1.5 * NS, 1.2), (3.0 * NS, dips[0]), (3.5 * NS, 1.2),
        (4.0 * NS, dips[1]), (4.5 * NS, 1.2), (8.0 * NS, 1.2)]
    return signals


@pytest.mark.parametrize("latest", [1, 14])
@pytest.mark.parametrize("dips", [(1.15, 1.11), (1.11, 1.15)])
def test_delay(tmp_path, latest, dips):
    write_table(tmp_path / "delay.dat", delay_signals(latest, dips), 8 * NS, 0.1 * NS)
    values = figures(post("delay", ["--matched", "3"], tmp_path))
    assert values["search_ns"] == pytest.approx(4.7 - 2.1, abs=1e-4)
    assert values["droop_mv"] == pytest.approx(90, abs=1e-3)


def test_delay_after(tmp_path):
    # Take the second evaluate edge, at 7.1 ns, where every row falls 0.5 ns later.
    signals = delay_signals()
    signals["v(eval)"] += [(6.5 * NS, 1.2), (6.6 * NS, 0), (7.0 * NS, 0), (7.2 * NS, 1.2)]
    for row in range(16):
        if row != 3:
            signals[f"v(xmacro.m{row})"] += [(7.5 * NS, 1.2), (7.7 * NS, 0)]
    write_table(tmp_path / "delay.dat", signals, 9 * NS, 0.1 * NS)
    values = figures(post("delay", ["--matched", "3", "--after", "5e-9"], tmp_path))
    assert values["search_ns"] == pytest.approx(7.6 - 7.1, abs=1e-4)
    assert values["droop_mv"] == pytest.approx(0, abs=1e-3)


def test_delay_supply_argument(tmp_path):
    # At 2.4 V the half level is 1.2 V, which the matched row only touches.
    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path, vdd="2.4"), "falls to 1.2 V, below 1.2 V")
    failed(post("delay", ["--matched", "3"], tmp_path, vdd=None), "SIGNOFF_VDD")
    values = figures(post("delay", ["--matched", "3", "--vdd", "1.2"], tmp_path, vdd=None))
    assert values["search_ns"] == pytest.approx(2.6, abs=1e-4)


def test_delay_matched_row_falls(tmp_path):
    write_table(tmp_path / "delay.dat", delay_signals(matched_low=0.5), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path), "matched row v(m3) falls to 0.5")

    # A matched row that dips but stays above 0.6 V passes.
    write_table(tmp_path / "delay.dat", delay_signals(matched_low=0.7), 8 * NS, 0.1 * NS)
    assert figures(post("delay", ["--matched", "3"], tmp_path))["search_ns"] == pytest.approx(2.6, abs=1e-4)


def test_delay_wrong_matched_row(tmp_path):
    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "4"], tmp_path), "matched row v(m4) falls")
    failed(post("delay", ["--matched", "16"], tmp_path), "is not a row")


def test_delay_bad_inputs(tmp_path):
    failed(post("delay", ["--matched", "3"], tmp_path), "delay.dat: no such file")

    signals = delay_signals()
    del signals["v(xmacro.m7)"]
    write_table(tmp_path / "delay.dat", signals, 8 * NS, 0.1 * NS)
    failed(post("delay", ["--matched", "3"], tmp_path), "no column v(m7)")

    write_table(tmp_path / "delay.dat", delay_signals(), 8 * NS, 0.1 * NS)
    lines = (tmp_path / "delay.dat").read_text().splitlines()
    lines[30] = lines[30][:40]
    (tmp_path / "delay.dat").write_text("\n".join(lines) + "\n")
    failed(post("delay", ["--matched", "3"], tmp_path), "line 31 has")

    failed(post("delay", ["--matched", "3"], tmp_path / "absent"), "is not a folder")
