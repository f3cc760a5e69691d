# ------------------------------------------------------------------
# test_rtl.py  Icarus testbenches, Yosys lint and the d_cosim demo
# ------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl"
BENCHES = REPO / "tests" / "rtl"

NGSPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
CASES = Path(__file__).resolve().parent / "cases"


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", REPO / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rtl_sources():
    names = (RTL / "files.f").read_text().split()
    return [RTL / name for name in names]


def logic_sources():
    return [path for path in rtl_sources() if path.name != "cosim_top.sv"]


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed, so the check cannot run"
    return path


def run_bench(name, sources, tmp_path, arguments=()):
    require("iverilog")
    require("vvp")
    for path in sources:
        assert path.exists(), f"missing source {path}"
    image = tmp_path / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(RTL), "-s", name, "-o", str(image)]
        + [str(p) for p in sources],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True,
                            text=True, cwd=tmp_path, timeout=600)
    print(result.stdout)
    passed = result.returncode == 0 and f"PASS {name}" in result.stdout
    print(f"{'PASS' if passed else 'FAIL'} {name}")
    assert passed, result.stdout[-4000:] + result.stderr[-2000:]


# ---------------------------------------------------------------
# Testbenches
# ---------------------------------------------------------------
def test_mash21(tmp_path):
    run_bench("tb_mash21", [BENCHES / "tb_mash21.sv", RTL / "mash21.sv"], tmp_path)


def sequencer_run(tmp_path, high_gain):
    kv, port = logic_bench().table_loop()
    run_bench("tb_sequencer",
              [BENCHES / "tb_sequencer.sv", BENCHES / "loop_standin.sv"] + logic_sources(),
              tmp_path, [f"+kv={kv}", f"+port={port}", f"+high_gain={high_gain}"] + logic_bench().table_filter())


# 2.4 times nominal lies above the 1.94 that the highest current code
# leaves room for, so the search must end on code 0 with its error bit.
def test_sequencer(tmp_path):
    sequencer_run(tmp_path, 2.4)


# Three times nominal used to end on trim 22 without the bit (N2).
def test_sequencer_three_times_gain(tmp_path):
    sequencer_run(tmp_path, 3.0)


def test_reset(tmp_path):
    run_bench("tb_reset",
              [BENCHES / "tb_reset.sv", BENCHES / "loop_standin.sv"] + logic_sources(),
              tmp_path)


# The latency case checks, cycle by cycle, the path from the step through
# the modulator and divider to the sign and mash_err that bw_cal reads.
# false_lock is the dead pump of M3, which used to lock at 35.8 us: it must
# now end on the restart limit without lock, also with step 5's rules alone.
# With the count rule alone it locks, and the restart limit must still trip
# because a false lock no longer clears the failure count (M4). With the
# count held through step 4 it reaches step 5 after a calibration with its
# trim-limit bit, and the later two-sided window must refuse it.
# slip drops one FB edge in lock (M5), cal_refuse writes CAL values that
# break the table (M12), lock_ppm and held_ppm cut the pump at an offset.
@pytest.mark.parametrize("case, extra", [
    ("latency", ()),
    ("nominal", ()),
    ("false_lock", ()),
    ("false_lock", ("+step5_only",)),
    ("false_lock", ("+count_only",)),
    ("false_lock", ("+step5_held",)),
    ("slip", ()),
    ("cal_refuse", ()),
    ("lock_ppm", ("+offset=-800",)),
    ("held_ppm", ("+offset=200",)),
])
def test_closed_loop(tmp_path, case, extra):
    require("iverilog")
    require("vvp")
    image = tmp_path / "tb_loop.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(RTL), "-s", "tb_loop", "-o", str(image),
         str(BENCHES / "tb_loop.sv"), str(BENCHES / "loop_standin.sv")]
        + [str(p) for p in logic_sources()],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    kv, port = logic_bench().table_loop()
    result = subprocess.run(["vvp", "-n", str(image), f"+case={case}", "+tolerance=0",
                             f"+kv={kv}", f"+port={port}", *logic_bench().table_filter(), *extra],
                            capture_output=True, text=True, cwd=tmp_path, timeout=300)
    print(result.stdout)
    failures = re.search(r"tb_loop failures = (\d+)", result.stdout)
    checks = re.search(r"tb_loop checks = (\d+)", result.stdout)
    assert failures and checks and int(checks.group(1)) > 0, result.stdout[-4000:]
    assert int(failures.group(1)) == 0, result.stdout[-4000:]


# ---------------------------------------------------------------
# Loop of the calibration table
# ---------------------------------------------------------------
def test_table_loop_reads_header():
    kv, port = logic_bench().table_loop(CASES / "rtl_table_header.svh")
    assert kv == pytest.approx(248.2e6)
    assert port == pytest.approx(15.0e6)


def test_table_loop_fails_without_kv():
    with pytest.raises(SystemExit):
        logic_bench().table_loop(CASES / "rtl_table_garbled.svh")


