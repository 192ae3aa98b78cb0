# ==============================================================================
# stimulus.py  Word sources of the tone benches
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

from .post import TLO

SAMPLES = 8
RADIUS = 43
EDGE = 50e-12


def tone_words(radius=RADIUS, samples=SAMPLES):
    """Mapped words (I+Q, Q-I) of one period of a tone at a 1/samples data rate."""
    words = []
    for sample in range(samples):
        phase = 2 * math.pi * sample / samples
        i, q = round(radius * math.cos(phase)), round(radius * math.sin(phase))
        if abs(i) + abs(q) > 62:
            raise ValueError(f"sample {sample}: |I|+|Q| = {abs(i) + abs(q)} exceeds 62")
        words.append((i + q, q - i))
    return words


def sign_magnitude(word):
    return [1 if word < 0 else 0] + [(abs(word) >> bit) & 1 for bit in range(5, -1, -1)]


def pwl_sources(words, name, index, start):
    """One repeating PWL source a bit. Levels change on the falling edges of CLK_D."""
    lines = []
    period = 4 * TLO
    levels = [sign_magnitude(pair[index]) for pair in words]
    for bit in range(7):
        node = f"w{name}{6 - bit}"
        points = [f"0 {{vdd*{levels[-1][bit]}}}"]
        for sample, level in enumerate(levels):
            change = start + sample * period
            before = levels[sample - 1][bit]
            points.append(f"{change:.6e} {{vdd*{before}}} {change + EDGE:.6e} {{vdd*{level[bit]}}}")
        repeat = start + len(levels) * period
        points.append(f"{repeat:.6e} {{vdd*{levels[-1][bit]}}}")
        lines.append(f"v{node} {node} 0 pwl({' '.join(points)}) r={start:.6e}")
    return lines


def deck_text(name, lo_start):
    words = tone_words()
    start = lo_start + 3 * TLO
    text = [f"* {name}  Word sources of a tone at LO/32",
            f"* Written by python3 -m ashmap.stimulus with the LO starting at {lo_start * 1e6:g} us;",
            "* edit that module, not this file.",
            f"* Words (I+Q, Q-I) per data period: {', '.join(f'({a},{b})' for a, b in words)}",
            ""]
    text += pwl_sources(words, "a", 0, start)
    text += pwl_sources(words, "b", 1, start)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.stimulus")
    parser.add_argument("output", type=Path)
    parser.add_argument("--lo-start-us", type=float, default=0.0)
    args = parser.parse_args(argv)
    args.output.write_text(deck_text(args.output.name, args.lo_start_us * 1e-6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
