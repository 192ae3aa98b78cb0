# ==============================================================================
# test_runtime.py  Bench minutes and peak memory of a sign-off
# ==============================================================================

import os

import pytest

from ashmap import runtime


def make_run(folder, minutes, sizes=(), start_file="run.sp"):
    folder.mkdir(parents=True)
    start = folder / start_file
    start.write_text("deck\n")
    log = folder / "run.log"
    log.write_text("".join(f"Maximum ngspice program size = {size} MB.\n" for size in sizes))
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_known_runs(tmp_path):
    make_run(tmp_path / "image" / "tt_range_0", 12.0, ["2604.523", "2710.5"])
    make_run(tmp_path / "image" / "tt_range_1", 3.0, ["2900.0"])
    make_run(tmp_path / "cmp" / "tt", 2.5, ["1500.0"])
    found = runtime.benches(tmp_path)
    assert found["image"] == pytest.approx((2, 15.0, 12.0, 2900.0))
    assert found["cmp"] == pytest.approx((1, 2.5, 2.5, 1500.0))


def test_slowest_and_peak_in_both_orders(tmp_path):
    make_run(tmp_path / "fund" / "a", 3.0, ["2000"])
    make_run(tmp_path / "fund" / "b", 7.0, ["1000"])
    make_run(tmp_path / "power" / "a", 7.0, ["1000"])
    make_run(tmp_path / "power" / "b", 3.0, ["2000"])
    found = runtime.benches(tmp_path)
    assert found["fund"][2:] == pytest.approx((7.0, 2000.0))
    assert found["power"][2:] == pytest.approx((7.0, 2000.0))


def test_command_bench_without_size(tmp_path):
    make_run(tmp_path / "logic" / "once", 1.0, start_file="command.log.cmd")
    (tmp_path / "logic" / "once" / "run.log").rename(tmp_path / "logic" / "once" / "command.log")
    found = runtime.benches(tmp_path)
    assert found["logic"][1] == pytest.approx(1.0)
    assert found["logic"][3] is None
    assert "not printed" in runtime.table(found)


def test_table_sorted_by_minutes(tmp_path):
    make_run(tmp_path / "small" / "tt", 1.0, ["10"])
    make_run(tmp_path / "large" / "tt", 9.0, ["20"])
    lines = runtime.table(runtime.benches(tmp_path)).splitlines()
    assert lines[2].startswith("| large |")
    assert lines[-1].startswith("| total | 2 | 10.0 |")


def test_garbled_size_fails(tmp_path):
    make_run(tmp_path / "image" / "tt", 1.0)
    (tmp_path / "image" / "tt" / "run.log").write_text("Maximum ngspice program size = many MB.\n")
    with pytest.raises(runtime.TimingError):
        runtime.benches(tmp_path)


def test_missing_folder_and_deck_fail(tmp_path):
    with pytest.raises(runtime.TimingError):
        runtime.benches(tmp_path / "nothing")
    (tmp_path / "image" / "tt").mkdir(parents=True)
    (tmp_path / "image" / "tt" / "run.log").write_text("")
    with pytest.raises(runtime.TimingError):
        runtime.benches(tmp_path)
