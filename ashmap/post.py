# ==============================================================================
# post.py  Figures of the RF benches from their records
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from . import fourier
from .records import RecordError, waveform

# ------------------------------------------------------------------------------
# Timing shared with the decks
# ------------------------------------------------------------------------------
# The decks hold the LO until LO_START, so that the bias chain settles from the
# operating point, where the logic's outputs are still low, to the reset code.
# Windows count LO periods from LO_START.
FLO = 433.92e6
TLO = 1 / FLO
TONE = FLO / 32
TONE_PERIOD = 32 * TLO
IDEAL_SIDEBAND_UNITS = 75.45
UNIT = {0: 16.129e-6, 1: 64.516e-6}

LO_START = {"fund": 0.5e-6, "image": 0.5e-6, "whole": 18e-6}
FUND_WINDOWS = ((6, 10), (16, 20))
IMAGE_SETTLE = 8
WHOLE_SETTLE = 8


def fund(times, values):
    start = LO_START["fund"]
    orthogonal = fourier.amplitude(times, values, FLO, start + FUND_WINDOWS[0][0] * TLO, start + FUND_WINDOWS[0][1] * TLO)
    diagonal = fourier.amplitude(times, values, FLO, start + FUND_WINDOWS[1][0] * TLO, start + FUND_WINDOWS[1][1] * TLO)
    return {"ratio_db": fourier.db(orthogonal / diagonal),
            "orthogonal_ma": orthogonal * 1e3,
            "diagonal_ma": diagonal * 1e3}


def sidebands(times, values, start):
    stop = start + TONE_PERIOD
    wanted = fourier.amplitude(times, values, FLO - TONE, start, stop)
    image = fourier.amplitude(times, values, FLO + TONE, start, stop)
    return wanted, image


def image(times, values):
    wanted, unwanted = sidebands(times, values, LO_START["image"] + IMAGE_SETTLE * TLO)
    return {"image_dbc": fourier.db(unwanted / wanted), "wanted_ma": wanted * 1e3}


def whole(times, values, range_select):
    start = LO_START["whole"] + WHOLE_SETTLE * TLO
    wanted, unwanted = sidebands(times, values, start)
    ideal = IDEAL_SIDEBAND_UNITS * UNIT[range_select]
    return {"sideband_err_db": abs(fourier.db(wanted / ideal)),
            "wanted_ma": wanted * 1e3,
            "image_dbc": fourier.db(unwanted / wanted)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.post")
    parser.add_argument("bench", choices=("fund", "image", "whole"))
    parser.add_argument("--record", help="wrdata file, by default BENCH.txt in $SIGNOFF_DIR")
    parser.add_argument("--range", type=int, choices=(0, 1), default=0)
    args = parser.parse_args(argv)

    record = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.bench}.txt")
    try:
        times, values = waveform(record)
        if args.bench == "fund":
            figures = fund(times, values)
        elif args.bench == "image":
            figures = image(times, values)
        else:
            figures = whole(times, values, args.range)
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
