#!/usr/bin/env python3
# ------------------------------------------------------------------
# power.py  Supply power of the locked transistor loop
# ------------------------------------------------------------------

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402

REPO            = Path(__file__).resolve().parent.parent
AVERAGE_CYCLES  = 4
SPICE_OPTIONS   = ("set xtrtol=7",)


def with_spice_options(workdir):
    """SPICE_OPTIONS in the run folder's .spiceinit, once."""
    init = Path(workdir) / ".spiceinit"
    lines = init.read_text().splitlines()
    init.write_text("\n".join(lines + [option for option in SPICE_OPTIONS if option not in lines]) + "\n")


def power_deck(header, netlist, image, band, vtune, stop_s, data_file, vdd, ref_delay):
    """The whole transistor loop from vmid, where the logic holds Vtune until the pump starts, with the supply
    current saved."""
    deck = loop.cycles_deck(header, netlist, image, band, vtune, stop_s, data_file, vdd, ref_delay)
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"wrdata {data_file}"):
            lines[index] = f"wrdata {data_file} v(fb) i(Vdd)"
    return "\n".join(lines) + "\n"


def average_power(time, current, fb_edges, vdd):
    """Mean supply power over whole divider cycles at the end of the run."""
    if fb_edges.size < AVERAGE_CYCLES + 1:
        raise loop.BenchFailure(f"only {fb_edges.size} divider edges to average over")
    start, end = fb_edges[-AVERAGE_CYCLES - 1], fb_edges[-1]
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise loop.BenchFailure("too few samples in the averaging window")
    return -np.trapezoid(current[window], time[window]) / (end - start) * vdd


def main():
    parser = argparse.ArgumentParser(description="supply power of the locked transistor loop")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--out", help="run folder outside the sign-off tool")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once while tuning")
    arguments = parser.parse_args()
    began = clock.monotonic()
    times = {}
    try:
        if arguments.corner:
            workdir = Path(arguments.out or REPO / "build" / "power" / arguments.corner).resolve()
            header, netlist = loop.standalone_environment(arguments.corner, workdir)
            header, netlist, workdir = osc.environment(header, netlist, workdir)
        else:
            header, netlist, workdir = osc.environment()
        vdd = osc.supply_voltage(header)
        netlist = loop.with_kit_cells(netlist, workdir)

        # ngspice cuts trtol to 1 for the logic's XSPICE models, and xtrtol 7 restores it. Over the whole
        # loop's first 26 ns at tt (schematic) this halved the time points (10860 to 5280, 173 to 83 s),
        # with FB edges within 9 ps and the power of each divider cycle within 0.004 mW. With the shorter
        # start run as well, total_mw went from 14.1812 (check run of commit 7cf00cb) to 14.1800 mW.
        with_spice_options(workdir)

        # band and lock Vtune
        mark = clock.monotonic()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            band, curve, at_vmid, _ = loop.tune(header, netlist, Path(workdir) / "tune", loop.Slots(arguments.jobs),
                                                pool, with_port=False)
        vtune, _ = loop.lock_point(curve)
        times["tune"] = clock.monotonic() - mark

        # divider start, from which REF is placed
        mark = clock.monotonic()
        image = loop.compile_logic(workdir, "power", INTEGER_PART=loop.INTEGER_PART, FRAC=loop.FRAC_WORD,
                                   ACQUIRE_CYCLES=loop.ACQUIRE_CYCLES)
        pump_edge = loop.logic_pump_edge(workdir, band, loop.TARGET_HZ / loop.RESET_MODULUS)
        # The start run ends as bench loop's does, just past the earliest divider
        # edge that can follow the pump's REF edge by the lock offset. At tt REF
        # then starts at 5.40 ns rather than 11.86 ns, and the whole loop stops at
        # 62.1 ns rather than 68.5 ns with the same four divider cycles after the
        # pump start.
        start = loop.start_deck(header, netlist, band, "start.dat", vdd,
                                loop.start_stop(pump_edge, at_vmid[band] / loop.RESET_MODULUS))
        loop.run_deck(start, workdir, "start")
        ref_delay = loop.aligned_reference(workdir, vdd, pump_edge)
        times["start"] = clock.monotonic() - mark

        # whole loop from the logic's pump start
        mark = clock.monotonic()
        stop = ref_delay + (pump_edge + AVERAGE_CYCLES + 0.5) / loop.REF_HZ
        loop.run_deck(power_deck(header, netlist, image, band, loop.VMID_V, stop, "power.dat", vdd, ref_delay),
                      workdir, "power")
        times["power"] = clock.monotonic() - mark

        time, data = measure.read_wrdata(Path(workdir) / "power.dat", ["v(fb)", "i(Vdd)"])
        fb_edges = measure.crossing_times(time, data["v(fb)"], vdd / 2, "rise")
        power = average_power(time, data["i(Vdd)"], fb_edges, vdd)
    except (loop.BenchFailure, osc.BenchFailure, ValueError) as problem:
        print(f"power bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"* band {band}, lock Vtune {vtune:.4f} V from the osc bench curve at this corner")
    print("* analog blocks on transistors (schematics) at 4.0 GHz, full rate, from the pump start; logic power not included")
    print("* run times (s): " + ", ".join(f"{name} {value:.0f}" for name, value in times.items())
          + f"; bench {clock.monotonic() - began:.0f}")
    print(f"total_mw = {power * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