def test_table_filter_loaded_port():
    arguments = logic_bench().table_filter(CASES / "rtl_loop_loaded.py")
    assert arguments == ["+r1=3900", "+c1=2.2e-10", "+c2=5e-12", "+r3=3000", "+c3=2e-12",
                         "+rl=4080", "+cl=1.57e-12"]


def test_table_filter_buffered_port():
    arguments = logic_bench().table_filter(CASES / "rtl_loop_buffered.py")
    assert arguments == ["+r1=3900", "+c1=2.2e-10", "+c2=1.05e-11", "+r3=4500", "+c3=5e-12"]


@pytest.mark.parametrize("name", ["rtl_loop_garbled.py", "rtl_loop_missing.py"])
def test_table_filter_fails_on_bad_loop(name):
    with pytest.raises(SystemExit):
        logic_bench().table_filter(CASES / name)


# ---------------------------------------------------------------
# Lock figures of the logic bench
# ---------------------------------------------------------------
WINDOW_RESULTS = [(-100, True), (-50, False), (50, False), (100, False), (200, True), (400, True)]


@pytest.mark.parametrize("results", [WINDOW_RESULTS, WINDOW_RESULTS[::-1]])
def test_window_figures(results):
    figures = logic_bench().window_figures(results)
    assert figures == {"lock_window_slow_pass_ppm": 50, "lock_window_slow_refuse_ppm": 100,
                       "lock_window_fast_pass_ppm": 100, "lock_window_fast_refuse_ppm": 200}


def test_window_figures_without_refusal():
    figures = logic_bench().window_figures([(-50, False), (50, False)])
    assert figures["lock_window_slow_refuse_ppm"] is None
    assert figures["lock_window_fast_refuse_ppm"] is None


def test_parse_lock_results():
    text = (CASES / "rtl_lock_ppm.log").read_text()
    bench = logic_bench()
    assert bench.parse_window(text) is True
    assert bench.parse_held(text) == (True, 28.027)


def test_parse_lock_results_garbled():
    text = (CASES / "rtl_lock_ppm_garbled.log").read_text()
    bench = logic_bench()
    assert bench.parse_window(text) is None
    assert bench.parse_held(text) is None
    assert bench.parse_window("") is None


def test_reset_tzc_matches_table():
    table = (RTL / "bw_cal_table.svh").read_text()
    tzc = int(re.search(r"CAL_TZC\s*=\s*(\d+);", table).group(1))
    for name, key in (("regs.sv", "RESET_TZC"), ("pll_ctrl.sv", "RESET_TZC"),
                      ("cosim_top.sv", "TZC_CYCLES")):
        reset = re.search(key + r"\s*=\s*8'd(\d+)", (RTL / name).read_text())
        assert reset and int(reset.group(1)) == tzc, name


# ---------------------------------------------------------------
# Yosys lint
# ---------------------------------------------------------------
def test_yosys_lint(tmp_path):
    require("yosys")
    sources = " ".join(str(p) for p in rtl_sources())
    script = (f"read_slang -I {RTL} {sources} --top pll_ctrl; synth -top pll_ctrl; "
              "check -assert")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    passed = result.returncode == 0
    print(f"{'PASS' if passed else 'FAIL'} yosys_lint")
    assert passed, result.stdout[-4000:] + result.stderr[-4000:]


