# ==============================================================================
# stimulus.py  Word sources of the tone benches
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

from .lo import TLO

SAMPLES = 8
RADIUS = 43
EDGE = 50e-12

# CLK_D falls 7/8 of an LO period after LO_I's first rise, and the decoder
# moves its bits about 100 ps later.
CLK_D_FALL = 11 / 8
DECODER_DELAY = 100e-12
STATIC_WORDS = (62, 0)


def tone_words(radius=RADIUS, samples=SAMPLES, phase=0.0, upper=True):
    """Mapped words (I+Q, Q-I) of one period of a tone at a 1/samples data rate.

    phase (radians) is added to every sample's. An upper tone has Q = sin and
    a lower one Q = -sin, which moves the wanted sideband from LO - fm to
    LO + fm.
    """
    direction = 1 if upper else -1
    words = []
    for sample in range(samples):
        angle = 2 * math.pi * sample / samples + phase
        i, q = round(radius * math.cos(angle)), round(direction * radius * math.sin(angle))
        if abs(i) + abs(q) > 62:
            raise ValueError(f"sample {sample}: |I|+|Q| = {abs(i) + abs(q)} exceeds 62")
        words.append((i + q, q - i))
    return words


def sign_magnitude(word):
    return [1 if word < 0 else 0] + [(abs(word) >> bit) & 1 for bit in range(5, -1, -1)]


def repeating_pwl(source, node, levels, start, lead=()):
    """A PWL source that steps through levels once a data period from start
    and repeats them, after the (time, from, to) steps of lead."""
    period = 4 * TLO
    points = [f"0 {{vdd*{lead[0][1] if lead else levels[-1]}}}"]
    for change, before, after in lead:
        points.append(f"{change:.6e} {{vdd*{before}}} {change + EDGE:.6e} {{vdd*{after}}}")
    for sample, level in enumerate(levels):
        change = start + sample * period
        points.append(f"{change:.6e} {{vdd*{levels[sample - 1]}}} {change + EDGE:.6e} {{vdd*{level}}}")
    points.append(f"{start + len(levels) * period:.6e} {{vdd*{levels[-1]}}}")
    return f"{source} {node} 0 pwl({' '.join(points)}) r={start:.6e}"


def pwl_sources(words, name, index, start):
    """One repeating PWL source a bit. Levels change on the falling edges of CLK_D."""
    levels = [sign_magnitude(pair[index]) for pair in words]
    return [repeating_pwl(f"vw{name}{6 - bit}", f"w{name}{6 - bit}", [level[bit] for level in levels], start)
            for bit in range(7)]


def decode(word):
    """Cell bits (thermometer 9 to 3, then binary 2 to 0) and sign of a word."""
    magnitude = abs(word)
    if magnitude > 63:
        raise ValueError(f"word {word} exceeds the magnitude of 63")
    high = magnitude >> 3
    thermometer = [1 if high > level else 0 for level in range(6, -1, -1)]
    binary = [(magnitude >> bit) & 1 for bit in (2, 1, 0)]
    return thermometer + binary, 1 if word < 0 else 0


def bit_sources(words, lo_start, static=STATIC_WORDS):
    """PWL sources of the decoded bits and signs, named d_a9 to d_bs.

    The bits hold the static words until one data period before the tone
    starts, then take the last tone sample, so that the tone's repeat is
    seamless. Each change comes on a falling edge of CLK_D plus the decoder's
    delay, and the first tone sample reaches the array 4.5 LO periods after
    lo_start.
    """
    period = 4 * TLO
    start = lo_start + CLK_D_FALL * TLO + DECODER_DELAY
    lines = []
    for index, name in ((0, "a"), (1, "b")):
        held = decode(static[index])
        levels = [decode(pair[index]) for pair in words]
        signals = [(f"{name}{9 - bit}", lambda level, bit=bit: level[0][bit]) for bit in range(10)]
        signals.append((f"{name}s", lambda level: level[1]))
        for node, pick in signals:
            values = [pick(level) for level in levels]
            lead = ((start - period, pick(held), values[-1]),)
            lines.append(repeating_pwl(f"vd_{node}", f"d_{node}", values, start, lead))
    return lines


def tone_note(radius, phase, upper):
    """Header line naming a tone other than the bench's own."""
    if (radius, phase, upper) == (RADIUS, 0.0, True):
        return []
    return [f"* Radius {radius}, phase offset {math.degrees(phase):g} deg, {'upper' if upper else 'lower'} tone"]


def bits_text(name, lo_start, samples=SAMPLES, radius=RADIUS, phase=0.0, upper=True):
    words = tone_words(radius, samples, phase, upper)
    text = [f"* {name}  Decoded bit sources of a tone at LO/{4 * samples}",
            f"* Written by python3 -m ashmap.stimulus --bits with the LO starting at {lo_start * 1e6:g} us;",
            "* edit that module, not this file."]
    text += tone_note(radius, phase, upper)
    text += [f"* Static words {STATIC_WORDS} while the LO is held, then (I+Q, Q-I) per data period:",
             f"* {', '.join(f'({a},{b})' for a, b in words)}",
             ""]
    text += bit_sources(words, lo_start)
    return "\n".join(text) + "\n"


def deck_text(name, lo_start, samples=SAMPLES, radius=RADIUS, phase=0.0, upper=True):
    """Word sources for the co-simulated decoder, which registers a word on
    CLK_D's rising edge, so each word changes on the falling edge before."""
    words = tone_words(radius, samples, phase, upper)
    start = lo_start + (CLK_D_FALL - 4) * TLO
    text = [f"* {name}  Word sources of a tone at LO/{4 * samples}",
            f"* Written by python3 -m ashmap.stimulus with the LO starting at {lo_start * 1e6:g} us;",
            "* edit that module, not this file."]
    text += tone_note(radius, phase, upper)
    text += [f"* Words (I+Q, Q-I) per data period: {', '.join(f'({a},{b})' for a, b in words)}",
             ""]
    text += pwl_sources(words, "a", 0, start)
    text += pwl_sources(words, "b", 1, start)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.stimulus")
    parser.add_argument("output", type=Path)
    parser.add_argument("--lo-start-us", type=float, default=0.0)
    parser.add_argument("--bits", action="store_true", help="decoded bits in place of words")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="words a tone period")
    parser.add_argument("--radius", type=int, default=RADIUS)
    parser.add_argument("--phase-deg", type=float, default=0.0, help="offset added to every sample's phase")
    parser.add_argument("--lower", action="store_true", help="Q = -sin in place of Q = sin")
    args = parser.parse_args(argv)
    writer = bits_text if args.bits else deck_text
    text = writer(args.output.name, args.lo_start_us * 1e-6, args.samples,
                  args.radius, math.radians(args.phase_deg), not args.lower)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
