# ----------------------------------------------------------------------
# test_loop.py  Measurements of the loop bench
# ----------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_model  # noqa: E402

VDD = 1.2
STEP = 2e-12
WORDS = [26, 27, 27]
PERIOD = 1 / loop.REF_HZ
FILTER = {"r": 3.9e3, "c1": 220e-12, "c2": 10.5e-12, "r3": 4.5e3, "c3": 5.0e-12}
ICP = 170e-6
BLEED = -17e-6


# ----------------------------------------------------------------------
# synthetic runs
# ----------------------------------------------------------------------
def square(time, edges, width, ramp=20e-12):
    """Pulses whose mid-swing crossings fall exactly on the edges, with linear 20 ps ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
        fall = np.clip((edge + width - time) / ramp + 0.5, 0.0, 1.0)
        level = np.maximum(level, np.minimum(rise, fall))
    return VDD * level


def word_bits(time, edges, words):
    """P bits that hold word k from 0.6 ns after divider edge k to 0.6 ns after the next."""
    bits = {f"v(p{bit})": np.zeros_like(time) for bit in range(4)}
    for k, word in enumerate(words):
        if k + 1 >= len(edges):
            break
        span = (time >= edges[k] + 0.6e-9) & (time < edges[k + 1] + 0.6e-9)
        for bit in range(4):
            bits[f"v(p{bit})"][span] = VDD * (((word - 16) >> bit) & 1)
    return bits


def filter_nodes(time, up, dn, pump_a, bleed_a, filt=FILTER, start_v=0.6):
    """cpout, zero and Vtune of the lf network driven by pump_a times (UP - DN) plus the bleed."""
    r, c1, c2, r3, c3 = (filt[name] for name in ("r", "c1", "c2", "r3", "c3"))
    drive = pump_a * (up - dn) / VDD + bleed_a
    nodes = np.full((time.size, 3), start_v)
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        cpout, zero, vtune = nodes[k - 1]
        into_zero = (cpout - zero) / r
        into_tune = (cpout - vtune) / r3
        nodes[k] = (cpout + step * (drive[k - 1] - into_zero - into_tune) / c2,
                    zero + step * into_zero / c1, vtune + step * into_tune / c3)
    return nodes.T


def divided_run(frequency, cycles, lag, flip_sign_at=None, miss_count_at=None, lags=None, pump_a=ICP):
    """An oscillator at frequency, a divider whose cycle k+1 lasts word k, REF lag ahead of FB, and the filter
    driven by pump_a on the pulses."""
    words = [WORDS[k % len(WORDS)] for k in range(cycles + 2)]
    counts = [WORDS[-1]] + words[:-1]
    if miss_count_at is not None:
        counts[miss_count_at] += 1
    fb_edges = np.cumsum([0.0] + counts) / frequency + 4e-9
    fb_edges = fb_edges[:cycles + 1]
    ref_period = np.mean(np.diff(fb_edges))
    ref_edges = fb_edges - (lag if lags is None else lags[:fb_edges.size])
    time = np.arange(0, fb_edges[-1] + 3e-9, STEP)
    data = word_bits(time, fb_edges, words)
    data["v(ref)"] = square(time, ref_edges, ref_period / 2)
    data["v(fb)"] = square(time, fb_edges, ref_period / 2)
    data["vout"] = np.sin(2 * np.pi * frequency * (time - fb_edges[0]) - 0.01)
    data["vtune"] = np.full_like(time, 0.6)
    data["v(cp_en)"] = np.where(time > ref_edges[0] + 1e-9, VDD, 0.0)
    data["pfd_ref"] = data["v(ref)"]
    data["pfd_fb"] = data["v(fb)"]

    # UP from REF to FB plus the reset time, DN for the reset time alone
    up_edges, dn_edges = [], []
    for k, (reference, divider) in enumerate(zip(ref_edges, fb_edges)):
        early = (k == flip_sign_at) != (lag > 0)
        first = min(reference, divider)
        (up_edges if early else dn_edges).append((first, abs(lag) + 0.2e-9))
        (dn_edges if early else up_edges).append((max(reference, divider), 0.2e-9))
    data["up"] = np.zeros_like(time)
    data["dn"] = np.zeros_like(time)
    for name, pulses in (("up", up_edges), ("dn", dn_edges)):
        for start, width in pulses:
            data[name][(time >= start) & (time < start + width)] = VDD
    data["v(bleed)"] = np.full_like(time, VDD)
    bleeding = BLEED * (data["v(cp_en)"] > VDD / 2)
    data["cpout"], data["zero"], data["vtune"] = filter_nodes(time, data["up"], data["dn"], pump_a, bleeding)
    return time, data, fb_edges, ref_edges


def at_vmid(offsets_mhz):
    """Frequencies at vmid of bands 0 to 7 as offsets from the target in MHz."""
    return {band: loop.TARGET_HZ + offset * 1e6 for band, offset in enumerate(offsets_mhz)}


# ----------------------------------------------------------------------
# band search
# ----------------------------------------------------------------------
def test_band_search_measured_tt_picks_band_3():
    # frequencies at vmid from the osc bench at tt
    frequencies = [4.2317e9, 4.1592e9, 4.0870e9, 4.0213e9, 3.9528e9, 3.8937e9, 3.8345e9, 3.7810e9]
    assert loop.band_search(dict(enumerate(frequencies))) == 3


@pytest.mark.parametrize("offsets, band", [
    ([210, 140, 70, 30, -20, -80, -140, -200], 4),
    ([210, 140, 70, 20, -30, -80, -140, -200], 3),
])
def test_band_search_takes_the_nearer_neighbour(offsets, band):
    assert loop.band_search(at_vmid(offsets)) == band


def test_band_search_tie_goes_to_the_lower_rank():
    # band 4 (rank 3) and band 3 (rank 4) lie equally far from the target
    assert loop.band_search(at_vmid([210, 140, 70, 25, -25, -80, -140, -200])) == 4


@pytest.mark.parametrize("offsets, band", [
    ([-10, -80, -150, -220, -290, -360, -430, -500], 0),
    ([500, 430, 360, 290, 220, 150, 80, 10], 7),
])
def test_band_search_at_the_ends(offsets, band):
    assert loop.band_search(at_vmid(offsets)) == band


def test_band_search_follows_its_steps_not_the_nearest_band():
    # not monotonic: the nearest band (1) is never visited by the search
    offsets = [300, 1, 250, 30, -20, -80, -140, -200]
    assert loop.band_search(at_vmid(offsets)) == 4


def test_band_search_names_the_band_it_needs():
    with pytest.raises(KeyError) as missing:
        loop.band_search({3: loop.TARGET_HZ + 30e6, 5: loop.TARGET_HZ - 80e6, 1: loop.TARGET_HZ + 140e6})
    assert missing.value.args[0] == 4


# ----------------------------------------------------------------------
# curve and lock point
# ----------------------------------------------------------------------
def test_curve_inside_and_beyond_its_ends():
    # ngspice's pwl on the same points gave -10 at 0 V and 32.857 at 1.2 V
    curve = np.array([[0.2, 10.0], [0.3, 20.0], [1.0, 30.0]])
    values = loop.curve_frequency(curve, [0.0, 0.25, 0.6, 1.2])
    assert values == pytest.approx([-10.0, 15.0, 20.0 + 10.0 * 3 / 7, 32.857142857], abs=1e-6)


def test_lock_point_and_gain():
    curve = np.array([[0.3, 3.95e9], [0.45, 3.98e9], [0.6, 4.02e9], [0.75, 4.05e9]])
    vtune, kv = loop.lock_point(curve)
    assert vtune == pytest.approx(0.45 + 0.15 * (loop.TARGET_HZ - 3.98e9) / 0.04e9)
    assert kv == pytest.approx(0.04e9 / 0.15)


@pytest.mark.parametrize("curve", [
    [[0.3, 3.95e9], [0.45, 4.03e9], [0.6, 4.02e9]],
    [[0.3, 4.01e9], [0.45, 4.03e9], [0.6, 4.05e9]],
    [[0.1, 3.90e9], [0.15, 3.91e9], [0.2, 4.01e9]],
])
def test_lock_point_rejects_a_bad_curve(curve):
    with pytest.raises(loop.BenchFailure):
        loop.lock_point(np.array(curve))


# ----------------------------------------------------------------------
# pump start and REF placement
# ----------------------------------------------------------------------
def test_reference_delay_places_the_pump_edge():
    frequency = 4.0213e9
    delay = loop.reference_delay(frequency, 4, -0.7e-9)
    period = loop.RESET_MODULUS / frequency
    fb_edge = delay + 4 * PERIOD - 0.7e-9
    assert delay >= loop.FIRST_REF_S
    assert (fb_edge / period - 0.5) == pytest.approx(round(fb_edge / period - 0.5), abs=1e-9)


def test_pump_start_reads_the_first_edge_after_cp_en():
    time = np.arange(0, 60e-9, 5e-12)
    ref_edges = 1.1e-9 + PERIOD * np.arange(8)
    data = {"v(ref)": square(time, ref_edges, PERIOD / 2),
            "v(cp_en)": np.where(time > ref_edges[3] + 0.3e-9, VDD, 0.0)}
    at, index = loop.pump_start(time, data, VDD)
    assert at == pytest.approx(ref_edges[3] + 0.3e-9, abs=6e-12)
    assert index == 4


def test_pump_start_fails_without_cp_en():
    time = np.arange(0, 60e-9, 5e-12)
    data = {"v(ref)": square(time, 1.1e-9 + PERIOD * np.arange(8), PERIOD / 2), "v(cp_en)": np.zeros_like(time)}
    with pytest.raises(loop.BenchFailure):
        loop.pump_start(time, data, VDD)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_logic_pump_edge_from_the_rtl(tmp_path):
    # two REF edges of reset synchroniser, OFF to BAND, BAND to ACQUIRE: the pfd first compares edge 4
    assert loop.logic_pump_edge(tmp_path, 3, 4.02e9 / 26) == 4


# ----------------------------------------------------------------------
# settle run
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset_ppm", [25.0, -25.0])
def test_settle_frequency_known_offset(offset_ppm):
    frequency = loop.TARGET_HZ * (1 + offset_ppm * 1e-6)
    time, data, _, refs = divided_run(frequency, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, time[-1] / 2, time[-1], refs[0] + 1e-9)
    assert figures["freq_err_ppm"] == pytest.approx(offset_ppm, abs=0.5)


def test_settle_counts_the_word_in_the_next_cycle():
    time, data, _, refs = divided_run(loop.TARGET_HZ, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, time[-1] / 2, time[-1], refs[0] + 1e-9)
    assert abs(figures["freq_err_ppm"]) < 0.5


def test_settle_phase_error_sign_and_start():
    lags = np.concatenate([[2e-9], np.full(20, -0.7e-9), np.full(60, 0.8e-9)])
    time, data, _, refs = divided_run(loop.TARGET_HZ, 60, 0.8e-9, lags=lags)
    figures, phase = loop.settle_figures(time, data, VDD, time[-1] / 2, time[-1], refs[0] + 1e-9)
    assert figures["phase_error_start_ns"] == pytest.approx(-0.7, abs=0.005)
    assert figures["phase_error_end_ns"] == pytest.approx(0.8, abs=0.005)
    assert np.all(phase[-10:, 1] == pytest.approx(0.8e-9, abs=5e-12))


def test_settle_rejects_missing_edges():
    time = np.arange(0, 100e-9, STEP)
    data = {"v(ref)": np.zeros_like(time), "v(fb)": np.zeros_like(time), "vtune": np.zeros_like(time)}
    data |= {f"v(p{bit})": np.zeros_like(time) for bit in range(4)}
    with pytest.raises(loop.BenchFailure):
        loop.settle_figures(time, data, VDD, 0, time[-1], 10e-9)


def test_settling_time_of_a_decay():
    times = np.arange(400) * PERIOD
    error = 0.8e-9 + 1.5e-9 * np.exp(-times / 0.3e-6)
    settled = loop.settling_time(np.column_stack([times, error]), 20e-12, 30)
    assert settled == pytest.approx(0.3e-6 * np.log(1.5e-9 / 20e-12), abs=PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_never_settled(sign):
    times = np.arange(100) * PERIOD
    drift = 0.8e-9 + sign * 1e-12 * np.arange(100)
    assert loop.settling_time(np.column_stack([times, drift]), 10e-12, 30) == float("inf")


def pattern_lags(cycles, extra):
    """Lags that put REF on an ideal grid while FB follows the 26, 27, 27 pattern, plus extra."""
    words = [WORDS[k % len(WORDS)] for k in range(cycles + 2)]
    counts = [WORDS[-1]] + words[:-1]
    fb_edges = (np.cumsum([0.0] + counts) / loop.TARGET_HZ + 4e-9)[:cycles + 1]
    ideal = 4e-9 + np.arange(cycles + 1) * PERIOD
    return fb_edges - ideal + 0.8e-9 + extra(np.arange(cycles + 1))


def test_settle_takes_the_modulator_pattern_off():
    lags = pattern_lags(60, lambda k: 0.0 * k)
    time, data, _, refs = divided_run(loop.TARGET_HZ, 60, 0.8e-9, lags=lags)
    figures, phase = loop.settle_figures(time, data, VDD, time[-1] / 2, time[-1], refs[0] + 1e-9)
    assert np.ptp(phase[5:, 1]) > 0.1e-9
    assert figures["settling_us"] < PERIOD * 1e6


@pytest.mark.parametrize("extra", [0.1e-9, -0.1e-9])
def test_settle_time_under_the_modulator_pattern(extra):
    lags = pattern_lags(78, lambda k: np.where(k < 30, extra, 0.0))
    time, data, _, refs = divided_run(loop.TARGET_HZ, 78, 0.8e-9, lags=lags)
    figures, _ = loop.settle_figures(time, data, VDD, time[-1] / 2, time[-1], refs[0] + 1e-9)
    assert figures["settling_us"] == pytest.approx((refs[30] - refs[1]) * 1e6, abs=PERIOD * 1e6)


# ----------------------------------------------------------------------
# phase step
# ----------------------------------------------------------------------
def phase_pair(advance=1e-9, tau=0.3e-6, step_at=1e-6, gap=0.0):
    """Two runs with the same start transient, the second with an exponential step response."""
    frequency = loop.TARGET_HZ
    plain_time = np.linspace(0, 3e-6, 30001)
    stepped_time = np.linspace(0, 3e-6, 21001)

    def transient(time):
        # a start that is still moving when the step comes
        return frequency * time + 400e-6 * frequency * 0.8e-6 * (1 - np.exp(-time / 0.8e-6))

    plain = (plain_time, transient(plain_time) + gap)
    cycles = transient(stepped_time)
    after = stepped_time >= step_at
    cycles[after] += frequency * advance * (1 - np.exp(-(stepped_time[after] - step_at) / tau))
    return plain, (stepped_time, cycles)


def test_step_response_known_shape_under_a_start_transient():
    plain, stepped = phase_pair()
    times, response = loop.step_response(plain, stepped, 1e-6, 1e-9, 1.5e-6)
    assert times[-1] == pytest.approx(1.5e-6)
    assert response == pytest.approx(1 - np.exp(-times / 0.3e-6), abs=2e-3)


def test_step_response_sign_follows_the_phase():
    plain, stepped = phase_pair(advance=-1e-9)
    _, response = loop.step_response(plain, stepped, 1e-6, 1e-9, 1.5e-6)
    assert response[-1] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("step_at, span", [(1e-6, 2.5e-6), (-0.1e-6, 1.5e-6)])
def test_step_response_needs_both_records_to_cover_it(step_at, span):
    plain, stepped = phase_pair()
    with pytest.raises(loop.BenchFailure):
        loop.step_response(plain, stepped, step_at, 1e-9, span)


def test_step_response_rejects_runs_that_differ_before_the_step():
    plain, stepped = phase_pair(gap=0.5)
    with pytest.raises(loop.BenchFailure):
        loop.step_response(plain, stepped, 1e-6, 1e-9, 1.5e-6)


def test_oscillator_cycles_from_the_frequency():
    time = np.linspace(0, 1e-6, 1001)
    cycles = loop.oscillator_cycles(time, np.full_like(time, 4000.0))
    assert cycles[-1] == pytest.approx(4000.0)


def model_corner():
    return {"icp_a": 170e-6, "filter": FILTER}


def test_model_match_of_the_model_itself():
    times = np.linspace(0, 1.5e-6, 1501)
    response = loop_model.phase_step_response(times, 170e-6, 230e6, loop.TARGET_HZ / loop.REF_HZ, FILTER, 25e6)
    gap, icp = loop.model_match(model_corner(), 230e6, 25e6, times, response)
    assert gap < 0.01
    assert icp == 170e-6


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_model_match_catches_a_factor_of_two_in_the_gain(scale):
    times = np.linspace(0, 1.5e-6, 1501)
    response = loop_model.phase_step_response(times, 170e-6 * scale, 230e6, loop.TARGET_HZ / loop.REF_HZ, FILTER,
                                              25e6)
    gap, _ = loop.model_match(model_corner(), 230e6, 25e6, times, response)
    assert gap > 20


@pytest.mark.parametrize("corner", [{"filter": FILTER}, {"icp_a": 170e-6}, {"icp_a": -170e-6, "filter": FILTER},
                                    {"icp_a": "garbled", "filter": FILTER}, {"pump": {"icp_a": [170e-6] * 32}}])
def test_model_match_rejects_missing_parameters(corner):
    times = np.linspace(0, 1.5e-6, 101)
    with pytest.raises(loop.BenchFailure):
        loop.model_match(corner, 230e6, 25e6, times, np.ones_like(times))


# ----------------------------------------------------------------------
# step at the end of the settle run
# ----------------------------------------------------------------------
KV       = 230e6
PORT_HZ  = 25e6
JUDGED   = (1.0e-6, 3.0e-6)
STEP_AT  = 3.005e-6
TREND_HZ = loop.TARGET_HZ * (1 + 4.4e-6)


def settle_record(scale=1.0, step_at=STEP_AT, curve=0.0, seed=3):
    """Oscillator phase on an uneven grid: a trend 4.4 ppm off the target with a small ripple, the linear
    loop's response to scale times the step from step_at, and curve cycles per us squared on top."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(20e-12, 60e-12, 120000))
    time = time[time < STEP_AT + loop.RESPONSE_S + 10e-9]
    cycles = 17.0 + TREND_HZ * time + 1e-3 * np.sin(2 * np.pi * loop.REF_HZ * time)
    cycles += curve * ((time - JUDGED[0]) * 1e6) ** 2

    # the linear loop on an even grid, which its step response needs
    grid = np.arange(0.0, time[-1] - step_at + 1e-9, 0.1e-9)
    response = loop_model.phase_step_response(grid, 170e-6, KV, loop.TARGET_HZ / loop.REF_HZ, FILTER, PORT_HZ)
    after = time > step_at
    cycles[after] += scale * loop.TARGET_HZ * loop.STEP_ADVANCE_S * np.interp(time[after] - step_at, grid, response)
    return time, cycles


