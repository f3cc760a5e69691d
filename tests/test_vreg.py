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
# Two injections
# ------------------------------------------------------------------
# The case files hold a loop of gain 100, one pole at 1 MHz and 1 ns of
# delay, broken between a 1 kOhm driver and a 1 pF receiver, so a voltage
# injection alone misreads it.
GAIN, POLE_HZ, DELAY_S = 100.0, 1e6, 1e-9


def delay_loop_margin():
    unity = POLE_HZ * np.sqrt(GAIN ** 2 - 1)
    return unity, 180 - np.degrees(np.arctan(unity / POLE_HZ)) - 360 * unity * DELAY_S


def injection_files(current="vreg_injection_current.dat"):
    return CASES / "vreg_injection_voltage.dat", CASES / current


def test_two_injections_give_the_closed_form_margin():
    freq, loop, _ = vreg.injection_loop(*injection_files())
    unity, margin = vreg.phase_margin(freq, loop)
    exact_unity, exact = delay_loop_margin()
    assert exact == pytest.approx(54.6, abs=0.1)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.3)


def test_voltage_injection_alone_misreads_the_margin():
    freq, vectors = measure.read_wrdata(CASES / "vreg_injection_voltage.dat", ["v(driver)", "v(receiver)"])
    unity, margin = vreg.phase_margin(freq, -vectors["v(driver)"] / vectors["v(receiver)"])
    assert abs(margin - delay_loop_margin()[1]) > 10


def test_swapped_sides_fail_or_misread():
    freq, vectors = measure.read_wrdata(CASES / "vreg_injection_voltage.dat", ["v(driver)", "v(receiver)"])
    _, current = measure.read_wrdata(CASES / "vreg_injection_current.dat", ["wire"])
    loop = vreg.two_injection_loop_gain(vectors["v(receiver)"], vectors["v(driver)"], current["wire"])
    with pytest.raises(vreg.RegulatorFailure):
        vreg.phase_margin(freq, loop)


def test_coupling_is_the_largest_ratio_in_the_band():
    _, _, coupling = vreg.injection_loop(*injection_files())
    assert coupling == pytest.approx(0.03 * 10 / 11, rel=1e-3)


def test_missing_or_garbled_injection_file_fails():
    with pytest.raises(vreg.RegulatorFailure, match="no such file"):
        vreg.injection_loop(*injection_files("vreg_injection_absent.dat"))
    with pytest.raises(vreg.RegulatorFailure):
        vreg.injection_loop(*injection_files("vreg_injection_garbled.dat"))


def test_unequal_sweeps_fail():
    with pytest.raises(vreg.RegulatorFailure, match="different sweeps"):
        vreg.injection_loop(*injection_files("vreg_injection_current_short.dat"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    margins = dict(list({0: (140e6, 41.7), 4: (139e6, 39.2), 7: (138e6, 44.0)}.items())[::order])
    assert vreg.least_margin(margins) == 4


# ------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------
# A step response ringing at 180 MHz that falls by 0.39 a half cycle.
RING_HZ, RING_RATIO, STEP_S = 180e6, 0.39, 6e-9
TIME = np.arange(0, 26e-9, 50e-12)


def step_response(ratio=RING_RATIO, amplitude=5e-3, sign=1):
    decay = -np.log(ratio) * 2 * RING_HZ
    after = np.clip(TIME - STEP_S, 0, None)
    ring = amplitude * np.exp(-decay * after) * np.sin(2 * np.pi * RING_HZ * after)
    return 1.0 - sign * ring


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_ratio_of_a_damped_sine(sign):
    ratio, _ = vreg.ringing(TIME, step_response(sign=sign), STEP_S)
    assert ratio == pytest.approx(RING_RATIO, rel=0.03)


def test_growing_ring_reads_above_one():
    ratio, _ = vreg.ringing(TIME, step_response(ratio=1 / 0.9, amplitude=2e-4), STEP_S, tail_s=0.5e-9)
    assert ratio == pytest.approx(1 / 0.9, rel=0.03)


def test_settling_time_of_a_damped_sine():
    _, settle = vreg.ringing(TIME, step_response(), STEP_S, band_v=1e-3)
    decay = -np.log(RING_RATIO) * 2 * RING_HZ
    envelope = np.log(5e-3 / 1e-3) / decay
    assert envelope - 0.5 / RING_HZ <= settle <= envelope
    _, longer = vreg.ringing(TIME, step_response(amplitude=10e-3), STEP_S, band_v=1e-3)
    assert longer > settle


def test_overdamped_step_reads_zero():
    after = np.clip(TIME - STEP_S, 0, None)
    overdamped = 1.0 - 5e-3 * (1 - np.exp(-after / 1e-9))
    ratio, settle = vreg.ringing(TIME, overdamped, STEP_S, band_v=1e-3)
    assert ratio == 0.0
    assert settle == pytest.approx(1e-9 * np.log(5), abs=0.05e-9)


def test_noise_after_the_ring_is_not_read():
    response = step_response(ratio=0.05)
    response[TIME > 12e-9] += 2e-6 * np.sin(2 * np.pi * 1e9 * TIME[TIME > 12e-9])
    ratio, _ = vreg.ringing(TIME, response, STEP_S)
    assert ratio == pytest.approx(0.05, rel=0.05)


def test_step_that_misses_the_output_fails():
    with pytest.raises(vreg.RegulatorFailure, match="does not reach"):
        vreg.ringing(TIME, np.full(TIME.size, 1.0) + 1e-6 * np.sin(1e9 * TIME), STEP_S)


def test_unsettled_step_fails():
    with pytest.raises(vreg.RegulatorFailure, match="not within"):
        vreg.ringing(TIME, step_response(ratio=0.97), STEP_S)


def test_period_average_removes_the_carrier():
    time = np.arange(0, 5e-9, 1e-12)
    carrier = 1.0 + 0.05 * np.sin(2 * np.pi * 4e9 * time) + 1e6 * time
    edges = np.arange(1, 19) / 4e9
    mid, average = vreg.period_average(time, carrier, edges)
    assert np.allclose(average, 1.0 + 1e6 * mid, atol=1e-6)


# ------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------

NETLIST = """* vreg.spice
.subckt vreg vdd vss en vref out
XMA4 gate d1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMP out gate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 m=20
XR1 out fb vss rppd w=0.5u l=40u m=1 b=0
.ends
"""


def test_open_loop_moves_only_the_pass_gate():
    text = vreg.open_loop_subcircuit(NETLIST)
    assert text.splitlines()[0] == ".subckt vreg_open vdd vss en vref out gate gate_in"
    assert "XMP out gate_in vdd vdd" in text
    assert "XMA4 gate d1 vdd vdd" in text


def test_open_loop_without_the_pass_device_fails():
    with pytest.raises(vreg.RegulatorFailure, match="0 lines"):
        vreg.open_loop_subcircuit(NETLIST.replace("XMP", "XMQ"))
    with pytest.raises(vreg.RegulatorFailure, match="exactly one terminal"):
        vreg.open_loop_subcircuit(NETLIST.replace("XMP out gate", "XMP out d1"))
    with pytest.raises(vreg.RegulatorFailure, match="nothing but"):
        vreg.open_loop_subcircuit(NETLIST.replace("XMA4 gate d1", "XMA4 d2 d1"))
