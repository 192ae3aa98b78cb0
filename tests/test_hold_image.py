# ==============================================================================
# test_hold_image.py  Hold image of ideal IQ-mapped waveforms
# ==============================================================================

import math

from ashmap import fourier

FLO = 433.92e6
TLO = 1 / FLO
TONE = FLO / 32
RADIUS = 43


def words(sample):
    phase = 2 * math.pi * sample / 8
    i, q = RADIUS * math.cos(phase), RADIUS * math.sin(phase)
    return i + q, q - i


def held(t, delay=0.0):
    sample = math.floor((t - delay) / (4 * TLO))
    return words(sample % 8)


def output(t, split):
    """Differential current of both words on a sine LO, in units."""
    lo_i = math.cos(2 * math.pi * FLO * t)
    lo_q = math.sin(2 * math.pi * FLO * t)
    if split:
        first, second = held(t), held(t, TLO / 4)
        a = 0.5 * (first[0] + second[0])
        b = 0.5 * (first[1] + second[1])
    else:
        a, b = held(t)
    return a * lo_i + b * lo_q


def image_dbc(split, count=32 * 256):
    stop = 32 * TLO
    times = [stop * n / count for n in range(count + 1)]
    values = [output(t, split) for t in times]
    wanted = fourier.amplitude(times, values, FLO - TONE, 0, stop)
    image = fourier.amplitude(times, values, FLO + TONE, 0, stop)
    return fourier.db(image / wanted)


def test_unsplit_cells_give_the_hold_image():
    assert abs(image_dbc(split=False) - (-36.3)) < 0.3


def test_split_cells_null_the_hold_image():
    assert image_dbc(split=True) < -60