def settled_response(record):
    return loop.settled_step_response(*record, *JUDGED, STEP_AT, loop.STEP_ADVANCE_S, loop.RESPONSE_S)


def test_settled_step_response_of_a_known_step():
    times, response = settled_response(settle_record())
    expected = loop_model.phase_step_response(times, 170e-6, KV, loop.TARGET_HZ / loop.REF_HZ, FILTER, PORT_HZ)
    assert times[0] == 0.0 and times[-1] == pytest.approx(loop.RESPONSE_S)
    assert np.max(np.abs(response - expected)) < 2e-3
    gap, _ = loop.model_match(model_corner(), KV, PORT_HZ, times, response)
    assert gap < 0.3


@pytest.mark.parametrize("scale, least", [(2.0, 50.0), (0.5, 30.0), (-1.0, 150.0)])
def test_settled_step_response_catches_a_wrong_step(scale, least):
    times, response = settled_response(settle_record(scale))
    gap, _ = loop.model_match(model_corner(), KV, PORT_HZ, times, response)
    assert gap > least


def test_settled_step_response_removes_the_trend_not_a_fixed_frequency():
    # the same step on the target frequency itself gives the same response
    time, cycles = settle_record()
    level = cycles - (TREND_HZ - loop.TARGET_HZ) * time
    _, on_target = settled_response((time, level))
    _, off_target = settled_response((time, cycles))
    assert np.max(np.abs(on_target - off_target)) < 1e-3


