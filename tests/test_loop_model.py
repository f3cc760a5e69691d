# ------------------------------------------------------------------
# test_loop_model.py  Known answers for the loop model measurements
# ------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "model"))
import loop_model as model  # noqa: E402
import model_runs  # noqa: E402

# ------------------------------------------------------------------
# Textbook type-II loop
# ------------------------------------------------------------------
# With C2 = C3 = 0 the loop is H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2),
# wn^2 = Icp Kv/(N C1) and zeta = R C1 wn/2.
ICP = 100e-6
KV = 200e6
N = 25.0
C1 = 200e-12


def textbook_filter(zeta):
    wn = np.sqrt(ICP * KV / (N * C1))
    return {"r": 2 * zeta / (wn * C1), "c1": C1, "c2": 0.0, "r3": 0.0, "c3": 0.0}, wn


def textbook_bandwidth_hz(zeta, wn):
    a = 1 + 2 * zeta**2
    return wn * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)


def textbook_peaking_db(zeta):
    x = (np.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    gain = (1 + 4 * zeta**2 * x) / ((1 - x) ** 2 + 4 * zeta**2 * x)
    return 10 * np.log10(gain)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_bandwidth_matches_textbook(zeta):
    filt, wn = textbook_filter(zeta)
    figures = model.loop_figures(ICP, KV, N, filt)
    assert figures["bw_hz"] == pytest.approx(textbook_bandwidth_hz(zeta, wn), rel=0.005)


def test_bandwidth_follows_loop_gain():
    filt, _ = textbook_filter(0.707)
    single = model.loop_figures(ICP, KV, N, filt)["bw_hz"]
    double = model.loop_figures(2 * ICP, KV, N, filt)["bw_hz"]
    assert 1.5 < double / single < 2.5


@pytest.mark.parametrize("zeta", [0.4, 0.707])
def test_peaking_matches_textbook(zeta):
    filt, _ = textbook_filter(zeta)
    assert model.loop_figures(ICP, KV, N, filt)["peaking_db"] == pytest.approx(
        textbook_peaking_db(zeta), abs=0.01)


def test_negative_gain_is_unstable():
    filt, _ = textbook_filter(0.707)
    with pytest.raises(model.ModelFailure):
        model.loop_figures(ICP, -KV, N, filt)


def test_third_order_filter_reduces_to_second_order():
    filt, wn = textbook_filter(0.707)
    slight = dict(filt, c2=1e-18, r3=1.0, c3=1e-18)
    assert model.loop_figures(ICP, KV, N, slight)["bw_hz"] == pytest.approx(
        textbook_bandwidth_hz(0.707, wn), rel=0.005)


# ------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------

def test_phase_step_matches_textbook():
    zeta = 0.6
    filt, wn = textbook_filter(zeta)
    times = np.linspace(0, 10 / wn, 400)
    sigma = zeta * wn
    damped = wn * np.sqrt(1 - zeta**2)
    expected = 1 - np.exp(-sigma * times) * (np.cos(damped * times)
                                             - sigma / damped * np.sin(damped * times))
    response = model.phase_step_response(times, ICP, KV, N, filt)
    assert np.max(np.abs(response - expected)) < 1e-3
    assert model.model_error_pct(times, expected, ICP, KV, N, filt) < 0.1
    assert model.model_error_pct(times, 0.8 * expected, ICP, KV, N, filt) > 15


def test_phase_step_rejects_bad_times():
    filt, _ = textbook_filter(0.707)
    with pytest.raises(model.ModelFailure):
        model.phase_step_response([0.0, 2e-6, 1e-6], ICP, KV, N, filt)


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def test_bandwidth_rejects_garbled_input():
    freq = np.logspace(3, 9, 100)
    filt, _ = textbook_filter(0.707)
    transfer = model.closed_loop(freq, ICP, KV, N, filt)
    with pytest.raises(model.ModelFailure):
        model.bandwidth_hz(freq[::-1], transfer)
    with pytest.raises(model.ModelFailure):
        model.bandwidth_hz(freq, transfer[:-1])
    garbled = transfer.copy()
    garbled[10] = np.nan
    with pytest.raises(model.ModelFailure):
        model.bandwidth_hz(freq, garbled)
    with pytest.raises(model.ModelFailure):
        model.bandwidth_hz(freq[:20], transfer[:20])


def test_filter_rejects_missing_value():
    filt, _ = textbook_filter(0.707)
    with pytest.raises(TypeError):
        model.filter_polynomials(**{k: v for k, v in filt.items() if k != "c1"})
    with pytest.raises(model.ModelFailure):
        model.filter_polynomials(**dict(filt, r="3k9"))


def test_tuning_fit_recovers_cubic():
    curve = {}
    for band in range(8):
        for vtune in (0.2, 0.45, 0.7, 0.95):
            x = vtune - model.VFIT_V
            curve[(band, vtune)] = 4e9 - 70e6 * band + 240e6 * x - 50e6 * x**2 + 30e6 * x**3
    fits = model.fit_tuning(curve)
    assert fits[3]["fc"] == pytest.approx(4e9 - 210e6, rel=1e-9)
    assert fits[3]["kv"] == pytest.approx(240e6, rel=1e-6)
    assert model.band_gain(fits[3], 0.9) == pytest.approx(240e6 - 100e6 * 0.3 + 90e6 * 0.09, rel=1e-6)


def test_tuning_fit_rejects_missing_and_garbled():
    with pytest.raises(model.ModelFailure):
        model.fit_tuning({})
    curve = {(band, v): 4e9 + 2e8 * v for band in range(7) for v in (0.3, 0.9)}
    with pytest.raises(model.ModelFailure):
        model.fit_tuning(curve)
    curve = {(band, v): 4e9 + 2e8 * v for band in range(8) for v in (0.3, 0.9)}
    curve[(2, 0.3)] = float("nan")
    with pytest.raises(model.ModelFailure):
        model.fit_tuning(curve)


def static_figures(scale=1.0, mismatch_pct=None):
    """Pump bench output for a law with an MSB gain of 1.9 and a 10 % bleed."""
    icp = {code: scale * 5.0 * (16 + code % 16) * (1.9 if code >= 16 else 1.0) for code in range(32)}
    return {"icp_ua": icp,
            "bleed_ua": {code: -0.1 * icp[code] for code in (0, 16, 31)},
            "mismatch_pct": mismatch_pct or {0.3: 1.2, 0.6: -0.4, 0.9: -2.0}}


def test_pump_table_keeps_every_code():
    pump = model.pump_table(static_figures())
    assert model.pump_current(pump, 0) == pytest.approx(80e-6, rel=1e-9)
    assert model.pump_current(pump, 15) == pytest.approx(155e-6, rel=1e-9)
    assert model.pump_current(pump, 16) == pytest.approx(152e-6, rel=1e-9)
    assert model.pump_current(pump, 31) == pytest.approx(294.5e-6, rel=1e-9)
    assert pump["bleed_a"][20] == pytest.approx(0.1 * pump["icp_a"][20], rel=1e-9)
    assert pump["bleedfrac"] == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(model.ModelFailure):
        model.pump_current(pump, 32)


def test_pump_mismatch_is_the_worst_with_its_sign():
    # (up - dn)/mean of -2 % means Idn/Iup = 1.01/0.99
    pump = model.pump_table(static_figures())
    assert pump["mismatch_updn"] == pytest.approx(-0.02)
    assert pump["mismatch"] == pytest.approx(1.01 / 0.99 - 1, rel=1e-9)
    swapped = model.pump_table(static_figures(mismatch_pct={0.3: -2.0, 0.6: -0.4, 0.9: 1.2}))
    assert swapped["mismatch_updn"] == pytest.approx(-0.02)
    positive = model.pump_table(static_figures(mismatch_pct={0.3: 1.5, 0.9: -1.0}))
    assert positive["mismatch"] == pytest.approx(0.9925 / 1.0075 - 1, rel=1e-9)


def test_pump_table_rejects_missing_and_garbled():
    figures = static_figures()
    del figures["icp_ua"][7]
    with pytest.raises(model.ModelFailure):
        model.pump_table(figures)
    figures = static_figures()
    figures["icp_ua"][3] = float("nan")
    with pytest.raises(model.ModelFailure):
        model.pump_table(figures)
    figures = static_figures()
    figures["bleed_ua"][16] = 2.0
    with pytest.raises(model.ModelFailure):
        model.pump_table(figures)
    figures = static_figures()
    del figures["mismatch_pct"]
    with pytest.raises(model.ModelFailure):
        model.pump_table(figures)
    with pytest.raises(model.ModelFailure):
        model.pump_current({"iu": 5e-6, "base": 16, "gain4": 2}, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_source_names_its_record_in_both_orders(order):
    labelled = [("run0", {"bw_hz": 1.40e6, "lock_s": 37.1e-6}), ("run3", {"bw_hz": 1.24e6, "lock_s": 41.0e-6}),
                ("run1", {"bw_hz": 1.60e6, "lock_s": 36.9e-6})][::order]
    assert model.worst_source(labelled, "bw_hz", lambda hz: abs(hz - model.BW_TARGET_HZ)) == ("run3", 1.24e6)
    # above and below the target, the one further off
    pair = [("high", {"bw_hz": 1.62e6}), ("low", {"bw_hz": 1.45e6})][::order]
    assert model.worst_source(pair, "bw_hz", lambda hz: abs(hz - model.BW_TARGET_HZ)) == ("high", 1.62e6)
    pair = [("high", {"bw_hz": 1.55e6}), ("low", {"bw_hz": 1.40e6})][::order]
    assert model.worst_source(pair, "bw_hz", lambda hz: abs(hz - model.BW_TARGET_HZ)) == ("low", 1.40e6)
    assert model.worst_source(labelled, "lock_s", lambda seconds: seconds) == ("run3", 41.0e-6)
    assert model.worst_source(labelled, "lock_s", lambda seconds: -seconds) == ("run1", 36.9e-6)


def test_worst_source_rejects_missing_and_garbled():
    for labelled in ([], [("run0", {})], [("run0", {"bw_hz": None})], [("run0", {"bw_hz": "fast"})],
                     [("run0", {"bw_hz": 1.5e6}), ("run1", {"bw_hz": float("nan")})]):
        with pytest.raises(model.ModelFailure):
            model.worst_source(labelled, "bw_hz", abs)


def test_freq_words_of_the_lock_channels():
    assert [model.freq_word(*word) for word in model.LOCK_WORDS] == ["0x1B55555", "0x1A66666", "0x1AAAAAB",
                                                                     "0x1A81047", "0x1A4B671", "0x1A57644"]
    # the reset word is the bench's nominal channel
    assert (model.INTEGER_PART, model.FRAC_WORD) in model.LOCK_WORDS


def test_two_sided_windows_are_read_from_the_log():
    log = ("noise\ncosim: two-sided count 5 limit 4 restart 1 at 32.480 us\n"
           "cosim: two-sided count 2 limit 4 restart 0 at 38.001 us\n")
    assert model.two_sided_windows(log) == [(5, 4, True, 32.48), (2, 4, False, 38.001)]
    assert model.two_sided_windows("no window here\n") == []
    with pytest.raises(model.ModelFailure):
        model.two_sided_windows("cosim: two-sided count x limit 4 restart 0 at 1.0 us\n")


# ------------------------------------------------------------------
# Lock time and run results
# ------------------------------------------------------------------

def test_lock_time_of_decaying_error():
    target = 4e9
    time_s = np.arange(0, 40e-6, 1e-9)
    tau = 2e-6
    start = 1e-6
    error = 1e-3 * np.exp(-np.clip(time_s - start, 0, None) / tau)
    phase = np.cumsum(target * (1 + error)) * 1e-9
    window = model.LOCK_WINDOW_S
    # the window mean of the error reaches 10 ppm at this window end
    settle = start + tau * np.log(1e-3 * tau * (np.exp(window / tau) - 1) / (10e-6 * window))
    lock = model.lock_time_s(time_s, phase, target)
    assert lock == pytest.approx(settle, abs=5e-9)
    assert model.lock_time_s(time_s, -phase, target) is None


def test_lock_time_needs_hold():
    target = 4e9
    time_s = np.arange(0, 10e-6, 1e-9)
    error = np.where(time_s < 7e-6, 1e-3, 0.0)
    phase = np.cumsum(target * (1 + error)) * 1e-9
    assert model.lock_time_s(time_s, phase, target) is None


def stepped_phase(target, steps, stop_s=20e-6, step_s=1e-9):
    """Time and phase of an oscillator whose error is each (from_s, ppm) of steps in turn."""
    time_s = np.arange(0, stop_s, step_s)
    error = np.zeros_like(time_s)
    for start, ppm in steps:
        error[time_s >= start] = ppm * 1e-6
    return time_s, np.cumsum(target * (1 + error)) * step_s


@pytest.mark.parametrize("sign", [1, -1])
def test_flag_error_on_the_lock_window(sign):
    target = 4e9
    time_s, phase = stepped_phase(target, [(0.0, sign * 50.0), (8e-6, 0.0)])
    # half the 2 us window still holds the 50 ppm at 9 us
    at_rise, worst = model.flag_error_ppm(time_s, phase, target, 9e-6, 18e-6)
    assert at_rise == pytest.approx(sign * 25.0, abs=0.1)
    assert worst == pytest.approx(25.0, abs=0.1)
    at_rise, worst = model.flag_error_ppm(time_s, phase, target, 11e-6, 18e-6)
    assert abs(at_rise) < 0.1 and worst < 0.1


def test_flag_error_keeps_the_worst_after_the_rise():
    target = 4e9
    late = [(0.0, 0.0), (12e-6, -40.0), (13e-6, 0.0)]
    time_s, phase = stepped_phase(target, late)
    at_rise, worst = model.flag_error_ppm(time_s, phase, target, 9e-6, 18e-6)
    assert abs(at_rise) < 0.1 and worst == pytest.approx(20.0, abs=0.1)
    time_s, phase = stepped_phase(target, [(0.0, 30.0), (8e-6, 0.0), *late[1:]])
    at_rise, worst = model.flag_error_ppm(time_s, phase, target, 8.5e-6, 18e-6)
    assert at_rise == pytest.approx(22.5, abs=0.1) and worst == pytest.approx(22.5, abs=0.1)
    # the window ending before the flag does not count
    at_rise, worst = model.flag_error_ppm(time_s, phase, target, 16e-6, 18e-6)
    assert worst < 0.1


def test_flag_error_rejects_missing_and_garbled():
    target = 4e9
    time_s, phase = stepped_phase(target, [(0.0, 0.0)])
    for flag_s, until_s in ((1e-6, 18e-6), (9e-6, 25e-6), (9e-6, 8e-6), (float("nan"), 18e-6)):
        with pytest.raises(model.ModelFailure):
            model.flag_error_ppm(time_s, phase, target, flag_s, until_s)
    with pytest.raises(model.ModelFailure):
        model.flag_error_ppm(time_s, phase[:-1], target, 9e-6, 18e-6)


def test_read_run_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(model.ModelFailure):
        model.read_run(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(model.ModelFailure):
        model.read_run(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(" ".join(["0"] * 24) for _ in range(20)))
    with pytest.raises(model.ModelFailure):
        model.read_run(short)


def test_read_run_and_codes(tmp_path):
    columns = len(model.RESULT_COLUMNS)
    rows = []
    for k in range(20):
        values = [1e-9 * k, 0.0] * columns
        for index, name in enumerate(model.RESULT_COLUMNS):
            level = {"t4": 1, "t3": 0, "t2": 0, "t1": 1, "t0": 1, "b2": 0, "b1": 1, "b0": 1}.get(name, 0.5)
            values[2 * index + 1] = level
        rows.append(" ".join(f"{v:.6g}" for v in values))
    path = tmp_path / "run.txt"
    path.write_text("\n".join(rows))
    run = model.read_run(path)
    assert model.code_at_end(run, ("t4", "t3", "t2", "t1", "t0")) == 19
    assert model.code_at_end(run, ("b2", "b1", "b0")) == 3


# ------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------

LOADED = {"r": 4.3e3, "c1": 240e-12, "c2": 5.5e-12, "r3": 3.3e3, "c3": 2.2e-12, "rl": 4.5e3, "cl": 1.7e-12}


def test_filter_fit_recovers_network():
    known = {key: LOADED[key] for key in model.FILTER_KEYS}
    freq = np.logspace(4, 8, 41)
    z_in, z_tune = model.filter_response(freq, **known)
    fitted, error = model.fit_filter(freq, z_in, z_tune)
    assert set(fitted) == set(known)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)
    assert error < 1e-6


def test_filter_fit_recovers_the_port_load():
    freq = np.logspace(4, 8, 41)
    fitted, error = model.fit_filter(freq, *model.filter_response(freq, **LOADED))
    for name, value in LOADED.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)
    assert error < 1e-6


def test_loaded_response_by_nodal_analysis():
    freq = 3e6
    s = 2j * np.pi * freq
    v = LOADED
    conductance = np.array([
        [1 / v["r"] + s * v["c2"] + 1 / v["r3"], -1 / v["r"], -1 / v["r3"], 0],
        [-1 / v["r"], 1 / v["r"] + s * v["c1"], 0, 0],
        [-1 / v["r3"], 0, 1 / v["r3"] + s * v["c3"] + 1 / v["rl"], -1 / v["rl"]],
        [0, 0, -1 / v["rl"], 1 / v["rl"] + s * v["cl"]]])
    nodes = np.linalg.solve(conductance, np.array([1, 0, 0, 0], dtype=complex))
    z_in, z_tune, z_varactor = model.filter_response(np.array([freq]), **LOADED)
    assert z_in[0] == pytest.approx(nodes[0], rel=1e-9)
    assert z_tune[0] == pytest.approx(nodes[2], rel=1e-9)
    assert z_varactor[0] == pytest.approx(nodes[3], rel=1e-9)
    numerator, denominator = model.filter_polynomials(**LOADED)
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(nodes[3], rel=1e-9)


def test_filter_fit_fails_over_tolerance():
    freq = np.logspace(4, 8, 41)
    z_in, z_tune, z_varactor = model.filter_response(freq, **LOADED)

    # a second pole in the port that the R-C load cannot follow
    bent = z_varactor / (1 + 1j * freq / 30e6)
    with pytest.raises(model.ModelFailure, match="does not fit"):
        model.fit_filter(freq, z_in, z_tune, bent)
    assert model.fit_filter(freq, z_in, z_tune, bent, tolerance=1.0)[1] > model.FIT_TOLERANCE


def test_filter_fit_rejects_garbled():
    freq = np.logspace(4, 8, 41)
    z_in, z_tune, z_varactor = model.filter_response(freq, **LOADED)
    with pytest.raises(model.ModelFailure):
        model.fit_filter(freq[:3], z_in[:3], z_tune[:3], z_varactor[:3])
    broken = z_varactor.copy()
    broken[5] = np.nan
    with pytest.raises(model.ModelFailure):
        model.fit_filter(freq, z_in, z_tune, broken)
    with pytest.raises(model.ModelFailure):
        model.fit_filter(freq, z_in, -z_tune, z_varactor)
    with pytest.raises(model.ModelFailure):
        model.fit_filter(freq, z_in, z_tune, z_varactor[:-1])


def filter_rows(freq, responses):
    rows = []
    for k, value in enumerate(freq):
        fields = []
        for response in responses:
            fields += [value, response[k].real, response[k].imag]
        rows.append(" ".join(f"{field:.10e}" for field in fields))
    return "\n".join(rows) + "\n"


def test_filter_data_from_file(tmp_path):
    freq = np.logspace(4, 8, 41)
    responses = model.filter_response(freq, **LOADED)

    # the run holds in through HOLD_OHM, so its file carries the hold in parallel
    held = [response / (1 + responses[0] / model.HOLD_OHM) for response in responses]
    path = tmp_path / "filter.txt"
    path.write_text(filter_rows(freq, held))
    fitted, _ = model.fit_filter(*model.read_filter_data(path))
    for name, value in LOADED.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_filter_data_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelFailure, match="missing"):
        model.read_filter_data(tmp_path / "absent.txt")
    with pytest.raises(model.ModelFailure):
        model.read_filter_data(CASES / "loaded_filter_garbled.txt")
    with pytest.raises(model.ModelFailure):
        model.read_filter_data(CASES / "loaded_filter_short.txt")


