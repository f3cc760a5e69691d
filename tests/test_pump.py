# ------------------------------------------------------------------
# test_pump.py  Known-answer tests of the pump spur bench
# ------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
CASES = Path(__file__).resolve().parent / "cases"

import charge_pump  # noqa: E402
import pump  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
TYPICAL_HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2
"""


# ------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------

def test_mismatch_sections_and_seed():
    text = pump.mismatch_header(TYPICAL_HEADER, "5")
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=5" in text
    assert text.count(".option seed") == 1


def test_mismatch_header_is_left_alone_when_already_set():
    once = pump.mismatch_header(TYPICAL_HEADER, "3")
    assert pump.mismatch_header(once, "3") == once


def test_mismatch_header_adds_a_missing_seed():
    text = pump.mismatch_header(TYPICAL_HEADER.replace(".option seed=1\n", ""), "7")
    assert text.rstrip().endswith(".option seed=7")


def test_corner_header_without_seed_is_the_original(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(TYPICAL_HEADER)
    assert pump.corner_header(header, tmp_path, "") == header


def test_corner_header_with_seed_is_written(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(TYPICAL_HEADER)
    local = pump.corner_header(header, tmp_path, "2")
    assert local != header
    assert "mos_tt_mismatch" in local.read_text()


@pytest.mark.parametrize("text, seed", [(".temp 27\n.param vdd=1.2\n", "1"), (TYPICAL_HEADER, "two")])
def test_corner_header_refuses_bad_input(tmp_path, text, seed):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(pump.BenchFailure):
        pump.corner_header(header, tmp_path, seed)


# ------------------------------------------------------------------
# Band and lock point
# ------------------------------------------------------------------

def falling_bands(band):
    return 4.3e9 - 0.1e9 * band


def test_nearest_band_falling_code():
    band, read = pump.nearest_band(falling_bands, target=4.02e9)
    assert band == 3
    assert sorted(read) == [2, 3]


@pytest.mark.parametrize("target, expected, bands_read", [(3.96e9, 3, [3, 4]), (3.94e9, 4, [3, 4]),
                                                         (3.84e9, 5, [3, 4, 5]), (4.16e9, 1, [1, 2, 3])])
def test_nearest_band_reads_few_bands_with_the_right_step(target, expected, bands_read):
    band, read = pump.nearest_band(falling_bands, target=target, step=-100e6)
    assert band == expected
    assert sorted(read) == bands_read


def test_nearest_band_needs_a_step():
    with pytest.raises(ValueError):
        pump.nearest_band(falling_bands, step=0.0)


def test_nearest_band_rising_code():
    band, _ = pump.nearest_band(lambda code: 3.6e9 + 0.1e9 * code, target=4.04e9)
    assert band == 4


@pytest.mark.parametrize("target, expected", [(5e9, 0), (3e9, 7)])
def test_nearest_band_beyond_the_range_ends_on_a_limit(target, expected):
    assert pump.nearest_band(falling_bands, target=target)[0] == expected


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_nearest_band_agrees_with_reading_every_band(sign):
    # uneven steps, as from binary-weighted bank capacitors
    table = {band: 4.0e9 + sign * (90e6 * band + 8e6 * band ** 2 - 500e6) for band in range(8)}
    for target in np.linspace(3.2e9, 4.8e9, 41):
        band, read = pump.nearest_band(table.__getitem__, target=target)
        assert band == min(table, key=lambda code: abs(table[code] - target))
        assert len(read) <= 5


def test_nearest_band_refuses_flat_and_folded_curves():
    with pytest.raises(ValueError):
        pump.nearest_band(lambda code: 4e9)
    with pytest.raises(ValueError):
        pump.nearest_band(lambda code: 4e9 + 0.1e9 * abs(code - 2), target=3.95e9)


def test_lock_point_on_a_line():
    points = {v: 3.9e9 + 250e6 * (v - 0.2) for v in (0.5, 0.6, 0.7)}
    vtune, kv = pump.lock_point(points)
    assert vtune == pytest.approx(0.6, abs=1e-9)
    assert kv == pytest.approx(250e6, rel=1e-9)


def test_lock_point_slope_of_a_parabola():
    def curve(v):
        return 4.0e9 + 200e6 * (v - 0.55) + 100e6 * (v - 0.55) ** 2
    vtune, kv = pump.lock_point({v: curve(v) for v in (0.4, 0.5, 0.6)})
    assert vtune == pytest.approx(0.55, abs=1e-9)
    assert kv == pytest.approx(200e6, rel=1e-6)


def test_lock_point_doubled_gain():
    single = pump.lock_point({v: 3.9e9 + 200e6 * v for v in (0.4, 0.5, 0.6)})
    double = pump.lock_point({v: 3.9e9 + 400e6 * (v - 0.25) for v in (0.4, 0.5, 0.6)})
    assert double[1] == pytest.approx(2.0 * single[1])
    assert single[0] == pytest.approx(0.5)
    assert double[0] == pytest.approx(0.5)


def test_lock_point_refuses_short_or_folded_curves():
    with pytest.raises(ValueError):
        pump.lock_point({0.5: 4.0e9, 0.6: 4.02e9})
    with pytest.raises(ValueError):
        pump.lock_point({0.4: 4.0e9, 0.5: 4.02e9, 0.6: 4.01e9})


# ------------------------------------------------------------------
# Calibrated trim
# ------------------------------------------------------------------

GAIN = 160e-6 * 254.3e6               # Icp*Kv, A*Hz/V


def ideal_pump(unit=5e-6):
    return {code: unit * charge_pump.trim_law(code) for code in range(32)}


@pytest.mark.parametrize("kv, expected", [(254.3e6, 16), (508.6e6, 0), (127.15e6, 31)])
def test_calibrated_trim_known_codes(kv, expected):
    assert pump.calibrated_trim(ideal_pump(), kv, GAIN) == expected


def test_calibrated_trim_follows_the_unit_current():
    # a unit 10 % high asks for 32 / 1.1 = 29.1 units, code 13
    assert pump.calibrated_trim(ideal_pump(5.5e-6), 254.3e6, GAIN) == 13


def test_calibrated_trim_refuses_bad_input():
    with pytest.raises(ValueError):
        pump.calibrated_trim({}, 254.3e6, GAIN)
    with pytest.raises(ValueError):
        pump.calibrated_trim(ideal_pump(), 0.0, GAIN)
    with pytest.raises(ValueError):
        pump.calibrated_trim({16: -1e-6}, 254.3e6, GAIN)


def counted_pump(unit, asked):
    def icp_of(codes):
        asked.append(list(codes))
        return {code: current for code, current in ideal_pump(unit).items() if code in codes}
    return icp_of


@pytest.mark.parametrize("unit, expected, calls",
                         [(5e-6, 16, 1), (6.6e-6, 8, 2), (3.4e-6, 24, 2), (2e-6, 31, 2)])
def test_calibrated_code_widens_its_window(unit, expected, calls):
    asked = []
    code, icp = pump.calibrated_code(counted_pump(unit, asked), 254.3e6, GAIN)
    assert code == expected
    assert len(asked) == calls
    assert code in icp


def test_calibrated_code_second_window_is_centred_on_the_current_read():
    # Icp 10 % above the unit's trim law puts code 16 on the lower edge of the first window
    asked = []
    code, icp = pump.calibrated_code(counted_pump(5.5e-6, asked), 254.3e6, GAIN)
    assert code == pump.calibrated_trim(ideal_pump(5.5e-6), 254.3e6, GAIN) == 13
    assert len(asked) == 2
    assert len(asked[1]) < 8 and not set(asked[0]) & set(asked[1])


def test_calibrated_code_reads_every_code_when_the_law_folds():
    def folded(codes):
        asked.append(list(codes))
        return {code: 5e-6 * charge_pump.trim_law(code) * (2.0 if code == 12 else 1.0) for code in codes}

    asked = []
    code, icp = pump.calibrated_code(folded, 254.3e6, GAIN, unit=5.5e-6)
    assert sorted(icp) == list(range(32))
    assert code == 16
    assert len(asked) == 3


def test_calibrated_code_centres_on_the_measured_unit():
    asked = []
    code, _ = pump.calibrated_code(counted_pump(6.6e-6, asked), 254.3e6, GAIN, unit=6.6e-6)
    assert code == 8
    assert len(asked) == 1


def dc_subset(monkeypatch, tmp_path, log, codes):
    """charge_pump.static_figures without its output sweep, on a recorded log."""
    decks = []

    def recorded(workdir, name, deck):
        decks.append(deck)
        return log

    monkeypatch.setattr(charge_pump, "_run", recorded)
    monkeypatch.setattr(charge_pump, "_includes", lambda header, netlist: ("", True))
    monkeypatch.setattr(charge_pump, "_supply", lambda header: 1.2)
    return charge_pump.static_figures("header", "netlist", tmp_path, codes=codes, sweep=False, name="pump_dc"), decks


def test_dc_subset_known_answer(monkeypatch, tmp_path):
    figures, decks = dc_subset(monkeypatch, tmp_path, (CASES / "pump_dc_results.log").read_text(), [15, 16])
    assert figures["icp_ua"][16] == pytest.approx(170.598, rel=1e-9)
    assert figures["icp_ua"][15] == pytest.approx(165.629, rel=1e-9)
    assert figures["bleed_ua"] == pytest.approx({0: -9.1533, 16: -17.4011, 31: -31.9822}, rel=1e-9)
    assert "mismatch_pct" not in figures and "leak_na" not in figures
    assert "mup_" not in decks[0] and "leak_" not in decks[0] and "bleed_31" in decks[0]


@pytest.mark.parametrize("codes", [[15, 17], [14]])
def test_dc_subset_refuses_a_missing_row(monkeypatch, tmp_path, codes):
    with pytest.raises(RuntimeError):
        dc_subset(monkeypatch, tmp_path, (CASES / "pump_dc_results.log").read_text(), codes)


def test_dc_subset_refuses_a_garbled_row(monkeypatch, tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        dc_subset(monkeypatch, tmp_path, (CASES / "pump_dc_garbled.log").read_text(), [16])
    with pytest.raises((RuntimeError, ValueError)):
        dc_subset(monkeypatch, tmp_path, "RESULT up_16\nRESULT dn_16 -1e-4\nUNIT up_16 5e-6\n", [16])
    log = (CASES / "pump_dc_results.log").read_text().replace("0.000170684", "nan")
    with pytest.raises(RuntimeError):
        dc_subset(monkeypatch, tmp_path, log, [16])


def test_trim_candidates_hold_the_nominal_code():
    codes = pump.trim_candidates(254.3e6, GAIN)
    assert 16 in codes
    assert codes[0] > 0 and codes[-1] < 31
    assert pump.trim_candidates(1e9, GAIN) == [0]


def test_calibration_loop_gain_is_the_model_target(monkeypatch):
    gain = pump.calibration_loop_gain()
    loop = pump.cal_table.tuned_loop()
    assert gain == pytest.approx(loop.pump[pump.cal_table.TRIM_MID] * loop.kv)
    assert loop.closed_loop()[0] == pytest.approx(pump.cal_table.BW_TARGET, rel=1e-3)
    doubled = dataclasses.replace(loop, kv=2 * loop.kv)
    monkeypatch.setattr(pump.cal_table, "tuned_loop", lambda: doubled)
    assert pump.calibration_loop_gain() == pytest.approx(2 * gain)


# ------------------------------------------------------------------
# Drift and offset search
# ------------------------------------------------------------------

def filter_waves(drift_per_cycle, cycles=6, points=4000):
    time = np.linspace(0.0, pump.FIRST_EDGE + cycles * pump.REF_PERIOD, points)
    mean = 0.6 + drift_per_cycle * time / pump.REF_PERIOD
    # charge moving from C2 to C1 leaves the mean voltage where it is
    moved = 2e-3 * np.exp(-time / 40e-9) * np.sin(2 * np.pi * pump.REF_HZ * time)
    zero = mean - moved * pump.C2 / (pump.C1 + pump.C2)
    node_in = mean + moved * pump.C1 / (pump.C1 + pump.C2)
    return time, zero, node_in, mean.copy()


@pytest.mark.parametrize("drift", [0.0, 50e-6, 100e-6, -30e-6])
def test_cycle_drift_known_answer(drift):
    assert pump.cycle_drift(*filter_waves(drift)) == pytest.approx(drift, abs=1e-9)


def test_cycle_drift_too_few_cycles():
    with pytest.raises(ValueError):
        pump.cycle_drift(*filter_waves(0.0, cycles=2))


# ------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------

ZERO = 0.66e-9
SLOPE = 0.70e-6 / 1e-12             # V a cycle per second of offset


def counted_drift(drift, calls):
    def drift_of(offset):
        calls.append(offset)
        return drift(offset)
    return drift_of


@pytest.mark.parametrize("gain", [0.68e-6 / 1e-12, 1.36e-6 / 1e-12])
@pytest.mark.parametrize("start, slope", [(None, None), (None, SLOPE), (2.0e-9, SLOPE), (0.1e-9, SLOPE)])
def test_search_offset_finds_the_zero_of_a_line(gain, start, slope):
    calls = []
    offset, drift, runs, local = pump.search_offset(
        counted_drift(lambda x: gain * (x - ZERO), calls), start=start, slope=slope)
    assert abs(drift) < pump.REFINE_DRIFT
    assert offset == pytest.approx(ZERO, abs=pump.REFINE_DRIFT / gain)
    assert runs == len(calls) <= 4
    if runs > 1:
        assert pump.slope_step(offset, drift, local) == pytest.approx(ZERO, abs=0.01e-12)


def test_search_offset_stops_on_a_good_start():
    calls = []
    offset, _, runs, _ = pump.search_offset(
        counted_drift(lambda x: SLOPE * (x - ZERO), calls), start=ZERO + 10e-12, slope=SLOPE)
    assert runs == 1
    assert calls == [offset]


def test_search_offset_one_step_on_the_right_slope():
    calls = []
    offset, _, runs, _ = pump.search_offset(
        counted_drift(lambda x: SLOPE * (x - ZERO), calls), start=1.5e-9, slope=SLOPE)
    assert runs == 2
    assert offset == pytest.approx(ZERO, abs=1e-15)


def test_search_offset_reports_the_local_slope():
    _, _, runs, slope = pump.search_offset(lambda x: 2.0 * SLOPE * (x - ZERO), start=1.5e-9,
                                           slope=SLOPE)
    assert runs >= 2
    assert slope == pytest.approx(2.0 * SLOPE)
    _, _, runs, slope = pump.search_offset(lambda x: 2.0 * SLOPE * (x - ZERO), start=ZERO,
                                           slope=SLOPE)
    assert runs == 1
    assert slope == SLOPE


@pytest.mark.parametrize("drift, expected", [(8.4e-6, 665.8e-12), (-8.4e-6, 689.8e-12)])
def test_slope_step_moves_against_the_drift(drift, expected):
    assert pump.slope_step(677.8e-12, drift, 0.7e-6 / 1e-12) == pytest.approx(expected, abs=0.1e-12)


def test_slope_step_stays_in_range_and_needs_a_slope():
    assert pump.slope_step(0.1e-9, 1e-3, SLOPE) == pump.OFFSET_LOW
    assert pump.slope_step(2.3e-9, -1e-3, SLOPE) == pump.OFFSET_HIGH
    for slope in (None, 0.0, -SLOPE):
        with pytest.raises(ValueError):
            pump.slope_step(0.6e-9, 1e-6, slope)


@pytest.mark.parametrize("curve", [0.3, -0.3])
def test_search_offset_finds_the_zero_of_a_curve(curve):
    def drift(offset):
        shift = (offset - ZERO) / 1e-9
        return SLOPE * 1e-9 * (shift + curve * shift ** 2)

    offset, value, runs, _ = pump.search_offset(drift, start=2.0e-9, slope=SLOPE)
    assert abs(value) < pump.REFINE_DRIFT
    assert offset == pytest.approx(ZERO, abs=0.04e-9)
    assert runs <= pump.SEARCH_RUNS


@pytest.mark.parametrize("zero", [3.0e-9, -0.2e-9])
@pytest.mark.parametrize("slope", [None, SLOPE])
def test_search_offset_without_a_zero_in_range_fails(zero, slope):
    with pytest.raises(ValueError, match="end of the range"):
        pump.search_offset(lambda x: 0.68e6 * (x - zero), slope=slope)


def test_search_offset_refuses_a_broken_run():
    with pytest.raises(ValueError):
        pump.search_offset(lambda x: float("nan"))
    with pytest.raises(ValueError):
        pump.search_offset(lambda x: x, low=1e-9, high=1e-9)


@pytest.mark.parametrize("values, expected", [((30e-6, -50e-6), 0), ((50e-6, -30e-6), 1)])
def test_search_offset_returns_the_smallest_drift_after_its_limit(values, expected):
    calls = []
    sequence = iter(values)
    offset, drift, runs, _ = pump.search_offset(
        counted_drift(lambda x: next(sequence), calls), slope=SLOPE, aim=1e-6, limit=2)
    assert runs == 2
    assert offset == calls[expected]
    assert drift == values[expected]


# ------------------------------------------------------------------
# Offset estimate
# ------------------------------------------------------------------

def test_offset_estimate_balances_the_bleed():
    bleed = {0: -9e-6, 16: -18e-6, 31: -34.875e-6}
    estimate = pump.offset_estimate(16, {16: 180e-6}, bleed)
    assert estimate == pytest.approx(0.1 * pump.REF_PERIOD)
    assert pump.offset_estimate(16, {16: 360e-6}, bleed) == pytest.approx(0.5 * estimate)


def test_offset_estimate_interpolates_on_the_trim_law():
    # codes 15 and 16 sit at 31 and 32 units, and the bleed is 0.5 uA a unit
    bleed = {0: -8e-6, 16: -16e-6, 31: -31e-6}
    assert pump.offset_estimate(15, {15: 155e-6}, bleed) == pytest.approx(0.1 * pump.REF_PERIOD)
    assert pump.offset_estimate(15, {15: 155e-6}, dict(reversed(bleed.items()))) == \
        pytest.approx(0.1 * pump.REF_PERIOD)


def test_offset_estimate_of_a_sourcing_bleed_is_negative():
    assert pump.offset_estimate(16, {16: 160e-6}, {0: 8e-6, 31: 31e-6}) < 0.0


@pytest.mark.parametrize("code, icp, bleed", [
    (16, {15: 160e-6}, {0: -8e-6, 31: -31e-6}),
    (16, {16: 0.0}, {0: -8e-6, 31: -31e-6}),
    (16, {16: 160e-6}, {16: -16e-6}),
])
def test_offset_estimate_refuses_bad_input(code, icp, bleed):
    with pytest.raises(ValueError):
        pump.offset_estimate(code, icp, bleed)


# ------------------------------------------------------------------
# Starting point of the lock runs
# ------------------------------------------------------------------

def test_initial_solution_reads_the_nodes():
    voltages = pump.initial_solution((CASES / "pump_initial_solution.log").read_text())
    assert voltages["vtune"] == pytest.approx(0.51258)
    assert voltages["xbias.ng"] == pytest.approx(0.19812)
    assert voltages["fast"] == 0.0
    assert not any("#" in node for node in voltages)
    assert len(voltages) == 12


@pytest.mark.parametrize("text", [
    (CASES / "pump_initial_solution_garbled.log").read_text(),
    "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1564\n",
    "Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n\n",
])
def test_initial_solution_refuses_garbled_logs(text):
    with pytest.raises(ValueError):
        pump.initial_solution(text)


def test_lock_deck_starts_later_runs_from_the_first():
    voltages = pump.initial_solution((CASES / "pump_initial_solution.log").read_text())
    first = pump.lock_deck(".include cells", 15, 3, 0.51258, 0.66e-9, 5, "run.dat", {})
    later = pump.lock_deck(".include cells", 15, 3, 0.51258, 0.66e-9, 5, "run.dat", voltages)
    assert ".nodeset" not in first
    nodeset = later[later.index(".nodeset"):later.index(".tran")]
    assert "v(xbias.ng)=0.19812" in nodeset
    assert "v(vtune)" not in nodeset and "v(cpout)" not in nodeset
    assert nodeset.count("\n+ ") == 1
    assert f" {pump.MAX_STEP}\n" in later


# ------------------------------------------------------------------
# Start after cp_en
# ------------------------------------------------------------------

def start_waves(rise=1e-9, settled=160e-6, tau=None, level=1.0, vdd=1.14, stop=22e-9):
    """cp_en rising at rise and a current that starts with it.

    With tau the current approaches settled exponentially, else it steps
    to level times settled.
    """
    time_s = np.linspace(0.0, stop, 2201)
    enable = np.where(time_s >= rise, vdd, 0.0)
    after = np.clip(time_s - rise, 0.0, None)
    if tau is None:
        current = np.where(time_s >= rise, level * settled, 0.0)
    else:
        current = settled * (1.0 - np.exp(-after / tau))
    return time_s, enable, current


def write_start(path, time_s, enable, current):
    rows = "\n".join(f" {t:.9e} {v:.9e} {i:.9e}" for t, v, i in zip(time_s, enable, current))
    path.write_text(" time v(cp_en) i(vout)\n" + rows + "\n")


def test_start_fraction_of_a_fast_current_passes():
    tau = 10e-9 / np.log(20.0)              # 95 % at 10 ns
    time_s, enable, current = start_waves(tau=tau)
    fraction = pump.start_fraction(time_s, enable, current, 160e-6, 1.14)
    assert fraction == pytest.approx(1.0 - 0.05 ** 2, rel=1e-3)
    assert fraction >= 0.9


def test_start_fraction_of_a_half_current_fails():
    time_s, enable, current = start_waves(level=0.5)
    fraction = pump.start_fraction(time_s, enable, current, 160e-6, 1.14)
    assert fraction == pytest.approx(0.5)
    assert fraction < 0.9


def test_start_fraction_reads_delay_after_the_rise():
    time_s, enable, _ = start_waves(rise=1e-9)
    ramp = time_s * 1e-3
    assert pump.start_fraction(time_s, enable, ramp, 1e-3, 1.14) == pytest.approx(21e-9, rel=1e-3)
    assert pump.start_fraction(time_s, enable, ramp, 1e-3, 1.14, delay=10e-9) == pytest.approx(11e-9, rel=1e-3)


def test_start_fraction_of_a_sinking_current():
    time_s, enable, current = start_waves(settled=-170e-6, level=0.95)
    assert pump.start_fraction(time_s, enable, current, -170e-6, 1.14) == pytest.approx(0.95)
    assert pump.start_fraction(time_s, enable, -current, -170e-6, 1.14) == pytest.approx(-0.95)


def test_start_fraction_needs_a_rising_enable():
    time_s, enable, current = start_waves()
    with pytest.raises(ValueError):
        pump.start_fraction(time_s, enable[::-1], current, 160e-6, 1.14)
    with pytest.raises(ValueError):
        pump.start_fraction(time_s, np.zeros_like(enable), current, 160e-6, 1.14)


@pytest.mark.parametrize("settled", [0.0, float("nan"), float("inf")])
def test_start_fraction_refuses_a_bad_settled_current(settled):
    time_s, enable, current = start_waves()
    with pytest.raises(ValueError):
        pump.start_fraction(time_s, enable, current, settled, 1.14)


def test_start_fraction_refuses_a_short_run():
    time_s, enable, current = start_waves(stop=15e-9)
    with pytest.raises(ValueError):
        pump.start_fraction(time_s, enable, current, 160e-6, 1.14)


def test_start_figures_keep_up_and_down_apart(tmp_path):
    up_file, dn_file = tmp_path / "up.dat", tmp_path / "dn.dat"
    write_start(up_file, *start_waves(settled=160e-6, level=0.97))
    write_start(dn_file, *start_waves(settled=-170e-6, level=0.6))
    up, dn = pump.start_figures(up_file, dn_file, 160e-6, -170e-6, 1.14)
    assert up == pytest.approx(0.97)
    assert dn == pytest.approx(0.6)
    dn, up = pump.start_figures(dn_file, up_file, -170e-6, 160e-6, 1.14)
    assert (up, dn) == (pytest.approx(0.97), pytest.approx(0.6))


@pytest.mark.parametrize("name", ["pump_start_garbled.dat", "no_such_file.dat"])
def test_start_figures_refuse_a_garbled_or_missing_file(tmp_path, name):
    good = tmp_path / "good.dat"
    write_start(good, *start_waves())
    with pytest.raises(ValueError):
        pump.start_figures(CASES / name, good, 160e-6, -160e-6, 1.14)
    with pytest.raises(ValueError):
        pump.start_figures(good, CASES / name, 160e-6, -160e-6, 1.14)


def test_settled_currents_read_from_the_log():
    log = "SETTLED up 1.6e-04\nnoise\nSETTLED dn -1.7e-04\n"
    assert pump.settled_currents(log) == (pytest.approx(160e-6), pytest.approx(-170e-6))


@pytest.mark.parametrize("log", ["SETTLED up 1.6e-04\n", "SETTLED up 1.6e-04\nSETTLED dn -1.7e-0x\n", ""])
def test_settled_currents_refuse_a_short_or_garbled_log(log):
    with pytest.raises(ValueError):
        pump.settled_currents(log)


def test_start_deck_settles_with_the_switch_on_and_starts_from_off():
    deck = pump.start_deck(".include cells", 16, 0.6, "up.dat", "dn.dat")
    assert deck.index("alterparam upward=0") < deck.index("alterparam settled=0") < deck.index("tran ")
    assert "wrdata dn.dat v(cp_en) i(vout)" in deck and "wrdata up.dat v(cp_en) i(vout)" in deck
    assert "Xgate_bleed pump_bleed bleed cp_en" in deck
    assert "icp_u en pump_bleed out cp" in deck


def test_start_deck_pulse_covers_the_read():
    deck = pump.start_deck(".include cells", 16, 0.6, "up.dat", "dn.dat")
    read = pump.START_RISE + pump.START_READ
    for source in ("Vup", "Vdn"):
        line = next(line for line in deck.splitlines() if line.startswith(source + " "))
        edge = float(line.split()[5])
        assert read - pump.REF_PERIOD < edge < read - 2e-9
    assert pump.START_STOP > read


def test_pll_core_runs_the_pump_bias_on_en():
    """cp_en reaches the pump only through the PFD's reset and the bleed gate."""
    netlist = (Path(__file__).resolve().parents[1] / "blocks" / "pll_core.spice").read_text().lower()
    lines = {line.split()[0]: line.split() for line in netlist.splitlines()
             if line and line[0] == "x"}
    pump_pins = lines["xcp"]
    assert pump_pins[13] == "en_i"
    pfd_pins = lines["xpfd"]
    gates = {pins[1]: pins[2:4] for pins in lines.values() if pins[-1] == "sg13g2_and2_1"}
    assert sorted(gates[pfd_pins[5]]) == ["cp_en_i", "rstn_i"]
    assert sorted(gates[pump_pins[14]]) == ["bleed_i", "cp_en_i"]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_includes_need_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(pump.BenchFailure):
        pump.includes(tmp_path / "header.spice", netlist)


def test_includes_add_the_kit_cells_when_absent(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in pump.REQUIRED_CELLS))
    lines = pump.includes(tmp_path / "header.spice", netlist)
    assert str(pump.STANDARD_CELLS) in lines


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump.main() == 1
    assert "pump bench failed" in capsys.readouterr().err



def test_dc_deck_reads_the_dump_node_at_every_point():
    """The static deck echoes the dump node less out after each .op, beside the current."""
    points = [("leak_0.3", 16, 0, 0, 0, 1, 0.3), ("leak_0.9", 16, 0, 0, 0, 1, 0.9)]
    deck = charge_pump._dc_deck("* includes", "Iunit vdd icp_u 5u", points, 1.2)
    for label, *_ in points:
        assert f'echo "RESULT {label} $&iout"' in deck
        assert f'echo "DUMP {label} $&vdump"' in deck
    assert deck.count("let vdump = v(x1.dump) - v(out)") == len(points)
    assert charge_pump._parse("DUMP leak_0.9 -0.0667\nRESULT leak_0.9 1e-10\n", "DUMP") == {"leak_0.9": -0.0667}