def test_settled_step_response_rejects_a_step_before_its_time():
    with pytest.raises(loop.BenchFailure):
        settled_response(settle_record(step_at=STEP_AT - 100e-9))


def test_unsettled_trend_bends_the_response():
    # 0.4 cycles (100 ps) of bend over the judged window runs off its fitted line after the step, by 4.5 %
    # of the step over the 0.45 us response span where a settled record gives 0.03 %
    times, response = settled_response(settle_record(curve=0.1))
    gap, _ = loop.model_match(model_corner(), KV, PORT_HZ, times, response)
    assert gap > 4


@pytest.mark.parametrize("cut", ["short", "window", "nan", "order", "shape"])
def test_settled_step_response_rejects_a_damaged_record(cut):
    time, cycles = settle_record()
    if cut == "short":
        keep = time < STEP_AT + 0.5 * loop.RESPONSE_S
        time, cycles = time[keep], cycles[keep]
    elif cut == "window":
        keep = time > JUDGED[0] + 0.5e-6
        time, cycles = time[keep], cycles[keep]
    elif cut == "nan":
        cycles[5000] = np.nan
    elif cut == "order":
        time[[100, 101]] = time[[101, 100]]
    else:
        cycles = cycles[:-1]
    with pytest.raises(loop.BenchFailure):
        settled_response((time, cycles))


