# ==============================================================================
# test_fourier.py  Known answers of the Fourier sums
# ==============================================================================

import math

import pytest

from ashmap import fourier
from ashmap.records import RecordError

FLO = 433.92e6
TLO = 1 / FLO


def sampled(function, start, stop, count):
    times = [start + (stop - start) * n / count for n in range(count + 1)]
    return times, [function(t) for t in times]


def test_amplitude_of_a_known_sine():
    times, values = sampled(lambda t: 1.5e-3 * math.sin(2 * math.pi * FLO * t), 0, 8 * TLO, 4000)
    assert fourier.amplitude(times, values, FLO, 0, 8 * TLO) == pytest.approx(1.5e-3, rel=1e-4)


def test_amplitude_tells_a_factor_of_two():
    times, values = sampled(lambda t: 2.0 * math.cos(2 * math.pi * FLO * t) + 1.0 * math.cos(4 * math.pi * FLO * t),
                            0, 4 * TLO, 4000)
    assert fourier.amplitude(times, values, FLO, 0, 4 * TLO) == pytest.approx(2.0, rel=1e-4)
    assert fourier.amplitude(times, values, 2 * FLO, 0, 4 * TLO) == pytest.approx(1.0, rel=1e-4)


def test_phasor_keeps_the_sign():
    plus = sampled(lambda t: math.sin(2 * math.pi * FLO * t), 0, 2 * TLO, 2000)
    minus = sampled(lambda t: -math.sin(2 * math.pi * FLO * t), 0, 2 * TLO, 2000)
    first = fourier.phasor(*plus, FLO, 0, 2 * TLO)
    second = fourier.phasor(*minus, FLO, 0, 2 * TLO)
    assert first == pytest.approx(-second, abs=1e-6)
    assert first.imag == pytest.approx(-1.0, abs=1e-4)


def test_unequal_steps_need_no_resampling():
    times = [0.0]
    while times[-1] < 4 * TLO:
        times.append(min(4 * TLO, times[-1] + (0.3 if len(times) % 2 else 1.7) * TLO / 300))
    values = [math.cos(2 * math.pi * FLO * t) for t in times]
    assert fourier.amplitude(times, values, FLO, 0, 4 * TLO) == pytest.approx(1.0, rel=1e-4)


def test_mean_of_a_square_wave():
    times = [0, 0.5e-9, 0.5e-9 + 1e-15, 1e-9]
    values = [2.0, 2.0, 0.0, 0.0]
    assert fourier.mean(times, values, 0, 1e-9) == pytest.approx(1.0, rel=1e-3)


def test_window_outside_the_record_fails():
    times, values = sampled(math.sin, 0, 1e-9, 10)
    with pytest.raises(RecordError):
        fourier.amplitude(times, values, 1e9, 0, 2e-9)


def test_window_of_a_partial_period_fails():
    times, values = sampled(math.sin, 0, 10e-9, 100)
    with pytest.raises(RecordError):
        fourier.amplitude(times, values, FLO, 0, 2.5 * TLO)


def test_zero_level_has_no_decibels():
    with pytest.raises(RecordError):
        fourier.db(0.0)
