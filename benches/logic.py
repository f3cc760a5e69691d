#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  Self-checking logic benches in Icarus
# ----------------------------------------------------------------------
# The loop around the logic is the behavioural model written out in Verilog
# (tests/rtl/loop_standin.sv). The ngspice loop with d_cosim was not used,
# because one start-up to lock (about 36 us at 4 GHz) takes far longer than
# the few minutes a case may take on one core.
import dataclasses
import importlib.util
import math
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
GENERATOR = ROOT / "model" / "cal_table.py"

# The two near_band words put the target 15 MHz above and below the
# midpoint between bands 4 and 3 (4.0325 and 4.0025 GHz). false_lock is the
# dead pump of M3: as built, with step 5's rules alone, with the count
# rule alone, where it locks and the restart limit must still trip (M4),
# and with the count fault held through step 4 so that step 5's two-sided
# check must refuse it.
# case, gain, seed, trim tolerance, frequency word, further arguments
CASES = [
    ("latency",    1.0, 0, 0, None, ()),
    ("nominal",    1.0, 0, 0, None, ()),
    ("nominal",    1.0, 1, 0, None, ()),
    ("nominal",    1.0, 2, 0, None, ()),
    ("gain",       0.7, 3, 1, None, ()),
    ("gain",       1.6, 4, 1, None, ()),
    ("cal_limit",  0.4, 0, 0, None, ()),
    ("retune",     1.0, 0, 1, None, ()),
    ("ref_loss",   1.0, 0, 1, None, ()),
    ("lock_loss",  1.0, 0, 1, None, ()),
    ("near_band",  1.0, 0, 1, "01AE2222", ()),
    ("near_band",  1.0, 0, 1, "01AAEEEF", ()),
    ("dead_pump",  1.0, 0, 0, None, ()),
    ("false_lock", 1.0, 0, 0, None, ()),
    ("false_lock", 1.0, 0, 0, None, ("+step5_only",)),
    ("false_lock", 1.0, 0, 0, None, ("+count_only",)),
    ("false_lock", 1.0, 0, 0, None, ("+step5_held",)),
    ("slip",       1.0, 0, 1, None, ()),
    ("cal_refuse", 1.0, 0, 0, None, ()),
    ("cal_range",  0.25, 5, 0, None, ()),
    ("cal_range",  0.4,  5, 0, None, ()),
    ("cal_range",  2.4,  5, 0, None, ()),
    ("cal_range",  3.0,  5, 0, None, ()),
    ("cal_range",  4.0,  5, 0, None, ()),
]

# Loop gains at and beyond the trim's range (N2) must end within 10 % of
# the target bandwidth or with the trim-limit bit, and on the calibration
# model's code and bit. The RTL's dither LFSR starts from DITHER_SEED.
RANGE_TOLERANCE = 0.10
DITHER_SEED     = 0x5A5A5A

# Oscillator offsets in ppm for the two-sided window (pump cut as it starts)
# and for a held lock (pump cut in lock). The window must refuse the 800 ppm
# of M3 on both sides.
WINDOW_OFFSETS = (-800, -400, -200, -100, -70, -50, -25, 0, 25, 50, 100, 200, 400, 800)
HELD_OFFSETS   = (-200, 200)
REFUSE_PPM     = 800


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


