# ------------------------------------------------------------------
# test_push.py  Known-answer tests of the supply ripple bench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_model  # noqa: E402
import push  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FILTER = {"r": 3.9e3, "c1": 220e-12, "c2": 10.5e-12, "r3": 4.5e3, "c3": 5.0e-12}
PUMP = {"icp_a": [5e-6 * (16 + code % 16) * (2 if code >= 16 else 1) for code in range(32)]}
KV = 250e6
N = 4.0e9 / push.REF_HZ


def cycles(tone_hz, drift_hz=2e6, f0=4.0e9, stop_s=112e-9):
    """Cycle times and frequencies of a drifting oscillator with a 10 MHz tone."""
    times = np.arange(2e-9, stop_s, 1 / f0)
    drift = drift_hz * np.exp(-times / 12e-9)
    tone = tone_hz * np.sin(2 * np.pi * push.RIPPLE_HZ * times + 0.4)
    return (times, f0 + drift + tone), (times + 0.3e-12, f0 + drift)


def band(low_hz, high_hz):
    span = high_hz - low_hz
    return {"fc": 0.5 * (low_hz + high_hz), "kv": span / 0.6, "kq": 0.0, "kc": 0.0}


# ------------------------------------------------------------------
# Ripple tone
# ------------------------------------------------------------------

@pytest.mark.parametrize("tone_hz", [100e3, -60e3])
def test_tone_is_found_under_the_start_up_drift(tone_hz):
    rippled, reference = cycles(tone_hz)
    mean_hz, found = push.ripple_tone(rippled, reference)
    assert found == pytest.approx(tone_hz, rel=0.03)
    assert mean_hz == pytest.approx(4.0e9, rel=1e-3)


def test_short_run_fails():
    rippled, reference = cycles(100e3, stop_s=80e-9)
    with pytest.raises(push.PushFailure, match="ripple period"):
        push.ripple_tone(rippled, reference)


def test_nan_cycle_fails():
    rippled, reference = cycles(100e3)
    rippled[1][300] = np.nan
    with pytest.raises(push.PushFailure, match="garbled"):
        push.ripple_tone(rippled, reference)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(push.PushFailure, match="no such file"):
        push.cycle_frequency(tmp_path / "absent.dat")


def test_garbled_run_file_fails():
    with pytest.raises(push.PushFailure):
        push.cycle_frequency(CASES / "push_garbled.dat")


def test_run_file_gives_its_cycle_frequency():
    times, frequencies = push.cycle_frequency(CASES / "push_4ghz.dat")
    assert np.median(frequencies) == pytest.approx(4.0e9, rel=1e-4)
    assert np.all(np.diff(times) > 0)


# ------------------------------------------------------------------
# Spur and loop factor
# ------------------------------------------------------------------

def test_spur_of_ten_mhz_per_volt():
    assert push.spur_dbc(10e6, 1.0) == pytest.approx(-46.02, abs=0.01)
    assert push.spur_dbc(-10e6, 2.0) == pytest.approx(-40.0, abs=0.01)


def test_loop_factor_matches_the_open_loop_at_ten_mhz():
    corner = {"pump": PUMP, "filter": FILTER}
    factor, code, bandwidth = push.loop_factor(corner, KV, N, 1e12)
    loop = loop_model.open_loop(np.array([push.RIPPLE_HZ]), PUMP["icp_a"][code], KV, N, FILTER)[0]
    assert factor == pytest.approx(abs(1 / (1 + loop)), rel=1e-6)
    assert bandwidth == pytest.approx(push.BW_TARGET_HZ, rel=0.05)
    assert 0.9 < factor < 1.2


def test_loop_factor_carries_the_port_pole():
    corner = {"pump": PUMP, "filter": FILTER}
    slow, code, _ = push.loop_factor(corner, KV, N, 1.1e6)
    icp = PUMP["icp_a"][code]
    loop = loop_model.open_loop(np.array([push.RIPPLE_HZ]), icp, KV, N, FILTER)[0]
    loop = loop / (1 + 1j * push.RIPPLE_HZ / 1.1e6)
    assert slow == pytest.approx(abs(1 / (1 + loop)), rel=1e-6)


