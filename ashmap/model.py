# ==============================================================================
# model.py  Real-number array model, its parameters and its figures
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import fourier, ideal, post
from .lo import FLO, TLO
from .records import RecordError, read_columns, waveform

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/ashmap_half.sv", "model/ashmap_word.sv", "model/ashmap_lo.sv", "model/ashmap_model.sv",
           "rtl/ashmap_decoder.sv"]

# ------------------------------------------------------------------------------
# Timing of the model's runs
# ------------------------------------------------------------------------------
# The model holds its LO until LO_START, as the image deck does, so that the
# records are measured by the functions of ashmap.post. The transistor decks
# start their LO at 30 ns (fund) and 20 ns (timing).
LO_START = 0.1e-6
TIMING_START = 20e-9
NS = 1e-9
STEP_PS = 2.0
MISMATCH_STEP_PS = 4.0
DRAWS = 30
UNITS_DRAWN = 64
NOMINAL_UNIT = 16.129e-6

# Two tones three and five cycles in 32 data periods, each of radius 21, so
# that |I| + |Q| stays within 62
TWO_TONE_BINS = (3, 5)
TWO_TONE_PERIODS = 32
TWO_TONE_RADIUS = 21


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
def run_deck(source, work, name, extra=""):
    """Runs a transistor deck in work with the corner's header and cells.

    Relative includes are made absolute, and the deck's own text follows the
    corner's models, so that a .param of the deck can override the header's.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip().strip('"')
            line = f".include {(source.parent / target).resolve()}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    deck = work / f"{name}.sp"
    cells = kit_cells(Path(netlist).read_text(), "\n".join(body) + "\n".join(
        Path(line.split(None, 1)[1]).read_text() for line in body if line.lower().startswith(".include ")))
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *cells, *body, extra,
                               ".end", ""]))
    (work / ".spiceinit").write_text("set ngbehavior=hsa\n")
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error\b|simulation interrupted", text, re.I | re.M):
        raise ModelError(f"{deck.name}: ngspice failed, see {log}")
    return text


def kit_cells(netlist, text):
    """Subcircuits of the kit's standard cells that text uses and the cells'
    netlist does not define, from the kit's own SPICE view."""
    wanted = sorted({word for word in re.findall(r"\bsky130_fd_sc_hd__\w+", text)}
                    - set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)))
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ModelError(f"{library}: no such file")
    found = []
    for cell in wanted:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", library.read_text(), re.M | re.S | re.I)
        if not match:
            raise ModelError(f"the kit has no cell {cell}")
        found.append(match.group(0))
    return found


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ModelError(f"no value of {name} in the log")


# ------------------------------------------------------------------------------
# Parameters from the records
# ------------------------------------------------------------------------------
def crossings(times, values, level=0.0):
    """(instant, rising) of every crossing of level, in time order."""
    return sorted([(t, True) for t in post.crossings(times, values, level, True)]
                  + [(t, False) for t in post.crossings(times, values, level, False)])


