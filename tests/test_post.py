# ==============================================================================
# test_post.py  Bench figures from records, and broken records
# ==============================================================================

import math

import pytest

from ashmap import ideal, post
from ashmap.records import RecordError, waveform


def write_record(path, function, stop, count=20000, start=None):
    start = stop - 60 * post.TLO if start is None else start
    rows = ["0 0"]
    for n in range(count + 1):
        t = start + (stop - start) * n / count
        rows.append(f"{t:.9e} {function(t):.9e}")
    path.write_text("\n".join(rows) + "\n")


def tone_current(wanted, image, words=post.IMAGE_WORDS):
    tone = post.tone_of(words)[0]
    low, high = post.FLO - tone, post.FLO + tone
    return lambda t: wanted * math.cos(2 * math.pi * low * t) + image * math.cos(2 * math.pi * high * t + 0.3)


IMAGE_STOP = post.LO_START["image"] + (post.FIRST_WORD + post.SETTLE + 32) * post.TLO


def held_then(static, tone):
    return lambda t: static if t < post.LO_START["image"] else tone(t)


def test_image_figure_of_a_known_record(tmp_path):
    record = tmp_path / "image.txt"
    write_record(record, held_then(-0.8e-3, tone_current(1e-3, 1e-5)), IMAGE_STOP, count=40000, start=0.02e-6)
    figures = post.image(*waveform(record))
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["wanted_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["static_ma"] == pytest.approx(0.8, rel=1e-3)


def test_image_figure_sees_the_sidebands_swapped(tmp_path):
    record = tmp_path / "image.txt"
    write_record(record, held_then(1e-3, tone_current(1e-5, 1e-3)), IMAGE_STOP, count=40000, start=0.02e-6)
    assert post.image(*waveform(record))["image_dbc"] == pytest.approx(40.0, abs=0.01)


def test_wanted_sideband_error_is_a_magnitude_in_both_directions(tmp_path):
    static = 1e-3
    for error_db in (0.5, -0.5):
        wanted = static * ideal.sidebands(post.IMAGE_WORDS)[0] / post.STATIC_UNITS * 10 ** (error_db / 20)
        record = tmp_path / f"image{error_db}.txt"
        write_record(record, held_then(static, tone_current(wanted, 1e-6)), IMAGE_STOP, count=40000, start=0.02e-6)
        assert post.image(*waveform(record))["wanted_err_db"] == pytest.approx(0.5, abs=0.01)


def test_fund_ratio_of_a_known_record(tmp_path):
    record = tmp_path / "fund.txt"
    step = post.LO_START["fund"] + post.FUND_WINDOWS[0][1] * post.TLO
    write_record(record, lambda t: (2.0 if t < step else 1.0) * math.sin(2 * math.pi * post.FLO * t),
                 post.LO_START["fund"] + post.FUND_WINDOWS[1][1] * post.TLO, count=20000, start=post.LO_START["fund"])
    assert post.fund(*waveform(record))["ratio_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_whole_error_is_a_magnitude_in_both_directions(tmp_path):
    expected = ideal.sidebands(post.WHOLE_WORDS)[0] * post.UNIT[0]
    stop = post.LO_START["whole"] + (post.FIRST_WORD + post.SETTLE + 16) * post.TLO
    for scale in (0.5, 2.0):
        record = tmp_path / f"whole{scale}.txt"
        write_record(record, tone_current(scale * expected, 0.0, post.WHOLE_WORDS), stop)
        assert post.whole(*waveform(record), 0)["sideband_err_db"] == pytest.approx(6.02, abs=0.01)


def test_whole_window_is_one_period_of_the_faster_tone(tmp_path):
    record = tmp_path / "whole.txt"
    stop = post.LO_START["whole"] + (post.FIRST_WORD + post.SETTLE + 16) * post.TLO
    write_record(record, tone_current(1e-3, 1e-6, post.WHOLE_WORDS), stop)
    assert post.whole(*waveform(record), 0)["image_dbc"] == pytest.approx(-60.0, abs=0.01)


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
