# ==============================================================================
# logic.py  Icarus benches of the logic with the replica model
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("ashmap_sar.sv", "ashmap_decoder.sv", "ashmap_logic.sv")]
MODEL = ROOT / "model"
BENCH = ROOT / "tests/logic/tb_logic_model.sv"
RESET = ROOT / "tests/logic/tb_logic_reset.sv"
TIMEOUT_S = 600

# Each line as its pattern, and what marks a line that claims to be one
PLANNED = (re.compile(r"^planned (\d+)$"), re.compile(r"^planned\b"))
CLOSING = (re.compile(r"^(\d+) passed, (\d+) failed$"), re.compile(r"^\S+ passed\b"))
CHECKED = (re.compile(r"^checked (\d+) bits at (\d+) points$"), re.compile(r"^checked\b"))
UNKNOWN = (re.compile(r"^unknown (\d+)$"), re.compile(r"^unknown\b"))


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
def only_line(output, line_kind, what):
    """Numbers of the one line of a kind, which must be there exactly once."""
    pattern, marker = line_kind
    found = []
    for line in output.splitlines():
        line = line.strip()
        if not marker.match(line):
            continue
        match = pattern.match(line)
        if not match:
            raise LogicError(f"cannot read the {what} line: {line!r}")
        found.append(match.groups())
    if len(found) != 1:
        raise LogicError(f"{len(found)} {what} lines in the output, not 1")
    return tuple(int(value) for value in found[0])


def bench_failures(output):
    """Failed checks, plus the gap between planned and passed checks.

    A surplus of passed checks counts too, because a check that ran twice can
    stand in for one that never ran.
    """
    (planned,) = only_line(output, PLANNED, "plan")
    passed, failed = only_line(output, CLOSING, "closing")
    if planned <= 0:
        raise LogicError("the bench planned no checks")
    return failed + abs(planned - passed)


def reset_unknown(output):
    bits, points = only_line(output, CHECKED, "checked")
    (unknown,) = only_line(output, UNKNOWN, "unknown")
    if bits <= 0 or points <= 0:
        raise LogicError("the reset test checked nothing")
    if unknown > bits:
        raise LogicError(f"{unknown} unknown of {bits} bits")
    return unknown


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def run(bench, top, sources, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicError(f"{tool} is not installed")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources), str(bench)]
    try:
        build = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"building {top} timed out") from error
    if build.returncode != 0:
        raise LogicError(f"building {top} failed:\n{build.stdout}{build.stderr}")

    try:
        simulation = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                                    capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{top} timed out after {TIMEOUT_S} s") from error
    log.write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"{top} exited with {simulation.returncode}, see {log}")
    return simulation.stdout


def figures(folder):
    """Both figures, each None where its bench could not be read, and the errors."""
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted(MODEL.glob("*.sv"))
    found = {"failures": None, "reset_unknown": None}
    errors = []

    try:
        output = run(BENCH, "tb_logic_model", RTL + models, folder)
        found["failures"] = bench_failures(output)
        for line in output.splitlines():
            if line.startswith(("FAIL", "HELD")):
                print(line, file=sys.stderr)
    except LogicError as error:
        errors.append(f"logic bench: {error}")

    try:
        found["reset_unknown"] = reset_unknown(run(RESET, "tb_logic_reset", RTL, folder))
    except LogicError as error:
        errors.append(f"reset test: {error}")

    return found, errors


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    try:
        found, errors = figures(folder)
    except OSError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if value is not None:
            print(f"{name} = {value}")
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
