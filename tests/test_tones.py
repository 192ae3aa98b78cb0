# ==============================================================================
# test_tones.py  Tone words and decks of the tone study
# ==============================================================================

import math
from pathlib import Path

import pytest

from ashmap import fourier, ideal, post, tones
from ashmap.records import waveform
from ashmap.stimulus import bit_sources, bits_text, tone_words

ROOT = Path(__file__).resolve().parents[1]
BENCH_WORDS = [(43, -43), (60, 0), (43, 43), (0, 60), (-43, 43), (-60, 0), (-43, -43), (0, -60)]
LO_START = post.LO_START["image"]


def test_default_tone_is_the_bench_own():
    assert tone_words() == BENCH_WORDS
    assert tone_words(43, 8, 0.0, True) == BENCH_WORDS
    committed = (ROOT / "benches" / "common" / "tone_bits.sp").read_text()
    assert bits_text("tone_bits.sp", LO_START) == committed


def test_lower_tone_wanted_sideband_is_above_the_lo():
    upper_low, upper_high = ideal.sidebands(tone_words())
    lower_low, lower_high = ideal.sidebands(tone_words(upper=False))
    assert fourier.db(upper_high / upper_low) < -60
    assert fourier.db(lower_low / lower_high) < -60
    assert lower_high == pytest.approx(upper_low, rel=0.02)


def test_phase_offset_moves_every_sample():
    assert tone_words(phase=math.pi / 4) == BENCH_WORDS[1:] + BENCH_WORDS[:1]
    moved = tone_words(phase=math.radians(22.5))
    assert all(new != old for new, old in zip(moved, BENCH_WORDS))
    assert ideal.sidebands(moved)[0] == pytest.approx(ideal.sidebands(BENCH_WORDS)[0], rel=0.02)


def test_words_keep_within_the_magnitude():
    with pytest.raises(ValueError):
        tone_words(radius=45, phase=math.pi / 4)


def test_deck_takes_the_tone_bits():
    deck = "\n".join(["* deck", ".include cells.spice"] + bit_sources(BENCH_WORDS, LO_START) + [".end", ""])
    lower = tone_words(upper=False)
    swapped = tones.swap_bits(deck, lower)
    assert swapped == deck.replace("\n".join(bit_sources(BENCH_WORDS, LO_START)),
                                   "\n".join(bit_sources(lower, LO_START)))
    assert tones.swap_bits(deck, BENCH_WORDS) == deck
    with pytest.raises(tones.ToneError):
        tones.swap_bits(swapped, BENCH_WORDS)


def test_lower_tone_figures_read_the_sideband_above_the_lo(tmp_path):
    words = tone_words(upper=False)
    tone = post.tone_of(words)[0]
    static = 1e-3
    wanted = static * ideal.sidebands(words)[1] / post.STATIC_UNITS
    stop = LO_START + (post.FIRST_WORD + post.SETTLE + 32) * post.TLO
    start = LO_START + post.STATIC_WINDOW[0] - 5e-9
    rows = ["0 0"]
    for n in range(20001):
        t = start + (stop - start) * n / 20000
        value = static if t < LO_START else (wanted * math.cos(2 * math.pi * (post.FLO + tone) * t)
                                             + 1e-2 * wanted * math.cos(2 * math.pi * (post.FLO - tone) * t))
        rows.append(f"{t:.9e} {value:.9e}")
    record = tmp_path / "image.txt"
    record.write_text("\n".join(rows) + "\n")
    found = post.image(*waveform(record), words, upper=False)
    assert found["image_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["wanted_err_db"] == pytest.approx(0.0, abs=0.01)
