# ----------------------------------------------------------------------
# test_power.py  Supply power of the power bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import power  # noqa: E402

VDD = 1.2


def test_average_power_over_whole_cycles():
    time = np.linspace(0, 60e-9, 60001)
    # 20 mA drawn from the supply, with a ripple that averages out over each 6 ns cycle
    current = -20e-3 - 5e-3 * np.sin(2 * np.pi * time / 6e-9)
    fb_edges = np.arange(1, 10) * 6e-9
    assert power.average_power(time, current, fb_edges, VDD) == pytest.approx(24e-3, rel=1e-4)


def test_average_power_takes_the_last_cycles():
    time = np.linspace(0, 60e-9, 60001)
    current = np.where(time < 20e-9, -50e-3, -10e-3)
    fb_edges = np.arange(1, 10) * 6e-9
    assert power.average_power(time, current, fb_edges, VDD) == pytest.approx(12e-3, rel=1e-4)


def test_average_power_needs_enough_edges():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(loop.BenchFailure):
        power.average_power(time, np.full_like(time, -20e-3), np.array([6e-9, 12e-9]), VDD)


# ----------------------------------------------------------------------
# Start run
# ----------------------------------------------------------------------
def test_start_run_ends_a_margin_past_the_earliest_usable_edge():
    fb_hz = 4.0e9 / 26
    earliest = loop.FIRST_REF_S + loop.LOCK_OFFSET_S + 4 / loop.REF_HZ
    stop = loop.start_stop(4, fb_hz)
    assert stop == pytest.approx(earliest + loop.START_PERIODS / fb_hz)
    assert earliest + 1 / fb_hz < stop < earliest + 2 / fb_hz
    assert loop.start_stop(5, fb_hz) == pytest.approx(stop + 1 / loop.REF_HZ)


def test_start_run_ends_at_its_stop():
    deck = loop.start_deck(Path("header.spice"), Path("cells.spice"), 3, "start.dat", VDD, 36.5e-9)
    tran = [line for line in deck.splitlines() if line.startswith(".tran ")]
    assert tran == [f".tran {loop.STEP_S} 3.650000e-08 0 {loop.STEP_S}"]
    other = loop.start_deck(Path("header.spice"), Path("cells.spice"), 3, "start.dat", VDD, 40e-9)
    assert deck.replace(tran[0], "") == other.replace(f".tran {loop.STEP_S} 4.000000e-08 0 {loop.STEP_S}", "")


def test_spice_options_are_added_once(tmp_path):
    init = tmp_path / ".spiceinit"
    init.write_text("set num_threads=1\n")
    power.with_spice_options(tmp_path)
    power.with_spice_options(tmp_path)
    lines = init.read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[1:] == ["set xtrtol=7"]