def test_loaded_loop_reduces_to_the_port_pole():
    bare = {key: LOADED[key] for key in model.FILTER_KEYS}
    pole_hz = 20e6

    # a port with a vanishing load gives the buffered pole alone
    light = dict(bare, cl=1e-20, rl=1 / (2 * np.pi * pole_hz * 1e-20))
    freq = np.logspace(4, 8, 201)
    args = (160e-6, 250e6, 26.67)
    assert np.allclose(model.closed_loop(freq, *args, light), model.closed_loop(freq, *args, bare, pole_hz),
                       rtol=1e-6)
    loaded = model.loop_figures(*args, LOADED)
    buffered = model.loop_figures(*args, bare, port_pole_hz=1 / (2 * np.pi * LOADED["rl"] * LOADED["cl"]))
    assert loaded["peaking_db"] > buffered["peaking_db"] + 0.05
    assert loaded["margin_deg"] < buffered["margin_deg"]


def test_port_given_twice_fails():
    freq = np.logspace(4, 8, 11)
    with pytest.raises(model.ModelFailure, match="twice"):
        model.closed_loop(freq, 160e-6, 250e6, 26.67, LOADED, 20e6)
    with pytest.raises(model.ModelFailure, match="twice"):
        model.model_error_pct(np.linspace(0, 1e-6, 11), np.zeros(11), 160e-6, 250e6, 26.67, LOADED,
                              port_pole_hz=20e6)
    with pytest.raises(model.ModelFailure):
        model.closed_loop(freq, 160e-6, 250e6, 26.67, dict(LOADED, cl=None))
    half = {key: value for key, value in LOADED.items() if key != "rl"}
    with pytest.raises(model.ModelFailure):
        model.closed_loop(freq, 160e-6, 250e6, 26.67, half)


