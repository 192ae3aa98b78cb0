# ==============================================================================
# test_post.py  Bench figures from records, and broken records
# ==============================================================================

import math

import pytest

from ashmap import post
from ashmap.records import RecordError, waveform


def write_record(path, function, stop, count=20000, start=None):
    start = stop - 60 * post.TLO if start is None else start
    rows = ["0 0"]
    for n in range(count + 1):
        t = start + (stop - start) * n / count
        rows.append(f"{t:.9e} {function(t):.9e}")
    path.write_text("\n".join(rows) + "\n")


def tone_current(wanted, image):
    low, high = post.FLO - post.TONE, post.FLO + post.TONE
    return lambda t: wanted * math.cos(2 * math.pi * low * t) + image * math.cos(2 * math.pi * high * t + 0.3)


def test_image_figure_of_a_known_record(tmp_path):
    record = tmp_path / "image.txt"
    write_record(record, tone_current(1e-3, 1e-5), post.LO_START["image"] + (post.IMAGE_SETTLE + 32) * post.TLO)
    figures = post.image(*waveform(record))
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["wanted_ma"] == pytest.approx(1.0, rel=1e-3)


def test_image_figure_sees_the_sidebands_swapped(tmp_path):
    record = tmp_path / "image.txt"
    write_record(record, tone_current(1e-5, 1e-3), post.LO_START["image"] + (post.IMAGE_SETTLE + 32) * post.TLO)
    assert post.image(*waveform(record))["image_dbc"] == pytest.approx(40.0, abs=0.01)


def test_fund_ratio_of_a_known_record(tmp_path):
    record = tmp_path / "fund.txt"
    step = post.LO_START["fund"] + post.FUND_WINDOWS[0][1] * post.TLO
    write_record(record, lambda t: (2.0 if t < step else 1.0) * math.sin(2 * math.pi * post.FLO * t),
                 post.LO_START["fund"] + post.FUND_WINDOWS[1][1] * post.TLO, count=20000)
    assert post.fund(*waveform(record))["ratio_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_whole_error_is_a_magnitude_in_both_directions(tmp_path):
    ideal = post.IDEAL_SIDEBAND_UNITS * post.UNIT[0]
    stop = post.LO_START["whole"] + (post.WHOLE_SETTLE + 32) * post.TLO
    start = post.LO_START["whole"]
    for scale in (0.5, 2.0):
        record = tmp_path / f"whole{scale}.txt"
        low = post.FLO - post.TONE
        rows = [f"0 0"] + [f"{start + (stop - start) * n / 20000:.12e} "
                           f"{scale * ideal * math.cos(2 * math.pi * low * (start + (stop - start) * n / 20000)):.9e}"
                           for n in range(20001)]
        record.write_text("\n".join(rows) + "\n")
        assert post.whole(*waveform(record), 0)["sideband_err_db"] == pytest.approx(6.02, abs=0.01)


def test_missing_record_fails(tmp_path):
    assert post.main(["image", "--record", str(tmp_path / "absent.txt")]) == 2


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "image.txt"
    record.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(RecordError):
        waveform(record)
    record.write_text("0 1\n1e-9 x\n")
    assert post.main(["image", "--record", str(record)]) == 2


def test_short_record_fails(tmp_path):
    record = tmp_path / "fund.txt"
    write_record(record, math.sin, 3 * post.TLO, count=100)
    assert post.main(["fund", "--record", str(record)]) == 2
