#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  Self-checking logic benches in Icarus
# ----------------------------------------------------------------------
# The loop around the logic is the behavioural model written out in Verilog
# (tests/rtl/loop_standin.sv). The ngspice loop with d_cosim was not used,
# because one start-up to lock (about 36 us at 4 GHz) takes far longer than
# the few minutes a case may take on one core.
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"

# The two near_band words put the target 15 MHz above and below the
# midpoint between bands 4 and 3 (4.0325 and 4.0025 GHz).
# case, gain, seed, trim tolerance, frequency word
CASES = [
    ("latency",   1.0, 0, 0, None),
    ("nominal",   1.0, 0, 0, None),
    ("nominal",   1.0, 1, 0, None),
    ("nominal",   1.0, 2, 0, None),
    ("gain",      0.7, 3, 1, None),
    ("gain",      1.6, 4, 1, None),
    ("cal_limit", 0.4, 0, 0, None),
    ("retune",    1.0, 0, 1, None),
    ("ref_loss",  1.0, 0, 1, None),
    ("lock_loss", 1.0, 0, 1, None),
    ("near_band", 1.0, 0, 1, "01AE2222"),
    ("near_band", 1.0, 0, 1, "01AAEEEF"),
    ("dead_pump", 1.0, 0, 0, None),
]


def fail(message):
    print(f"logic bench cannot run: {message}", file=sys.stderr)
    sys.exit(1)


def table_loop(path=RTL / "bw_cal_table.svh"):
    """Kv and control-port pole of the loop the calibration table was made for."""
    header = Path(path).read_text()
    kv = re.search(r"Kv ([0-9.]+) MHz/V", header)
    port = re.search(r"control-port pole ([0-9.]+) MHz", header)
    if not kv or not port:
        fail("the calibration table does not name its Kv and port pole")
    return float(kv.group(1)) * 1e6, float(port.group(1)) * 1e6


def compile_bench(top, sources, image):
    run = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-s", top, "-o", str(image)]
                         + [str(path) for path in sources], capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"{top} does not compile\n{run.stdout}{run.stderr}")


def simulate(image, arguments, folder):
    run = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                         cwd=folder, timeout=900)
    return run.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    logic = [RTL / name for name in (RTL / "files.f").read_text().split() if name != "cosim_top.sv"]

    # closed loop
    loop_image = folder / "tb_loop.vvp"
    compile_bench("tb_loop", [BENCHES / "tb_loop.sv", BENCHES / "loop_standin.sv"] + logic,
                  loop_image)
    failures = 0
    checks = 0
    kv, port = table_loop()
    for name, gain, seed, tolerance, word in CASES:
        arguments = [f"+case={name}", f"+gain={gain}", f"+seed={seed}", f"+tolerance={tolerance}",
                     f"+kv={kv}", f"+port={port}"]
        label = f"{name} gain {gain} seed {seed}"
        if word:
            arguments.append(f"+word={word}")
            label += f" word {word}"
        output = simulate(loop_image, arguments, folder)
        (folder / f"loop_{label.replace(' ', '_')}.log").write_text(output)
        for line in output.splitlines():
            if line.startswith("result") or line.startswith("check FAIL"):
                print(f"{label}: {line}")
        summary = re.search(r"tb_loop checks = (\d+)\s+tb_loop failures = (\d+)", output)
        if not summary or int(summary.group(1)) == 0:
            fail(f"no summary from case {name}")
        checks += int(summary.group(1))
        failures += int(summary.group(2))

    # reset test
    reset_image = folder / "tb_reset.vvp"
    compile_bench("tb_reset", [BENCHES / "tb_reset.sv", BENCHES / "loop_standin.sv"] + logic,
                  reset_image)
    output = simulate(reset_image, [], folder)
    (folder / "tb_reset.log").write_text(output)
    unknown = re.search(r"tb_reset unknown_outputs = (\d+)", output)
    if not unknown:
        fail("no summary from the reset test")

    print(f"checks = {checks}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown.group(1)}")
    # Failed checks are figures that the rows logic_bench and logic_reset judge; the bench exits
    # non-zero only when a simulation could not run or gave no summary (see fail above).


if __name__ == "__main__":
    main()
