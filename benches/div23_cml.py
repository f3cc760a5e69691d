#!/usr/bin/env python3
# ------------------------------------------------------------------
# div23_cml.py  Drawn CML cell testbench, moduli 2 and 3
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div  # noqa: E402

CELL = "div23_cml"
LOAD_SOURCE = div.REPO / "blocks" / "div23_tspc.spice"
BIAS_SOURCE = div.REPO / "blocks" / "bias.spice"
SPEED_HZ = 4.7e9
# The cell divides by 2, or by 3 once per output cycle of the TSPC cell
# that it drives, so that cell's output counts 4 or 5 input periods.
MODULI = (4, 5)

# Without the oscillator's cells the clock is a conservative fixed drive
# at every corner, the smallest swing that bench div measured (band 7 at
# 0.3 V at ss, 0.4342 V a side about 0.9615 V, schematic, commit 662e817)
# through the tank's 25 ohm. At tt and ff the tank swings more.
FIXED_AMPLITUDE_V = 0.43
FIXED_COMMON_V = 0.96
OSCILLATOR_CELLS = ("bias", "vco", "lf", "obuf", "vreg")


class CellSetup(div.Setup):
    """The divider bench's setup for a netlist that holds this cell alone."""

    def __init__(self):
        self.header, self.netlist, self.workdir = div.environment()
        self.vdd = div.supply_voltage(self.header)
        self.cells = div.subcircuits(self.netlist)
        if CELL not in self.cells:
            raise div.BenchFailure(f"netlist {self.netlist} lacks {CELL}")
        for source in (LOAD_SOURCE, BIAS_SOURCE):
            if not source.is_file():
                raise div.BenchFailure(f"cell source not found: '{source}'")
        self.drive = None

    def has_oscillator(self):
        return all(cell in self.cells for cell in OSCILLATOR_CELLS)

    def includes(self, with_divider=False):
        lines = [super().includes(), f".include {LOAD_SOURCE}"]

        # bias block from its schematic unless the netlist holds it
        if "bias" not in self.cells:
            lines.append(f".include {BIAS_SOURCE}")
        return "\n".join(lines)


def clock_drive(setup):
    if setup.has_oscillator():
        return div.measure_drive(setup)
    return FIXED_AMPLITUDE_V, FIXED_COMMON_V


def both_moduli(setup, freq, name="cml"):
    """The cell by 2 then by 3 in one run, P stepped, loaded as in the divider."""
    period = 1 / freq
    spans = div.holds(MODULI, period)
    vectors = ["v(inp)", "v(inn)", "v(fo2)"]
    deck = f"""* drawn CML cell at {freq / 1e9:.3f} GHz, by 2 and by 3
{setup.includes()}
Vdd  vdd  0 {setup.vdd}
Vsup vsup 0 {setup.vdd}
{div.stepped_source("Vp", "ps", MODULI, MODULI[0], 0, spans, setup.vdd)}
Rp   ps   p 1k
{setup.bias()}
{setup.tank(freq)}
X1 vdd 0 inp inn mod1 p ib fo1 mod0 div23_cml
X2 vdd 0 fo1 vdd 0 fo2 mod1 div23_tspc
X3 vdd 0 fo2 vdd 0 fo3 mod2 div23_tspc
Cw1 fo1  0 3.4f
Cw2 fo2  0 3.4f
Cw3 mod1 0 2.2f
{div.stepped_transient(period, spans[-1][1])}"""
    return div.stepped_run(setup, deck, name, vectors, lambda v: v["v(inp)"] - v["v(inn)"],
                           "v(fo2)", MODULI, spans)


def main():
    setup = CellSetup()
    setup.drive = clock_drive(setup)
    print(f"drive_amplitude_v = {setup.drive[0]:.4f}", flush=True)
    print(f"drive_common_v = {setup.drive[1]:.4f}", flush=True)

    # row point
    speed = both_moduli(setup, SPEED_HZ, "cml_speed")
    print(f"counts_ok = {int(speed)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except div.BenchFailure as exc:
        print(f"div23_cml bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