def test_loaded_filter_takes_its_pole_once():
    loaded = {**FILTER, "rl": 4.0e3, "cl": 1.6e-12}
    corner = {"pump": PUMP, "filter": loaded}
    factor, code, _ = push.loop_factor(corner, KV, N, 1.1e6)
    loop = loop_model.open_loop(np.array([push.RIPPLE_HZ]), PUMP["icp_a"][code], KV, N, loaded)[0]
    assert factor == pytest.approx(abs(1 / (1 + loop)), rel=1e-6)


def test_pump_without_a_current_table_fails():
    with pytest.raises(push.PushFailure, match="icp_a"):
        push.loop_factor({"pump": {"iu": 5e-6}, "filter": FILTER}, KV, N, 20e6)


# ------------------------------------------------------------------
# Band choice and worst point
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_covering_band_is_the_nearest_centre_in_either_order(order):
    spans = {0: band(4.05e9, 4.20e9), 1: band(3.95e9, 4.11e9), 2: band(3.85e9, 3.99e9)}
    bands = {key: spans[key] for key in order}
    assert push.covering_band(bands, 4.1e9) == 0
    assert push.covering_band(bands, 3.9e9) == 2
    assert push.covering_band(bands, 3.96e9) == 2
    assert push.covering_band(bands, 3.98e9) == 1


def test_no_covering_band_fails():
    with pytest.raises(push.PushFailure, match="no band"):
        push.covering_band({0: band(3.95e9, 4.05e9)}, 4.1e9)


@pytest.mark.parametrize("pushing", [(-11e6, 4e6), (4e6, -11e6)])
def test_worst_spur_in_either_order(monkeypatch, tmp_path, pushing):
    bands = {0: band(4.02e9, 4.16e9), 1: band(3.86e9, 4.00e9)}
    values = {(0, 0.3): pushing[0], (0, 0.9): 1e6, (1, 0.3): pushing[1], (1, 0.9): 2e6}

    def fake_point(band_number, vtune, header, netlist, workdir):
        frequency, _ = push.band_polynomial(bands[band_number], vtune)
        return {"frequency_hz": frequency, "pushing_hz_per_v": values[(band_number, vtune)]}

    fake_blocks(monkeypatch, bands)
    monkeypatch.setattr(push, "ripple_point", fake_point)
    figures, spurs = push.push_figures("header", "netlist", tmp_path)
    assert len(spurs) == 4
    assert figures["pushing_mhz_per_v"] == pytest.approx(-11.0)
    assert figures["ripple_spur_dbc"] == pytest.approx(
        push.spur_dbc(11e6, figures["loop_factor"]), abs=1e-9)


def test_model_fit_far_from_the_run_fails(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, {0: band(4.02e9, 4.16e9), 1: band(3.86e9, 4.00e9)})
    monkeypatch.setattr(push, "ripple_point",
                        lambda *args: {"frequency_hz": 4.5e9, "pushing_hz_per_v": 1e6})
    with pytest.raises(push.PushFailure, match="model fit"):
        push.push_figures("header", "netlist", tmp_path)


def fake_blocks(monkeypatch, bands):
    corner = {"pump": PUMP, "filter": FILTER}
    monkeypatch.setattr(push, "loop_blocks", lambda header, netlist, workdir: (corner, 25e6))
    monkeypatch.setattr(push, "scan_bands", lambda header, netlist, workdir: (bands, sorted(bands)))


# ------------------------------------------------------------------
# Band scan
# ------------------------------------------------------------------

def scan_curve(band_number, vtune):
    """Quadratic bands 70 MHz apart, falling with the band code."""
    x = vtune - push.FIT_CENTER_V
    return 4.40e9 - 70e6 * band_number + 250e6 * x - 80e6 * x**2


