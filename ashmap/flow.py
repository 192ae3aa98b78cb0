# ==============================================================================
# flow.py  Violations and worst slack from the logic's flow reports
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE_DIR = Path("sky130hd") / "ashmap_logic" / "base"
ERC_KINDS = ("slew", "fanout", "cap")
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
def drc_count(text):
    """Violations in the detailed router's report, which is empty when clean."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("routing DRC report holds text but no violation")
    return count


def erc_counts(text):
    """Max slew, fanout and capacitance violation counts of the finish report."""
    counts = {}
    for kind in ERC_KINDS:
        found = re.findall(rf"^max {kind} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"finish report: no single max {kind} violation count")
        counts[kind] = int(found[0])
    return counts


def antenna_count(metrics):
    """Antenna nets and pins that the detailed router's last check left."""
    total = 0
    for kind in ("nets", "pins"):
        value = metrics.get(f"detailedroute__antenna__violating__{kind}")
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: no antenna {kind} count")
        total += value
    return total


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def corner_slacks(text):
    """Worst slack of each corner and check from the per-corner report."""
    groups = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise FlowError(f"corner report: unexpected heading '{line.strip()}'")
            current = (words[1], words[2])
            if current in groups:
                raise FlowError(f"corner report: {' '.join(current)} given twice")
            groups[current] = []
        elif current is None or len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
            raise FlowError(f"corner report: unexpected line '{line.strip()}'")
        else:
            groups[current].append(float(words[1]))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = groups.get((corner, check))
            if not values:
                raise FlowError(f"corner report: no {check} slack at the {corner} corner")
            worst[corner, check] = min(values)
    return worst


def finish_slacks(metrics):
    """Worst setup and hold slack over both corners from the finish metrics."""
    result = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws")
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"finish metrics: no worst {check} slack")
        result[check] = float(value)
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR
    finish = read(reports / "6_finish.rpt")

    violations = (drc_count(read(reports / "5_route_drc.rpt"))
                  + sum(erc_counts(finish).values())
                  + antenna_count(read_metrics(logs / "5_2_route.json")))

    by_corner = corner_slacks(read(reports / "6_corners.rpt"))
    overall = finish_slacks(read_metrics(logs / "6_report.json"))
    slack = {check: min([overall[check]] + [by_corner[corner, check] for corner in CORNERS])
             for check in CHECKS}
    return {"violations": violations,
            "setup_slack_ns": slack["setup"],
            "hold_slack_ns": slack["hold"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and slack of the routed logic")
    parser.add_argument("work", nargs="?", default="build/flow")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
