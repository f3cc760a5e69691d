# ------------------------------------------------------------------
# test_balance.py  Known answers for the balance bench
# ------------------------------------------------------------------

import re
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

def ramp_record(phases, charge_of, signs, step=2e-12):
    """Waveforms of a ramp run: FB at the given phases, filter charged by charge_of(phase) and the sign set each cycle."""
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
        sign[time_s >= edge + 0.5e-9] = VDD * signs[k]
    return time_s, ref, fb, sign, mean, mean, mean


def held_signs(phases, early_edge, late_edge, sign=0):
    """Sign reads of a flop that leaves reset at 0 and holds its sign between late_edge and early_edge."""
    reads = []
    for phase in phases:
        if phase < late_edge:
            sign = 1
        elif phase > early_edge:
            sign = 0
        reads.append(sign)
    return reads


def test_records_give_phase_charge_and_sign():
    phases = np.linspace(-60e-12, 40e-12, 11)
    record = ramp_record(phases, lambda phase: ICP * (phase - 12e-12), (phases < -3e-12).astype(int))
    found_phases, charges, signs = balance.cycle_records(*record)
    judged = phases[balance.WARM_CYCLES:balance.WARM_CYCLES + found_phases.size]
    assert found_phases == pytest.approx(judged, abs=2.5e-12)
    assert charges == pytest.approx(ICP * (judged - 12e-12), abs=0.05e-15 + 0.02 * ICP * 60e-12)
    assert list(signs) == [int(phase < -3e-12) for phase in judged]


def test_records_of_a_falling_ramp_hold_the_sign():
    phases = np.linspace(40e-12, -60e-12, 11)
    signs = held_signs(phases, early_edge=-3e-12, late_edge=-33e-12)
    found_phases, _, found_signs = balance.cycle_records(*ramp_record(phases, lambda phase: ICP * phase, signs))
    judged = phases[balance.WARM_CYCLES:balance.WARM_CYCLES + found_phases.size]
    assert found_phases == pytest.approx(judged, abs=2.5e-12)
    assert list(found_signs) == [int(phase < -33e-12) for phase in judged]


def test_records_end_at_the_last_read():
    phases = np.full(8, -10e-12)
    time_s, *waves = ramp_record(phases, lambda phase: ICP * phase, np.ones(8, dtype=int))
    last_read = 8 * PERIOD + PERIOD - balance.READ_LEAD
    keep = time_s <= last_read + 0.1e-9
    found, _, _ = balance.cycle_records(time_s[keep], *(wave[keep] for wave in waves))
    assert found.size == 8 - balance.WARM_CYCLES
    keep = time_s <= last_read - 0.1e-9
    found, _, _ = balance.cycle_records(time_s[keep], *(wave[keep] for wave in waves))
    assert found.size == 7 - balance.WARM_CYCLES


@pytest.mark.parametrize("cycles", [balance.FINE_CYCLES, balance.LATE_CYCLES, balance.COARSE_CYCLES])
def test_deck_stops_after_the_last_read_and_before_the_next_edge(cycles):
    deck = balance.ramp_deck("", 18, 0.6, -140e-12, 4e-12, cycles, "ramp.dat")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck).group(1))
    last_edge = balance.FIRST_EDGE + (cycles - 1) * PERIOD
    # ref_i crosses about 0.1 ns after the source's edge starts at ss
    assert last_edge + 0.3e-9 + PERIOD - balance.READ_LEAD <= stop < last_edge + PERIOD


def test_records_reject_missing_and_garbled():
    phases = np.linspace(-60e-12, 40e-12, 11)
    time_s, ref, fb, sign, zero, node_in, vtune = ramp_record(phases, lambda phase: ICP * phase,
                                                              (phases < 0).astype(int))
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


def test_sign_threshold_of_a_falling_ramp():
    phases = np.arange(30e-12, -31e-12, -5e-12)
    signs = (phases < -12e-12).astype(int)
    assert balance.sign_threshold(phases, signs, falling=True) == pytest.approx(-12.5e-12)


def test_sign_thresholds_of_a_held_sign_from_both_sides():
    rising = np.arange(-80e-12, 41e-12, 4e-12)
    falling = rising[::-1]
    early = balance.sign_threshold(rising, held_signs(rising, -18e-12, -50e-12))
    late = balance.sign_threshold(falling, held_signs(falling, -18e-12, -50e-12), falling=True)
    assert early == pytest.approx(-18e-12, abs=2e-12)
    assert late == pytest.approx(-50e-12, abs=2e-12)


