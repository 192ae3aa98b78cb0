# ==============================================================================
# test_logic.py  Icarus bench of the trim search, decoders and mutants
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ["ashmap_sar.sv", "ashmap_decoder.sv", "ashmap_logic.sv"]
BENCH = ROOT / "tests/logic/tb_ashmap_logic.sv"
MUTANTS = sorted((ROOT / "tests/logic/mutants").glob("*.patch"))

# Mutants that the bench does not catch, each with the reason
LISTED_MISSES = {}


def run_bench(rtl_dir, work):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = work / "tb.vvp"
    sources = [str(rtl_dir / name) for name in RTL] + [str(BENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=600)
    return run.stdout


def counts(output):
    """Planned, passed and failed counts, or None where a line is missing."""
    planned = re.findall(r"^planned (\d+)$", output, re.M)
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.M)
    if len(planned) != 1 or len(closing) != 1:
        return None
    passed, failed = map(int, closing[0])
    return int(planned[0]), passed, failed


def test_counts_parse():
    assert counts("planned 12\nFAIL x\n11 passed, 1 failed\n") == (12, 11, 1)
    assert counts("planned 12\n") is None
    assert counts("12 passed, 0 failed\n") is None
    assert counts("planned 12\nplanned 13\n12 passed, 0 failed\n") is None


def test_logic_bench(tmp_path):
    output = run_bench(ROOT / "rtl", tmp_path)
    found = counts(output)
    assert found, "the bench printed no plan or no closing line:\n" + output[-2000:]
    planned, passed, failed = found
    assert planned > 0
    assert failed == 0 and passed == planned, output[-2000:]


def test_mutants_present():
    assert len(MUTANTS) >= 5
    for patch in MUTANTS:
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name


@pytest.mark.parametrize("patch", MUTANTS, ids=[patch.stem for patch in MUTANTS])
def test_mutant_caught(patch, tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    output = run_bench(tmp_path / "rtl", tmp_path)
    found = counts(output)
    caught = found is None or found[2] > 0 or found[1] != found[0]
    if patch.stem in LISTED_MISSES:
        if not caught:
            pytest.xfail(LISTED_MISSES[patch.stem])
        return
    assert caught, f"the bench passes with {patch.name}: {found}"
