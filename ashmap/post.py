# ==============================================================================
# post.py  Figures of the RF benches from their records
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from . import fourier, ideal
from .lo import FLO, TLO
from .records import RecordError, read_columns, waveform
from .stimulus import tone_words

# ------------------------------------------------------------------------------
# Timing shared with the decks
# ------------------------------------------------------------------------------
# The decks hold the LO until LO_START, with LO_I and LO_Q high, and count
# windows in LO periods from there. The first word reaches the array on the
# first data clock after the LO starts, half an LO period later, and the tone
# windows open 16 LO periods after that. The image bench's static full scale
# of word A is read while the LO is held.
LO_START = {"fund": 30e-9, "image": 0.1e-6, "whole": 18e-6, "slice": 0.3e-6}
FUND_WINDOWS = ((8, 12), (24.5, 28.5))
FIRST_WORD = 0.5
SETTLE = 16
STATIC_WINDOW = (-60e-9, -5e-9)
STATIC_UNITS = 62

# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------
# The image bench's tone is at LO/32, eight words a period. The whole bench
# runs its tone at LO/16, four words a period, to keep its window short.
UNIT = {0: 16.129e-6, 1: 64.516e-6}
IMAGE_WORDS = tone_words()
WHOLE_WORDS = tone_words(samples=4)


def tone_of(words):
    return FLO / (4 * len(words)), 4 * len(words) * TLO


def fund(times, values, start=None):
    start = LO_START["fund"] if start is None else start
    orthogonal = fourier.amplitude(times, values, FLO, start + FUND_WINDOWS[0][0] * TLO, start + FUND_WINDOWS[0][1] * TLO)
    diagonal = fourier.amplitude(times, values, FLO, start + FUND_WINDOWS[1][0] * TLO, start + FUND_WINDOWS[1][1] * TLO)
    return {"ratio_db": fourier.db(orthogonal / diagonal),
            "orthogonal_ma": orthogonal * 1e3,
            "diagonal_ma": diagonal * 1e3}


def sidebands(times, values, start, words=IMAGE_WORDS):
    tone, period = tone_of(words)
    wanted = fourier.amplitude(times, values, FLO - tone, start, start + period)
    image = fourier.amplitude(times, values, FLO + tone, start, start + period)
    return wanted, image


def image(times, values, words=IMAGE_WORDS, upper=True):
    """Image bench figures. A lower tone's wanted sideband is at LO + fm."""
    start = LO_START["image"]
    wanted, unwanted = sidebands(times, values, start + (FIRST_WORD + SETTLE) * TLO, words)
    ideal_wanted = ideal.sidebands(words)[0 if upper else 1]
    if not upper:
        wanted, unwanted = unwanted, wanted
    static = abs(fourier.mean(times, values, start + STATIC_WINDOW[0], start + STATIC_WINDOW[1]))
    expected = static * ideal_wanted / STATIC_UNITS
    return {"image_dbc": fourier.db(unwanted / wanted),
            "wanted_ma": wanted * 1e3,
            "static_ma": static * 1e3,
            "wanted_err_db": abs(fourier.db(wanted / expected))}


def slice_image(times, values):
    wanted, unwanted = sidebands(times, values, LO_START["slice"] + (FIRST_WORD + SETTLE) * TLO)
    return {"image_dbc": fourier.db(unwanted / wanted), "wanted_ma": wanted * 1e3}


def whole(times, values, range_select):
    start = LO_START["whole"] + (FIRST_WORD + SETTLE) * TLO
    wanted, unwanted = sidebands(times, values, start, WHOLE_WORDS)
    expected = ideal.sidebands(WHOLE_WORDS)[0] * UNIT[range_select]
    return {"sideband_err_db": abs(fourier.db(wanted / expected)),
            "wanted_ma": wanted * 1e3,
            "image_dbc": fourier.db(unwanted / wanted)}


# ------------------------------------------------------------------------------
# Data clocks and data instant
# ------------------------------------------------------------------------------
CLOCKS_COLUMNS = ("clk1", "clk2", "sign", "ga0", "ga1", "ga4", "ga5", "gb2", "gb3", "gb4", "gb5", "lo_a", "lob_a")
CLOCKS_START = 20e-9 + 8 * TLO
GUARD = 60e-12
EDGE_MATCH = 30e-12