def test_settled_step_response_needs_the_window_before_the_step():
    time, cycles = settle_record()
    with pytest.raises(loop.BenchFailure):
        loop.settled_step_response(time, cycles, 2.0e-6, STEP_AT + 1e-9, STEP_AT, loop.STEP_ADVANCE_S,
                                   loop.RESPONSE_S)


def settled_run(settling_us, judged_from_us=3.2):
    times, response = settled_response(settle_record())
    return {"settling_us": settling_us, "judged_from_us": judged_from_us,
            "step": {"step_at": STEP_AT, "times": times, "response": response}}


def test_model_error_figure_when_settled():
    line, gap = loop.model_error_figure(settled_run(2.9), model_corner(), KV, PORT_HZ)
    assert gap < 0.3
    assert line.startswith("* model_error_pct: settle run")


def test_figures_printed_once_settled_with_right_counts():
    assert loop.withheld(settled_run(2.9), 0) is None


@pytest.mark.parametrize("settling_us", [3.3, float("inf")])
def test_figures_withheld_while_unsettled(settling_us):
    assert "judged window" in loop.withheld(settled_run(settling_us), 0)


@pytest.mark.parametrize("settling_us", [2.9, 3.3])
def test_figures_withheld_after_a_miscount(settling_us):
    assert "miscounted 2 divider cycles" in loop.withheld(settled_run(settling_us), 2)


