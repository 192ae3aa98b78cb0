# ==============================================================================
# test_model.py  Known answers of the array model and its parameter reads
# ==============================================================================

import math

import pytest

from ashmap import fourier, ideal, model, post
from ashmap.lo import FLO, TLO
from ashmap.records import RecordError

PS = 1e-12


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def built(work, b_gain=1.0, **changes):
    values = dict(model.IDEAL, **changes)
    return model.build(work, values, b_gain)


# ------------------------------------------------------------------------------
# Known answers of the model through the measurement path
# ------------------------------------------------------------------------------
def test_split_cells_null_the_hold_image(work):
    assert model.image_tone(built(work), work)["image_dbc"] < -60


def test_unsplit_cells_give_the_square_lo_hold_image(work):
    # On square LOs the hold image of the LO/32 tone is -32.3 dBc; the sine
    # LO's figure, -36.3 dBc, is tested in test_hold_image.
    wanted, image = ideal.sidebands(post.IMAGE_WORDS, split=False)
    expected = fourier.db(image / wanted)
    assert abs(expected - (-32.3)) < 0.1
    found = model.image_tone(built(work, a_data2=0.0, b_data2=0.0), work)["image_dbc"]
    assert abs(found - expected) < 0.3


@pytest.mark.parametrize("gain", [1.01, 0.99])
def test_word_gain_step_gives_the_image_of_theory(work, gain):
    expected = 20 * math.log10(abs(gain - 1) / (gain + 1))
    found = model.image_tone(built(work, b_gain=gain), work)["image_dbc"]
    assert abs(found - expected) < 0.6


def test_orthogonal_over_diagonal_is_3_db(work):
    figures = model.orthogonal(built(work), work)
    assert abs(figures["ratio_db"] - 20 * math.log10(math.sqrt(2))) < 0.05
    # Square LOs a quarter apart: fundamental of 62 units on each word
    expected = 62 * model.NOMINAL_UNIT * 4 / math.pi * math.sqrt(2)
    assert abs(figures["orthogonal_ma"] * 1e-3 / expected - 1) < 0.005


def test_two_tone_words_fit_the_magnitude():
    for a, b in model.two_tone_words():
        assert abs(a) <= 63 and abs(b) <= 63
        assert abs((a - b) / 2) + abs((a + b) / 2) <= 62


def test_two_tone_model_meets_the_rounding_floor(work):
    assert abs(model.two_tone(built(work), work) - model.ideal_two_tone()) < 1.0


def test_mismatch_draws_differ_and_repeat(work):
    image = built(work, sigma=0.1)
    first = model.image_tone(image, work, "draw_a", seed=1, step_ps=4.0)["image_dbc"]
    again = model.image_tone(image, work, "draw_b", seed=1, step_ps=4.0)["image_dbc"]
    other = model.image_tone(image, work, "draw_c", seed=2, step_ps=4.0)["image_dbc"]
    assert first == again
    assert first != other
    assert first > -55


# ------------------------------------------------------------------------------
# IM3 measure
# ------------------------------------------------------------------------------
def tones(levels, span, steps=20000):
    times = [span * k / steps for k in range(steps + 1)]
    values = [sum(level * math.cos(2 * math.pi * frequency * t) for frequency, level in levels) for t in times]
    return times, values


