# ==============================================================================
# runtime.py  Minutes and peak memory of each bench of a sign-off
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

SIZE = re.compile(r"^Maximum ngspice program size\s*=\s*(\S+)\s*MB\.?\s*$")


class TimingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def run_minutes(folder):
    """Elapsed minutes of a run, from the first file written in its folder to
    the last."""
    folder = Path(folder)
    if not any((folder / name).is_file() for name in ("run.sp", "command.log")):
        raise TimingError(f"{folder}: neither run.sp nor command.log")
    times = [f.stat().st_mtime for f in folder.iterdir() if f.is_file() and not f.is_symlink()]
    return (max(times) - min(times)) / 60


def peak_mb(folder):
    """Largest program size that ngspice printed in a run's logs, or None
    where no log of the run printed one."""
    peak = None
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            line = line.strip()
            if not line.startswith("Maximum ngspice program size"):
                continue
            match = SIZE.match(line)
            if not match:
                raise TimingError(f"{log}: unread size line: {line}")
            try:
                size = float(match.group(1))
            except ValueError:
                raise TimingError(f"{log}: unread size line: {line}")
            peak = size if peak is None else max(peak, size)
    return peak


# ------------------------------------------------------------------------------
# A sign-off
# ------------------------------------------------------------------------------
def benches(spec):
    """{bench: (runs, minutes, slowest run's minutes, peak MB or None)}."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimingError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [r for r in sorted(bench.iterdir()) if r.is_dir()]
        if not runs:
            continue
        minutes = [run_minutes(r) for r in runs]
        peaks = [p for p in (peak_mb(r) for r in runs) if p is not None]
        found[bench.name] = (len(runs), sum(minutes), max(minutes), max(peaks) if peaks else None)
    if not found:
        raise TimingError(f"{spec}: no runs")
    return found


def table(found):
    lines = ["| Bench | Runs | All runs (min) | Slowest run (min) | Peak memory a run (MB) |",
             "|---|---|---|---|---|"]
    for name, (runs, total, slowest, peak) in sorted(found.items(), key=lambda item: -item[1][1]):
        size = "not printed" if peak is None else f"{peak:.0f}"
        lines.append(f"| {name} | {runs} | {total:.1f} | {slowest:.1f} | {size} |")
    lines.append(f"| total | {sum(v[0] for v in found.values())} | {sum(v[1] for v in found.values()):.1f} | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes and peak memory of each bench of a sign-off")
    parser.add_argument("spec", help="the spec folder of a sign-off, e.g. build/signoff/ashmapbias/spec")
    args = parser.parse_args(argv)
    try:
        print(table(benches(args.spec)))
    except TimingError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
