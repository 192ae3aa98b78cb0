# ==============================================================================
# compare.py  The model's image bench against the transistors' at one corner
# ==============================================================================
#
# python3 -m ashmap.compare IMAGE_RUN MODEL_RUN OUTPUT
#
# IMAGE_RUN holds the image bench's runs of one corner in both ranges (as
# `signoff sim ... image --corner tt` leaves them, CORNER_range_R),
# MODEL_RUN the model bench's run of the same corner. In each range the model
# is built on that range's parameters and runs the image bench's words; its
# image and wanted sideband are set against the transistors', by the same
# functions of ashmap.post. The comparison is recorded, met or not: the
# model's image within IMAGE_DB of the transistors' and its wanted sideband
# within WANTED_DB.

import argparse
import json
import sys
from pathlib import Path

from . import fourier, model, post
from .records import RecordError, waveform

IMAGE_DB = 3.0
WANTED_DB = 0.1


def compare(image_run, model_run, corner="tt", ranges=model.RANGES):
    found = {}
    for rng in ranges:
        # signoff names a run CORNER_range_R, or CORNER_range_R.0 where the
        # range was given on the command line
        names = [f"{corner}_range_{rng}", f"{corner}_range_{rng}.0"]
        records = [Path(image_run) / name / "image.txt" for name in names]
        found_records = [record for record in records if record.is_file()]
        if not found_records:
            raise RecordError(f"{records[0]}: no such record (nor {names[1]})")
        record = found_records[0]
        transistors = post.image(*waveform(record))
        values = model.parameters(Path(model_run), rng)
        work = model.folder_of(Path(model_run), rng)
        image = model.build(work, values, name="compare")
        modelled = model.image_tone(image, work, "model_compare")
        image_diff = modelled["image_dbc"] - transistors["image_dbc"]
        wanted_diff = fourier.db(modelled["wanted_ma"] / transistors["wanted_ma"])
        found[f"range_{rng}"] = {
            "transistors": transistors, "model": modelled,
            "image_diff_db": image_diff, "wanted_diff_db": wanted_diff,
            "met": abs(image_diff) <= IMAGE_DB and abs(wanted_diff) <= WANTED_DB,
            "code": values["code"],
        }
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.compare")
    parser.add_argument("image_run", type=Path, help="folder of the image bench's runs, CORNER_range_R inside")
    parser.add_argument("model_run", type=Path, help="folder of the model bench's run at the same corner")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        found = compare(args.image_run, args.model_run, args.corner)
    except (model.ModelError, RecordError) as error:
        print(f"ashmap.compare: {error}", file=sys.stderr)
        return 1
    found["corner"] = args.corner
    found["limits"] = {"image_db": IMAGE_DB, "wanted_db": WANTED_DB}
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(json.dumps(found, indent=1) + "\n")
    for rng in model.RANGES:
        entry = found[f"range_{rng}"]
        print(f"range {rng} (code {entry['code']:.0f}): image {entry['model']['image_dbc']:.2f} dBc (model) against "
              f"{entry['transistors']['image_dbc']:.2f} dBc (transistors), {entry['image_diff_db']:+.2f} dB; wanted "
              f"{entry['model']['wanted_ma']:.4f} mA against {entry['transistors']['wanted_ma']:.4f} mA, "
              f"{entry['wanted_diff_db']:+.3f} dB: {'met' if entry['met'] else 'missed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