def table_filter(path=GENERATOR):
    """Filter and varactor port of the loop the table is made from, as the stand-in's plusargs.

    The values are the generator's own Loop defaults. Without a port load (cl) the stand-in
    keeps the buffered port pole given by +port."""
    try:
        spec = importlib.util.spec_from_file_location("cal_table", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        loop = module.Loop()
        values = {"r1": loop.r, "c1": loop.c1, "c2": loop.c2, "r3": loop.r3, "c3": loop.c3}
        if getattr(loop, "cl", 0.0) > 0.0:
            values.update(rl=loop.rl, cl=loop.cl)
    except Exception as error:
        fail(f"the loop of the calibration table cannot be read from {path}: {error}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in values.values()):
        fail(f"the loop of the calibration table has an unusable value: {values}")
    return [f"+{name}={value:.6g}" for name, value in values.items()]


def compile_bench(top, sources, image):
    run = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-s", top, "-o", str(image)]
                         + [str(path) for path in sources], capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"{top} does not compile\n{run.stdout}{run.stderr}")


def window_figures(results):
    """Largest offset the two-sided window passes and smallest it refuses, on each side."""
    figures = {}
    for side, sign in (("slow", -1), ("fast", 1)):
        passed = [abs(offset) for offset, refused in results if offset * sign > 0 and not refused]
        refused = [abs(offset) for offset, refused in results if offset * sign > 0 and refused]
        figures[f"lock_window_{side}_pass_ppm"] = max(passed, default=0)
        figures[f"lock_window_{side}_refuse_ppm"] = min(refused, default=None)
    return figures


def parse_window(output):
    """True when the two-sided window refused the offset, None without a result."""
    match = re.search(r"result lock_ppm offset \S+ two-sided\s+(passes|refuses) faults", output)
    return None if not match else match.group(1) == "refuses"


def parse_held(output):
    """Whether a held lock dropped and after how many us, None without a result."""
    match = re.search(r"result held_ppm offset \S+ lock dropped (\d) after ([0-9.]+) us", output)
    return None if not match else (int(match.group(1)) == 1, float(match.group(2)))


def calibration_model(path=GENERATOR):
    try:
        spec = importlib.util.spec_from_file_location("cal_table", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    except Exception as error:
        fail(f"the calibration model cannot be read from {path}: {error}")
    return module


def parse_range(output):
    """Gain, divide ratio, word, trim and trim-limit bit of a cal_range case, None without a result."""
    match = re.search(r"result cal_range gain (\S+) ratio (\S+) word (\d+) trim (\d+) ideal \d+ limit (\d)",
                      output)
    if not match:
        return None
    return (float(match.group(1)), float(match.group(2)), int(match.group(3)), int(match.group(4)),
            match.group(5) == "1")


def range_checks(model, gain, ratio, word, trim, limit):
    """Failed checks of one cal_range case: bandwidth or bit, and the model's code and bit."""
    loop = dataclasses.replace(model.tuned_loop(), n=ratio)
    error = loop.closed_loop(gain, trim)[0] / model.BW_TARGET - 1
    run = model.simulate_calibration(gain, DITHER_SEED - 1, frac=word / 2**model.FRAC_BITS, loop=loop)
    failed = []
    if not limit and abs(error) > RANGE_TOLERANCE:
        failed.append(f"bandwidth {100 * error:+.1f} % without the trim-limit bit")
    if (run["code"], run["at_limit"]) != (trim, limit):
        failed.append(f"model ends on code {run['code']} bit {int(run['at_limit'])}, RTL on {trim} bit {int(limit)}")
    return error, run, failed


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
    loop = table_filter()
    runs = list(CASES)
    runs += [("lock_ppm", 1.0, 0, 0, None, (f"+offset={offset}",)) for offset in WINDOW_OFFSETS]
    runs += [("held_ppm", 1.0, 0, 1, None, (f"+offset={offset}",)) for offset in HELD_OFFSETS]
    window = []
    held = {}
    model = calibration_model()
    for name, gain, seed, tolerance, word, extra in runs:
        arguments = [f"+case={name}", f"+gain={gain}", f"+seed={seed}", f"+tolerance={tolerance}",
                     f"+kv={kv}", f"+port={port}"] + loop + list(extra)
        label = f"{name} gain {gain} seed {seed}"
        if word:
            arguments.append(f"+word={word}")
            label += f" word {word}"
        if extra:
            label += " " + " ".join(argument.lstrip("+") for argument in extra)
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
        if name == "cal_range":
            result = parse_range(output)
            checks += 2
            if result is None:
                failures += 2
                print(f"{label}: check FAIL no cal_range result")
            else:
                error, run, failed = range_checks(model, *result)
                print(f"{label}: bandwidth {100 * error:+.1f} %, model code {run['code']} "
                      f"bit {int(run['at_limit'])}")
                failures += len(failed)
                for line in failed:
                    print(f"{label}: check FAIL {line}")
        # A sweep point without its result is a failed check, and its figure stays unmade.
        if name in ("lock_ppm", "held_ppm"):
            offset = float(extra[0].split("=")[1])
            result = parse_window(output) if name == "lock_ppm" else parse_held(output)
            checks += 1
            if result is None:
                failures += 1
                print(f"{label}: check FAIL no {name} result")
            elif name == "lock_ppm":
                window.append((offset, result))
            else:
                held[offset] = result

    # what the lock rules tell, in ppm
    figures = window_figures(window)
    if len(window) < len(WINDOW_OFFSETS):
        figures = {name: None for name in figures}
    for side in ("slow", "fast"):
        checks += 1
        if figures[f"lock_window_{side}_refuse_ppm"] is None \
                or figures[f"lock_window_{side}_refuse_ppm"] > REFUSE_PPM:
            failures += 1
            print(f"check FAIL the two-sided window passes {REFUSE_PPM} ppm {side}")
    for offset in HELD_OFFSETS:
        side = "slow" if offset < 0 else "fast"
        dropped, after_us = held.get(float(offset), (False, 0.0))
        figures[f"held_drop_{side}_ppm_us"] = round(abs(offset) * after_us) if dropped else None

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
    # A figure that could not be made is printed as none, never as a number.
    for name, value in figures.items():
        print(f"{name} = {'none' if value is None else value}")
    # Failed checks are figures that the rows logic_bench and logic_reset judge; the bench exits
    # non-zero only when a simulation could not run or gave no summary (see fail above).


if __name__ == "__main__":
    main()
