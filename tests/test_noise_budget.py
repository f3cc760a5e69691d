# ------------------------------------------------------------------
# test_noise_budget.py  Known-answer tests of the jitter budget
# ------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))

import noise_budget as nb  # noqa: E402

FILTER = {"r": 3.9e3, "c1": 220e-12, "c2": 10.5e-12, "r3": 4.5e3, "c3": 5e-12}
FAR_POLE_HZ = 1e15
LF_TEXT = """
.subckt lf vdd vss in vtune force forceb vmid
XR   in   zero vss rppd w=2u l=30u m=1 b=0
XC1  zero vss  cap_cmim w=70u l=70u m=30
XC2  in   vss  cap_cmim w=59u l=59u m=2
XR3  in   vtune vss rppd w=2u l=34.5u m=1 b=0
XC3  vtune vss
+ cap_cmim w=58u l=58u m=1
.ends
"""


# ------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------

def test_flat_noise_gives_analytic_jitter():
    offsets = nb.offset_grid(50)
    psd = nb.from_dbc(np.full(offsets.size, -100.0))
    expected = math.sqrt(2 * 1e-10 * (75e6 - 10e3)) / (2 * math.pi * 4e9)
    assert nb.jitter_s(offsets, psd, 4e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.873e-12, rel=1e-3)


def test_double_power_shows_root_two():
    offsets = nb.offset_grid(200)
    psd = nb.from_dbc(-90.0 - 20 * np.log10(offsets / 1e4))
    ratio = nb.jitter_s(offsets, 2 * psd) / nb.jitter_s(offsets, psd)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)


def test_only_band_counts():
    offsets = np.logspace(2, 9, 700)
    inside = nb.from_dbc(np.full(offsets.size, -110.0))
    outside = np.where((offsets < 10e3) | (offsets > 75e6), 1.0, inside)
    assert nb.jitter_s(offsets, outside) == pytest.approx(nb.jitter_s(offsets, inside), rel=2e-2)


def test_dbc_round_trip():
    assert nb.dbc(nb.from_dbc(-123.0)) == pytest.approx(-123.0)


@pytest.mark.parametrize("freq, psd", [
    ([1e4, 1e6, 75e6], [1e-12, float("nan"), 1e-12]),
    ([1e4, 1e6, 75e6], [1e-12, 1e-12]),
    ([1e5, 1e6, 75e6], [1e-12, 1e-12, 1e-12]),
    ([1e4, 1e6, 1e7], [1e-12, 1e-12, 1e-12]),
    ([1e4, 75e6, 1e6], [1e-12, 1e-12, 1e-12]),
    ([1e4, 1e6, 75e6], [1e-12, -1e-12, 1e-12]),
    ("garbled", [1e-12]),
])
def test_bad_spectrum_raises(freq, psd):
    with pytest.raises(nb.BudgetFailure):
        nb.jitter_s(freq, psd)


# ------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------

def test_trim_law_ends():
    assert nb.trim_current(0) == pytest.approx(80e-6)
    assert nb.trim_current(16) == pytest.approx(160e-6)
    assert nb.trim_current(31) == pytest.approx(310e-6)
    with pytest.raises(nb.BudgetFailure):
        nb.trim_current(32)


def test_filter_is_total_capacitance_at_low_frequency():
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    z = nb.filter_transimpedance(100.0, **FILTER)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 100.0 * total), rel=1e-3)


def test_filter_rejects_missing_value():
    with pytest.raises(nb.BudgetFailure):
        nb.filter_transimpedance(1e6, **{**FILTER, "c1": -1.0})
    with pytest.raises(nb.BudgetFailure):
        nb.filter_transimpedance(1e6, **{**FILTER, "r": "3.9k"})


PORT = {"rl": 4.55e3, "cl": 1.71e-12}


