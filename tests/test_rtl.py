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


def test_sequencer(tmp_path):
    kv, port = logic_bench().table_loop()
    run_bench("tb_sequencer",
              [BENCHES / "tb_sequencer.sv", BENCHES / "loop_standin.sv"] + logic_sources(),
              tmp_path, [f"+kv={kv}", f"+port={port}"])


def test_reset(tmp_path):
    run_bench("tb_reset",
              [BENCHES / "tb_reset.sv", BENCHES / "loop_standin.sv"] + logic_sources(),
              tmp_path)


# The latency case checks, cycle by cycle, the path from the step through
# the modulator and divider to the sign and mash_err that bw_cal reads.
@pytest.mark.parametrize("case", ["latency", "nominal"])
def test_closed_loop(tmp_path, case):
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
                             f"+kv={kv}", f"+port={port}"],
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