@pytest.fixture
def scan_files(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist, tmp_path / "scan"


def run_scan(monkeypatch, scan_files, curve=scan_curve, start=push.START_BAND):
    runs = []

    def fake_scan(band_number, vtune, header, netlist, workdir):
        runs.append((band_number, vtune))
        return curve(band_number, vtune)

    monkeypatch.setattr(push, "scan_point", fake_scan)
    monkeypatch.setattr(push, "START_BAND", start)
    fits, covering = push.scan_bands(*scan_files)
    return fits, covering, runs


def every_band_choice(curve):
    fits = {band_number: push.band_fit({vtune: curve(band_number, vtune) for vtune in push.VTUNE_ENDS})
            for band_number in range(8)}
    return sorted({push.covering_band(fits, target) for target in push.TARGETS_HZ})


def test_scan_finds_the_covering_bands_and_their_gain(monkeypatch, scan_files):
    fits, covering, runs = run_scan(monkeypatch, scan_files)

    # 4.1 GHz lies nearest the centre of band 4, and 3.9 GHz of band 7
    assert covering == [4, 7] == every_band_choice(scan_curve)
    assert len(runs) == len(set(runs)) == 10 + 2
    assert sorted(key for key in runs if key[1] == push.KV_VTUNE) == [(4, 0.6), (7, 0.6)]
    for band_number in covering:
        for vtune in push.VTUNE_ENDS:
            frequency, gain = push.band_polynomial(fits[band_number], vtune)
            assert frequency == pytest.approx(scan_curve(band_number, vtune), rel=1e-9)
            assert gain == pytest.approx(250e6 - 160e6 * (vtune - 0.6), rel=1e-6)


@pytest.mark.parametrize("start", [0, 7])
def test_scan_walks_to_the_same_bands_from_either_side(monkeypatch, scan_files, start):
    _, covering, runs = run_scan(monkeypatch, scan_files, start=start)
    assert covering == [4, 7]
    assert (start, push.VTUNE_ENDS[0]) in runs


def test_scan_picks_the_nearer_centre_of_the_bracketing_pair(monkeypatch, scan_files):
    def shifted(band_number, vtune):
        return scan_curve(band_number, vtune) + 40e6

    # centres 4.1528 and 4.0828 GHz lie 53 and 17 MHz from 4.1 GHz
    _, covering, _ = run_scan(monkeypatch, scan_files, shifted)
    assert covering == [5, 7] == every_band_choice(shifted)


def test_scan_runs_every_band_when_centres_do_not_fall(monkeypatch, scan_files):
    def crossed(band_number, vtune):
        swapped = {3: 4, 4: 3}.get(band_number, band_number)
        return scan_curve(swapped, vtune)

    _, covering, runs = run_scan(monkeypatch, scan_files, crossed)
    assert covering == every_band_choice(crossed) == [3, 7]
    assert {key[0] for key in runs} == set(range(8))


def test_scan_runs_every_band_when_the_pair_does_not_cover(monkeypatch, scan_files):
    def narrow(band_number, vtune):
        # bands 4 and 5 span 6 MHz, and band 3 spans 300 MHz down to 4.03 GHz
        gain = {3: 500e6, 4: 10e6, 5: 10e6}.get(band_number)
        if gain:
            return scan_curve(band_number, 0.6) + gain * (vtune - 0.6)
        return scan_curve(band_number, vtune)

    _, covering, runs = run_scan(monkeypatch, scan_files, narrow)
    assert covering == every_band_choice(narrow) == [3, 7]
    assert {key[0] for key in runs} == set(range(8))


@pytest.mark.parametrize("vtunes", [(0.3, 0.9), (0.3, 0.6, 0.9), (0.3, 0.45, 0.6, 0.9)])
def test_band_fit_is_the_model_fit(vtunes):
    curve = {(band_number, vtune): scan_curve(band_number, vtune) + 3e6 * band_number * vtune**3
             for band_number in range(8) for vtune in vtunes}
    model = loop_model.fit_tuning(curve)
    for band_number in range(8):
        points = {vtune: curve[(band_number, vtune)] for vtune in vtunes}
        assert push.band_fit(points) == pytest.approx(model[band_number], rel=1e-9, abs=1e-3)


def test_band_fit_of_one_point_fails():
    with pytest.raises(push.PushFailure, match="band scan"):
        push.band_fit({0.3: 3.9e9})


def test_scan_with_a_garbled_frequency_fails(monkeypatch, scan_files):
    def fake_scan(band_number, vtune, header, netlist, workdir):
        return float("nan") if (band_number, vtune) == (3, 0.9) else scan_curve(band_number, vtune)

    monkeypatch.setattr(push, "scan_point", fake_scan)
    with pytest.raises(push.PushFailure, match="band scan"):
        push.scan_bands(*scan_files)


def test_scan_without_its_netlist_fails(scan_files):
    header, netlist, workdir = scan_files
    netlist.unlink()
    with pytest.raises(push.osc.BenchFailure, match="netlist"):
        push.scan_bands(header, netlist, workdir)