# ---------------------------------------------------------------
# Logic inside ngspice
# ---------------------------------------------------------------
# The image is built for 27.333 rather than the reset word, so the test
# also shows that the parameters reach the register reset values.
@pytest.mark.parametrize("integer_part, frac", [(27, 0x55555)])
def test_cosim_demo(tmp_path, integer_part, frac):
    require("iverilog")
    require("ngspice")
    image = tmp_path / "cosim_top.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(RTL), "-s", "cosim_top",
         f"-Pcosim_top.INTEGER_PART={integer_part}", f"-Pcosim_top.FRAC={frac}",
         "-o", str(image)] + [str(p) for p in rtl_sources()],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    (tmp_path / ".spiceinit").write_text(NGSPICE_INIT)
    result = subprocess.run(["ngspice", "-b", str(REPO / "model" / "cosim_demo.cir")],
                            capture_output=True, text=True, cwd=tmp_path, timeout=600)
    match = re.search(r"^mean_p = ([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-4000:] + result.stderr[-4000:]
    mean_p = float(match.group(1))
    expected = integer_part + frac / 2**20 - 16
    passed = result.returncode == 0 and abs(mean_p - expected) < 0.01
    print(f"mean_p = {mean_p:.5f}, expected {expected:.5f}")
    print(f"{'PASS' if passed else 'FAIL'} cosim_demo")
    assert passed


# ---------------------------------------------------------------
# Timing script
# ---------------------------------------------------------------
# Only the failure paths are run here. The script itself needs minutes.
@pytest.mark.parametrize("pdk_root", [None, "/nonexistent"])
def test_sta_fails_without_pdk(tmp_path, pdk_root):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root:
        environment["PDK_ROOT"] = pdk_root
    result = subprocess.run(["bash", str(REPO / "flow" / "sta.sh"), str(tmp_path / "sta")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


# ---------------------------------------------------------------
# Calibration model against the RTL
# ---------------------------------------------------------------
def calibration_model():
    return logic_bench().calibration_model()


def compile_loop(tmp_path, extra=()):
    require("iverilog")
    require("vvp")
    image = tmp_path / "tb_loop.vvp"
    tops = ["-s", "tb_loop"] + [argument for path in extra for argument in ("-s", path.stem)]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(RTL)] + tops + ["-o", str(image), str(BENCHES / "tb_loop.sv"),
                                                         str(BENCHES / "loop_standin.sv")]
        + [str(path) for path in extra] + [str(p) for p in logic_sources()],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return image


def loop_arguments():
    kv, port = logic_bench().table_loop()
    return [f"+kv={kv}", f"+port={port}", *logic_bench().table_filter()]


# The model's modulus from the release of the hold, its dither from the
# RTL's seed and its calibration steps after SETTLE_CYCLES, must be the
# RTL's own, edge for edge, through the first pulses and their gaps.
def test_model_modulus_matches_rtl(tmp_path):
    image = compile_loop(tmp_path, [BENCHES / "modulus_probe.sv"])
    result = subprocess.run(["vvp", "-n", str(image), "+case=nominal", "+tolerance=0", *loop_arguments()],
                            capture_output=True, text=True, cwd=tmp_path, timeout=300)
    match = re.search(r"modulus_probe edges = (\d+) word (\d+)", result.stdout)
    assert match, result.stdout[-2000:]
    rtl = [int(line) for line in (tmp_path / "modulus.txt").read_text().split()]
    model_table = calibration_model()
    word = int(match.group(2))
    sign = -1 if word >> 19 else 1
    steps = []
    for pulse in range(model_table.PULSES):
        steps += [1] * model_table.M_CYCLES + [0] * (model_table.PERIOD - model_table.GAPS[pulse]
                                                     - model_table.M_CYCLES)
    mash = model_table.Mash21(logic_bench().DITHER_SEED - 1)
    model = [mash.next(word) for _ in range(model_table.SETTLE_CYCLES)]
    for k in range(len(rtl) - model_table.SETTLE_CYCLES):
        on = steps[k - 2] if k >= 2 else 0
        model.append(mash.next(word + sign * on * int(model_table.STEP * 2**model_table.FRAC_BITS)))
    assert len(rtl) == 1500
    assert [p - 10 for p in rtl] == model


# Gains at and beyond the trim's range (N2), as bench logic runs them: the
# RTL around the stand-in loop and the model end on the same code and bit.
@pytest.mark.parametrize("gain", [0.25, 0.4, 2.4, 3.0, 4.0])
def test_range_cases_match_model(tmp_path, gain):
    image = compile_loop(tmp_path)
    result = subprocess.run(["vvp", "-n", str(image), "+case=cal_range", f"+gain={gain}", "+seed=5",
                             "+tolerance=0", *loop_arguments()],
                            capture_output=True, text=True, cwd=tmp_path, timeout=300)
    found = logic_bench().parse_range(result.stdout)
    assert found, result.stdout[-4000:]
    assert found[0] == pytest.approx(gain)
    error, run, failed = logic_bench().range_checks(calibration_model(), *found)
    print(f"gain {gain}: RTL code {found[3]} bit {int(found[4])}, model {run['code']} bit {int(run['at_limit'])}, "
          f"bandwidth {100 * error:+.1f} %")
    assert failed == []
    assert "tb_loop failures = 0" in result.stdout


RANGE_LINE = ("result cal_range gain 3.000 ratio 26.690275 word 723806 trim 22 ideal 0 limit 0 ppm 0.364 "
              "errors 000000")


def test_parse_range_result():
    assert logic_bench().parse_range(RANGE_LINE) == (3.0, 26.690275, 723806, 22, False)
    assert logic_bench().parse_range(RANGE_LINE.replace("word 723806 ", "")) is None
    assert logic_bench().parse_range("") is None


# Code 22 at three times the gain without the bit was N2: both checks fail.
# Code 0 with the bit, the model's own end, passes; code 16 at nominal gain
# passes on its bandwidth alone and fails only on the model's code.
def test_range_checks_known_answers():
    model = calibration_model()
    bench = logic_bench()
    error, run, failed = bench.range_checks(model, 3.0, 26.690275, 723806, 22, False)
    assert error > 1.0 and len(failed) == 2
    error, run, failed = bench.range_checks(model, 3.0, 26.690275, 723806, 0, True)
    assert failed == [] and run["code"] == 0
    error, run, failed = bench.range_checks(model, 1.0, 26.690275, 723806, 30, False)
    assert abs(error) > 0.1 and len(failed) == 2
