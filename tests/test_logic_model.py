# ==============================================================================
# test_logic_model.py  Logic benches around the replica model
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ashmap import logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------
def test_bench_known_answer():
    assert logic.bench_failures(case("logic_bench_known.txt")) == 6


def test_bench_surplus_of_passes_counts():
    assert logic.bench_failures("planned 20\n21 passed, 0 failed\n") == 1


@pytest.mark.parametrize("name", ["logic_bench_missing.txt", "logic_bench_garbled.txt"])
def test_bench_unreadable(name):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(case(name))


def test_bench_twice_planned():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("planned 20\nplanned 21\n20 passed, 0 failed\n")


def test_reset_known_answer():
    assert logic.reset_unknown(case("logic_reset_known.txt")) == 1


@pytest.mark.parametrize("name", ["logic_reset_missing.txt", "logic_reset_garbled.txt"])
def test_reset_unreadable(name):
    with pytest.raises(logic.LogicError):
        logic.reset_unknown(case(name))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def test_benches_pass(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "ashmap.logic"], cwd=logic.ROOT, env=environment,
                            capture_output=True, text=True, timeout=2 * logic.TIMEOUT_S)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknown = 0"], result.stdout
