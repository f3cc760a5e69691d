# ----------------------------------------------------------------------
# test_netlists.py  committed netlists against the schematics
# ----------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
SCHEMATICS = sorted(BLOCKS.glob("*.sch"))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Netlists that xschem writes now from the committed schematics."""
    folder = tmp_path_factory.mktemp("netlists")
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    run = subprocess.run(["bash", str(BLOCKS / "netlist.sh"), str(folder)], capture_output=True,
                         text=True, env=environment)
    assert run.returncode == 0, run.stderr
    return folder


def test_blocks_exist():
    names = {schematic.stem for schematic in SCHEMATICS}
    assert {"bias", "vco", "coil_pi", "div23_cml", "div23_tspc", "divider", "pfd", "cp", "lf", "obuf",
            "pll_core", "pll"} <= names


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_committed_netlist_is_xschem_output(schematic, written):
    committed = BLOCKS / f"{schematic.stem}.spice"
    assert committed.exists(), f"{committed} missing: run make netlists"
    fresh = written / f"{schematic.stem}.spice"
    assert fresh.exists(), f"xschem wrote no netlist for {schematic.name}"
    assert committed.read_text() == fresh.read_text(), f"{committed.name} is stale: run make netlists"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_schematic_has_title(schematic):
    titles = re.findall(r"^T \{([^}]*)\}", schematic.read_text(), re.M)
    assert titles and titles[0].startswith(f"{schematic.stem}.sch "), titles[:1]


def test_changed_schematic_changes_netlist(tmp_path):
    """A size edited in a copy of a schematic reaches its netlist."""
    copy = tmp_path / "blocks"
    copy.mkdir()
    for path in BLOCKS.iterdir():
        if path.suffix in (".sch", ".sym", ".sh"):
            (copy / path.name).write_text(path.read_text())
    lf = copy / "lf.sch"
    text = lf.read_text()
    assert "name=R3 w=2u l=23u" in text
    lf.write_text(text.replace("name=R3 w=2u l=23u", "name=R3 w=2u l=17u"))
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    run = subprocess.run(["bash", str(copy / "netlist.sh")], capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    netlist = (copy / "lf.spice").read_text()
    assert re.search(r"(?im)^XR3 in vtune vss rppd w=2u l=17u", netlist), netlist
