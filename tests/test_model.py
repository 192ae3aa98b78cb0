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
# Edges of each word and the known answer of the agreement
# ------------------------------------------------------------------------------
TRUE = dict(model.IDEAL, a_tau=40 * PS, a_leg_share=0.3, a_tau_leg=250 * PS,
            b_tau=50 * PS, b_leg_share=0.2, b_tau_leg=200 * PS,
            a_rise=300 * PS, a_fall=310 * PS, b_rise=290 * PS, b_fall=320 * PS,
            a_data1=450 * PS, a_data2=450 * PS + TLO / 4, b_data1=450 * PS, b_data2=450 * PS + TLO / 4)


def edges_record(values, cell=8 * model.NOMINAL_UNIT, step=2 * PS, stop=26e-9):
    """Pin current of the edges deck for given edge responses: each word's
    cell steers +cell until its LO falls and -cell until it rises again."""
    times = [k * step for k in range(int(stop / step) + 1)]
    values_out = []
    for t in times:
        total = 0.0
        for word in "ab":
            fall_at = model.EDGE_SOURCES[word]
            rise_at = fall_at + model.EDGE_HOLD
            args = (values[f"{word}_tau"], values[f"{word}_tau_leg"], values[f"{word}_leg_share"])
            level = cell - 2 * cell * model.step_response(t - fall_at - values[f"{word}_fall"], *args)
            if t >= rise_at:
                level = -cell + 2 * cell * model.step_response(t - rise_at - values[f"{word}_rise"], *args)
            total += level
        values_out.append(total)
    return times, values_out


def test_word_edges_recover_each_word_own_response():
    times, record = edges_record(TRUE)
    for word in "ab":
        found = model.word_edges(times, record, model.EDGE_SOURCES[word])
        assert abs(found["tau"] / TRUE[f"{word}_tau"] - 1) < 0.15
        assert abs(found["tau_leg"] / TRUE[f"{word}_tau_leg"] - 1) < 0.2
        assert abs(found["leg_share"] - TRUE[f"{word}_leg_share"]) < 0.05
        assert abs(found["rise"] - TRUE[f"{word}_rise"]) < 5 * PS
        assert abs(found["fall"] - TRUE[f"{word}_fall"]) < 5 * PS
        assert abs(found["static"] / (8 * model.NOMINAL_UNIT) - 1) < 1e-3


def test_word_edges_refuse_a_flat_record():
    times = [k * 10 * PS for k in range(3500)]
    with pytest.raises(RecordError):
        model.word_edges(times, [0.0] * len(times), model.EDGE_SOURCES["a"])


@pytest.fixture(scope="module")
def known(work):
    """The fitting path on a block record made from known responses, and the
    model's orthogonal record with the true responses."""
    times, record = edges_record(TRUE)
    values = dict(TRUE)
    for word in "ab":
        found = model.word_edges(times, record, model.EDGE_SOURCES[word])
        values.update({f"{word}_tau": found["tau"], f"{word}_tau_leg": found["tau_leg"],
                       f"{word}_leg_share": found["leg_share"], f"{word}_rise": found["rise"],
                       f"{word}_fall": found["fall"]})
    fitted = model.build(work, values, name="fitted")
    truth = model.build(work, TRUE, name="truth")
    times, record = model.simulate(truth, work, "truth_orthogonal", (62, -62), [(62, -62)], model.first_falling(2),
                                   model.LO_START + 9 * TLO, record=model.LO_START - 5e-9)
    return fitted, times, record


@pytest.mark.parametrize("swing, low, high", [(1.0, 0.0, 0.05), (0.9, 0.85, 1.0)])
def test_agreement_sees_a_swing_error_of_the_transistor_record(work, tmp_path, known, swing, low, high):
    # A transistor record whose swing is 10 % (0.915 dB) below what the block
    # decks give must fail the agreement by about that much; the true one
    # must agree within 0.05 dB.
    fitted, times, record = known
    path = tmp_path / "orthogonal.txt"
    path.write_text("".join(f"{t:.12e} {swing * v:.12e}\n" for t, v in zip(times, record)))
    transistor = model.transistor_orthogonal(path, start=model.LO_START)
    error, _ = model.agreement(fitted, tmp_path, transistor)
    assert low <= error <= high


def test_model_records_leave_the_transistor_records_alone(work, tmp_path):
    image = built(work)
    for name in ("orthogonal.txt", "edges.txt", "timing.txt"):
        (tmp_path / name).write_text("transistor record\n")
    model.orthogonal(image, tmp_path)
    model.image_tone(image, tmp_path)
    model.two_tone(image, tmp_path)
    for name in ("orthogonal.txt", "edges.txt", "timing.txt"):
        assert (tmp_path / name).read_text() == "transistor record\n"


# ------------------------------------------------------------------------------
# The pins' load through the array's output admittance
# ------------------------------------------------------------------------------
def tank_factor(frequency, r_load, g_out, c_out):
    """Pin current over array current of the load's equations at frequency."""
    omega0 = 2 * math.pi * FLO
    l_tank = r_load / (20 * omega0)
    c_tank = 1 / (omega0 ** 2 * l_tank)
    s = 2j * math.pi * frequency
    z_tank = 1 / (1 / r_load + s * c_tank + 1 / (s * l_tank))
    return abs(1 / (1 + (g_out + s * c_out) * z_tank))


def settled_fundamental(image, work, name):
    """Fundamental of the orthogonal code held long after the LO starts,
    where the tank (time constant about 15 ns) has settled."""
    times, values = model.simulate(image, work, name, (62, -62), [(62, -62)], model.first_falling(2),
                                   model.LO_START + 125 * TLO, record=model.LO_START + 115 * TLO)
    return fourier.amplitude(times, values, FLO, model.LO_START + 120 * TLO, model.LO_START + 124 * TLO)


@pytest.mark.parametrize("g_out, c_out", [(0.0, 1e-12), (2e-3, 0.0), (1e-4, 0.3e-12)])
def test_load_takes_the_share_of_its_equations_at_the_lo(work, g_out, c_out):
    bare = settled_fundamental(built(work), work, "bare")
    loaded = settled_fundamental(built(work, r_load=50.0, g_out=g_out, c_out=c_out), work, "loaded")
    assert abs(loaded / bare - tank_factor(FLO, 50.0, g_out, c_out)) < 0.001


def test_load_turns_the_wanted_sideband_by_its_equations(work):
    bare = model.image_tone(built(work), work)
    loaded = model.image_tone(built(work, r_load=50.0, c_out=1e-12), work)
    tone = FLO / (4 * len(post.IMAGE_WORDS))
    expected = tank_factor(FLO - tone, 50.0, 0.0, 1e-12)
    assert expected > 1.01
    assert abs(loaded["wanted_ma"] / bare["wanted_ma"] - expected) < 0.003
