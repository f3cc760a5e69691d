# ------------------------------------------------------------------
# test_div23_cml.py  Tests of the drawn CML cell testbench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import div  # noqa: E402
import div23_cml  # noqa: E402

HEADER = ".param vdd=1.14\n"
CELL = ".subckt div23_cml vdd vss inp inn modin p ib fo modout\n.ends\n"


def environment(tmp_path, monkeypatch, netlist):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_missing_cell_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch, ".subckt other a b\n.ends\n")
    with pytest.raises(div.BenchFailure):
        div23_cml.CellSetup()


def test_missing_header_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch, CELL)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(div.BenchFailure):
        div23_cml.CellSetup()


def test_deck_steps_p_and_judges_four_then_five(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch, CELL)
    setup = div23_cml.CellSetup()
    seen = {}

    def capture(setup, deck, name, vectors, clock, output, moduli, spans):
        seen.update(deck=deck, output=output, moduli=moduli, spans=spans)
        return True

    monkeypatch.setattr(div, "stepped_run", capture)
    setup.drive = div23_cml.clock_drive(setup)
    assert div23_cml.both_moduli(setup, 4.7e9) is True
    deck = seen["deck"]
    assert seen["moduli"] == (4, 5) and seen["output"] == "v(fo2)"
    assert f".include {div23_cml.LOAD_SOURCE}" in deck
    assert "X1 vdd 0 inp inn mod1 p ib fo1 mod0 div23_cml" in deck
    end = seen["spans"][0][1]
    assert f"Vp ps 0 pwl(0 0.0 {end:.6g} 0.0" in deck
    assert deck.rstrip().endswith(".end")
    assert "4.700 GHz" in deck
    assert f".include {div23_cml.BIAS_SOURCE}" in deck and "Xbias " in deck
    assert "sin(0.96 0.43 4700000000.0 0 0 0)" in deck
    assert "sin(0.96 0.43 4700000000.0 0 0 180)" in deck
    assert "Rtp sp inp 25" in deck and "Rtn sn inn 25" in deck


def test_drive_is_fixed_without_the_oscillator(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch, CELL)
    setup = div23_cml.CellSetup()

    def measured(setup):
        raise AssertionError("no oscillator to measure")

    monkeypatch.setattr(div, "measure_drive", measured)
    assert div23_cml.clock_drive(setup) == (0.43, 0.96)


def test_drive_is_measured_with_the_oscillator(tmp_path, monkeypatch):
    cells = CELL + "".join(f".subckt {cell} a\n.ends\n" for cell in div23_cml.OSCILLATOR_CELLS)
    environment(tmp_path, monkeypatch, cells)
    setup = div23_cml.CellSetup()
    monkeypatch.setattr(div, "measure_drive", lambda setup: (0.5021, 0.9974))
    assert div23_cml.clock_drive(setup) == (0.5021, 0.9974)
    assert f".include {div23_cml.BIAS_SOURCE}" not in setup.includes()


def test_deck_without_a_drive_fails(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch, CELL)
    setup = div23_cml.CellSetup()
    with pytest.raises(div.BenchFailure):
        div23_cml.both_moduli(setup, 4.7e9)


@pytest.mark.parametrize("passes", [True, False])
def test_bench_runs_the_row_point_alone(tmp_path, monkeypatch, capsys, passes):
    environment(tmp_path, monkeypatch, CELL)
    calls = []
    monkeypatch.setattr(div23_cml, "both_moduli",
                        lambda setup, freq, name="cml": calls.append(freq) or passes)
    div23_cml.main()
    assert calls == [4.7e9]
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"counts_ok = {int(passes)}"
    assert not any("fmax" in line for line in lines)