@pytest.mark.parametrize("low, high", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_im3_takes_the_worse_product_against_the_weaker_tone(low, high):
    rate = FLO / 4 / model.TWO_TONE_PERIODS
    span = 4 * model.TWO_TONE_PERIODS * TLO
    levels = [(FLO - 3 * rate, 1.0), (FLO - 5 * rate, 0.5), (FLO - 1 * rate, low), (FLO - 7 * rate, high)]
    times, values = tones(levels, span)
    assert abs(model.im3(times, values, 0.0) - 20 * math.log10(max(low, high) / 0.5)) < 0.05


def test_im3_needs_a_whole_window():
    times, values = tones([(FLO, 1.0)], 100 * TLO)
    with pytest.raises(RecordError):
        model.im3(times, values, 0.0)


# ------------------------------------------------------------------------------
# Steering instants at the gates
# ------------------------------------------------------------------------------
def gate_record(path, delays, data, start=model.TIMING_START, stop=60e-9, step=2 * PS, vdd=1.8):
    """Switch gate lines of one cell of each word with bit 1 and the sign
    toggling once a data period, written as a wrdata file."""
    columns = []
    times = [k * step for k in range(int(stop / step))]
    for word, lag in (("a", 0.0), ("b", TLO / 4)):
        rise, fall = delays[word]

        def lo(t):
            if t < start + lag + fall:
                return True
            phase = (t - start - lag) % TLO
            return (phase >= TLO / 2 + rise) or (phase < fall)

        for half in (1, 2):
            def sign(t):
                count = math.floor((t - start - TLO / 2 - data[word][half - 1]) / (4 * TLO))
                return count % 2 == 1

            for name in ("p1", "n1", "p2", "n2"):
                line = []
                for t in times:
                    on_l, negative = lo(t), sign(t)
                    high = {"p1": on_l and not negative, "n1": on_l and negative,
                            "p2": not on_l and negative, "n2": not on_l and not negative}[name]
                    line.append(vdd if high else 0.0)
                columns.append(line)
    rows = [" ".join(f"{t:.12e} {column[k]:.6e}" for column in columns) for k, t in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")


def test_gate_timing_finds_edges_and_data_instants(tmp_path):
    delays = {"a": (150 * PS, 170 * PS), "b": (160 * PS, 140 * PS)}
    data = {"a": (330 * PS, 330 * PS + TLO / 4), "b": (350 * PS, 360 * PS + TLO / 4)}
    record = tmp_path / "timing.txt"
    gate_record(record, delays, data)
    found = model.gate_timing(record)
    for word in "ab":
        assert abs(found[f"{word}_gate_rise"] - delays[word][0]) < 2 * PS
        assert abs(found[f"{word}_gate_fall"] - delays[word][1]) < 2 * PS
        assert abs(found[f"{word}_gate_data1"] - data[word][0]) < 2 * PS
        assert abs(found[f"{word}_gate_data2"] - data[word][1]) < 2 * PS


def test_gate_timing_sees_halves_on_one_clock(tmp_path):
    delays = {"a": (150 * PS, 150 * PS), "b": (150 * PS, 150 * PS)}
    data = {"a": (330 * PS, 330 * PS), "b": (330 * PS, 330 * PS)}
    record = tmp_path / "timing.txt"
    gate_record(record, delays, data)
    found = model.gate_timing(record)
    assert abs(found["a_gate_data2"] - found["a_gate_data1"]) < 2 * PS


def test_gate_timing_refuses_a_short_record(tmp_path):
    record = tmp_path / "timing.txt"
    record.write_text("0 0 " * 16 + "\n" + "1e-9 0 " * 16 + "\n")
    with pytest.raises(RecordError):
        model.gate_timing(record)


# ------------------------------------------------------------------------------
# Edges and legs at the orthogonal code
# ------------------------------------------------------------------------------
def test_word_a_edges_recover_the_model_own_response(work):
    values = dict(model.IDEAL, tau=40 * PS, leg_share=0.3, tau_leg=200 * PS,
                  a_rise=300 * PS, a_fall=310 * PS, b_rise=300 * PS, b_fall=310 * PS,
                  a_data1=450 * PS, a_data2=450 * PS + TLO / 4, b_data1=450 * PS, b_data2=450 * PS + TLO / 4)
    image = model.build(work, values)
    times, record = model.simulate(image, work, "edges", (62, -62), [(62, 0)], model.first_falling(2),
                                   model.LO_START + 29 * TLO, record=model.LO_START - 5e-9)
    found = model.word_a_edges(times, record, values["unit"])
    assert abs(found["tau"] / values["tau"] - 1) < 0.2
    assert abs(found["tau_leg"] / values["tau_leg"] - 1) < 0.2
    assert abs(found["leg_share"] - values["leg_share"]) < 0.06
    assert abs(found["a_rise"] - values["a_rise"]) < 5 * PS
    assert abs(found["a_fall"] - values["a_fall"]) < 5 * PS


def test_word_a_edges_refuse_a_flat_record():
    times = [model.LO_START + k * 10 * PS for k in range(-100, 7000)]
    with pytest.raises(RecordError):
        model.word_a_edges(times, [0.0] * len(times), model.NOMINAL_UNIT)


def test_model_records_leave_the_transistor_records_alone(work, tmp_path):
    image = built(work)
    for name in ("fund.txt", "timing.txt"):
        (tmp_path / name).write_text("transistor record\n")
    model.orthogonal(image, tmp_path)
    model.image_tone(image, tmp_path)
    model.two_tone(image, tmp_path)
    for name in ("fund.txt", "timing.txt"):
        assert (tmp_path / name).read_text() == "transistor record\n"
