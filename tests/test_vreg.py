# ------------------------------------------------------------------
# test_vreg.py  Known-answer tests of the regulator bench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import vreg  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.logspace(3, 10, 281)


def two_pole(freq, gain=100.0, first=1e6, second=100e6):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain=100.0, first=1e6, second=100e6):
    low, high = first, 10 * gain * first
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, gain, first, second)) > 1 else (low, middle)
    unity = np.sqrt(low * high)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


# ------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------

def test_two_pole_loop_from_file():
    freq, vectors = measure.read_wrdata(CASES / "vreg_loop_two_pole.dat", ["loop"])
    unity, margin = vreg.phase_margin(freq, vectors["loop"])
    exact_unity, exact = exact_margin()
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.5)


@pytest.mark.parametrize("second", [50e6, 200e6])
def test_second_pole_moves_the_margin(second):
    unity, margin = vreg.phase_margin(SWEEP, two_pole(SWEEP, second=second))
    assert margin == pytest.approx(exact_margin(second=second)[1], abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(vreg.RegulatorFailure, match="not negative"):
        vreg.phase_margin(SWEEP, -two_pole(SWEEP))


def test_loop_below_one_fails():
    with pytest.raises(vreg.RegulatorFailure, match="no loop"):
        vreg.phase_margin(SWEEP, two_pole(SWEEP, gain=0.5))


def test_garbled_loop_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "vreg_loop_garbled.dat", ["loop"])


def test_short_or_nan_sweep_fails():
    loop = two_pole(SWEEP)
    loop[100] = np.nan
    with pytest.raises(vreg.RegulatorFailure, match="non-finite"):
        vreg.phase_margin(SWEEP, loop)
    with pytest.raises(vreg.RegulatorFailure, match="unequal"):
        vreg.phase_margin(SWEEP[:-1], two_pole(SWEEP))


# ------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------

def test_rejection_of_a_first_order_filter():
    output = 1 / (1 + 1j * SWEEP / 2.5e6)
    expected = 10 * np.log10(1 + (10e6 / 2.5e6) ** 2)
    assert vreg.rejection_db(SWEEP, np.ones(SWEEP.size), output) == pytest.approx(expected, abs=0.05)


def test_rejection_is_supply_over_output():
    supply = np.full(SWEEP.size, 2.0)
    output = np.full(SWEEP.size, 0.5)
    assert vreg.rejection_db(SWEEP, supply, output) == pytest.approx(12.04, abs=0.01)
    assert vreg.rejection_db(SWEEP, output, supply) == pytest.approx(-12.04, abs=0.01)


def test_rejection_outside_the_sweep_fails():
    with pytest.raises(vreg.RegulatorFailure, match="does not rise"):
        vreg.rejection_db(SWEEP[:100], np.ones(100), np.ones(100))


# ------------------------------------------------------------------
# Dropout
# ------------------------------------------------------------------

def regulated(supply, level=1.0, dropout=0.12):
    return np.minimum(level, supply - dropout)


@pytest.mark.parametrize("order", [1, -1])
def test_dropout_margin_known_answer(order):
    supply = np.arange(0.84, 1.1401, 0.002)[::order]
    margin = vreg.dropout_margin(supply, regulated(supply), 1.14)
    assert margin == pytest.approx(1.14 - (1.0 + 0.12), abs=2e-3)


def test_dropout_already_at_the_corner():
    supply = np.arange(0.84, 1.1401, 0.002)
    assert vreg.dropout_margin(supply, regulated(supply, dropout=0.2), 1.14) == 0.0


def test_dropout_margin_doubles_with_twice_the_headroom():
    supply = np.arange(0.84, 1.1401, 0.002)
    near = vreg.dropout_margin(supply, regulated(supply, level=1.0), 1.14)
    far = vreg.dropout_margin(supply, regulated(supply, level=0.98), 1.14)
    assert far == pytest.approx(2 * near, abs=2e-3)


def test_dropout_sweep_too_short_fails():
    supply = np.arange(1.13, 1.1401, 0.002)
    with pytest.raises(vreg.RegulatorFailure, match="too short"):
        vreg.dropout_margin(supply, regulated(supply), 1.14)


# ------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------

NETLIST = """* vreg.spice
.subckt vreg vdd vss en vref out
XMA1 d1 fb tail vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XR1 out fb vss rppd w=0.5u l=40u m=1 b=0
.ends
"""


def test_open_loop_moves_only_the_amplifier_input():
    text = vreg.open_loop_subcircuit(NETLIST)
    assert text.splitlines()[0] == ".subckt vreg_open vdd vss en vref out fb fbi"
    assert "XMA1 d1 fbi tail vss" in text
    assert "XR1 out fb vss" in text


def test_open_loop_without_the_input_device_fails():
    with pytest.raises(vreg.RegulatorFailure, match="0 lines"):
        vreg.open_loop_subcircuit(NETLIST.replace("XMA1", "XMA9"))
    with pytest.raises(vreg.RegulatorFailure, match="not on fb"):
        vreg.open_loop_subcircuit(NETLIST.replace("d1 fb tail", "d1 tail fb"))