def test_loaded_filter_deck_keeps_the_bench_circuit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n"
                               for cell in ("vco", "div23_cml", "obuf", "bias", "lf", "vreg", "coil_pi")))
    deck = model.loaded_filter_deck(header, netlist, "filter.txt")
    assert "Ipump 0 in dc 0 ac 1" in deck
    assert model.HOLD_LINE in deck
    assert f"vtunes 0 {model.LOAD_VTUNE_V}" in deck
    assert "wrdata filter.txt v(in) v(vtune) varactor" in deck


# ------------------------------------------------------------------
# Control-port pole
# ------------------------------------------------------------------
# With C2 = C3 = 0, a pole at wp = 3a, R = 3/(a C1) and Icp Kv/N = a^2 C1/3
# the closed loop is (3a^2 s + a^3)/(s + a)^3, whose unit step response is
# 1 - exp(-at) (1 + at - a^2 t^2).
TRIPLE_A = 2 * np.pi * 1e6


def triple_pole_loop():
    gain = TRIPLE_A**2 * C1 / 3
    filt = {"r": 3 / (TRIPLE_A * C1), "c1": C1, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    return gain * N / KV, filt, 3 * TRIPLE_A / (2 * np.pi)


def test_port_pole_in_open_loop():
    filt, _ = textbook_filter(0.707)
    pole = 2e6
    bare = model.open_loop(pole, ICP, KV, N, filt)
    ported = model.open_loop(pole, ICP, KV, N, filt, port_pole_hz=pole)
    assert abs(ported / bare) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert np.degrees(np.angle(ported / bare)) == pytest.approx(-45.0, abs=1e-6)


def test_port_pole_step_matches_triple_pole():
    icp, filt, pole = triple_pole_loop()
    poles = model.check_stable(icp, KV, N, filt, port_pole_hz=pole)
    assert np.allclose(poles.real, -TRIPLE_A, rtol=1e-3)
    times = np.linspace(0, 8 / TRIPLE_A, 400)
    a_t = TRIPLE_A * times
    expected = 1 - np.exp(-a_t) * (1 + a_t - a_t**2)
    response = model.phase_step_response(times, icp, KV, N, filt, port_pole_hz=pole)
    assert np.max(np.abs(response - expected)) < 1e-3
    without = model.phase_step_response(times, icp, KV, N, filt)
    assert np.max(np.abs(without - expected)) > 0.05


def test_port_pole_bandwidth_matches_triple_pole():
    from scipy import optimize

    icp, filt, pole = triple_pole_loop()
    a = TRIPLE_A

    def excess(w):
        return (9 * a**4 * w**2 + a**6) / (w**2 + a**2) ** 3 - 0.5

    expected = optimize.brentq(excess, 0.1 * a, 10 * a) / (2 * np.pi)
    figures = model.loop_figures(icp, KV, N, filt, port_pole_hz=pole)
    assert figures["bw_hz"] == pytest.approx(expected, rel=0.002)
    with pytest.raises(model.ModelFailure):
        model.loop_figures(icp, KV, N, filt, port_pole_hz=-pole)


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed, so the check cannot run"
    return path


def test_vco_port_pole_in_verilog_a(tmp_path):
    # A Vtune step of dv through a pole at fport gives an excess phase of
    # kv dv (t - tau (1 - exp(-t/tau))) cycles, with tau = 1/(2 pi fport).
    require("openvaf")
    require("ngspice")
    subprocess.run(["openvaf", str(model.MODEL / "vco.va"), "-o", str(tmp_path / "vco.osdi")],
                   check=True, capture_output=True)
    fport, kv, dv, stop = 1e6, 200e6, 0.1, 1e-6
    deck = f"""* vco port pole
.control
pre_osdi {tmp_path / 'vco.osdi'}
.endc
vtune vtune 0 pwl(0 0.6 1p {0.6 + dv})
vb b0 0 0
nvco vtune b0 b0 b0 fmhz phase oscillator
{model.model_card("oscillator", "vco_behav", {"fc0": 4e9, "kv0": kv, "fport": fport})}
rout fmhz 0 1k
.ic v(phase)=0
.tran 1n {stop} 0 1n
.control
run
let excess = v(phase) - 4e9*time
meas tran phase_end find excess at={stop}
meas tran fmhz_end find v(fmhz) at={stop}
echo phase_end = $&phase_end
echo fmhz_end = $&fmhz_end
.endc
.end
"""
    (tmp_path / "port.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "port.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = {text.split(" = ")[0]: float(text.split(" = ")[1]) for text in result.stdout.splitlines()
             if text.startswith(("phase_end = ", "fmhz_end = "))}
    assert set(found) == {"phase_end", "fmhz_end"}, result.stdout[-2000:] + result.stderr[-2000:]
    tau = 1 / (2 * np.pi * fport)
    expected = kv * dv * (stop - tau * (1 - np.exp(-stop / tau)))
    assert found["phase_end"] == pytest.approx(expected, rel=0.01)
    assert found["fmhz_end"] - 4000 == pytest.approx(kv * dv * (1 - np.exp(-stop / tau)) / 1e6, rel=0.01)


@pytest.mark.parametrize("word", [10, 5])
def test_divided_oscillator_counts_the_phase(tmp_path, word):
    # With vtune held, FB edge k of fb_divider falls where the oscillator
    # phase reaches k (16 + P) cycles.
    require("openvaf")
    require("ngspice")
    subprocess.run(["openvaf", str(model.MODEL / "vco.va"), "-o", str(tmp_path / "vco.osdi")],
                   check=True, capture_output=True)
    straps = "\n".join(f"ap{bit} p{bit} {'high' if (word >> bit) & 1 else 'low'}" for bit in range(4))
    deck = f"""* divided oscillator
.control
pre_osdi {tmp_path / 'vco.osdi'}
.endc
.include {model.MODEL / 'osc_fb.cir'}
vtune vtune 0 0.7
vb b0 0 0
nvco vtune b0 b0 b0 fmhz phase oscillator
{model.model_card("oscillator", "vco_behav", {"fc0": 4e9, "kv0": 200e6, "fport": 20e6})}
.model high d_pullup(load=0)
.model low d_pulldown(load=0)
{straps}
xdiv fmhz p0 p1 p2 p3 fb fb_divider
afb [fb] [fba] tolevel
.model tolevel dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.ic v(phase)=0
.tran 1n 1u 0 50p
.control
run
meas tran early_time when v(fba)=0.5 rise=20
meas tran late_time when v(fba)=0.5 rise=30
meas tran early_phase find v(phase) at=early_time
meas tran late_phase find v(phase) at=late_time
echo cycles = $&early_phase $&late_phase
.endc
.end
"""
    (tmp_path / "fb.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "fb.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    line = [text for text in result.stdout.splitlines() if text.startswith("cycles = ")]
    assert line, result.stdout[-2000:] + result.stderr[-2000:]
    early, late = (float(value) for value in line[0].split("=")[1].split())
    assert late - early == pytest.approx(10 * (16 + word), abs=0.01)


def test_stepped_source_gives_each_code(tmp_path):
    require("ngspice")
    values = [1e-6 * (80 + 5 * code + (code >> 4) * 70) for code in range(32)]
    deck = f"""* stepped table
vcode code 0 0
{model.stepped_source("icp", values)}
ricp icp 0 1g
.control
dc vcode 0 31 1
wrdata table.txt v(icp)
.endc
.end
"""
    (tmp_path / "table.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "table.cir"], cwd=tmp_path, capture_output=True, timeout=60)
    data = np.loadtxt(tmp_path / "table.txt")
    assert data.shape == (32, 2)
    assert np.allclose(data[:, 1], values, rtol=1e-5)


def test_verilog_a_parameters_need_the_port():
    filt, _ = textbook_filter(0.707)
    filt = dict(filt, rl=4e3, cl=1.6e-12)
    bands = {band: {"fc": 4e9, "kv": 2e8, "kq": 0.0, "kc": 0.0} for band in range(8)}
    corner = {"bands": bands, "filter": filt, "port_pole_hz": 12e6, "force_switch_ohm": 80.0}
    params = model.verilog_a_parameters(corner)
    assert "fport" not in params["vco_behav"]
    assert params["lf_behav"]["rl"] == 4e3 and params["lf_behav"]["cl"] == 1.6e-12
    assert params["lf_behav"]["rsw"] == 80.0
    with pytest.raises(model.ModelFailure):
        model.verilog_a_parameters(dict(corner, filter={key: filt[key] for key in model.FILTER_KEYS}))
    with pytest.raises(model.ModelFailure):
        model.verilog_a_parameters(dict(corner, filter=dict(filt, cl=None)))
    with pytest.raises(model.ModelFailure):
        model.verilog_a_parameters(dict(corner, force_switch_ohm=None))
    with pytest.raises(KeyError):
        model.verilog_a_parameters({"bands": bands, "filter": filt})


# ------------------------------------------------------------------
# Draws and behavioural runs
# ------------------------------------------------------------------

def test_channel_of_draw():
    assert model.channel_of({"n": 26 + 0xAAAAB / 2**20, "frac": 0xAAAAB / 2**20}) == (26, 0xAAAAB)
    assert model.channel_of({"n": 27.0, "frac": 0.0}) == (27, 0)
    assert model.channel_of({"n": 26.25, "frac": 0x40000}) == (26, 0x40000)
    with pytest.raises(model.ModelFailure):
        model.channel_of({"n": 26.5})
    with pytest.raises(model.ModelFailure):
        model.channel_of({"n": 26.5, "frac": 1.5})
    with pytest.raises(model.ModelFailure):
        model.channel_of({"n": 26.5, "frac": 0.25})
    with pytest.raises(model.ModelFailure):
        model.channel_of({"n": "x", "frac": 0.25})


def draw(n, bw_mhz, peaking, sign=1, code=16):
    return {"n": n, "frac": n - int(n), "bw_hz": bw_mhz * 1e6, "peaking_db": peaking,
            "step_sign": sign, "dither_seed": int(n * 1000), "code": code}


def fake_corner():
    bands = {band: {"fc": 4.0e9, "kv": 2.5e8, "kq": 0.0, "kc": 0.0} for band in range(8)}
    pump = {"icp_a": [5e-6 * (16 + (code & 15)) * (1 + (code >> 4)) for code in range(32)]}
    filt = {"r": 3.9e3, "c1": 220e-12, "c2": 5e-12, "r3": 3e3, "c3": 2e-12, "rl": 4.08e3, "cl": 1.57e-12}
    return {"bands": bands, "pump": pump, "filter": filt, "port_pole_hz": 24.8e6, "balance_s": 0.0,
            "sign_threshold_s": 0.0, "sign_threshold_late_s": 0.0}


def test_plant_calibrations_keep_the_channel_at_gain_one():
    picked = [{"n": 26.25, "frac": 0.25, "dither_seed": 12, "gain": 0.6, "passives": "low"},
              {"n": 26 + 0xAAAAB / 2**20, "frac": 0xAAAAB, "dither_seed": 2024}]
    found = model.plant_calibrations(fake_corner(), picked)
    assert [draw["n"] for draw in found] == pytest.approx([26.25, 26 + 0xAAAAB / 2**20])
    assert [draw["step_sign"] for draw in found] == [1, -1]
    assert all(draw["gain"] == 1.0 and draw["passives"] == "corner" for draw in found)
    assert all(abs(draw["code"] - draw["ideal_code"]) <= 2 for draw in found)
    with pytest.raises(model.ModelFailure):
        model.plant_calibrations(dict(fake_corner(), filter={"r": 3.9e3}), picked)


def test_channel_subset_on_the_corner_plant():
    draws, summary = model.channel_subset(fake_corner())
    assert summary["count"] == len(draws) == 364
    assert summary["outside_10pct"] == 0
    assert {round(draw["frac"] * 2**20) for draw in draws} >= {135 * 4096 - 76, 135 * 4096, 135 * 4096 + 24}
    with pytest.raises(model.ModelFailure):
        model.channel_subset(dict(fake_corner(), filter={"r": 3.9e3}))


def test_pick_runs_puts_the_worst_first_in_both_orders():
    low = draw(26.2, 1.38, 1.1)
    high = draw(26.9, 1.58, 1.9)
    assert model.pick_runs([low, high], 1) == [low]
    assert model.pick_runs([high, low], 1) == [low]
    peaked = draw(27.1, 1.52, 2.4, sign=-1)
    picked = model.pick_runs([peaked, high, low], 2)
    assert picked == [low, peaked]
    assert model.pick_runs([high, low, peaked], 3) == [low, peaked, high]


def test_rtl_seed_fits_the_lfsr():
    assert model.rtl_seed(0) == 1
    assert model.rtl_seed(2**23 - 1) == 1
    assert model.rtl_seed(12345) == 12346
    assert all(0 < model.rtl_seed(seed) < 2**23 for seed in (2**31 - 1, 2**23, 987654321))


def test_step_response_sign_and_scale():
    f_vco = 4e9
    step = 200e-12
    at = 10e-6
    tau = 0.3e-6
    time_s = np.arange(0, 14e-6, 1e-9)
    settle = np.where(time_s >= at, 1 - np.exp(-(time_s - at) / tau), 0.0)
    phase = f_vco * time_s - step * f_vco * settle
    times, response = model.step_response(time_s, phase, at, step, f_vco)
    assert times[0] == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(response, 1 - np.exp(-times / tau), atol=1e-6)
    _, reversed_response = model.step_response(time_s, 2 * f_vco * time_s - phase, at, step, f_vco)
    assert reversed_response[-1] == pytest.approx(-1.0, abs=1e-3)
    with pytest.raises(model.ModelFailure):
        model.step_response(time_s[:9000], phase[:9000], at, step, f_vco)


def test_code_before_a_time(tmp_path):
    run = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "t1": np.array([0, 1, 1, 0.0]),
           "t0": np.array([0, 0, 1, 1.0])}
    assert model.code_at(run, ("t1", "t0")) == 1
    assert model.code_at(run, ("t1", "t0"), before_s=2.5) == 3
    assert model.code_at(run, ("t1", "t0"), before_s=1.5) == 2


# ------------------------------------------------------------------
# Table of make model-runs
# ------------------------------------------------------------------
RUNS_CASE = Path(__file__).resolve().parent / "cases" / "model_runs"


def test_runs_table_from_case():
    corners = [model_runs.load_corner(RUNS_CASE, name) for name in ("tt", "ss")]
    text = model_runs.document(corners)
    assert "| tt | run0 | 26.666667 | -1 | 4241 | 4242 | 3 | 17 | 18 | 21.50 | 1.5120 | 1.61 | 3.4 |" in text
    assert "| tt | 12.500 | 1 | 0 | none |" in text
    assert "| ss | not measured | 0 | 1 | loop model failed: ngspice failed on run0.cir" in text


def test_runs_table_names_the_missed_rows():
    text = model_runs.document([model_runs.load_corner(RUNS_CASE, "ff")])
    assert "| ff | run0 | 26.666667 | -1 | 4241 | 4242 | 3 | 17 | 18 | none |" in text
    assert "| ff | 12.500 | 1 | 1 | rows missed: bandwidth, lock_time |" in text


def test_runs_table_gives_the_pfd_reset_and_force_switch(tmp_path):
    record = tmp_path / "tt" / "spec" / "model" / "tt"
    record.mkdir(parents=True)
    (tmp_path / "tt.status").write_text("0\n")
    data = json.loads((RUNS_CASE / "tt" / "spec" / "model" / "tt" / "runs.json").read_text())
    (record / "runs.json").write_text(json.dumps(data | {"pfd_reset_s": 183.4e-12, "force_switch_ohm": 96.25}))
    text = model_runs.document([model_runs.load_corner(tmp_path, "tt")])
    assert "| tt | 12.500 | 1 | 0 | none | 183.4 | 96.2 |" in text
    text = model_runs.document([model_runs.load_corner(RUNS_CASE, "tt")])
    assert "| tt | 12.500 | 1 | 0 | none | not recorded | not recorded |" in text
    (record / "runs.json").write_text(json.dumps(data | {"pfd_reset_s": "fast"}))
    with pytest.raises(model_runs.RunsFailure):
        model_runs.load_corner(tmp_path, "tt")


def test_runs_table_lists_a_corner_not_run(tmp_path):
    text = model_runs.document([model_runs.load_corner(tmp_path, "ff")])
    assert "| ff | not measured | 0 | not run | the corner was not run |" in text


def test_runs_table_rejects_missing_and_garbled(tmp_path):
    (tmp_path / "ff.status").write_text("0\n")
    with pytest.raises(model_runs.RunsFailure):
        model_runs.load_corner(tmp_path, "ff")
    record = tmp_path / "ff" / "spec" / "model" / "ff"
    record.mkdir(parents=True)
    (record / "runs.json").write_text('{"corner": "ff", "runs": [')
    with pytest.raises(model_runs.RunsFailure):
        model_runs.load_corner(tmp_path, "ff")
    (record / "runs.json").write_text('{"corner": "ff", "port_pole_hz": 1e7, "runs": []}')
    with pytest.raises(model_runs.RunsFailure):
        model_runs.load_corner(tmp_path, "ff")
    (tmp_path / "ff.status").write_text("done\n")
    with pytest.raises(model_runs.RunsFailure):
        model_runs.load_corner(tmp_path, "ff")


def test_lock_point_picks_band_nearest_vmid():
    bands = {band: {"fc": 4.2e9 - 80e6 * band, "kv": 200e6, "kq": 0.0, "kc": 0.0} for band in range(8)}
    band, vtune = model.lock_point(bands, 4.0e9)
    assert band in (2, 3)
    assert vtune == pytest.approx(0.6 + (4.0e9 - bands[band]["fc"]) / 200e6, abs=1e-3)
    assert abs(vtune - model.VMID_V) <= 0.2 + 1e-3
    with pytest.raises(model.ModelFailure):
        model.lock_point(bands, 5.0e9)


def test_lock_point_follows_the_band_search_in_both_orders():
    # Band 2 sits 30 MHz below the target at 0.6 V but needs 0.3 V more,
    # band 3 sits 35 MHz above and needs 0.12 V less. The search counts at
    # 0.6 V and so takes band 2.
    slow = {"fc": 4.0e9 - 30e6, "kv": 100e6, "kq": 0.0, "kc": 0.0}
    fast = {"fc": 4.0e9 + 35e6, "kv": 300e6, "kq": 0.0, "kc": 0.0}
    for bands in ({2: slow, 3: fast}, {3: fast, 2: slow}):
        band, vtune = model.lock_point(bands, 4.0e9)
        assert band == 2
        assert vtune == pytest.approx(0.9, abs=1e-3)


# ------------------------------------------------------------------
# PFD reset and force switch
# ------------------------------------------------------------------

def pulse_train(rises, width, edge=10e-12, stop=30e-9, step=1e-12):
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip(np.minimum((time - rise) / edge + 0.5, (rise + width - time) / edge + 0.5),
                                        0, 1))
    return time, wave


@pytest.mark.parametrize("first, second, expected", [
    ((0.0, 300e-12), (100e-12, 150e-12), 150e-12),
    ((0.0, 300e-12), (200e-12, 200e-12), 100e-12),
])
def test_both_on_time_in_both_orders(first, second, expected):
    starts = np.array([2e-9, 12e-9, 22e-9])
    time, up = pulse_train(starts + first[0], first[1])
    _, down = pulse_train(starts + second[0], second[1])
    assert model.both_on_s(time, up, down, 0.5) == pytest.approx(expected, abs=1e-12)
    assert model.both_on_s(time, down, up, 0.5) == pytest.approx(expected, abs=1e-12)


def test_both_on_time_rejects_missing_and_garbled():
    time, up = pulse_train([2e-9, 12e-9], 300e-12)
    _, down = pulse_train([2e-9], 300e-12)
    with pytest.raises(model.ModelFailure):
        model.both_on_s(time, up, down, 0.5)
    _, apart = pulse_train([5e-9, 15e-9], 300e-12)
    with pytest.raises(model.ModelFailure):
        model.both_on_s(time, up, apart, 0.5)
    garbled = up.copy()
    garbled[100] = np.nan
    with pytest.raises(model.ModelFailure):
        model.both_on_s(time, garbled, up, 0.5)
    with pytest.raises(model.ModelFailure):
        model.both_on_s(time[:-1], up, up, 0.5)


def test_force_switch_equivalent_recovers_the_switch():
    r, r3 = 3.9e3, 4.5e3
    for rsw in (80.0, 500.0):
        measured = 1 / (1 / rsw + 1 / (r + rsw) + 1 / (r3 + rsw))
        assert model.switch_equivalent_ohm(measured, r, r3) == pytest.approx(rsw, rel=1e-6)


def test_force_switch_rejects_an_open_switch():
    for measured in (1e9, 2.5e3, -100.0, float("nan"), "none"):
        with pytest.raises(model.ModelFailure):
            model.switch_equivalent_ohm(measured, 3.9e3, 4.5e3)


# ------------------------------------------------------------------
# Simulation slots
# ------------------------------------------------------------------

def crowd(slots, ranks, hold_s=0.05):
    """Ranks in the order the slots let them start, and the most that ran at once."""
    started, running, most = [], [0], [0]
    lock = threading.Lock()

    def task(rank):
        with lock:
            started.append(rank)
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(hold_s)
        with lock:
            running[0] -= 1

    # every slot is held while the tasks queue up
    gate = threading.Event()
    blockers = []
    while slots.free:
        left = slots.free - 1
        blockers.append(threading.Thread(target=slots.run, args=(-1, gate.wait)))
        blockers[-1].start()
        while slots.free > left:
            time.sleep(0.001)
    threads = []
    for rank in ranks:
        threads.append(threading.Thread(target=slots.run, args=(rank, task, rank)))
        threads[-1].start()
        while len(slots.queue) < len(threads):
            time.sleep(0.001)
    gate.set()
    for thread in [*blockers, *threads]:
        thread.join()
    return started, most[0]


@pytest.mark.parametrize("ranks", [(2, 0, 1), (0, 1, 2), (1, 2, 0)])
def test_slots_start_lowest_rank_first(ranks):
    started, most = crowd(model.Slots(1), ranks)
    assert started == [0, 1, 2]
    assert most == 1


@pytest.mark.parametrize("ranks", [(model.RANK_LAST, model.RANK_BUDGET, model.RANK_DRAWS),
                                   (model.RANK_BUDGET, model.RANK_LAST, model.RANK_DRAWS)])
def test_last_run_waits_behind_the_budget(ranks):
    started, _ = crowd(model.Slots(1), ranks)
    assert started == [model.RANK_DRAWS, model.RANK_BUDGET, model.RANK_LAST]


def test_slots_keep_to_their_count():
    _, most = crowd(model.Slots(2), (0, 0, 0, 0, 1, 1))
    assert most == 2


def test_slots_free_a_failed_job_and_stop():
    slots = model.Slots(1)
    with pytest.raises(ZeroDivisionError):
        slots.run(0, lambda: 1 / 0)
    assert slots.free == 1 and slots.run(0, lambda: 7) == 7
    slots.stop()
    with pytest.raises(model.ModelFailure, match="earlier one failed"):
        slots.run(0, lambda: 7)
    assert slots.free == 1 and not slots.queue


# ------------------------------------------------------------------
# Noise budget's loop
# ------------------------------------------------------------------
BUDGET_CASES = ["budget_loop_tt.json", "budget_loop_ss.json", "budget_loop_ff.json"]


def budget_case(name):
    return json.loads((CASES / name).read_text())


def budget_bandwidth(loop):
    budget = model.budget_module()
    checked, _ = budget.loop_inputs({key: loop[key] for key in budget.LOOP_KEYS}, 0.0)
    return budget.bandwidth_hz(checked["icp_a"], checked["kv_hz_per_v"], checked["n"], checked["filter"],
                               checked["port_pole_hz"])


@pytest.mark.parametrize("name", BUDGET_CASES)
def test_budget_bandwidth_is_the_models(name):
    loop = budget_case(name)
    model_hz = model.loop_figures(loop["icp_a"], loop["kv_hz_per_v"], loop["n"], loop["filter"])["bw_hz"]
    assert model_hz == pytest.approx(loop["bw_hz"], rel=1e-6)
    budget_hz = budget_bandwidth(loop)
    assert budget_hz == pytest.approx(loop["budget_bw_hz"], rel=1e-6)
    assert abs(model.budget_bandwidth_gap(budget_hz, model_hz)) < 0.002


def test_budget_own_loop_is_refused():
    # the budget's former loop at ss, its pump fed an ideal 5 uA unit (Icp 12.5 % high)
    own = budget_case("budget_loop_ss_own.json")
    budget_hz = budget_bandwidth(own)
    assert budget_hz == pytest.approx(own["budget_bw_hz"], rel=5e-4)
    with pytest.raises(model.ModelFailure, match="noise budget"):
        model.budget_bandwidth_gap(budget_hz, budget_case("budget_loop_ss.json")["bw_hz"])


@pytest.mark.parametrize("ratio, passes", [(1.019, True), (1 / 1.019, True), (1.021, False), (1 / 1.021, False)])
def test_budget_bandwidth_gap_in_both_directions(ratio, passes):
    if passes:
        assert model.budget_bandwidth_gap(1.5e6 * ratio, 1.5e6) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(model.ModelFailure):
            model.budget_bandwidth_gap(1.5e6 * ratio, 1.5e6)


@pytest.mark.parametrize("budget_hz, model_hz", [(None, 1.5e6), (float("nan"), 1.5e6), (1.5e6, 0.0),
                                                 (1.5e6, -1.5e6), ("fast", 1.5e6)])
def test_budget_bandwidth_gap_rejects_garbled(budget_hz, model_hz):
    with pytest.raises(model.ModelFailure):
        model.budget_bandwidth_gap(budget_hz, model_hz)


@pytest.mark.parametrize("key", ["icp_a", "filter", "n"])
def test_budget_case_missing_a_key_fails(key):
    loop = budget_case("budget_loop_ss.json")
    del loop[key]
    budget = model.budget_module()
    with pytest.raises(budget.BudgetFailure, match=key):
        budget.loop_inputs(loop, 0.0)


class StubBudget:
    class BudgetFailure(Exception):
        pass

    def __init__(self, bandwidth_hz):
        self.bandwidth_hz = bandwidth_hz
        self.calls = []

    def trim_runs(self, corner, trim, vtune, icp_a):
        self.calls.append(("trim_runs", trim, vtune, icp_a))
        return {}

    def estimate(self, corner, point, at_trim, loop, mismatch):
        self.calls.append(("estimate", loop["trim"], mismatch))
        return {"jitter_ps": 0.7, "bandwidth_hz": self.bandwidth_hz}


class Done:
    def result(self):
        return {"vtune": 0.607}


@pytest.mark.parametrize("budget_hz, passes", [(1.4678e6, True), (1.682e6, False), (1.30e6, False)])
def test_bench_fails_on_a_budget_off_the_model(monkeypatch, budget_hz, passes):
    loop = budget_case("budget_loop_ss.json")
    stub = StubBudget(budget_hz)
    monkeypatch.setattr(model, "budget_module", lambda: stub)
    corner = type("Corner", (), {"stopped": False})()
    if passes:
        result = model.finish_noise_budget(corner, Done(), loop, 0.0058)
        assert result["bandwidth_gap"] == pytest.approx(budget_hz / loop["bw_hz"] - 1)
    else:
        with pytest.raises(model.ModelFailure, match="noise budget's loop"):
            model.finish_noise_budget(corner, Done(), loop, 0.0058)
    assert stub.calls == [("trim_runs", 18, 0.607, loop["icp_a"]), ("estimate", 18, 0.0058)]


def test_budget_loop_is_the_linear_loop():
    loop = budget_case("budget_loop_ss.json")
    fit = {"fc": 4.0e9 - 0.0071 * 226e6, "kv": loop["kv_hz_per_v"], "kq": 0.0, "kc": 0.0}
    corner = {"filter": loop["filter"], "port_pole_hz": loop["port_pole_hz"], "bands": {2: fit},
              "pump": {"icp_a": [loop["icp_a"] * (16 + code) / 34 for code in range(32)]}}
    built = model.budget_loop(corner, 2, 0.6071, 18)
    assert built["icp_a"] == pytest.approx(loop["icp_a"]) and built["kv_hz_per_v"] == pytest.approx(loop["kv_hz_per_v"])
    assert built["filter"] == loop["filter"] and built["n"] == pytest.approx(model.N_TARGET)
    assert built["bw_hz"] == pytest.approx(loop["bw_hz"], rel=1e-6)
    # a wrong trim moves the bandwidth past the gap that the bench allows
    other = model.budget_loop(corner, 2, 0.6071, 22)
    with pytest.raises(model.ModelFailure):
        model.budget_bandwidth_gap(other["bw_hz"], built["bw_hz"])


# ------------------------------------------------------------------
# Sign threshold and charge at zero phase
# ------------------------------------------------------------------

def test_sign_delays_move_both_thresholds_either_way():
    clock, data, late = model.sign_delays((20e-12, -40e-12), (-5e-12, -5e-12))
    assert (clock, data, late) == pytest.approx((26e-12, 1e-12, 61e-12))
    clock, data, late = model.sign_delays((-30e-12, -50e-12), (-5e-12, -6e-12))
    assert (clock, data, late) == pytest.approx((1e-12, 26e-12, 45e-12))
    # a late-to-early threshold later than the base takes the clock
    clock, data, late = model.sign_delays((-10e-12, 4e-12), (-5e-12, -5e-12))
    assert (clock, data, late) == pytest.approx((10e-12, 15e-12, 1e-12))


@pytest.mark.parametrize("targets, bases", [((-20e-12,), (-5e-12,)), ((-20e-12, -50e-12), (-5e-12,)),
                                            ((-20e-12, None), (-5e-12, -5e-12)),
                                            ((-20e-12, float("nan")), (-5e-12, -5e-12)), (None, (-5e-12, -5e-12))])
def test_sign_delays_reject_missing_and_garbled(targets, bases):
    with pytest.raises(model.ModelFailure):
        model.sign_delays(targets, bases)


def test_sign_ramp_reaches_past_both_thresholds():
    rising, falling = model.sign_ramp((-23.3e-12, -56.7e-12))
    assert rising[0] == pytest.approx(-76.7e-12) and rising[-1] >= 20e-12 - 1e-15
    assert np.allclose(np.diff(rising), model.SIGN_RAMP_STEP_S)
    assert falling[0] == pytest.approx(rising[-2]) and falling[-1] == pytest.approx(rising[0])
    with pytest.raises(model.ModelFailure):
        model.sign_ramp(())
    with pytest.raises(model.ModelFailure):
        model.sign_ramp((-20e-12, float("inf")))


def test_behavioural_sign_holds_its_last_value_inside_the_band(tmp_path):
    # thresholds about 20 and 50 ps early of the equal-delay base: inside the
    # band the sign keeps what it held, coming from early or from late
    require("ngspice")
    base, _ = model.behavioural_sign_thresholds(tmp_path / "base", (0.0,))
    phases = [-80e-12, -40e-12, -40e-12, 0.0, -40e-12, -40e-12, -80e-12]
    expected = [1, 1, 1, 0, 0, 0, 1]
    signs = model.behavioural_signs(tmp_path / "band", [base + phase for phase in phases], 1e-12, 21e-12, 51e-12)
    assert list(signs) == expected
    # with the data delays swapped the held sign picks the wrong threshold
    swapped = model.behavioural_signs(tmp_path / "swapped", [base + phase for phase in phases], 1e-12, 51e-12, 21e-12)
    assert list(swapped) != expected


def test_behavioural_sign_thresholds_follow_the_delays(tmp_path):
    require("ngspice")
    base = model.behavioural_sign_thresholds(tmp_path / "base", (-60e-12, 0.0))
    assert base[0] == pytest.approx(base[1], abs=model.SIGN_RAMP_STEP_S)
    early, late = model.behavioural_sign_thresholds(tmp_path / "moved", (-60e-12, 0.0), 1e-12, 21e-12, 51e-12)
    assert early == pytest.approx(base[0] - 20e-12, abs=model.SIGN_TOLERANCE_S)
    assert late == pytest.approx(base[1] - 50e-12, abs=model.SIGN_TOLERANCE_S)


@pytest.mark.parametrize("targets", [(-23.3e-12, -56.7e-12), (-11.3e-12, -28.7e-12), (18e-12, -5e-12), (0.0, 0.0)])
def test_behavioural_signs_turn_where_placed(tmp_path, targets):
    require("ngspice")
    bases = model.behavioural_sign_thresholds(tmp_path / "base", targets)
    delays = model.sign_delays(targets, bases)
    placed = model.behavioural_sign_thresholds(tmp_path / "placed", targets, *delays)
    assert placed == pytest.approx(targets, abs=model.SIGN_TOLERANCE_S)


def fake_centre(**changes):
    centre = {"threshold_s": -23.3e-12, "threshold_late_s": -56.7e-12, "balance_s": -40.0e-12, "slope_a": 1e-4,
              "code": 18, "vtune": 0.6}
    centre.update(changes)
    return {key: value for key, value in centre.items() if value is not None}


def test_balance_fits_both_thresholds(tmp_path, monkeypatch):
    require("ngspice")
    import balance

    monkeypatch.setattr(balance, "centre_point", lambda header, netlist, folder: fake_centre())
    found = model.measure_balance("header", "netlist", tmp_path)
    assert found["sign_threshold_s"] == -23.3e-12 and found["sign_threshold_late_s"] == -56.7e-12
    assert found["balance_s"] == -40.0e-12 and found["balance_point"] == (18, 0.6)
    placed = model.behavioural_sign_thresholds(tmp_path / "check", (-23.3e-12, -56.7e-12), found["sign_clock_s"],
                                               found["sign_data_s"], found["sign_data_late_s"])
    assert placed == pytest.approx((-23.3e-12, -56.7e-12), abs=model.SIGN_TOLERANCE_S)


@pytest.mark.parametrize("changes", [{"threshold_late_s": None}, {"threshold_late_s": "early"},
                                     {"threshold_s": float("nan")}, {"balance_s": None},
                                     {"threshold_s": -56.7e-12, "threshold_late_s": -23.3e-12}])
def test_balance_rejects_missing_garbled_and_swapped_thresholds(tmp_path, monkeypatch, changes):
    import balance

    monkeypatch.setattr(balance, "centre_point", lambda header, netlist, folder: fake_centre(**changes))
    with pytest.raises(model.ModelFailure):
        model.measure_balance("header", "netlist", tmp_path)


def test_sign_offsets_of_the_draws_follow_the_held_sign():
    corner = dict(fake_corner(), balance_s=-20e-12, sign_threshold_s=5e-12, sign_threshold_late_s=-30e-12)
    # with sign 1 held the sign turns 25 ps after the balance point, so FB must lag it: negative offset
    assert model.sign_offset_periods(corner, 1, 4e9) == pytest.approx(-0.1)
    assert model.sign_offset_periods(corner, 0, 4e9) == pytest.approx(0.04)
    plant = model.draw_plant(corner)
    f_vco = model.N_TARGET * model.F_REF_HZ
    assert plant["sign_offset"] == pytest.approx(-25e-12 * f_vco)
    assert plant["sign_offset_late"] == pytest.approx(10e-12 * f_vco)
    for held in (2, -1, True, None, "1"):
        with pytest.raises(model.ModelFailure):
            model.sign_offset_periods(corner, held)
    with pytest.raises(model.ModelFailure):
        model.sign_offset_periods(dict(corner, sign_threshold_late_s="late"), 0)
    for key in ("balance_s", "sign_threshold_late_s"):
        unmeasured = dict(corner)
        del unmeasured[key]
        with pytest.raises(KeyError):
            model.draw_plant(unmeasured)


def test_deck_carries_both_data_delays(tmp_path):
    corner = dict(fake_corner(), pfd_reset_s=180e-12, force_switch_ohm=96.0, pfd_both_on_s=265e-12,
                  sign_clock_s=1e-12, sign_data_s=17.1e-12, sign_data_late_s=50.5e-12,
                  pump={"icp_a": fake_corner()["pump"]["icp_a"], "bleed_a": [1e-6] * 32, "mismatch": 0.0})
    deck = model.write_deck(tmp_path, corner, tmp_path / "cosim_top.vvp", tmp_path, "run.txt", "run")
    text = deck.read_text()
    assert "tclk=1e-12 tdata=1.71e-11" in text and "tlate=5.05e-11" in text
    del corner["sign_data_late_s"]
    with pytest.raises(KeyError):
        model.write_deck(tmp_path, corner, tmp_path / "cosim_top.vvp", tmp_path, "run.txt", "run")


@pytest.mark.parametrize("tzero", [30e-12, -20e-12])
def test_pump_charge_at_zero_phase(tmp_path, tzero):
    # REF and FB together: the behavioural pump's net charge a cycle is tzero times Icp.
    require("ngspice")
    period = 1 / model.F_REF_HZ
    icp = 100e-6
    deck = f"""* charge at zero phase
.include {model.MODEL / 'pfd_div.cir'}
vref  refa  0 pulse(0 1 1n 20p 20p {period / 2 - 20e-12:.6g} {period:.9g})
vfb   fba   0 pulse(0 1 1n 20p 20p {period / 2 - 20e-12:.6g} {period:.9g})
vrstn rstna 0 pwl(0 0 0.5n 0 0.55n 1)
aclock [refa fba rstna] [ref fb rstn] tobit
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
xpfd ref fb rstn up dn sign pfd_behav treset=250p
aana [up dn] [upa dna] toana
.model toana dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
vicp icp 0 {icp}
vbl ibleed 0 0
ven en 0 1
vbo bleed 0 0
vout out 0 0.6
xcp upa dna icp ibleed en bleed out cp_behav tzero={tzero} tboth=265p
.tran 2p {1e-9 + 6 * period:.6g} 0 2p
.control
run
meas tran both integ i(vout) from={1e-9 + 2 * period - 1e-9:.6g} to={1e-9 + 5 * period - 1e-9:.6g}
echo charge = $&both
.endc
.end
"""
    (tmp_path / "zero.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "zero.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    line = [text for text in result.stdout.splitlines() if text.startswith("charge = ")]
    assert line, result.stdout[-2000:] + result.stderr[-2000:]
    # i(vout) flows into the source, so a sourcing pump reads positive
    charge = float(line[0].split("=")[1]) / 3
    assert charge == pytest.approx(tzero * icp, rel=0.15)
