# Deck writing tests

from pathlib import Path

import pytest

from measure import MeasureError
from measure import decks


def test_inline(tmp_path, monkeypatch):
    print("project blocks from the netlist are dropped, others inlined, kit files kept")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    (tmp_path / "kit").mkdir()
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "bench").mkdir()
    monkeypatch.setattr(decks, "ROOT", root)
    (root / "spice" / "block.spice").write_text("* block\n.subckt block a\n.ends block\n")
    (root / "spice" / "top.spice").write_text(
        "* top\n.include block.spice\n.subckt top a\nXb a block\n.ends top\n")
    (tmp_path / "kit" / "cells.spice").write_text("* kit\n")
    (root / "bench" / "deck.sp").write_text(
        f"Title of the deck\n.include ../spice/top.spice\n.include {tmp_path}/kit/cells.spice\n"
        "V1 a 0 1\n.end\n")
    deck = decks.write_deck(root / "bench" / "deck.sp", tmp_path, Path("/h.spice"),
                            Path("/n.spice"), {"block"})
    text = deck.read_text().splitlines()
    assert text[:3] == ["Title of the deck", ".include /h.spice", ".include /n.spice"]
    assert ".subckt top a" in text
    assert ".subckt block a" not in text
    assert f".include {tmp_path}/kit/cells.spice" in text

    print("a missing include fails")
    (root / "bench" / "deck.sp").write_text("Title\n.include ../spice/gone.spice\n.end\n")
    with pytest.raises(MeasureError, match="does not exist"):
        decks.write_deck(root / "bench" / "deck.sp", tmp_path, Path("/h"), Path("/n"), set())


def test_ngspice_failures(tmp_path, monkeypatch):
    print("a log that reports a failed measure or a stopped transient fails the run")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.end\n")
    for log in ("meas tran t1 when v(a)=0.5 rise=1 failed!\n",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n"):
        script = tmp_path / "ngspice"
        script.write_text(f"#!/bin/sh\nprintf '{log}'\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
        with pytest.raises(MeasureError, match="ngspice reported"):
            decks.ngspice(deck, "test")

    script.write_text("#!/bin/sh\nexit 3\n")
    with pytest.raises(MeasureError, match="exited with 3"):
        decks.ngspice(deck, "test")