def test_model_error_figure_without_a_pump_current_fails():
    with pytest.raises(loop.BenchFailure):
        loop.model_error_figure(settled_run(2.9), {"filter": FILTER}, KV, PORT_HZ)


def stepped_reference(advance, step_at=STEP_AT - 2.9e-6):
    time = np.arange(0, 200e-9, 5e-12)
    edges = 1.1e-9 + PERIOD * np.arange(31)
    edges = np.where(edges > step_at, edges - advance, edges)
    return time, square(time, edges, PERIOD / 2)


def test_reference_step_found():
    time, ref = stepped_reference(loop.STEP_ADVANCE_S)
    loop.check_reference_step(time, ref, STEP_AT - 2.9e-6, loop.STEP_ADVANCE_S, VDD)


@pytest.mark.parametrize("advance", [0.0, 2e-9, -1e-9])
def test_reference_step_of_another_size_fails(advance):
    time, ref = stepped_reference(advance)
    with pytest.raises(loop.BenchFailure):
        loop.check_reference_step(time, ref, STEP_AT - 2.9e-6, loop.STEP_ADVANCE_S, VDD)


def test_reference_lines_step_at_a_low_instant():
    ref_delay = 6.7e-9
    step_at = float(loop.step_time(ref_delay, ref_delay + 800 * PERIOD))
    late = ref_delay + 800 * PERIOD
    assert late + PERIOD / 2 < step_at < late + PERIOD - loop.STEP_ADVANCE_S
    text = loop.reference_lines(ref_delay, step_at)
    early = float(instance(text, "Vearly")[5])
    assert early == pytest.approx(late + PERIOD - loop.STEP_ADVANCE_S, abs=1e-14)
    assert f"time < {step_at:.6e}" in text