def gate_timing(record, start=TIMING_START):
    """Steering instants at the switch gates of one cell of each word.

    A half steers to OUTP while P1 or P2 is on and to OUTN while N1 or N2 is
    on, so each change of leg is a zero of max(P1, P2) - max(N1, N2). Zeros
    that follow the word's LO source edges by the gate delay are LO edges, the
    one other zero of each data period is the data change. Data instants are
    given from the LO_I edge that opens their data window.
    """
    rows = read_columns(record, 32)
    times = [row[0] for row in rows]
    lines = {f"g{word}{k}": [row[2 * (8 * w + k) + 1] for row in rows]
             for w, word in enumerate("ab") for k in range(8)}
    result = {}
    for word, lag in (("a", 0.0), ("b", TLO / 4)):
        edges = {True: [], False: []}
        data = {1: [], 2: []}
        for half, base in ((1, 0), (2, 4)):
            p1, n1, p2, n2 = (lines[f"g{word}{base + k}"] for k in range(4))
            steer = [max(a, b) - max(c, d) for a, b, c, d in zip(p1, p2, n1, n2)]
            zeros = [(t, rising) for t, rising in crossings(times, steer) if t > start + 2 * TLO]
            if len(zeros) < 20:
                raise RecordError(f"word {word} half {half}: {len(zeros)} steering changes in the record")
            offsets = [((t - start - lag) % (TLO / 2), t) for t, _ in zeros]
            centre = sorted(offset for offset, _ in offsets)[len(offsets) // 2]
            for offset, t in offsets:
                if abs(offset - centre) < 60e-12:
                    source_rising = round((t - start - lag - offset) / (TLO / 2)) % 2 == 1
                    edges[source_rising].append(offset)
                else:
                    data[half].append((t - start - TLO / 2) % (4 * TLO))
        for rising in (True, False):
            if not edges[rising]:
                raise RecordError(f"word {word}: no steering change at a {'rising' if rising else 'falling'} LO edge")
            result[f"{word}_gate_{'rise' if rising else 'fall'}"] = sum(edges[rising]) / len(edges[rising])
        for half in (1, 2):
            if len(data[half]) < 4:
                raise RecordError(f"word {word} half {half}: {len(data[half])} data changes in the record")
            instants = sorted(data[half])
            result[f"{word}_gate_data{half}"] = instants[len(instants) // 2]
    return result


def word_a_edges(times, values, unit, start=LO_START, periods=(25, 26, 27)):
    """Fit of the array's two-pole response to word A's edges, read where
    word A alone steers current, at the diagonal code (62, 0) once settled.

    In steady state each pole follows the LO's square wave, so a time psi
    after an edge it stands at 1 - (1 + c) exp(-psi/tau) of its swing, with
    c = tanh(T/(4 tau)) its level at the end of the half period. The swing is
    the word's 62 units at the operating point's unit current. For every pair
    of time constants the mid level and the slow share come from least
    squares and the steps' start from their measured middles, and the pair
    with the least error is kept.
    """
    half_period = TLO / 2
    swing = 62 * unit
    step = 2e-12
    edges = []
    for period in periods:
        for rising, phase in ((False, 0.0), (True, 0.5)):
            source = start + (period + phase) * TLO
            offsets = [k * step for k in range(int(half_period / step))]
            shape = [fourier._interpolate(times, values, source + theta) for theta in offsets]
            level = 0.5 * (fourier._interpolate(times, values, source - 10e-12)
                           + fourier._interpolate(times, values, source + half_period - 10e-12))
            found = [t for t, _ in crossings(offsets, [value - level for value in shape])]
            if not found or abs(shape[-1] - shape[0]) < 0.5 * swing:
                raise RecordError(f"word A's edge at {source:.4g} s has no clean middle")
            edges.append((1.0 if rising else -1.0, offsets, shape, found[0]))

    def basis(psi, tau):
        end = math.tanh(half_period / (2 * tau))
        return 1.0 - (1.0 + end) * math.exp(-psi / tau)

    best = None
    for k in range(20):
        tau = 5e-12 * 1.25 ** k
        for m in range(16):
            tau_leg = tau * 1.3 ** (m + 1)
            if tau_leg > half_period:
                break
            lead, share = 0.7 * tau, 0.0
            for _ in range(6):
                sums = [0.0] * 5
                for polarity, offsets, shape, middle_at in edges:
                    begin = middle_at - lead
                    for theta, value in zip(offsets, shape):
                        psi, sign = (theta - begin, polarity) if theta >= begin else (theta - begin + half_period,
                                                                                      -polarity)
                        fast, slow = basis(psi, tau), basis(psi, tau_leg)
                        x, y = sign * swing * (slow - fast), value - sign * swing * fast
                        sums = [sums[0] + 1, sums[1] + x, sums[2] + x * x, sums[3] + y, sums[4] + x * y]
                count, sx, sxx, sy, sxy = sums
                spread = count * sxx - sx * sx
                share = min(max((count * sxy - sx * sy) / spread, 0.0), 1.0) if spread > 0 else 0.0
                level = (sy - share * sx) / count

                # middle of the fitted step, where it crosses the mid level
                low, high = 0.0, half_period
                for _ in range(50):
                    mid = 0.5 * (low + high)
                    if (1 - share) * basis(mid, tau) + share * basis(mid, tau_leg) < 0:
                        low = mid
                    else:
                        high = mid
                lead = 0.5 * (low + high)
            error = 0.0
            for polarity, offsets, shape, middle_at in edges:
                begin = middle_at - lead
                for theta, value in zip(offsets, shape):
                    psi, sign = (theta - begin, polarity) if theta >= begin else (theta - begin + half_period,
                                                                                  -polarity)
                    fitted = level + sign * swing * ((1 - share) * basis(psi, tau) + share * basis(psi, tau_leg))
                    error += (value - fitted) ** 2
            if best is None or error < best[0]:
                best = (error, tau, tau_leg, share, lead)

    if best is None:
        raise RecordError("no fit of word A's edges")
    _, tau, tau_leg, share, lead = best
    result = {"tau": tau, "tau_leg": tau_leg, "leg_share": share}
    for rising in (True, False):
        begins = [middle_at - lead for polarity, _, _, middle_at in edges if (polarity > 0) == rising]
        result[f"a_{'rise' if rising else 'fall'}"] = sum(begins) / len(begins)
    return result


def run_block_decks(work):
    """Runs the block decks at the corner, leaving their logs and records.
    The fund bench searches its trim code first, and the unit current is
    read at that code with the half LSB, as the fund bench runs."""
    decks = ROOT / "benches/model"
    code = printed(run_deck(ROOT / "benches/fund.sp", work, "fund"), "trim_code")
    run_deck(decks / "unit.sp", work, "unit", f".param code = {code:.0f}\n.param half = 1")
    instances = "\n".join(f"xu{k} d vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58"
                          for k in range(UNITS_DRAWN))
    control = "\n".join([".control", "set num_threads=1", "op",
                         *[f"print @m.xu{k}.msky130_fd_pr__nfet_01v8[id]" for k in range(UNITS_DRAWN)], ".endc"])
    run_deck(decks / "units.sp", work, "units", instances + "\n" + control)
    run_deck(decks / "timing.sp", work, "timing")


def parameters(work):
    """The model's parameters from the block decks' logs and records."""
    unit = printed((work / "unit.log").read_text(errors="replace"), "iu")
    text = (work / "units.log").read_text(errors="replace")
    drawn = [printed(text, f"@m.xu{k}.msky130_fd_pr__nfet_01v8[id]") for k in range(UNITS_DRAWN)]
    mean = sum(drawn) / len(drawn)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in drawn) / (len(drawn) - 1)) / mean
    gates = gate_timing(work / "timing.txt")

    # The fund bench's record holds the orthogonal code, whose fundamental
    # the model must match, and then the diagonal code, where word A steers
    # alone. Word A's edges are fitted there, and word B's follow them by the
    # LO path's own skew at the switch gates.
    times, values = waveform(work / "fund.txt")
    start = post.LO_START["fund"]
    found = dict(unit=unit, sigma=sigma, **word_a_edges(times, values, unit, start))
    for edge in ("rise", "fall"):
        found[f"b_{edge}"] = found[f"a_{edge}"] + gates[f"b_gate_{edge}"] - gates[f"a_gate_{edge}"]

    # Data instants at the current follow those at the gates by the array's
    # own delay from gate to current, taken from the LO edges of the same word
    for word in "ab":
        extra = 0.5 * (found[f"{word}_rise"] + found[f"{word}_fall"]
                       - gates[f"{word}_gate_rise"] - gates[f"{word}_gate_fall"])
        for half in (1, 2):
            found[f"{word}_data{half}"] = gates[f"{word}_gate_data{half}"] + extra
    found["transistor_orthogonal"] = fourier.amplitude(times, values, FLO, start + post.FUND_WINDOWS[0][0] * TLO,
                                                       start + post.FUND_WINDOWS[0][1] * TLO)
    return found


