# ==============================================================================
# fourier.py  Whole-period Fourier sums of piecewise-linear records
# ==============================================================================

import cmath
import math

from .records import RecordError


def _interpolate(times, values, instant):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def window(times, values, start, stop):
    """The record cut to [start, stop], with the end points interpolated."""
    slack = max(1e-9 * (stop - start), 1e-15)
    if start < times[0] - slack or stop > times[-1] + slack or stop <= start:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record {times[0]:.4g} to {times[-1]:.4g} s")
    start, stop = max(start, times[0]), min(stop, times[-1])
    inner = [(t, v) for t, v in zip(times, values) if start < t < stop]
    cut_times = [start] + [t for t, _ in inner] + [stop]
    cut_values = [_interpolate(times, values, start)] + [v for _, v in inner] + [_interpolate(times, values, stop)]
    return cut_times, cut_values


def phasor(times, values, frequency, start, stop):
    """Complex amplitude of the component at frequency over [start, stop].

    The window must hold a whole number of periods of the frequency. The
    record is taken as linear between samples, and each segment is integrated
    exactly, so unequal time steps need no resampling.
    """
    span = stop - start
    periods = span * frequency
    if frequency > 0 and abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise RecordError(f"window of {span:.6g} s is not a whole number of periods at {frequency:.6g} Hz")
    cut_times, cut_values = window(times, values, start, stop)

    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(zip(cut_times, cut_values), zip(cut_times[1:], cut_values[1:])):
        step = t1 - t0
        if omega == 0:
            total += 0.5 * (v0 + v1) * step
            continue
        # Exact integral of a linear segment against exp(-j omega t)
        e0, e1 = cmath.exp(-1j * omega * t0), cmath.exp(-1j * omega * t1)
        slope = (v1 - v0) / step
        total += (v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / (omega * omega)
    scale = 1.0 / span if frequency == 0 else 2.0 / span
    return scale * total


def amplitude(times, values, frequency, start, stop):
    return abs(phasor(times, values, frequency, start, stop))


def mean(times, values, start, stop):
    return phasor(times, values, 0.0, start, stop).real


def db(ratio):
    if ratio <= 0:
        raise RecordError("a level of zero has no decibel value")
    return 20 * math.log10(ratio)