def test_loaded_filter_by_nodal_analysis():
    v = {**FILTER, **PORT}
    s = 2j * math.pi * 3e6
    conductance = np.array([
        [1 / v["r"] + s * v["c2"] + 1 / v["r3"], -1 / v["r"], -1 / v["r3"], 0],
        [-1 / v["r"], 1 / v["r"] + s * v["c1"], 0, 0],
        [-1 / v["r3"], 0, 1 / v["r3"] + s * v["c3"] + 1 / v["rl"], -1 / v["rl"]],
        [0, 0, -1 / v["rl"], 1 / v["rl"] + s * v["cl"]]])
    varactor = np.linalg.solve(conductance, np.array([1, 0, 0, 0], dtype=complex))[3]
    assert nb.filter_transimpedance(3e6, **v) == pytest.approx(varactor, rel=1e-9)

    # Thevenin: any source inside the filter reaches the varactor through loaded_port
    freq = np.logspace(3, 9, 13)
    through = nb.filter_transimpedance(freq, **FILTER) * nb.loaded_port(freq, v)
    assert np.allclose(through, nb.filter_transimpedance(freq, **v), rtol=1e-9)
    # at low frequency the port only shares the filter's charge
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    assert abs(nb.loaded_port(np.array([10.0]), v)[0]) == pytest.approx(total / (total + PORT["cl"]), rel=1e-6)
    with pytest.raises(nb.BudgetFailure):
        nb.filter_transimpedance(1e6, **FILTER, rl=4e3)


def test_loaded_loop_ignores_the_pole():
    freq = np.logspace(4, 8, 9)
    v = {**FILTER, **PORT}
    loop = nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, v, 1e6)
    assert np.allclose(loop, nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, v, FAR_POLE_HZ))
    bare = nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, FILTER, FAR_POLE_HZ)
    assert np.angle(loop[5]) < np.angle(bare[5]) - 0.05


def test_high_and_low_pass_shapes():
    icp, kv, n = 160e-6, 250e6, nb.N_DIVIDE
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    loop = nb.open_loop(np.array([1e3, 1e6, 1e9]), icp, kv, n, FILTER, FAR_POLE_HZ)
    low, high = nb.low_pass(loop), nb.high_pass(loop)
    assert np.allclose(low + high, 1.0)

    # deep in band 1/(1+L) follows N C s^2 / (Icp Kv)
    omega = 2 * math.pi * 1e3
    assert abs(high[0]) == pytest.approx(n * total * omega ** 2 / (icp * kv), rel=1e-2)
    assert abs(low[0]) == pytest.approx(1.0, abs=1e-4)

    # far out the vco noise passes and the reference is gone
    assert abs(high[2]) == pytest.approx(1.0, abs=1e-4)
    assert abs(low[2]) < 1e-5


def test_bandwidth_grows_with_pump_current():
    low = nb.bandwidth_hz(80e-6, 250e6, nb.N_DIVIDE, FILTER, FAR_POLE_HZ)
    high = nb.bandwidth_hz(310e-6, 250e6, nb.N_DIVIDE, FILTER, FAR_POLE_HZ)
    assert 0.5e6 < low < high < 5e6


def test_port_pole_is_three_db_and_45_degrees():
    port = nb.port_response(np.array([1e5, 1.1e6, 1e8]), 1.1e6)
    assert abs(port[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.angle(port[1], deg=True) == pytest.approx(-45.0, abs=1e-9)
    assert abs(port[0]) == pytest.approx(1.0, abs=5e-3)
    assert abs(port[2]) == pytest.approx(1.1e6 / 1e8, rel=1e-3)


def test_port_pole_enters_open_loop():
    freq = np.array([2.2e6])
    bare = nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, FILTER, FAR_POLE_HZ)
    ported = nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, FILTER, 1.1e6)
    assert abs(ported[0] / bare[0]) == pytest.approx(1 / math.sqrt(5), rel=1e-6)
    assert np.angle(ported[0] / bare[0]) == pytest.approx(-math.atan(2.0), rel=1e-6)


def test_low_port_pole_peaks_the_loop():
    freq = np.logspace(4, 8, 801)
    peaks = [np.max(np.abs(nb.low_pass(nb.open_loop(freq, 160e-6, 250e6, nb.N_DIVIDE, FILTER, pole))))
             for pole in (FAR_POLE_HZ, 1.1e6)]
    assert peaks[1] > peaks[0] * 1.2


@pytest.mark.parametrize("pole", [0.0, -1e6, float("nan"), "1.1e6", None])
def test_bad_port_pole_raises(pole):
    with pytest.raises(nb.BudgetFailure):
        nb.port_response(1e6, pole)


# ------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------

def test_pump_white_noise_averages_as_power():
    ones = np.ones(3)
    result = nb.pump_average(1e-22 * ones, 4e-22 * ones, 9e-22 * ones, 0.1, 0.03, [1e-22, 4e-22, 9e-22])
    assert result == pytest.approx((0.87 * 1 + 0.1 * 4 + 0.03 * 9) * 1e-22 * ones)