def crossings(times, values, level, rising):
    """Instants at which a record crosses level in one direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def pulses(times, values, level):
    """(start, width) of every high pulse that both starts and ends in the record."""
    rises, falls = crossings(times, values, level, True), crossings(times, values, level, False)
    result = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            result.append((rise, later[0] - rise))
    return result


def clocks(columns, start=CLOCKS_START):
    """Quarter-period error of the data clocks, the data instant and the setup.

    With the bit held at 1, each switch of a half follows its LO line while
    the sign keeps it on, and a sign change cuts one pulse short. A change
    comes d after its data clock, so it falls in LO_I's high phase for both
    halves of word A (P1, N1), and for word B in LO_QB's high phase for the
    first half (P2, N2) and in LO_Q's for the second (P1, N1). A cut pulse
    lasts d where its line rose with the clock, and a quarter period more
    where it rose a quarter earlier.
    """
    times = columns["time"]
    level = 0.5 * max(columns["clk1"])
    clk1 = [t for t in crossings(times, columns["clk1"], level, True) if t > start]
    clk2 = [t for t in crossings(times, columns["clk2"], level, True) if t > start]
    if len(clk1) < 4 or len(clk2) < 4:
        raise RecordError("fewer than four data clock edges in the window")
    quarter = [abs(second - first - TLO / 4) for first, second in zip(clk1, clk2)]

    instants = []
    for cell, half, names, offset in (("a", 1, ("0", "1"), 0.0), ("a", 2, ("4", "5"), TLO / 4),
                                      ("b", 1, ("2", "3"), TLO / 4), ("b", 2, ("4", "5"), 0.0)):
        seen = [pulse for name in names for pulse in pulses(times, columns[f"g{cell}{name}"], level)
                if pulse[0] > start]
        full = [rise % TLO for rise, width in seen if width > TLO / 2 - GUARD]
        if not full:
            raise RecordError(f"cell {cell} half {half}: no switch pulse follows its LO line")
        edge = sorted(full)[len(full) // 2]

        # A pulse that starts on the LO edge and ends early was cut by a data
        # change. One that starts late began at a data change and is skipped.
        cut = [width - offset for rise, width in seen
               if width < TLO / 2 - GUARD and abs((rise - edge + TLO / 2) % TLO - TLO / 2) < EDGE_MATCH]
        expected = len(clk1) - 1
        if len(cut) < expected:
            raise RecordError(f"cell {cell} half {half}: {len(cut)} data changes seen, {expected} expected")
        instants += cut

    changes = [t for t in crossings(times, columns["sign"], level, True) + crossings(times, columns["sign"], level, False)
               if t > start]
    setups = []
    for change in changes:
        later = [edge for edge in clk1 if edge > change]
        if later:
            setups.append(later[0] - change)
    if not setups:
        raise RecordError("no sign change before a data clock edge")
    lo, lob = columns["lo_a"], columns["lob_a"]
    meets = [lo[k] for k in range(1, len(times))
             if times[k] > start and (lo[k - 1] - lob[k - 1]) * (lo[k] - lob[k]) < 0]
    if not meets:
        raise RecordError("L and LB never cross")
    return {"quarter_err_ps": max(quarter) * 1e12,
            "lo_cross_pct": 100 * min(meets) / max(lo),
            "data_min_ps": min(instants) * 1e12,
            "data_max_ps": max(instants) * 1e12,
            "setup_ps": min(setups) * 1e12}


def read_clocks(record):
    rows = read_columns(record, 2 * len(CLOCKS_COLUMNS))
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(CLOCKS_COLUMNS):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.post")
    parser.add_argument("bench", choices=("fund", "image", "whole", "slice", "clocks"))
    parser.add_argument("--record", help="wrdata file, by default BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--range", type=int, choices=(0, 1), default=0)
    args = parser.parse_args(argv)

    record = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.bench}.txt")
    try:
        if args.bench == "clocks":
            figures = clocks(read_clocks(record))
        elif args.bench == "whole":
            figures = whole(*waveform(record), args.range)
        else:
            figures = {"fund": fund, "image": image, "slice": slice_image}[args.bench](*waveform(record))
    except RecordError as error:
        print(f"ashmap.post: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"ashmap.post: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