def test_sign_threshold_rejects_a_wrong_or_missing_turn():
    phases = np.arange(-30e-12, 31e-12, 5e-12)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, (phases > 7e-12).astype(int))   # turns the wrong way
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.ones(phases.size, dtype=int))
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.zeros(phases.size, dtype=int))
    bouncing = (phases < 7e-12).astype(int)
    bouncing[2] = 0
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, bouncing)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.full(phases.size, 2))
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, (phases < 7e-12) * 0.5)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases[::-1], (phases[::-1] < 7e-12).astype(int))
    with pytest.raises(ValueError):
        balance.sign_threshold(phases[:-1], (phases < 7e-12).astype(int))
    garbled = phases.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        balance.sign_threshold(garbled, (phases < 7e-12).astype(int))


def test_falling_sign_threshold_rejects_a_wrong_or_missing_turn():
    phases = np.arange(30e-12, -31e-12, -5e-12)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, (phases > -12e-12).astype(int), falling=True)   # turns the wrong way
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.zeros(phases.size, dtype=int), falling=True)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, np.ones(phases.size, dtype=int), falling=True)
    bouncing = (phases < -12e-12).astype(int)
    bouncing[-2] = 0
    with pytest.raises(ValueError):
        balance.sign_threshold(phases, bouncing, falling=True)
    with pytest.raises(ValueError):
        balance.sign_threshold(phases[::-1], (phases[::-1] < -12e-12).astype(int), falling=True)
    stalled = phases.copy()
    stalled[5] = stalled[4]
    with pytest.raises(ValueError):
        balance.sign_threshold(stalled, (phases < -12e-12).astype(int), falling=True)


def test_path_delay_of_a_ramp():
    rising = -140e-12 + (balance.WARM_CYCLES + np.arange(30)) * 4e-12 + 47.6e-12
    falling = -20e-12 - (balance.WARM_CYCLES + np.arange(18)) * 4e-12 + 25.2e-12
    assert balance.path_delay(rising, -140e-12, 4e-12) == pytest.approx(47.6e-12, abs=1e-15)
    assert balance.path_delay(falling, -20e-12, -4e-12) == pytest.approx(25.2e-12, abs=1e-15)
    with pytest.raises(ValueError):
        balance.path_delay(rising, -140e-12, -4e-12)                   # wrong direction
    with pytest.raises(ValueError):
        balance.path_delay(np.delete(rising, 10), -140e-12, 4e-12)     # a cycle missing
    with pytest.raises(ValueError):
        balance.path_delay(rising[:1], -140e-12, 4e-12)
    garbled = rising.copy()
    garbled[3] = np.inf
    with pytest.raises(ValueError):
        balance.path_delay(garbled, -140e-12, 4e-12)


def test_falling_ramp_starts_just_late_of_the_threshold_and_crosses_the_band():
    threshold, delay = -18.3e-12, 47.6e-12
    start = balance.late_start(threshold, delay)
    judged = start - (balance.WARM_CYCLES + np.arange(balance.LATE_CYCLES - balance.WARM_CYCLES)) \
        * balance.FINE_STEP + delay
    assert judged[0] == pytest.approx(threshold + balance.LATE_LEAD, abs=1e-15)
    assert judged[-1] <= threshold - balance.BAND_REACH + 1e-15
    assert balance.BAND_REACH >= 45e-12 + 2 * balance.FINE_STEP


def test_worst_gap_in_both_orders():
    assert balance.worst_gap([-5e-12, 20e-12], [2e-12]) == pytest.approx((18e-12, 18e-12))
    assert balance.worst_gap([20e-12, -5e-12], [2e-12]) == pytest.approx((18e-12, 18e-12))
    assert balance.worst_gap([-30e-12, 20e-12], [2e-12]) == pytest.approx((32e-12, -32e-12))


def test_worst_gap_to_either_threshold():
    # early-to-late threshold -18 ps, late-to-early -50 ps
    for thresholds in ([-18e-12, -50e-12], [-50e-12, -18e-12]):
        for balances in ([-37e-12, -11e-12], [-11e-12, -37e-12]):
            assert balance.worst_gap(balances, thresholds) == pytest.approx((39e-12, 39e-12))
        for balances in ([-60e-12, -45e-12], [-45e-12, -60e-12]):
            assert balance.worst_gap(balances, thresholds) == pytest.approx((42e-12, -42e-12))


def test_worst_gap_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        balance.worst_gap([], [0.0])
    with pytest.raises(ValueError):
        balance.worst_gap([1e-12], [])
    with pytest.raises(ValueError):
        balance.worst_gap([1e-12, np.nan], [0.0])
    with pytest.raises(ValueError):
        balance.worst_gap([1e-12], [0.0, np.inf])


# ------------------------------------------------------------------
# Centre point and figures with a model in place of ngspice
# ------------------------------------------------------------------

