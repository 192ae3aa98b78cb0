# ==============================================================================
# tones.py  Image bench figures over a list of tones
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ideal, post
from .records import RecordError, waveform
from .stimulus import bit_sources, tone_words

# ------------------------------------------------------------------------------
# Tones and sources
# ------------------------------------------------------------------------------
# Radius, phase offset in degrees and direction. The bench's own tone comes
# first as the reference; it must reproduce the sign-off run's figures.
TONES = (
    (43, 0.0,   True),
    (43, 22.5,  True),
    (43, 0.0,   False),
    (30, 11.25, True),
    (20, 0.0,   True),
    (10, 33.75, False),
)

SIGNOFF_RUN = Path("build/signoff/ashmapbias.sim.image")
TRIM_CODE = re.compile(r"^trim_code\s*=\s*(\S+)", re.MULTILINE)
RELTOL = re.compile(r"^\.option\b.*\breltol=(\S+)", re.MULTILINE | re.IGNORECASE)

# Name, width and format of each column of the table
COLUMNS = (("radius",        6,  "d"),
           ("phase",         6,  ".2f"),
           ("tone",          5,  "s"),
           ("code",          4,  "s"),
           ("static_ma",     9,  ".4f"),
           ("wanted_ma",     9,  ".4f"),
           ("expected_ma",   11, ".4f"),
           ("wanted_err_db", 13, ".3f"),
           ("image_dbc",     9,  ".2f"))


class ToneError(RuntimeError):
    pass


def direction(upper):
    return "upper" if upper else "lower"


def folder_name(radius, phase_deg, upper):
    return f"r{radius}_p{phase_deg:g}_{direction(upper)}"


def source_folder(signoff_run, corner, rng):
    # signoff names a run CORNER_range_R, or CORNER_range_R.0 where the range
    # was given on the command line
    spec = Path(signoff_run) / "spec" / "image"
    for name in (f"{corner}_range_{rng}", f"{corner}_range_{rng}.0"):
        if (spec / name / "run.sp").is_file():
            return spec / name
    raise ToneError(f"{spec}/{corner}_range_{rng}: no run deck; "
                    f"run `signoff sim signoff/ashmapbias.toml image --corner {corner}` first")


# ------------------------------------------------------------------------------
# Deck with a tone of its own
# ------------------------------------------------------------------------------
def swap_bits(deck, words):
    """The deck with its decoded bit sources replaced by those of words.

    The deck's sources must be exactly the bench's own tone at the bench's
    LO start, so that a stale or edited deck is refused instead of giving
    figures for a tone other than the one named.
    """
    lines = deck.split("\n")
    found = [number for number, line in enumerate(lines) if line.startswith("vd_")]
    if not found or found[-1] - found[0] + 1 != len(found):
        raise ToneError("the deck holds no single block of decoded bit sources (vd_...)")
    first, last = found[0], found[-1] + 1
    lo_start = post.LO_START["image"]
    if lines[first:last] != bit_sources(post.IMAGE_WORDS, lo_start):
        raise ToneError("the deck's bit sources are not the image bench's own tone")
    lines[first:last] = bit_sources(words, lo_start)
    return "\n".join(lines)


def prepare(source, folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(source / "cells.spice", folder / "cells.spice")
    for stale in ("image.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)


def simulate(folder, spiceinit):
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(spiceinit.resolve()))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise ToneError(f"{folder}: ngspice exit code {done.returncode}, see run.log")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(folder, radius, phase_deg, upper):
    words = tone_words(radius, phase=math.radians(phase_deg), upper=upper)
    found = post.image(*waveform(folder / "image.txt"), words, upper)
    codes = TRIM_CODE.findall((folder / "run.log").read_text())
    ideal_wanted = ideal.sidebands(words)[0 if upper else 1]
    found.update(radius=radius, phase=phase_deg, tone=direction(upper), code=codes[-1] if codes else "?",
                 expected_ma=found["static_ma"] * ideal_wanted / post.STATIC_UNITS)
    return found


def table(rows):
    lines = ["  ".join(f"{name:>{width}}" for name, width, _ in COLUMNS)]
    for row in rows:
        lines.append("  ".join(f"{row[name]:>{width}{form}}" for name, width, form in COLUMNS))
    return "\n".join(lines)


def study(signoff_run, out, corner, rng, tones, jobs=1, reuse=False):
    source = source_folder(signoff_run, corner, rng)
    spiceinit = Path(signoff_run) / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        raise ToneError(f"{spiceinit}/.spiceinit: missing; the deck must run with signoff's settings")
    base = Path(out) / f"{corner}_range_{rng}"
    local_init = base / "spice"
    local_init.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit / ".spiceinit", local_init / ".spiceinit")

    def one(tone):
        radius, phase_deg, upper = tone
        folder = base / folder_name(*tone)
        words = tone_words(radius, phase=math.radians(phase_deg), upper=upper)
        deck = swap_bits((source / "run.sp").read_text(), words)
        kept = (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == deck \
            and (folder / "image.txt").is_file()
        if not (reuse and kept):
            prepare(source, folder, deck)
            simulate(folder, local_init)
        return figures(folder, *tone)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, tones))
    reltol = RELTOL.findall((source / "run.sp").read_text())
    extracted = "* ashmap_core, extracted" in (source / "cells.spice").read_text(errors="replace")
    heading = (f"{corner} range {rng}, reltol {reltol[-1] if reltol else 'default'}, "
               f"core {'extracted' if extracted else 'schematic'}, decks from {source}")
    return heading, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.tones")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--range", type=int, choices=(0, 1), default=0)
    parser.add_argument("--run", type=Path, required=True, help="folder for the tones' runs")
    parser.add_argument("--signoff-run", type=Path, default=SIGNOFF_RUN,
                        help="output of `signoff sim ... image`, holding spec/image/CORNER_range_R")
    parser.add_argument("--tones", type=int, default=len(TONES), help="the first N tones of the list")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1,
                        help="runs at once; each holds about 3 GB")
    parser.add_argument("--reuse", action="store_true", help="keep a record whose deck is unchanged")
    args = parser.parse_args(argv)

    try:
        heading, rows = study(args.signoff_run, args.run, args.corner, args.range, TONES[:args.tones],
                              args.jobs, args.reuse)
    except (ToneError, RecordError) as error:
        print(f"ashmap.tones: {error}", file=sys.stderr)
        return 1
    text = f"{heading}\n{table(rows)}\n"
    (args.run / f"{args.corner}_range_{args.range}" / "tones.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