def test_pump_slow_noise_averages_as_amplitude():
    ones = np.ones(3)
    result = nb.pump_average(1e-22 * ones, 5e-22 * ones, 6e-22 * ones, 0.1, 0.03, [0.0, 0.0, 0.0])
    assert result == pytest.approx((1 + 0.13 ** 2 * 4 + 0.03 ** 2 * 1) * 1e-22 * ones)


def test_pump_states_must_agree():
    with pytest.raises(nb.BudgetFailure):
        nb.pump_average(np.ones(3), np.ones(2), np.ones(3), 0.1, 0.03, [0, 0, 0])
    with pytest.raises(nb.BudgetFailure):
        nb.pump_average(np.ones(3), np.ones(3), np.ones(3), 0.9, 0.3, [0, 0, 0])


# ------------------------------------------------------------------
# PFD reset pulse
# ------------------------------------------------------------------

def pulse_train(time_s, starts, width, edge=20e-12, level=1.2):
    wave = np.zeros_like(time_s)
    for start in starts:
        rise = np.clip((time_s - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time_s - start - width + edge / 2) / edge, 0, 1)
        wave += level * (rise - fall)
    return wave


PERIOD = 1 / 150e6
TIME = np.arange(0, 4 * PERIOD, 1e-12)
CYCLES = PERIOD * np.arange(4) + 1e-9


def test_both_on_time_is_the_overlap():
    up = pulse_train(TIME, CYCLES, 900e-12)
    down = pulse_train(TIME, CYCLES + 670e-12, 250e-12)
    both, up_width, down_width = nb.both_on_time(TIME, up, down, 0.6)
    assert both == pytest.approx(230e-12, abs=1e-12)
    assert up_width == pytest.approx(900e-12, abs=1e-12)
    assert down_width == pytest.approx(250e-12, abs=1e-12)


def test_both_on_time_either_side_leading():
    up = pulse_train(TIME, CYCLES, 250e-12)
    down = pulse_train(TIME, CYCLES - 400e-12, 600e-12)
    both, up_width, down_width = nb.both_on_time(TIME, up, down, 0.6)
    assert both == pytest.approx(200e-12, abs=1e-12)
    swapped = nb.both_on_time(TIME, down, up, 0.6)
    assert swapped[0] == pytest.approx(200e-12, abs=1e-12)
    assert (swapped[1], swapped[2]) == pytest.approx((down_width, up_width))


def test_both_on_time_skips_the_first_cycle():
    up = pulse_train(TIME, CYCLES, 900e-12)
    down = pulse_train(TIME, CYCLES + 670e-12, 250e-12)
    down[TIME < PERIOD] = 1.2
    both, _, _ = nb.both_on_time(TIME, up, down, 0.6, after_s=PERIOD)
    assert both == pytest.approx(230e-12, abs=1e-12)


def test_missing_or_broken_pulses_raise():
    up = pulse_train(TIME, CYCLES, 900e-12)
    with pytest.raises(nb.BudgetFailure):
        nb.both_on_time(TIME, up, np.zeros_like(TIME), 0.6)
    apart = pulse_train(TIME, CYCLES + 2e-9, 250e-12)
    with pytest.raises(nb.BudgetFailure, match="meets no up pulse"):
        nb.both_on_time(TIME, up, apart, 0.6)
    garbled = up.copy()
    garbled[100] = float("nan")
    with pytest.raises(nb.BudgetFailure):
        nb.both_on_time(TIME, garbled, up, 0.6)
    with pytest.raises(nb.BudgetFailure):
        nb.both_on_time(TIME[:-1], up, up, 0.6)


# ------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------

def test_mash_noise_at_one_sixth_of_reference():
    level = nb.mash_phase_psd(nb.F_REF_HZ / 6)
    assert level == pytest.approx(2 * (2 * math.pi) ** 2 / (12 * nb.F_REF_HZ), rel=1e-9)


def test_mash_sequence_bounded_and_mean_free():
    phase = nb.mash21_phase(1 << 14)
    assert np.max(np.abs(phase)) < 2.0
    assert abs(phase.mean()) < 1e-3


def test_folding_power_goes_as_mismatch_squared():
    phase = nb.mash21_phase(1 << 14)
    small = np.std(nb.folded_current(phase, 160e-6, 0.02, 0.0))
    large = np.std(nb.folded_current(phase, 160e-6, 0.04, 0.0))
    negative = np.std(nb.folded_current(phase, 160e-6, -0.02, 0.0))
    assert large == pytest.approx(2 * small, rel=1e-6)
    assert negative == pytest.approx(small, rel=1e-6)