DELAY = 47.6e-12
EARLY_EDGE, LATE_EDGE = -18.3e-12, -50.4e-12
BALANCES = {(18, 0.6): -23.4e-12, (10, 0.3): -30e-12, (10, 0.9): -11.6e-12,
            (26, 0.3): -37.5e-12, (26, 0.9): -20e-12}


def model_ramp(early_edge=EARLY_EDGE, late_edge=LATE_EDGE, calls=None):
    """run_ramp of a pump balanced at BALANCES and a flop holding its sign between the two edges."""
    def run_ramp(include_lines, workdir, name, code, vtune, start, step, cycles):
        phases = start + np.arange(cycles) * step + DELAY
        signs = held_signs(phases, early_edge, late_edge)
        if calls is not None:
            calls.append((name, start, step, cycles))
        judged = slice(balance.WARM_CYCLES, None)
        return (phases[judged], ICP * (phases[judged] - BALANCES[(code, vtune)]),
                np.array(signs[judged]))
    return run_ramp


def test_centre_point_reads_both_thresholds(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(balance, "includes", lambda header, netlist: "")
    monkeypatch.setattr(balance, "run_ramp", model_ramp(calls=calls))
    centre = balance.centre_point("header", "cells", tmp_path)
    assert centre["threshold_s"] == pytest.approx(EARLY_EDGE, abs=2e-12)
    assert centre["threshold_late_s"] == pytest.approx(LATE_EDGE, abs=2e-12)
    assert centre["balance_s"] == pytest.approx(-23.4e-12, abs=0.1e-12)
    assert (centre["code"], centre["vtune"]) == balance.CENTRE
    assert [call[2] for call in calls] == [balance.FINE_STEP, -balance.FINE_STEP]
    assert calls[1][3] == balance.LATE_CYCLES


def test_bench_figures_from_both_thresholds(monkeypatch, tmp_path):
    monkeypatch.setattr(balance, "includes", lambda header, netlist: "")
    monkeypatch.setattr(balance, "run_ramp", model_ramp())
    lines, figures = balance.bench("header", "cells", tmp_path)
    # worst: trim 10, 0.9 V against the late-to-early threshold
    assert figures["gap_ps"] == pytest.approx(38.8, abs=2.1)
    assert figures["gap_signed_ps"] == pytest.approx(38.8, abs=2.1)
    assert figures["threshold_ps"] == pytest.approx(-18.3, abs=2.0)
    assert figures["threshold_late_ps"] == pytest.approx(-50.4, abs=2.0)
    assert figures["sign_band_ps"] == pytest.approx(32.1, abs=4.0)
    assert figures["sign_band_ps"] == pytest.approx(figures["threshold_ps"] - figures["threshold_late_ps"])
    assert figures["balance_min_ps"] == pytest.approx(-37.5, abs=0.1)
    assert figures["balance_max_ps"] == pytest.approx(-11.6, abs=0.1)
    assert any("threshold_late_ps" in line and "threshold_ps" in line for line in lines)


def test_bench_gap_to_the_early_threshold_when_it_is_worst(monkeypatch, tmp_path):
    monkeypatch.setattr(balance, "includes", lambda header, netlist: "")
    monkeypatch.setattr(balance, "run_ramp", model_ramp(early_edge=20e-12, late_edge=-25e-12))
    _, figures = balance.bench("header", "cells", tmp_path)
    # trim 26, 0.3 V (-37.5 ps) against the early-to-late threshold
    assert figures["gap_ps"] == pytest.approx(57.5, abs=2.1)
    assert figures["gap_signed_ps"] == pytest.approx(-57.5, abs=2.1)
    assert figures["sign_band_ps"] == pytest.approx(45.0, abs=4.0)


@pytest.mark.parametrize("early_edge, late_edge", [(-18.3e-12, -90e-12),     # band beyond the falling ramp
                                                   (-18.3e-12, -200e-12),    # rising ramp starts in the band
                                                   (60e-12, 50e-12)])        # turn beyond the rising ramp
def test_centre_point_fails_when_a_ramp_misses_a_turn(monkeypatch, tmp_path, early_edge, late_edge):
    monkeypatch.setattr(balance, "includes", lambda header, netlist: "")
    monkeypatch.setattr(balance, "run_ramp", model_ramp(early_edge, late_edge))
    with pytest.raises(balance.BenchFailure):
        balance.centre_point("header", "cells", tmp_path)


def test_includes_need_the_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd vdd vss\n.ends\n.subckt cp vdd vss\n.ends\n")
    with pytest.raises(balance.BenchFailure):
        balance.includes(tmp_path / "header.spice", netlist)