@pytest.mark.parametrize("case", ["loop_settle_garbled.dat", "loop_settle_no_fmhz.dat", "loop_no_such_record.dat"])
def test_settle_record_damaged_or_missing_fails(case):
    with pytest.raises(loop.BenchFailure):
        loop.load(CASES / case, loop.BEHAVIOURAL_SAVED)


def test_model_parameters_fail_on_a_garbled_pump(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures", lambda *args, **kwargs: {"icp_ua": {16: float("nan")}})
    with pytest.raises(loop.BenchFailure):
        loop.model_parameters({"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path}, {})


def test_model_parameters_fail_without_the_trim_code(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures", lambda *args, **kwargs: {"icp_ua": {0: 80.0}})
    with pytest.raises(loop.BenchFailure):
        loop.model_parameters({"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path}, {})


def test_model_parameters_fail_without_the_bleed(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures",
                        lambda *args, **kwargs: {"icp_ua": {16: 170.0}, "bleed_ua": {0: -8.0}})
    monkeypatch.setattr(loop.loop_model, "measure_filter", lambda *args: dict(FILTER, rl=4e3, cl=1.6e-12))
    with pytest.raises(loop.BenchFailure):
        loop.model_parameters({"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path}, {})


def test_model_parameters_fail_on_a_failed_filter(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures",
                        lambda *args, **kwargs: {"icp_ua": {16: 170.0}, "bleed_ua": {16: -17.0}})

    def failed(*args):
        raise loop_model.ModelFailure("filter simulation failed")

    monkeypatch.setattr(loop.loop_model, "measure_filter", failed)
    with pytest.raises(loop.BenchFailure):
        loop.model_parameters({"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path}, {})


def test_model_parameters_read_the_one_code(monkeypatch, tmp_path):
    asked = {}

    def figures(header, netlist, workdir, codes):
        asked["codes"] = tuple(codes)
        return {"icp_ua": {16: 171.5}, "bleed_ua": {0: -8.0, 16: -17.5, 31: -30.0}}

    monkeypatch.setattr(loop.charge_pump, "static_figures", figures)
    monkeypatch.setattr(loop.loop_model, "measure_filter", lambda *args: dict(FILTER, rl=4.0e3, cl=1.99e-12))
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path, "port_hz": 20e6}
    model = loop.model_parameters(setup, {})
    assert asked["codes"] == (loop.PRESET_TRIM,)
    assert model["icp_a"] == pytest.approx(171.5e-6)
    assert model["bleed_a"] == pytest.approx(-17.5e-6)
    assert model["port"]["cl"] == pytest.approx(1.99e-12, rel=1e-3)


def test_model_parameters_take_the_port_from_the_filter(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures",
                        lambda *args, **kwargs: {"icp_ua": {16: 170.0}, "bleed_ua": {16: -17.0}})
    monkeypatch.setattr(loop.loop_model, "measure_filter", lambda *args: dict(FILTER, rl=4.4e3, cl=1.6e-12))
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path, "port_hz": 20e6}
    model = loop.model_parameters(setup, {})
    assert model["port"] == {"rl": 4.4e3, "cl": 1.6e-12}


@pytest.mark.parametrize("port", [{}, {"rl": 4.4e3}, {"rl": 4.4e3, "cl": 0.0}, {"rl": "x", "cl": 1.6e-12}])
def test_model_parameters_fail_without_the_port(port, monkeypatch, tmp_path):
    monkeypatch.setattr(loop.charge_pump, "static_figures",
                        lambda *args, **kwargs: {"icp_ua": {16: 170.0}, "bleed_ua": {16: -17.0}})
    plain = {key: value for key, value in FILTER.items() if key not in ("rl", "cl")}
    monkeypatch.setattr(loop.loop_model, "measure_filter", lambda *args: dict(plain, **port))
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "workdir": tmp_path, "port_hz": 20e6}
    with pytest.raises(loop.BenchFailure):
        loop.model_parameters(setup, {})


# ----------------------------------------------------------------------
# transistor cycles
# ----------------------------------------------------------------------
PUMP = {"icp_a": ICP, "bleed_a": BLEED, "filter": FILTER}


def test_cycles_clean_run_has_no_error():
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)
    assert (figures["cycle_errors"], figures["count_errors"], figures["sign_errors"], figures["charge_errors"]) \
        == (0, 0, 0, 0)
    assert figures["charge_fraction_min"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("pump_a", [0.0, -ICP, 0.45 * ICP])
def test_cycles_pulses_without_their_charge_fail(pump_a):
    # right pulses with no pump charge, with the charge of the other sign, and with less than half of it
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9, pump_a=pump_a)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)
    assert (figures["count_errors"], figures["sign_errors"]) == (0, 0)
    assert figures["charge_errors"] == loop.CYCLES
    assert figures["cycle_errors"] == loop.CYCLES
    assert figures["charge_fraction_min"] == pytest.approx(pump_a / ICP, abs=0.05)


def test_cycles_charge_read_against_the_measured_pump():
    # the same charge judged against a pump twice as strong is short by half
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, -0.8e-9, pump_a=0.55 * ICP)
    assert loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)["charge_errors"] == 0
    strong = dict(PUMP, icp_a=2 * ICP)
    assert loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, strong)["charge_errors"] == loop.CYCLES


@pytest.mark.parametrize("ratios, errors", [([0.9, 0.6, 0.4], 1), ([0.4, 0.6, 0.9], 1), ([-0.9, 0.9, 0.9], 1)])
def test_charge_errors_take_the_worst_in_either_order(ratios, errors):
    widths = np.array([0.8e-9, -0.7e-9, 0.9e-9])
    count, worst = loop.charge_errors(widths, np.array(ratios) * ICP * widths, ICP)
    assert count == errors
    assert worst == pytest.approx(min(ratios))


def test_charge_errors_skip_tiny_pulses():
    count, worst = loop.charge_errors([0.05e-9, 0.8e-9], [-1e-15, ICP * 0.8e-9], ICP)
    assert (count, worst) == (0, pytest.approx(1.0))


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "filter"])
def test_cycles_charge_input_damaged_fails(damage):
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9)
    pump = PUMP
    if damage == "missing":
        del data["zero"]
    elif damage == "nan":
        data["cpout"][len(time) // 2] = np.nan
    elif damage == "short":
        with pytest.raises(loop.BenchFailure):
            loop.pulse_charges(time, data, [[time[-1] - 2e-9, time[-1] - 2e-9 + PERIOD]], FILTER, BLEED, VDD)
        return
    else:
        pump = dict(PUMP, filter={"r": 3.9e3, "c1": 220e-12})
    with pytest.raises(loop.BenchFailure):
        loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, pump)


