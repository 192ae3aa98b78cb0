# ==============================================================================
# test_ideal.py  Ideal sidebands of mapped words on square LOs
# ==============================================================================

import pytest

from ashmap import fourier, ideal
from ashmap.stimulus import tone_words


def test_unsplit_square_lo_hold_image():
    wanted, image = ideal.sidebands(tone_words(), split=False)
    assert wanted == pytest.approx(75.45, abs=0.01)
    assert fourier.db(image / wanted) == pytest.approx(-32.3, abs=0.2)


def test_split_cells_null_the_hold_image_on_square_los():
    wanted, image = ideal.sidebands(tone_words())
    assert wanted == pytest.approx(75.43, abs=0.01)
    assert fourier.db(image / wanted) < -60


def test_wanted_sideband_scales_with_the_radius():
    small = ideal.sidebands(tone_words(radius=21))[0]
    large = ideal.sidebands(tone_words(radius=42))[0]
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_swapped_words_swap_the_sidebands():
    words = tone_words()
    wanted, image = ideal.sidebands(words)
    swapped = [(b, a) for a, b in words]
    wanted_swapped, image_swapped = ideal.sidebands(swapped)
    assert image_swapped > 10 * wanted_swapped