IDEAL = {"unit": NOMINAL_UNIT, "sigma": 0.0, "tau": 1e-15, "leg_share": 0.0, "tau_leg": 1e-12,
         "a_rise": 0.0, "a_fall": 0.0, "b_rise": 0.0, "b_fall": 0.0,
         "a_data1": 0.0, "a_data2": TLO / 4, "b_data1": 0.0, "b_data2": TLO / 4}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def build(work, values, b_gain=1.0, lo_start=LO_START, name="ashmap_model"):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    names = {"IU": values["unit"], "SIGMA": values["sigma"], "TAU": values["tau"] / NS,
             "LEG_SHARE": values["leg_share"], "TAU_LEG": values["tau_leg"] / NS,
             "A_RISE": values["a_rise"] / NS, "A_FALL": values["a_fall"] / NS,
             "A_DATA1": values["a_data1"] / NS, "A_DATA2": values["a_data2"] / NS,
             "B_RISE": values["b_rise"] / NS, "B_FALL": values["b_fall"] / NS,
             "B_DATA1": values["b_data1"] / NS, "B_DATA2": values["b_data2"] / NS,
             "B_GAIN": b_gain, "TLO": TLO / NS, "LO_START": lo_start / NS}
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "ashmap_model", "-o", str(image)]
    command += [f"-Pashmap_model.{name}={value:.9g}" for name, value in names.items()]
    command += [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("the model does not build:\n" + done.stderr)
    return image


def simulate(image, work, name, held, words, start, stop, record=0.0, step_ps=STEP_PS, seed=None):
    """Runs the model on words (A, B), held until the first falling edge of
    CLK_D after start, and returns its record of the differential current.
    The record is NAME.txt in work, so model names must not be those of the
    transistor decks' records beside them."""
    word_file = work / f"{name}.words"
    word_file.write_text("".join(f"{a} {b}\n" for a, b in [held, *words]))
    out = work / f"{name}.txt"
    command = ["vvp", "-n", str(image), f"+words={word_file}", f"+out={out}", f"+start_ns={start / NS:.6f}",
               f"+stop_ns={stop / NS:.6f}", f"+record_ns={record / NS:.6f}", f"+step_ps={step_ps}"]
    if seed is not None:
        command += ["+mismatch", f"+seed={seed}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    if done.returncode != 0 or "ashmap_model:" in done.stdout:
        raise ModelError(f"model run {name} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return waveform(out)


def first_falling(index):
    """Time of CLK_D's falling edge index, counted from the one 11/8 of a
    period after the LO starts, less a margin, as the start of a sequence."""
    return LO_START + (11 / 8 + 4 * index) * TLO - 0.1 * NS


def orthogonal(image, work):
    times, values = simulate(image, work, "model_fund", (62, -62), [(62, 0)], first_falling(2),
                             LO_START + 29 * TLO, record=LO_START - 10 * NS)
    return post.fund(times, values, LO_START)


def tone_record(image, work, name, held, words, record=None, step_ps=STEP_PS, seed=None):
    """Runs a repeating word sequence that reaches the cells half an LO
    period after the LO starts, through one whole sequence from 16 LO periods
    later. Returns the record, the window's start and its span; the record
    starts 1 ns ahead of the window unless record is given."""
    open_at = LO_START + (post.FIRST_WORD + post.SETTLE) * TLO
    span = 4 * len(words) * TLO
    times, values = simulate(image, work, name, held, words, first_falling(-2), open_at + span + 0.5 * TLO,
                             record=open_at - 1 * NS if record is None else record, step_ps=step_ps, seed=seed)
    return times, values, open_at, span


def image_tone(image, work, name="model_image", seed=None, step_ps=STEP_PS):
    record = LO_START + post.STATIC_WINDOW[0] - 5 * NS if seed is None else None
    times, values, open_at, _ = tone_record(image, work, name, (62, 0), post.IMAGE_WORDS, record, step_ps, seed)
    if seed is None:
        return post.image(times, values)
    wanted, unwanted = post.sidebands(times, values, open_at)
    return {"image_dbc": fourier.db(unwanted / wanted)}


def two_tone_words(bins=TWO_TONE_BINS, periods=TWO_TONE_PERIODS, radius=TWO_TONE_RADIUS):
    words = []
    for sample in range(periods):
        i = sum(radius * math.cos(2 * math.pi * k * sample / periods) for k in bins)
        q = sum(radius * math.sin(2 * math.pi * k * sample / periods) for k in bins)
        i, q = round(i), round(q)
        if abs(i) + abs(q) > 62:
            raise ModelError(f"two-tone sample {sample}: |I|+|Q| = {abs(i) + abs(q)} exceeds 62")
        words.append((i + q, q - i))
    return words


def im3(times, values, start, bins=TWO_TONE_BINS, periods=TWO_TONE_PERIODS):
    """Worst third-order product against the weaker tone, both at LO - f."""
    rate = FLO / 4 / periods
    span = 4 * periods * TLO
    low, high = bins
    tones = [fourier.amplitude(times, values, FLO - k * rate, start, start + span) for k in bins]
    products = [fourier.amplitude(times, values, FLO - k * rate, start, start + span)
                for k in (2 * low - high, 2 * high - low)]
    return fourier.db(max(products) / min(tones))


def two_tone(image, work):
    times, values, open_at, _ = tone_record(image, work, "model_two_tone", (0, 0), two_tone_words())
    return im3(times, values, open_at)


def ideal_two_tone():
    """IM3 of the same words on square LOs, the floor set by rounding."""
    words = two_tone_words()
    times, values = ideal.record(words)
    stop = len(words) * ideal.DATA_PERIOD
    return im3([0.0, *times, stop], [values[0], *values, values[-1]], 0.0)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ashmap.model")
    parser.add_argument("--hold", action="store_true",
                        help="only the data instants from the gates, and the image without mismatch")
    args = parser.parse_args(argv)
    work = work_folder()
    try:
        if args.hold:
            run_deck(ROOT / "benches/model/timing.sp", work, "timing")
            gates = gate_timing(work / "timing.txt")
            values = dict(IDEAL)
            for word in "ab":
                for half in (1, 2):
                    values[f"{word}_data{half}"] = gates[f"{word}_gate_data{half}"]
                values[f"{word}_rise"], values[f"{word}_fall"] = gates[f"{word}_gate_rise"], gates[f"{word}_gate_fall"]
            # The array's response filters both sidebands alike, so any short
            # time constant serves the image
            values["tau"] = 20e-12
            image = build(work, values)
            found = image_tone(image, work)
            report({"image_dbc": found["image_dbc"],
                    "data_split_ps": 1e12 * (values["a_data2"] - values["a_data1"])})
            return 0

        run_block_decks(work)
        values = parameters(work)
        image = build(work, values)
        fund = orthogonal(image, work)
        tone = image_tone(image, work)
        worst = max(image_tone(image, work, f"model_draw{seed}", seed, MISMATCH_STEP_PS)["image_dbc"]
                    for seed in range(1, DRAWS + 1))
        figures = {
            "fund_err_db": abs(fourier.db(fund["orthogonal_ma"] * 1e-3 / values["transistor_orthogonal"])),
            "im3_dbc": two_tone(image, work),
            "image_mm_dbc": worst,
            "image_dbc": tone["image_dbc"],
            "ratio_db": fund["ratio_db"],
            "orthogonal_ma": fund["orthogonal_ma"],
            "transistor_orthogonal_ma": values["transistor_orthogonal"] * 1e3,
            "iu_ua": values["unit"] * 1e6,
            "unit_sigma_pct": values["sigma"] * 100,
            "tau_ps": values["tau"] * 1e12,
            "leg_share_pct": values["leg_share"] * 100,
            "tau_leg_ps": values["tau_leg"] * 1e12,
            "data_split_ps": (values["a_data2"] - values["a_data1"]) * 1e12,
        }
        report(figures)
    except (ModelError, RecordError, subprocess.TimeoutExpired) as error:
        print(f"ashmap.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