@pytest.mark.parametrize("lag", [0.8e-9, -0.8e-9])
def test_cycles_wrong_sign_is_caught(lag):
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, lag, flip_sign_at=5)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)
    assert figures["sign_errors"] == 1
    assert figures["count_errors"] == 0


def test_cycles_wrong_count_is_caught():
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9, miss_count_at=4)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)
    assert figures["count_errors"] >= 1


def test_cycles_rejects_short_run():
    time, data, fb_edges, _ = divided_run(loop.TARGET_HZ, 4, 0.8e-9)
    with pytest.raises(loop.BenchFailure):
        loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9, PUMP)


# ----------------------------------------------------------------------
# calibration trial
# ----------------------------------------------------------------------
def test_trial_reads_signs_around_tzc():
    time = np.arange(0, 120 * PERIOD, 10e-12)
    ref_edges = np.arange(1, 115) * PERIOD
    step = ref_edges[2]
    tzc, window = 57, 12
    data = {"v(ref)": square(time, ref_edges, PERIOD / 2),
            "v(step_on)": square(time, [step + 0.1e-9], 24 * PERIOD),
            "v(trial_valid)": square(time, [step + 40 * PERIOD], PERIOD),
            "v(trial_sign)": np.full_like(time, VDD)}
    # the sign is 1 before t_zc and 0 after it
    data["v(sign)"] = np.where(time < step + tzc * PERIOD, VDD, 0.0)
    decisions, steps, signs = loop.trial_reads(time, data, VDD, tzc, window)
    assert steps.size == 1
    assert [sign for _, sign in decisions] == [1]
    assert signs == [1] * window + [0] * (window + 1)


