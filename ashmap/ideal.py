# ==============================================================================
# ideal.py  Ideal output of mapped words on square LOs
# ==============================================================================

import math

from . import fourier
from .lo import FLO, TLO

DATA_PERIOD = 4 * TLO


def level(words, time, split=True):
    """Differential current in units at one instant.

    LO_I is high over the first half of each LO period and LO_Q lags it by a
    quarter. Each half of a split cell carries half its word, and the second
    half takes each word a quarter LO period after the first.
    """
    def held(delay):
        return words[math.floor((time - delay) / DATA_PERIOD) % len(words)]

    phase = (time / TLO) % 1.0
    lo_i = 1 if phase < 0.5 else -1
    lo_q = 1 if 0.25 <= phase < 0.75 else -1
    if split:
        first, second = held(0.0), held(TLO / 4)
        word_a, word_b = 0.5 * (first[0] + second[0]), 0.5 * (first[1] + second[1])
    else:
        word_a, word_b = held(0.0)
    return word_a * lo_i + word_b * lo_q


def record(words, split=True):
    """One tone period of the ideal output, as a piecewise-constant record."""
    stop = len(words) * DATA_PERIOD
    quarters = round(stop / (TLO / 4))
    edges = [k * TLO / 4 for k in range(quarters)] + [stop]
    guard = 1e-6 * TLO
    times, values = [], []
    for start, end in zip(edges, edges[1:]):
        value = level(words, 0.5 * (start + end), split)
        times += [start + guard, end - guard]
        values += [value, value]
    return times, values


def sidebands(words, split=True):
    """Wanted (LO - fm) and image (LO + fm) sideband amplitudes in units."""
    times, values = record(words, split)
    tone = FLO / (4 * len(words))
    start, stop = times[0], times[-1]
    return (fourier.amplitude(times, values, FLO - tone, start, stop),
            fourier.amplitude(times, values, FLO + tone, start, stop))