def test_folding_needs_mismatch_and_crossings():
    phase = nb.mash21_phase(1 << 14)
    assert np.allclose(nb.folded_current(phase, 160e-6, 0.0, 0.0), 0.0, atol=1e-15)
    far = nb.folded_current(phase, 160e-6, 0.02, 10e-9)
    centred = nb.folded_current(phase, 160e-6, 0.02, 0.0)
    assert np.allclose(far, 0.0, atol=1e-15)
    assert np.std(centred) > 1e-8
    with pytest.raises(nb.BudgetFailure):
        nb.folded_current(phase, 160e-6, 1.5, 0.0)


# ------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------

def test_stationary_white_noise_gives_isf_rms():
    amplitude, level = 1e9, 1e-22
    phases = np.arange(nb.PHASE_GRID) / nb.PHASE_GRID
    isf = amplitude * np.cos(2 * math.pi * phases)
    node_freq = np.logspace(3, 11, 9)
    node_psd = np.full((isf.size, node_freq.size), level)
    offsets = np.array([1e5, 1e6])
    psd = nb.tank_phase_psd(offsets, isf, node_freq, node_psd, 4e9)
    expected = amplitude ** 2 * level / (2 * math.pi * offsets) ** 2
    assert psd == pytest.approx(expected, rel=1e-9)


def test_tank_noise_shape_checked():
    with pytest.raises(nb.BudgetFailure):
        nb.tank_phase_psd([1e6], np.ones(8), [1e3, 1e9], np.ones((7, 2)), 4e9)


class StubCorner:
    vdd = 1.2

    def includes(self):
        return ".include cells.spice"


@pytest.mark.parametrize("source, line", [("tank", "Vp "), ("tail", "Iref "), ("vvar", "Vvr ")])
def test_forced_tank_drives_one_ac_input(source, line):
    deck = nb.forced_tank(StubCorner(), 5, 0.6, 0.6, 0.7, 0.5, ac=source)
    driven = [text for text in deck.splitlines() if text.endswith("ac 1")]
    assert len(driven) == 1 and driven[0].startswith(line)
    assert "Vb0 b0 0 1.2" in deck and "Vb1 b1 0 0" in deck and "Vb2 b2 0 1.2" in deck


def test_forced_tank_refuses_unknown_input():
    with pytest.raises(nb.BudgetFailure):
        nb.forced_tank(StubCorner(), 5, 0.6, 0.6, 0.7, 0.5, ac="vtune")


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

LOOP = {"trim": 15, "icp_a": 150e-6, "kv_hz_per_v": 230e6, "n": 26.5,
        "filter": {**FILTER, "rl": 4.55e3, "cl": 1.71e-12}, "port_pole_hz": 11e6}
LOCK = {"band": 3, "vtune": 0.61, "mismatch": -0.012, "loop": LOOP}


def test_missing_or_garbled_inputs_raise(tmp_path):
    header = tmp_path / "corner.sp"
    netlist = tmp_path / "cells.sp"
    with pytest.raises(nb.BudgetFailure):
        nb.budget(header, netlist, tmp_path, **LOCK)
    header.write_text(".temp 27\n")
    netlist.write_text(LF_TEXT)
    with pytest.raises(nb.BudgetFailure, match="vdd"):
        nb.budget(header, netlist, tmp_path, **LOCK)
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(nb.BudgetFailure, match="lacks"):
        nb.budget(header, netlist, tmp_path, **LOCK)


def test_lock_inputs_have_no_defaults(tmp_path):
    for name in LOCK:
        partial = {key: value for key, value in LOCK.items() if key != name}
        with pytest.raises(TypeError):
            nb.budget(tmp_path / "corner.sp", tmp_path / "cells.sp", tmp_path, **partial)
    for name in LOOP:
        partial = {key: value for key, value in LOOP.items() if key != name}
        with pytest.raises(nb.BudgetFailure, match=name):
            nb.budget(tmp_path / "corner.sp", tmp_path / "cells.sp", tmp_path, **{**LOCK, "loop": partial})


