# ==============================================================================
# test_flow.py  Figures of the logic's flow from report excerpts
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from ashmap import flow

CASES = Path(__file__).parent / "cases" / "flow"
STAGE = Path("sky130hd") / "ashmap_logic" / "base"

CLEAN = {"drc": "drc_two.rpt", "finish": "finish.rpt", "corners": "corners.rpt",
         "route": "route.json", "report": "report.json"}
PLACES = {"drc": ("reports", "5_route_drc.rpt"), "finish": ("reports", "6_finish.rpt"),
          "corners": ("reports", "6_corners.rpt"), "route": ("logs", "5_2_route.json"),
          "report": ("logs", "6_report.json")}


def work_folder(tmp_path, **changes):
    """A flow work folder of case files; a change of None leaves that file out."""
    cases = {**CLEAN, **changes}
    for key, (kind, name) in PLACES.items():
        folder = tmp_path / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        if cases[key] is not None:
            shutil.copy(CASES / cases[key], folder / name)
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_answer(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 4", "setup_slack_ns = 0.3125", "hold_slack_ns = 0.0904"]


def test_clean_route(tmp_path):
    result = flow.figures(work_folder(tmp_path, drc="drc_clean.rpt"))
    assert result["violations"] == 2


@pytest.mark.parametrize("corners", ["corners.rpt", "corners_swapped.rpt"])
def test_worst_corner_either_way(tmp_path, corners):
    result = flow.figures(work_folder(tmp_path, corners=corners))
    assert result["setup_slack_ns"] == pytest.approx(0.3125)
    assert result["hold_slack_ns"] == pytest.approx(0.0904)


def test_finish_metric_when_worse(tmp_path):
    result = flow.figures(work_folder(tmp_path, report="report_worse.json"))
    assert result["setup_slack_ns"] == pytest.approx(-0.0213)


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    {"corners": "corners_garbled.rpt"},
    {"corners": "corners_short.rpt"},
    {"corners": None},
    {"drc": "drc_garbled.rpt"},
    {"drc": None},
    {"finish": "finish_no_fanout.rpt"},
    {"route": None},
    {"report": "report_cut.json"},
])
def test_bad_reports_fail(tmp_path, capsys, changes):
    assert flow.main([str(work_folder(tmp_path, **changes))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("flow: ")