def test_table_constants_read_the_header():
    values = loop.table_constants(CASES / "loop_cal_table.svh")
    assert (values["CAL_TZC"], values["CAL_WINDOW"]) == (57, 12)


@pytest.mark.parametrize("name", ["loop_cal_table_garbled.svh", "no_such_table.svh"])
def test_table_constants_reject_a_garbled_or_missing_header(name):
    with pytest.raises(loop.BenchFailure):
        loop.table_constants(CASES / name)


def test_cosim_default_reads_a_sized_parameter():
    assert loop.cosim_default("TZC_CYCLES", CASES / "loop_cosim_top.sv") == 61
    with pytest.raises(loop.BenchFailure):
        loop.cosim_default("NO_SUCH_PARAMETER", CASES / "loop_cosim_top.sv")


def test_trial_reads_at_the_table_tzc():
    # the logic's reset read time and the bench's read window both come from the table
    assert loop.cosim_default("TZC_CYCLES") == loop.table_constants()["CAL_TZC"]


# ------------------------------------------------------------------
# start run against the whole loop
# ------------------------------------------------------------------
def instance(text, name):
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == name)
    return line.split()


def test_start_run_supplies_the_oscillator_as_the_loop_does():
    whole = (ROOT / "blocks" / "pll.spice").read_text()
    start = loop.start_deck(Path("header.spice"), Path("cells.spice"), 3, "start.dat", 1.2, 40e-9)
    for text in (whole, start):
        regulator = instance(text, "Xvreg")
        assert regulator[-1] == "vreg"
        assert instance(text, "Xvco")[1] == regulator[5]
        assert instance(text, "Xcoil")[3] == regulator[5]


def test_start_run_holds_vtune_where_the_logic_forces_it():
    """Until the pump starts the logic's force holds Vtune on the bias block's vmid, so the start run that places
    REF runs the oscillator there, and the cycles run starts there too."""
    start = loop.start_deck(Path("header.spice"), Path("cells.spice"), 3, "start.dat", 1.2, 40e-9)
    assert instance(start, "Vtn")[1:4] == ["vtune", "vmid", "0"]
    assert "vmid" in instance(start, "Xbias")[1:-1]


def test_start_run_loads_the_tank_as_the_loop_does():
    whole = (ROOT / "blocks" / "pll.spice").read_text()
    start = loop.start_deck(Path("header.spice"), Path("cells.spice"), 3, "start.dat", 1.2, 40e-9)
    for name in ("Ccw_tankp", "Ccw_tankn"):
        assert instance(whole, name)[1:2] == instance(start, name)[1:2]
        assert instance(whole, name)[3] == instance(start, name)[3]


def test_osc_bench_loads_the_tank_as_the_loop_does():
    whole = (ROOT / "blocks" / "pll.spice").read_text()
    bench = (ROOT / "benches" / "osc.py").read_text()
    assert instance(bench, "Cwp")[1:2] == instance(whole, "Ccw_tankp")[1:2]
    assert instance(bench, "Cwp")[3] == instance(whole, "Ccw_tankp")[3]
    assert instance(bench, "Cwn")[3] == instance(whole, "Ccw_tankn")[3]
