#!/usr/bin/env python3
# ------------------------------------------------------------------
# div23_tspc.py  Drawn TSPC cell testbench, moduli 2 and 3
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div  # noqa: E402

CELL = "div23_tspc"
SPEED_HZ = 2.4e9


class CellSetup(div.Setup):
    """The divider bench's setup for a netlist that holds this cell alone."""

    def __init__(self):
        self.header, self.netlist, self.workdir = div.environment()
        self.vdd = div.supply_voltage(self.header)
        self.cells = div.subcircuits(self.netlist)
        if CELL not in self.cells:
            raise div.BenchFailure(f"netlist {self.netlist} lacks {CELL}")
        self.drive = None


def main():
    setup = CellSetup()

    # speed and leakage points
    fast = div.tspc_both_moduli(setup, SPEED_HZ, "tspc_fast")
    slow = div.tspc_both_moduli(setup, div.TSPC_SLOW_HZ, "tspc_slow", div.SLOW_STEP_HZ)
    print(f"fast_ok = {int(fast)}", flush=True)
    print(f"slow_ok = {int(slow)}", flush=True)
    print(f"counts_ok = {int(fast and slow)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except div.BenchFailure as exc:
        print(f"div23_tspc bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
