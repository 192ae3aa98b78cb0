# ==============================================================================
# test_netlist_rule.py  Makefile netlist rule on broken schematics
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DEVICE = "sky130_fd_pr/nfet_01v8.sym"


def netlist(tmp_path, leaf, edit=None):
    assert shutil.which("xschem") and shutil.which("make"), "xschem or make is not installed"
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    if edit:
        schematic = tmp_path / "xschem" / f"{leaf}.sch"
        text = schematic.read_text()
        changed = edit(text)
        assert changed != text
        schematic.write_text(changed)
    run = subprocess.run(["make", f"build/xschem/{leaf}.spice"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr, tmp_path / "build/xschem" / f"{leaf}.spice"


def misspell(text):
    return text.replace(DEVICE, "sky130_fd_pr/nfet_01v8_typo.sym", 1)


def short(text):
    # a second label of another name on the first label's pin
    line = next(line for line in text.splitlines() if line.startswith("C {lab_pin.sym}"))
    start = line.index("lab=")
    end = line.index("}", start)
    return text + line[:start] + "lab=SHORTED" + line[end:] + "\n"


@pytest.mark.parametrize("leaf", ["ashmap_trimdac", "ashmap_binary"])
def test_clean_leaf(tmp_path, leaf):
    status, output, spice = netlist(tmp_path, leaf)
    assert status == 0, output
    assert f".subckt {leaf} " in spice.read_text()


@pytest.mark.parametrize("leaf", ["ashmap_trimdac", "ashmap_binary"])
def test_missing_symbol(tmp_path, leaf):
    status, output, spice = netlist(tmp_path, leaf, misspell)
    assert status != 0
    assert "missing instance" in output
    assert not spice.exists()


def test_netlist_error(tmp_path):
    status, output, spice = netlist(tmp_path, "ashmap_trimdac", short)
    assert status != 0
    assert "xschem errors" in output
    assert not spice.exists()
