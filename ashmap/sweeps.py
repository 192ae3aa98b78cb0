# ==============================================================================
# sweeps.py  Long model records for the datasheet
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from . import fourier, model, post
from .lo import FLO, TLO
from .model import NS
from .records import RecordError

DRAWS = 200
CODE_STEP = 2
CODE_PERIODS = 8


def spectrum(times, values, start, span, bins, rate):
    """Amplitudes at FLO + k rate for each k in bins, over [start, start + span]."""
    return {k: fourier.amplitude(times, values, FLO + k * rate, start, start + span) for k in bins}


def tone_spectrum(image, work, name="tone", seed=None):
    """Sidebands of the LO/32 tone at LO + k fm, k = -15 to 15."""
    times, values, open_at, span = model.tone_record(
        image, work, name, (62, 0), post.IMAGE_WORDS,
        step_ps=model.MISMATCH_STEP_PS if seed else model.STEP_PS, seed=seed)
    return spectrum(times, values, open_at, span, range(-15, 16), FLO / (4 * len(post.IMAGE_WORDS)))


def two_tone_spectrum(image, work):
    """Products of the two-tone record at LO + k rate, k = -24 to 24."""
    words = model.two_tone_words()
    times, values, open_at, span = model.tone_record(image, work, "two_tone_long", (0, 0), words)
    return spectrum(times, values, open_at, span, range(-24, 25), FLO / (4 * len(words)))


def static_codes(values, work, seed):
    """Static current of word A at every value from -63 to 63 in one draw,
    with the LO held, one value a data period from 20 ns, each read at the
    end of its period, without the pins' load, so that the currents are the
    array's own. Returns the currents in units."""
    codes = list(range(-63, 64))
    lo_start = 20 * NS + 4 * TLO * (len(codes) + 4)
    image = model.build(work, dict(values, unit=1.0, r_load=0.0), lo_start=lo_start, name="held")
    first = 20 * NS
    times, record = model.simulate(image, work, f"static{seed}", (0, 0), [(code, 0) for code in codes] + [(0, 0)],
                                   first, lo_start - 1 * NS, step_ps=100.0, seed=seed)
    # The first value reaches the cells on the data clock after the third
    # falling edge of CLK_D at or after 20 ns; each is read just before the next.
    edges = [t for t in (lo_start + (3 / 8 - 4 * k) * TLO for k in range(len(codes) + 8)) if t > first]
    edges.sort()
    found = []
    for index in range(len(codes)):
        instant = edges[index + 3] - 0.2 * NS
        found.append(fourier._interpolate(times, record, instant))
    return codes, found


def linearity(codes, currents):
    """End-point INL and DNL of one draw, in units."""
    gain = (currents[-1] - currents[0]) / (codes[-1] - codes[0])
    offset = currents[0] - gain * codes[0]
    inl = [current - (offset + gain * code) for code, current in zip(codes, currents)]
    dnl = [(later - earlier) / gain - 1 for earlier, later in zip(currents, currents[1:])]
    return inl, dnl


def fund_codes(image, work):
    """Fundamental at the codes (k, 0), k = 0 to 62, each held for eight
    data periods and read over its last four LO periods."""
    codes = list(range(0, 63, CODE_STEP))
    words = []
    for code in codes:
        words += [(code, -code)] * CODE_PERIODS
    start = model.first_falling(-2)
    stop = model.LO_START + (4.5 + 4 * CODE_PERIODS * len(codes)) * TLO
    times, values = model.simulate(image, work, "fund_codes", (0, 0), words + [(0, 0)], start, stop,
                                   record=model.LO_START)
    found = {}
    for index, code in enumerate(codes):
        first = model.LO_START + (0.5 + 4 * CODE_PERIODS * index) * TLO
        window_end = first + 4 * CODE_PERIODS * TLO
        found[code] = fourier.amplitude(times, values, FLO, window_end - 4 * TLO, window_end)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.sweeps")
    parser.add_argument("run", type=Path, help="folder of a model run, with its block decks' logs and records;"
                                               " the records are of the low range, and the high range's image"
                                               " draws and fundamental against code beside them")
    parser.add_argument("output", type=Path)
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    work = args.output.parent / (args.output.stem + "_work")
    work.mkdir(parents=True, exist_ok=True)
    try:
        values = model.parameters(args.run)
        image = model.build(work, values)
        tone = tone_spectrum(image, work)
        draws = [fourier.db(d[1] / d[-1]) for d in
                 (tone_spectrum(image, work, f"draw{seed}", seed) for seed in range(1, args.draws + 1))]
        result = {
            "run": str(args.run),
            "parameters": {name: value for name, value in values.items()},
            "tone": {str(k): v for k, v in tone.items()},
            "image_draws_dbc": draws,
            "two_tone": {str(k): v for k, v in two_tone_spectrum(image, work).items()},
            "two_tone_ideal_im3_dbc": model.ideal_two_tone(),
            "fund_codes": {str(k): v for k, v in fund_codes(image, work).items()},
        }
        static = []
        for seed in range(1, 11):
            codes, currents = static_codes(values, work, seed)
            inl, dnl = linearity(codes, currents)
            static.append({"seed": seed, "currents": currents, "inl_max": max(map(abs, inl)),
                           "dnl_max": max(map(abs, dnl))})
        result["static"] = {"codes": codes, "draws": static}

        # The high range has its own edges and load: its image over the same
        # draws and its fundamental against code
        high = model.parameters(args.run, 1)
        image = model.build(work, high, name="ashmap_model_high")
        result["high"] = {
            "parameters": dict(high),
            "image_draws_dbc": [fourier.db(d[1] / d[-1]) for d in
                                (tone_spectrum(image, work, f"high_draw{seed}", seed)
                                 for seed in range(1, args.draws + 1))],
            "fund_codes": {str(k): v for k, v in fund_codes(image, work).items()},
        }
    except (model.ModelError, RecordError) as error:
        print(f"ashmap.sweeps: {error}", file=sys.stderr)
        return 1
    args.output.write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
