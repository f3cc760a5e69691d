# ------------------------------------------------------------------
# test_balance.py  Known answers for the balance bench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import balance  # noqa: E402

PERIOD = balance.REF_PERIOD
VDD = 1.2
ICP = 150e-6
CTOTAL = balance.C1 + balance.C2 + balance.C3


# ------------------------------------------------------------------
# Synthetic ramp records
# ------------------------------------------------------------------

def ramp_record(phases, charge_of, threshold, step=2e-12):
    """Waveforms of a ramp run: FB at the given phases, filter charged by charge_of(phase) each cycle."""
    cycles = len(phases)
    time_s = np.arange(0.0, (cycles + 3) * PERIOD, step)
    ref = np.zeros_like(time_s)
    fb = np.zeros_like(time_s)
    sign = np.zeros_like(time_s)
    mean = np.zeros_like(time_s)
    total = 0.0
    for k, phase in enumerate(phases):
        edge = (k + 1) * PERIOD
        ref[(time_s >= edge) & (time_s < edge + PERIOD / 2)] = VDD
        fb[(time_s >= edge + phase) & (time_s < edge + phase + PERIOD / 2)] = VDD
        after = time_s >= edge + 0.5e-9
        total += charge_of(phase)
        mean[after] = total / CTOTAL
        sign[time_s >= edge + 0.5e-9] = VDD if phase < threshold else 0.0
    return time_s, ref, fb, sign, mean, mean, mean


def test_records_give_phase_charge_and_sign():
    phases = np.linspace(-60e-12, 40e-12, 11)
    record = ramp_record(phases, lambda phase: ICP * (phase - 12e-12), threshold=-3e-12)
    found_phases, charges, signs = balance.cycle_records(*record)
    judged = phases[balance.WARM_CYCLES:balance.WARM_CYCLES + found_phases.size]
    assert found_phases == pytest.approx(judged, abs=2.5e-12)
    assert charges == pytest.approx(ICP * (judged - 12e-12), abs=0.05e-15 + 0.02 * ICP * 60e-12)
    assert list(signs) == [int(phase < -3e-12) for phase in judged]


def test_records_reject_missing_and_garbled():
    phases = np.linspace(-60e-12, 40e-12, 11)
    time_s, ref, fb, sign, zero, node_in, vtune = ramp_record(phases, lambda phase: ICP * phase, 0.0)
    with pytest.raises(ValueError):
        balance.cycle_records(time_s, ref, fb, sign[:-5], zero, node_in, vtune)
    garbled = zero.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        balance.cycle_records(time_s, ref, fb, sign, garbled, node_in, vtune)
    with pytest.raises(ValueError):
        balance.cycle_records(time_s, ref, np.zeros_like(fb), sign, zero, node_in, vtune)
    with pytest.raises(ValueError):
        balance.cycle_records(time_s[:2000], ref[:2000], fb[:2000], sign[:2000], zero[:2000],
                              node_in[:2000], vtune[:2000])


# ------------------------------------------------------------------
# Balance point
# ------------------------------------------------------------------

@pytest.mark.parametrize("zero", [-37e-12, 0.0, 15e-12])
def test_balance_of_a_straight_charge_line(zero):
    phases = np.arange(-100e-12, 101e-12, 6e-12)
    found, slope = balance.balance_phase(phases, ICP * (phases - zero))
    assert found == pytest.approx(zero, abs=0.1e-12)
    assert slope == pytest.approx(ICP, rel=1e-6)


def test_balance_reads_the_line_near_its_zero():
    # the charge bends far from zero, as a runt pulse makes it; a line through
    # the whole ramp would miss the zero by several ps
    phases = np.arange(-100e-12, 101e-12, 6e-12)
    charges = ICP * (phases - 10e-12) + np.where(phases > 40e-12, 3 * ICP * (phases - 40e-12), 0.0)
    found, _ = balance.balance_phase(phases, charges)
    assert found == pytest.approx(10e-12, abs=0.1e-12)
    assert abs(np.polyfit(phases, charges, 1)[1] / np.polyfit(phases, charges, 1)[0] + 10e-12) > 5e-12


def test_balance_rejects_missing_and_garbled():
    phases = np.arange(-100e-12, 101e-12, 6e-12)
    with pytest.raises(ValueError):
        balance.balance_phase(phases, -ICP * phases)                   # no pump
    with pytest.raises(ValueError):
        balance.balance_phase(phases, ICP * (phases + 200e-12))        # zero outside the ramp
    with pytest.raises(ValueError):
        balance.balance_phase(phases[:-1], ICP * phases)
    with pytest.raises(ValueError):
        balance.balance_phase(phases[::-1], ICP * phases[::-1])
    garbled = ICP * phases
    garbled[3] = np.inf
    with pytest.raises(ValueError):
        balance.balance_phase(phases, garbled)


# ------------------------------------------------------------------
# Sign threshold and gap
# ------------------------------------------------------------------

def test_sign_threshold_between_the_two_reads():
    phases = np.arange(-30e-12, 31e-12, 5e-12)
    signs = (phases < 7e-12).astype(int)
    assert balance.sign_threshold(phases, signs) == pytest.approx(7.5e-12)


def test_sign_threshold_rejects_a_wrong_or_missing_turn():
    phases = np.arange(-30e-12, 31e-12, 5e-12)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, (phases > 7e-12).astype(int))   # turns the wrong way
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.ones(phases.size, dtype=int))
    bouncing = (phases < 7e-12).astype(int)
    bouncing[2] = 0
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, bouncing)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.full(phases.size, 2))
    with pytest.raises(ValueError):
        balance.sign_threshold(phases[::-1], (phases[::-1] < 7e-12).astype(int))


def test_worst_gap_in_both_orders():
    assert balance.worst_gap([-5e-12, 20e-12], 2e-12) == pytest.approx((18e-12, 18e-12))
    assert balance.worst_gap([20e-12, -5e-12], 2e-12) == pytest.approx((18e-12, 18e-12))
    assert balance.worst_gap([-30e-12, 20e-12], 2e-12) == pytest.approx((32e-12, -32e-12))
    with pytest.raises(ValueError):
        balance.worst_gap([], 0.0)
    with pytest.raises(ValueError):
        balance.worst_gap([1e-12, np.nan], 0.0)


def test_includes_need_the_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd vdd vss\n.ends\n.subckt cp vdd vss\n.ends\n")
    with pytest.raises(balance.BenchFailure):
        balance.includes(tmp_path / "header.spice", netlist)
