# ==============================================================================
# datasheet.py  Datasheet of ashmapbias from a sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
RESULT = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
VDDIO_TT = 3.3


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def rows_of(*paths):
    """Spec rows of the configuration files, in file order."""
    rows = []
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        rows += data.get("spec", [])
    return rows


def values_of(path):
    """Figures of values.csv as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number")
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line.get("netlist", "")))
    return found


def printed(run, bench):
    """Figures that each run of a bench printed, as {where: {name: [values]}}."""
    folder = Path(run) / "spec" / bench
    found = {}
    for log in sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/command.log")):
        names = found.setdefault(log.parent.name, {})
        for line in log.read_text(errors="replace").splitlines():
            match = RESULT.match(line.strip())
            if match:
                try:
                    names.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    pass
    return found


def source_of(run, bench):
    """Which netlist a bench simulated: the drawn core extracted or every
    block from its schematic, read from the cells of its first run."""
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return None
    return "extracted" if "extracted by Magic" in cells[0].read_text(errors="replace") else "schematic"


def corner_of(where):
    return where.split()[0]


def number(value):
    """Four significant digits, whole numbers as they are."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def cell_text(entries, row):
    """Worst value at a corner; a range where several runs give values."""
    values = [value for _, value, _, _ in entries]
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def met(entries, row):
    for _, value, _, _ in entries:
        if "min" in row and value < row["min"]:
            return False
        if "max" in row and value > row["max"]:
            return False
    return True


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def table(header, lines):
    """A list-table in reStructuredText."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append("   * - " + str(line[0]))
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def results_table(rows, values, sources):
    lines = []
    for row in rows:
        entries = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        kind = "model" if bench.startswith("model") else sources.get(bench) or "logic"
        cells = {"schematic": "", "extracted": "", "model": "", "logic": ""}
        if entries:
            by_corner = []
            for corner in CORNERS:
                at = [entry for entry in entries if corner_of(entry[0]) == corner]
                if at:
                    by_corner.append(cell_text(at, row))
            cells[kind] = " / ".join(by_corner)
        if not entries:
            status = "not measured"
        elif row.get("stretch"):
            status = "met (stretch)" if met(entries, row) else "missed (stretch)"
        else:
            status = "met" if met(entries, row) else "missed"
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append([f"{row['name']}{unit}", limit_text(row), cells["schematic"], cells["extracted"],
                      cells["model"] or cells["logic"], status])
    return table(["Row", "Limit", "Schematic", "Extracted core", "Model or logic", "Status"], lines)


def rf_codes(run):
    """Trim code that each RF bench searched and ran at, by corner."""
    lines = []
    runs = {bench: printed(run, bench) for bench in ("fund", "image", "power")}
    for corner in CORNERS:
        line = [corner]
        for bench, where in (("fund", "range_0"), ("fund", "range_1"), ("image", "range_0"),
                             ("image", "range_1"), ("power", None)):
            key = corner if where is None else f"{corner}_{where}"
            codes = runs[bench].get(key, {}).get("trim_code")
            line.append(f"{codes[-1]:.0f}" if codes else "not run")
        lines.append(line)
    return lines


def statistics_line(name, samples, unit):
    if len(samples) < 2:
        return [name, unit, "", "", "", ""]
    return [name, unit, number(statistics.mean(samples)), number(statistics.stdev(samples)),
            number(min(samples)), number(max(samples))]


def spread_line(name, samples):
    return statistics_line(name, samples, str(len(samples)))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plots(run, sweeps, folder):
    """Draws the datasheet's curves; returns the names written."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(folder / name, dpi=90)
        plt.close(figure)
        written.append(name)

    if sweeps:
        for key, name, title in (("tone", "datasheet_tone.png", "LO/32 tone, model at tt"),
                                 ("two_tone", "datasheet_two_tone.png", "Two tones, model at tt")):
            spectrum = {int(k): v for k, v in sweeps[key].items()}
            peak = max(spectrum.values())
            figure, axes = plt.subplots(figsize=(6, 3))
            offsets = sorted(spectrum)
            axes.vlines(offsets, -120, [20 * math.log10(max(spectrum[k] / peak, 1e-6)) for k in offsets])
            axes.set_ylim(-100, 5)
            axes.set_xlabel("offset from the LO (tone bins)")
            axes.set_ylabel("dBc")
            axes.set_title(title)
            save(figure, name)

        codes = sorted(int(k) for k in sweeps["fund_codes"])
        figure, axes = plt.subplots(figsize=(6, 3))
        axes.plot(codes, [1e3 * sweeps["fund_codes"][str(k)] for k in codes], "o-", markersize=3)
        axes.set_xlabel("code (k, 0)")
        axes.set_ylabel("fundamental (mA)")
        axes.set_title("Fundamental against code, model at tt")
        save(figure, "datasheet_fund_code.png")

    drift = printed(run, "drift")
    if drift:
        figure, axes = plt.subplots(figsize=(6, 3))
        for corner in CORNERS:
            figures = drift.get(corner, {})
            if all(name in figures for name in ("fs_cold_ma", "fs_room_ma", "fs_hot_ma")):
                axes.plot([-40, 27, 125], [figures[name][-1] for name in ("fs_cold_ma", "fs_room_ma", "fs_hot_ma")],
                          "o-", label=corner)
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("full scale, low range (mA)")
        axes.set_title("Full scale with the code trimmed at 27 C")
        axes.legend()
        save(figure, "datasheet_fs_temperature.png")

    ratio = printed(run, "ratio")
    if ratio:
        figure, axes = plt.subplots(figsize=(6, 3))
        for corner in CORNERS:
            codes = [figures["ideal_code_low"][-1] for where, figures in ratio.items()
                     if where.startswith(corner + "_sample") and "ideal_code_low" in figures]
            if codes:
                axes.hist(codes, bins=20, range=(0, 31), alpha=0.5, label=corner)
        axes.set_xlabel("ideal trim code, low range")
        axes.set_ylabel("samples")
        axes.set_title("Trim code over mismatch")
        axes.legend()
        save(figure, "datasheet_trim_code.png")
    return written


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def write(run, core_run, sweeps_path, revision, output, records_run="the same sign-off at tt", compare_path=None,
          compare_run="make model-compare on the same revision"):
    rows = rows_of(ROOT / "signoff/ashmapbias.limits.toml", ROOT / "signoff/ashmapbias.toml")
    core_rows = rows_of(ROOT / "signoff/ashmap_core.limits.toml")
    values = values_of(Path(run) / "spec/values.csv")
    core_values = values_of(Path(core_run) / "spec/values.csv")
    sources = {}
    for bench in {row["figure"].split(".")[0] for row in rows}:
        found = source_of(run, bench)
        if found:
            sources[bench] = found
    sweeps = json.loads(Path(sweeps_path).read_text()) if sweeps_path else None
    compared = json.loads(Path(compare_path).read_text()) if compare_path else None
    template = (ROOT / "doc/datasheet.in.rst").read_text()

    results = results_table(rows, values, sources)
    results += "\nThe drawn core's own row is judged in its analog configuration.\n\n"
    results += results_table(core_rows, core_values, {row["figure"].split(".")[0]: "extracted" for row in core_rows})

    # spread before trim and trim codes
    ratio = printed(run, "ratio")
    trim = printed(run, "trim")
    spread = []
    for corner in CORNERS:
        for key, name in (("ifs_low_untrimmed_ma", "low range (mA)"), ("ifs_high_untrimmed_ma", "high range (mA)")):
            samples = [figures[key][-1] for where, figures in ratio.items()
                       if where.startswith(corner + "_sample") and key in figures]
            spread.append(spread_line(f"{corner}, {name}", samples))
    spread_table = table(["Corner and range", "Samples", "Mean", "Sigma", "Least", "Greatest"], spread)
    codes = []
    for corner in CORNERS:
        figures = trim.get(corner, {})
        codes.append([corner] + [f"{figures[name][-1]:.0f}" if name in figures else ""
                                 for name in ("code_low", "code_high")]
                     + [number(max(figures[name], key=lambda value: abs(value / target - 1))) if name in figures
                        else "" for name, target in (("ifs_low_ma", 1.0), ("ifs_high_ma", 4.0))])
    codes_table = table(["Corner", "Code, low range", "Code, high range", "Full scale, low (mA)",
                         "Full scale, high (mA)"], codes)
    rf_codes_table = table(["Corner", "fund, low", "fund, high", "image, low", "image, high", "power, high"],
                           rf_codes(run))

    # mismatch statistics
    mismatch = []
    for row in rows:
        if row.get("samples"):
            for corner in row.get("corners", ["tt"]):
                samples = [value for where, value, _, _ in values.get(row["name"], [])
                           if corner_of(where) == corner and "sample" in where]
                mismatch.append(statistics_line(f"{row['name']}, {corner}", samples, row.get("unit", "")))
    mismatch_table = table(["Row and corner", "Unit", "Mean", "Sigma", "Least", "Greatest"], mismatch)

    # power by supply
    power = printed(run, "power").get("tt", {})
    high = trim.get("tt", {}).get("ifs_high_ma")
    if "pdc_mw" in power and "pcore_mw" in power and high:
        total, core = power["pdc_mw"][-1], power["pcore_mw"][-1]
        units = sum(high) / len(high) / 62 * 126 * VDDIO_TT
        power_table = table(["Supply and part", "Power (mW)", "Source"], [
            ["VDD: reference, trim DAC, master stack, comparator, LO and clock buffers, cell logic", number(core),
             "power bench"],
            ["VDDIO: the 126 array units", number(units),
             "trimmed unit current of the trim bench, times 126 units and 3.3 V"],
            ["VDDIO: keep-alive currents and the cascode bias branch", number(total - core - units),
             "the rest of VDDIO"],
            ["total", number(total), "power bench"]])
    else:
        power_table = "The power bench printed no split by supply in this run.\n"

    # start-up and stability
    startup = []
    for name, title in (("startup", "99 % of the reference current after the ramp (us)"),
                        ("ref_stability", "phase margin of the reference loop (deg)"),
                        ("supply", "largest voltage on a thin-oxide device (V)")):
        entries = values.get(name, [])
        startup.append([title] + [cell_text([entry for entry in entries if corner_of(entry[0]) == corner], {})
                                  for corner in CORNERS])
    startup_table = table(["Figure", "tt", "ss_cold", "ff_hot"], startup)

    # model
    model_lines = []
    model_runs = printed(run, "model")
    for corner in CORNERS:
        figures = model_runs.get(corner, {})
        for rng in (0, 1):
            names = [f"trim_code_range{rng}", f"iu_ua_range{rng}"]
            names += [f"{word}_{name}_range{rng}" for word in "ab" for name in ("tau_ps", "leg_share_pct", "tau_leg_ps")]
            names += [f"g_out_us_range{rng}", f"c_out_ff_range{rng}"]
            names += [f"orthogonal_ma_range{rng}", f"transistor_orthogonal_ma_range{rng}", f"fund_err_db_range{rng}"]
            model_lines.append([corner, "low" if rng == 0 else "high"]
                               + [number(figures[name][-1]) if name in figures else "" for name in names])
    model_table = table(["Corner", "Range", "Trim code", "Unit (uA)", "A: switch tau (ps)", "A: leg share (%)",
                         "A: leg tau (ps)", "B: switch tau (ps)", "B: leg share (%)", "B: leg tau (ps)",
                         "Output G (uS)", "Output C (fF)", "Fundamental, model (mA)", "Fundamental, transistors (mA)", "Error (dB)"], model_lines)
    if sweeps:
        draws = sweeps["image_draws_dbc"]
        static = sweeps["static"]["draws"]
        long_text = textwrap.fill(f"Over {len(draws)} mismatch draws the model's image of the LO/32 tone lies between "
                     f"{number(min(draws))} and {number(max(draws))} dBc (mean {number(statistics.mean(draws))} dBc). "
                     f"The two-tone record's worst third-order product is "
                     f"{number(two_tone_im3(sweeps))} dBc against the weaker tone; the same words on ideal "
                     f"square LOs give {number(sweeps['two_tone_ideal_im3_dbc'])} dBc, the floor set by rounding "
                     f"the words. Over {len(static)} draws of the static sweep of word A the end-point INL is at "
                     f"most {number(max(d['inl_max'] for d in static))} LSB and the DNL at most "
                     f"{number(max(d['dnl_max'] for d in static))} LSB.", 79) + "\n"
        long_text = (textwrap.fill("These records are of the low range. The two-tone record runs without "
                                   "mismatch and carries no nonlinearity of the array's own: the model's edges "
                                   "and load are linear, and its difference from the rounding floor comes from "
                                   "the load's gain across the two tones.", 79) + "\n") + "\n" + long_text
        if "high" in sweeps:
            high = sweeps["high"]["image_draws_dbc"]
            long_text += "\n" + textwrap.fill(
                f"In the high range, with its own edges and load, the image over the same {len(high)} draws lies "
                f"between {number(min(high))} and {number(max(high))} dBc (mean {number(statistics.mean(high))} "
                f"dBc).", 79) + "\n"
        long_text += ("\nThe long records come from `make model-records`, on the parameters that the\n"
                      f"model bench took in {records_run}.\n\n"
                      ".. image:: datasheet_tone.png\n\n"
                      ".. image:: datasheet_two_tone.png\n\n"
                      ".. image:: datasheet_fund_code.png\n")
    else:
        long_text = "The long model records were not made for this datasheet.\n"

    if compared:
        lines = []
        for rng in (0, 1):
            entry = compared[f"range_{rng}"]
            lines.append(["low" if rng == 0 else "high", f"{entry['code']:.0f}",
                          number(entry["transistors"]["image_dbc"]), number(entry["model"]["image_dbc"]),
                          number(entry["image_diff_db"]), number(entry["transistors"]["wanted_ma"]),
                          number(entry["model"]["wanted_ma"]), number(entry["wanted_diff_db"]),
                          "met" if entry["met"] else "missed"])
        compare_table = (textwrap.fill(f"The comparison below comes from {compare_run}.", 79) + "\n\n"
                         + table(["Range", "Trim code", "Image, transistors (dBc)", "Image, model (dBc)",
                                  "Difference (dB)", "Wanted, transistors (mA)", "Wanted, model (mA)",
                                  "Difference (dB)", "Within 3 dB and 0.1 dB"], lines))
    else:
        compare_table = "The comparison with the image bench was not made for this datasheet.\n"

    written = plots(run, sweeps, Path(output).parent)
    text = template.format(revision=revision, results=results, rf_codes_table=rf_codes_table,
                           spread_table=spread_table, codes_table=codes_table,
                           mismatch_table=mismatch_table, power_table=power_table, startup_table=startup_table, model_table=model_table,
                           long_text=long_text, records_run=records_run,
                           compare_table=compare_table)
    header = (".. Written by python3 -m ashmap.datasheet (make datasheet) from the sign-off run of revision "
              f"{revision}; edit doc/datasheet.in.rst or that module, not this file.\n\n")
    Path(output).write_text(header + text)
    return written


def two_tone_im3(sweeps):
    from .model import TWO_TONE_BINS
    spectrum = {int(k): v for k, v in sweeps["two_tone"].items()}
    low, high = TWO_TONE_BINS
    tones = [spectrum[-low], spectrum[-high]]
    products = [spectrum[-(2 * low - high)], spectrum[-(2 * high - low)]]
    return 20 * math.log10(max(products) / min(tones))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.datasheet")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/ashmapbias")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build/signoff/ashmap_core")
    parser.add_argument("--sweeps", type=Path)
    parser.add_argument("--compare", type=Path, help="the model's comparison with the image bench (make model-compare)")
    parser.add_argument("--compare-run", default="make model-compare on the same revision",
                        help="words naming the runs that the comparison took")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--output", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--records-run", default="the same sign-off at tt",
                        help="words naming the model run whose parameters the long records took")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.core_run, args.sweeps, args.revision, args.output, args.records_run, args.compare,
              args.compare_run)
    except (DatasheetError, OSError, KeyError) as error:
        print(f"ashmap.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