@pytest.mark.parametrize("name, value", [
    ("band", 8), ("band", None), ("band", 2.5), ("vtune", 1.3), ("vtune", 0.15), ("vtune", "0.6"),
    ("mismatch", 1.0), ("mismatch", None),
])
def test_bad_lock_inputs_raise_before_any_run(tmp_path, name, value):
    with pytest.raises(nb.BudgetFailure, match=name):
        nb.budget(tmp_path / "corner.sp", tmp_path / "cells.sp", tmp_path, **{**LOCK, name: value})


@pytest.mark.parametrize("name, value", [
    ("trim", 32), ("trim", -1), ("trim", True), ("icp_a", 0.0), ("icp_a", "150u"), ("icp_a", float("nan")),
    ("kv_hz_per_v", -230e6), ("kv_hz_per_v", None), ("n", 25.9), ("n", 27.5), ("n", None),
    ("port_pole_hz", 0.0), ("port_pole_hz", float("inf")), ("port_pole_hz", None),
])
def test_bad_loop_inputs_raise_before_any_run(tmp_path, name, value):
    with pytest.raises(nb.BudgetFailure, match=name):
        nb.budget(tmp_path / "corner.sp", tmp_path / "cells.sp", tmp_path,
                  **{**LOCK, "loop": {**LOOP, name: value}})


@pytest.mark.parametrize("filt", [
    {key: value for key, value in FILTER.items() if key != "c1"},
    {**FILTER, "rl": 4.55e3},
    {**FILTER, "r": -3.9e3},
    {**FILTER, "rl": 4.55e3, "cl": 1.71e-12, "lx": 1e-9},
    "3.9k 220p",
])
def test_bad_loop_filter_raises(tmp_path, filt):
    with pytest.raises(nb.BudgetFailure):
        nb.loop_inputs({**LOOP, "filter": filt}, 0.0)


def test_loop_inputs_keep_the_loop():
    loop, mismatch = nb.loop_inputs(LOOP, -0.012)
    assert loop == LOOP and mismatch == -0.012
    bare, _ = nb.loop_inputs({**LOOP, "filter": FILTER}, 0.0)
    assert "rl" not in bare["filter"]


def test_spice_numbers():
    assert nb._spice_number("2.465") == pytest.approx(2.465)
    assert nb._spice_number("30f") == pytest.approx(30e-15)
    assert nb._spice_number("1n") == pytest.approx(1e-9)
    with pytest.raises(nb.BudgetFailure):
        nb._spice_number("abc")


# ------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def test_white_supply_noise_gives_known_phase_noise():
    freq, psd = nb.regulator_spectrum(CASES / "noise_regulator_white.txt")
    assert psd == pytest.approx(np.full(7, 4e-14))

    # 200 nV/rtHz at 40 MHz/V is 8 Hz/rtHz, so 64e-12 rad^2/Hz at 1 MHz
    offsets = np.array([1e4, 1e6])
    for gain in (40e6, -40e6):
        phase = nb.supply_phase_psd(offsets, freq, psd, gain)
        assert phase == pytest.approx([64e-8, 64e-12], rel=1e-9)
        assert nb.dbc(phase) == pytest.approx([-64.949, -104.949], abs=1e-3)


def test_white_supply_noise_gives_known_jitter():
    freq, psd = nb.regulator_spectrum(CASES / "noise_regulator_white.txt")
    offsets = nb.offset_grid()
    phase = nb.supply_phase_psd(offsets, freq, psd, 40e6)
    expected = math.sqrt(64.0 * (1 / 10e3 - 1 / 75e6)) / (2 * math.pi * 4e9)
    assert nb.jitter_s(offsets, phase, 4e9) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("case", ["noise_regulator_garbled.txt", "noise_regulator_short.txt",
                                  "noise_regulator_missing.txt"])
def test_bad_regulator_noise_raises(case):
    with pytest.raises(nb.BudgetFailure):
        nb.regulator_spectrum(CASES / case)


@pytest.mark.parametrize("gain", [float("nan"), float("inf"), "40e6", None])
def test_bad_supply_gain_raises(gain):
    freq, psd = nb.regulator_spectrum(CASES / "noise_regulator_white.txt")
    with pytest.raises(nb.BudgetFailure):
        nb.supply_phase_psd([1e6], freq, psd, gain)


def test_supply_gain_is_centred_difference():
    low = {"frequency_hz": 4e9 - 5e3, "vvco_v": 0.99}
    high = {"frequency_hz": 4e9 + 6e3, "vvco_v": 1.01}
    assert nb.supply_gain(low, high) == pytest.approx(0.55e6)
    assert nb.supply_gain({**low, "frequency_hz": 4e9 + 6e3}, {**high, "frequency_hz": 4e9 - 5e3}) \
        == pytest.approx(-0.55e6)
    with pytest.raises(nb.BudgetFailure):
        nb.supply_gain(low, {**high, "vvco_v": 0.992})


