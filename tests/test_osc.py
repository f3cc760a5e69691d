# ------------------------------------------------------------------
# test_osc.py  Known-answer tests of the oscillator bench
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import osc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(5, 9, 161)


def single_pole(pole_hz, gain=1.0):
    return gain / (1 + 1j * SWEEP / pole_hz)


def bench_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in osc.REQUIRED_CELLS + ("coil_pi",)))
    return header, netlist


def run_port(monkeypatch, tmp_path, case_files):
    """control_port with each simulation replaced by a copy of the next case file."""
    header, netlist = bench_files(tmp_path)
    queue = list(case_files)

    def fake_simulate(deck, workdir, name):
        shutil.copy(CASES / queue.pop(0), Path(workdir) / f"{name}.dat")

    monkeypatch.setattr(osc, "simulate", fake_simulate)
    monkeypatch.setattr(osc, "PORT_BANDS", (0,))
    monkeypatch.setattr(osc, "PORT_VTUNES", tuple(0.3 + 0.1 * k for k in range(len(queue))))
    return osc.control_port(header, netlist, tmp_path / "run")


# ------------------------------------------------------------------
# Port pole
# ------------------------------------------------------------------

def test_single_pole_is_found():
    pole = osc.port_pole_hz(SWEEP, np.full(SWEEP.size, 0.2), 0.2 * single_pole(20e6))
    assert pole == pytest.approx(20e6, rel=0.01)


def test_two_poles_give_the_combined_corner():
    transfer = single_pole(10e6) * single_pole(40e6)
    exact = 10e6 * np.sqrt((np.sqrt(353.0) - 17.0) / 2)
    assert osc.port_pole_hz(SWEEP, np.ones(SWEEP.size), transfer) == pytest.approx(exact, rel=0.01)


def test_swapped_vtune_and_control_fail():
    with pytest.raises(osc.BenchFailure):
        osc.port_pole_hz(SWEEP, single_pole(20e6), np.ones(SWEEP.size))


def test_control_that_does_not_follow_vtune_fails():
    with pytest.raises(osc.BenchFailure, match="low frequency"):
        osc.port_pole_hz(SWEEP, np.ones(SWEEP.size), single_pole(20e6, gain=0.5))


def test_pole_above_the_sweep_fails():
    with pytest.raises(osc.BenchFailure):
        osc.port_pole_hz(SWEEP, np.ones(SWEEP.size), single_pole(5e9))


def test_nan_in_the_sweep_fails():
    control = single_pole(20e6)
    control[40] = np.nan
    with pytest.raises(osc.BenchFailure):
        osc.port_pole_hz(SWEEP, np.ones(SWEEP.size), control)


def test_port_reads_its_sweep_file(monkeypatch, tmp_path):
    pole = run_port(monkeypatch, tmp_path, ["osc_port_20meg.txt"])
    assert pole == pytest.approx(20e6, rel=0.01)


@pytest.mark.parametrize("order", [("osc_port_20meg.txt", "osc_port_9meg.txt"),
                                   ("osc_port_9meg.txt", "osc_port_20meg.txt")])
def test_port_keeps_the_lowest_pole_in_either_order(monkeypatch, tmp_path, order):
    assert run_port(monkeypatch, tmp_path, order) == pytest.approx(9e6, rel=0.01)


def test_garbled_sweep_file_fails(monkeypatch, tmp_path):
    with pytest.raises(osc.BenchFailure):
        run_port(monkeypatch, tmp_path, ["osc_port_garbled.txt"])


def test_missing_sweep_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "simulate", lambda deck, workdir, name: None)
    header, netlist = bench_files(tmp_path)
    with pytest.raises(osc.BenchFailure, match="no such file"):
        osc.control_port(header, netlist, tmp_path / "run")


# ------------------------------------------------------------------
# Thin-oxide voltage
# ------------------------------------------------------------------

def oxide_vectors(first, second):
    time = np.linspace(0, 10e-9, 10001)
    vectors = {name: np.full(time.size, 0.6) for pair in osc.OXIDE_PAIRS for name in pair}
    vectors[osc.OXIDE_PAIRS[0][0]] = 0.6 + first * np.sin(2 * np.pi * 4e9 * time)
    vectors[osc.OXIDE_PAIRS[2][1]] = 0.6 - second * np.sin(2 * np.pi * 4e9 * time)
    return time, vectors


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_oxide_takes_the_largest_pair_in_either_order(first, second):
    time, vectors = oxide_vectors(first, second)
    assert osc.oxide_voltage(vectors, time >= 0) == pytest.approx(1.5, abs=0.002)


def test_oxide_ignores_the_start_up():
    time, vectors = oxide_vectors(1.2, 1.0)
    gate, _ = osc.OXIDE_PAIRS[4]
    vectors[gate][:1000] = 3.0
    assert osc.oxide_voltage(vectors, time >= 2e-9) == pytest.approx(1.2, abs=0.002)


def test_oxide_with_a_missing_probe_fails():
    time, vectors = oxide_vectors(1.2, 1.0)
    del vectors[osc.OXIDE_PAIRS[5][1]]
    with pytest.raises(osc.BenchFailure, match="missing"):
        osc.oxide_voltage(vectors, time >= 0)
