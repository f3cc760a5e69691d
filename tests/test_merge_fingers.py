"""layout/merge_fingers.py: parallel fingers as one device, with their junctions summed."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

# three fingers of one transistor, one drawn the other way round, a wider
# device on the same nets, a resistor and a wiring capacitor
CASE = """.subckt cell vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X4 b vdd vss rppd l=4.5u w=1u
C0 a vss 1.5f
.ends cell
"""


def devices(lines):
    return [line for line in lines if merge_fingers.MOS.match(line)]


def test_three_fingers_become_one_with_their_areas():
    merged = merge_fingers.merge(CASE.splitlines(True))
    mos = devices(merged)
    assert len(mos) == 2
    three = [line for line in mos if line.endswith("m=3")]
    assert len(three) == 1
    fields = dict(item.split("=") for item in three[0].split()[6:])
    # X1 is drawn with vss as drain: its areas follow its terminals
    total_a = 3 * float(fields["ad"] if three[0].split()[1] == "a" else fields["as"])
    assert total_a == pytest.approx(0.4e-12 + 0.2e-12 + 0.2e-12)
    assert fields["w"] == "1u" and fields["l"] == "0.13u"


def test_other_lines_stay():
    merged = merge_fingers.merge(CASE.splitlines(True))
    assert "X4 b vdd vss rppd l=4.5u w=1u" in merged
    assert "C0 a vss 1.5f" in merged
    assert merged[-1] == ".ends cell"


def test_a_device_with_m_is_refused():
    with pytest.raises(ValueError, match="already carries"):
        merge_fingers.merge(["X0 a g vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u m=2\n"])


def test_an_unreadable_area_is_refused():
    with pytest.raises(ValueError, match="no number"):
        merge_fingers.merge(["X0 a g vss vss sg13_lv_nmos ad=big pd=2u as=0.2p ps=1u w=1u l=0.13u\n"])


def test_command_writes_its_generator(tmp_path):
    case = tmp_path / "cell.spice"
    case.write_text(CASE)
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(case), str(out)],
                         capture_output=True, text=True, check=True)
    assert "4 transistors as 2" in run.stdout
    assert out.read_text().startswith("* written by layout/merge_fingers.py")
