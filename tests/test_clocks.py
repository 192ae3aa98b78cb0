# ==============================================================================
# test_clocks.py  Data clock and data instant figures from records
# ==============================================================================

import pytest

from ashmap import post
from ashmap.lo import TLO
from ashmap.records import RecordError

VDD = 1.8
STEP = 1e-12
PERIODS = 40


def square(high):
    return VDD if high else 0.0


def synthetic(data_a=(150e-12, 170e-12, 200e-12, 210e-12), data_b=(160e-12, 180e-12, 190e-12, 220e-12),
              quarter=(3e-12, -2e-12), setup=2 * TLO):
    """Columns of an ideal run: LO_I rises at k TLO + 0.1 TLO, clk1 with it every fourth period.

    data_a and data_b hold each word's data instant: first half at a rising
    sign, first half at a falling sign, then the same for the second half.
    """
    origin = 0.1 * TLO
    count = int(PERIODS * TLO / STEP)
    columns = {name: [] for name in ("time",) + post.CLOCKS_COLUMNS}
    for n in range(count):
        t = n * STEP
        phase = ((t - origin) / TLO) % 1.0
        period = int((t - origin) // (4 * TLO))
        inside = (t - origin) - period * 4 * TLO
        lo_i = phase < 0.5
        lo_q = 0.25 <= phase < 0.75
        clk1 = inside < TLO / 2
        clk2 = (TLO / 4 + quarter[period % 2]) <= inside < (3 * TLO / 4 + quarter[period % 2])

        def held_sign(delay, period=period, inside=inside):
            # the sign rises in even data periods and falls in odd ones, delay after the clock edge
            now = period % 2 == 0
            return now if inside >= delay else not now

        rising = period % 2 == 0
        s1a = held_sign(data_a[0] if rising else data_a[1])
        s2a = held_sign(TLO / 4 + (data_a[2] if rising else data_a[3]))
        s1b = held_sign(data_b[0] if rising else data_b[1])
        s2b = held_sign(TLO / 4 + (data_b[2] if rising else data_b[3]))
        sign_now = (period % 2 == 1) if inside < 4 * TLO - setup else (period % 2 == 0)
        values = {"time": t, "clk1": square(clk1), "clk2": square(clk2), "sign": square(sign_now),
                  "ga0": square(lo_i and not s1a), "ga1": square(lo_i and s1a),
                  "ga4": square(lo_i and not s2a), "ga5": square(lo_i and s2a),
                  "gb2": square(not lo_q and s1b), "gb3": square(not lo_q and not s1b),
                  "gb4": square(lo_q and not s2b), "gb5": square(lo_q and s2b),
                  "lo_a": VDD * (0.9 if lo_i else 0.35), "lob_a": VDD * (0.35 if lo_i else 0.9)}
        for name, value in values.items():
            columns[name].append(value)
    return columns


def test_known_instants_quarter_and_setup():
    figures = post.clocks(synthetic(), start=8 * TLO)
    assert figures["quarter_err_ps"] == pytest.approx(3.0, abs=1.0)
    assert figures["data_min_ps"] == pytest.approx(150.0, abs=2.0)
    assert figures["data_max_ps"] == pytest.approx(220.0, abs=2.0)
    assert figures["setup_ps"] == pytest.approx(2 * TLO * 1e12, abs=2.0)


def test_worst_instant_is_found_in_either_word_and_order():
    late_a = post.clocks(synthetic(data_a=(150e-12, 170e-12, 300e-12, 210e-12)), start=8 * TLO)
    late_b = post.clocks(synthetic(data_b=(160e-12, 300e-12, 190e-12, 220e-12)), start=8 * TLO)
    assert late_a["data_max_ps"] == pytest.approx(300.0, abs=2.0)
    assert late_b["data_max_ps"] == pytest.approx(300.0, abs=2.0)
    early = post.clocks(synthetic(data_b=(160e-12, 180e-12, 120e-12, 220e-12)), start=8 * TLO)
    assert early["data_min_ps"] == pytest.approx(120.0, abs=2.0)


def test_quarter_error_is_a_magnitude():
    ahead = post.clocks(synthetic(quarter=(-4e-12, 1e-12)), start=8 * TLO)
    assert ahead["quarter_err_ps"] == pytest.approx(4.0, abs=1.0)


def test_missing_data_changes_fail():
    columns = synthetic()
    columns["ga4"] = [0.0] * len(columns["time"])
    with pytest.raises(RecordError):
        post.clocks(columns, start=8 * TLO)


def test_garbled_clock_record_fails(tmp_path):
    record = tmp_path / "clocks.txt"
    record.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    assert post.main(["clocks", "--record", str(record)]) == 2