def test_supply_deck_raises_vvco():
    deck = "Xvreg vsup 0 en vvar vosc vreg\nVvco vosc vvco 0\n.control\nwrdata up.dat v(tankp) i(Vvco)\n"
    edited = nb.supply_deck(deck, "up", 0.01)
    assert "Vvco vosc vvco -0.01\n" in edited
    assert "wrdata up.dat v(vosc) v(tankp) i(Vvco)" in edited
    with pytest.raises(nb.BudgetFailure):
        nb.supply_deck(deck.replace("Vvco vosc vvco 0", "Vvco vsup vvco 0"), "up", 0.01)
    with pytest.raises(nb.BudgetFailure):
        nb.supply_deck(deck, "down", 0.01)


def oscillator_file(path, columns):
    t = np.arange(0, 10e-9, 2.5e-12)
    waves = {"v(tankp)": 0.5 + 0.3 * np.sin(2 * math.pi * 4e9 * t),
             "v(tankn)": 0.5 - 0.3 * np.sin(2 * math.pi * 4e9 * t),
             "i(Vvco)": 4e-3 + 1e-3 * np.sin(2 * math.pi * 8e9 * t),
             "v(vosc)": 1.0 + 0.02 * np.cos(2 * math.pi * 4e9 * t)}
    rows = np.column_stack([t] + [waves[name] for name in columns])
    np.savetxt(path, rows, header=" ".join(["time"] + columns), comments="")
    return path


def test_supply_point_known_wave(tmp_path):
    path = oscillator_file(tmp_path / "run.dat", ["v(tankp)", "v(tankn)", "i(Vvco)", "v(vosc)"])
    point = nb.supply_point(path, step_v=-0.01)
    assert point["frequency_hz"] == pytest.approx(4e9, rel=1e-5)
    assert point["current_a"] == pytest.approx(4e-3, rel=1e-4)
    assert point["vvco_v"] == pytest.approx(0.99, abs=1e-5)


def test_supply_point_without_current_raises(tmp_path):
    path = oscillator_file(tmp_path / "run.dat", ["v(tankp)", "v(tankn)", "v(vosc)"])
    with pytest.raises(nb.BudgetFailure):
        nb.supply_point(path)
    path.write_text("time v(tankp)\n0 0.5\n1e-12 garbled\n")
    with pytest.raises(nb.BudgetFailure):
        nb.supply_point(path)


# ------------------------------------------------------------------
# Runs in parallel
# ------------------------------------------------------------------

def test_together_keeps_the_order_and_raises():
    def late(value, delay):
        time.sleep(delay)
        return value

    assert nb.together((late, "first", 0.05), (late, "second", 0.0)) == ["first", "second"]
    with pytest.raises(nb.BudgetFailure, match="garbled"):
        nb.together((late, 1, 0.0), (nb._spice_number, "garbled"))


def test_run_after_a_failure_is_refused(tmp_path):
    corner = object.__new__(nb.Corner)
    corner.workdir, corner.runs, corner.stopped = tmp_path, [], True
    entered = []

    class Slot:
        def __enter__(self):
            entered.append(1)

        def __exit__(self, *error):
            return False

    corner.slot = Slot
    with pytest.raises(nb.BudgetFailure, match="earlier run failed"):
        corner.run("tank00", "* deck\n.end\n")
    assert entered == [1] and corner.runs == [] and not (tmp_path / "tank00.log").exists()


@pytest.mark.parametrize("stage, arguments, name", [
    (nb.point_inputs, (8, 0.6, 26.5), "band"), (nb.point_inputs, (3, "0.6", 26.5), "vtune"),
    (nb.point_inputs, (3, 0.6, None), "n_divide"), (nb.loop_inputs, ({**LOOP, "trim": 32}, 0.0), "trim"),
    (nb.loop_inputs, (LOOP, None), "mismatch"),
    (nb.loop_inputs, ({**LOOP, "port_pole_hz": float("nan")}, 0.0), "port_pole_hz"),
])
def test_stage_inputs_are_checked(stage, arguments, name):
    with pytest.raises(nb.BudgetFailure, match=name):
        stage(*arguments)
