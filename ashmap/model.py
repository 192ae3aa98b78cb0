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
SOURCES = ["model/ashmap_half.sv", "model/ashmap_word.sv", "model/ashmap_lo.sv", "model/ashmap_response.sv",
           "model/ashmap_load.sv", "model/ashmap_model.sv", "rtl/ashmap_decoder.sv"]

# ------------------------------------------------------------------------------
# Timing of the model's runs
# ------------------------------------------------------------------------------
# The model holds its LO until LO_START, as the image deck does, so that the
# records are measured by the functions of ashmap.post. The transistor decks
# start their LO at 10 ns (orthogonal) and 20 ns (timing); the edges deck
# makes word A's LO edges at 10 and 14 ns and word B's at 18 and 22 ns. The
# model is judged at the orthogonal code 4 to 8 LO periods after the LO
# starts, in its own run and in the transistors'.
LO_START = 0.1e-6
TIMING_START = 20e-9
ORTHOGONAL_START = 10e-9
ORTHOGONAL_WINDOW = (4, 8)
EDGE_SOURCES = {"a": 10e-9, "b": 18e-9}
EDGE_HOLD = 4e-9
EDGE_SPAN = 3e-9
RANGES = (0, 1)
# The balun's resistance in each range, as the top-level benches load the pins
LOAD = {0: 50.0, 1: 12.0}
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


def step_response(psi, tau, tau_leg, share):
    """Fraction of a step that the pins carry psi after the step starts."""
    if psi < 0:
        return 0.0
    return 1.0 - (1.0 - share) * math.exp(-psi / tau) - share * math.exp(-psi / tau_leg)


def isolated_edges(times, values, source, hold=EDGE_HOLD, span=EDGE_SPAN, step=2e-12):
    """A word's two isolated LO edges in the edges deck's record: the LO
    falls at source and rises hold later. Each edge is given as its offsets
    from the LO source edge and its shape, the pin current less the static
    level before the edge, over the step between the static levels before
    and after it. The levels are read over the last nanosecond of each hold,
    where the LO has been still for 3 ns, so the swing is the cell's static
    current and nothing is fitted to it."""
    edges = []
    for rising, at in ((False, source), (True, source + hold)):
        before = fourier.mean(times, values, at - 1e-9, at - 50e-12)
        after = fourier.mean(times, values, at + hold - 1e-9, at + hold - 50e-12)
        swing = after - before
        if abs(swing) < 1e-6:
            raise RecordError(f"the LO edge at {at:.4g} s moves the pin current by {swing:.3g} A only")
        offsets = [-0.2e-9 + k * step for k in range(int((span + 0.2e-9) / step))]
        shape = [(fourier._interpolate(times, values, at + theta) - before) / swing for theta in offsets]
        found = [t for t, _ in crossings(offsets, [value - 0.5 for value in shape])]
        if not found:
            raise RecordError(f"the LO edge at {at:.4g} s has no middle")
        edges.append((rising, offsets, shape, found[0], abs(swing) / 2))
    return edges


def word_edges(times, values, source, hold=EDGE_HOLD):
    """Fit of one word's edge response to its isolated edges.

    The shape runs from 0 before the edge to 1 at the static level after it,
    so the fit has no level or swing of its own: only the two time constants,
    the slow share and the start of each edge. For every pair of time
    constants the share comes from least squares and each edge's start from
    its measured middle, and the pair with the least error is kept.
    """
    edges = isolated_edges(times, values, source, hold)

    def evaluate(tau, tau_leg):
        leads, share = [0.7 * tau, 0.7 * tau], 0.0
        for _ in range(5):
            sxx = sxy = 0.0
            for (rising, offsets, shape, middle, _), lead in zip(edges, leads):
                begin = middle - lead
                for theta, value in zip(offsets, shape):
                    psi = theta - begin
                    if psi < 0:
                        continue
                    fast, slow = math.exp(-psi / tau), math.exp(-psi / tau_leg)
                    x, y = fast - slow, value - (1.0 - fast)
                    sxx, sxy = sxx + x * x, sxy + x * y
            share = min(max(sxy / sxx, 0.0), 1.0) if sxx > 0 else 0.0
            low, high = 0.0, EDGE_SPAN
            for _ in range(50):
                mid = 0.5 * (low + high)
                if step_response(mid, tau, tau_leg, share) < 0.5:
                    low = mid
                else:
                    high = mid
            leads = [0.5 * (low + high)] * 2
        error = count = 0
        for (rising, offsets, shape, middle, _), lead in zip(edges, leads):
            begin = middle - lead
            for theta, value in zip(offsets, shape):
                error += (value - step_response(theta - begin, tau, tau_leg, share)) ** 2
                count += 1
        return error, tau, tau_leg, share, leads, count

    # A coarse grid of the two time constants, then a finer search about the
    # best pair, the slow one always at least 1.1 times the fast one
    best = None
    for k in range(24):
        tau = 4e-12 * 1.22 ** k
        for m in range(20):
            tau_leg = tau * 1.3 ** (m + 1)
            if tau_leg > hold / 5:
                break
            found = evaluate(tau, tau_leg)
            if best is None or found[0] < best[0]:
                best = found
    if best is None:
        raise RecordError("no fit of the word's edges")
    for factor in (1.1, 1.03, 1.01):
        moved = True
        while moved:
            moved = False
            for scale_fast, scale_slow in ((factor, 1), (1 / factor, 1), (1, factor), (1, 1 / factor)):
                tau, tau_leg = best[1] * scale_fast, best[2] * scale_slow
                if tau_leg < 1.1 * tau or tau_leg > hold / 5:
                    continue
                found = evaluate(tau, tau_leg)
                if found[0] < best[0]:
                    best, moved = found, True
    error, tau, tau_leg, share, leads, count = best
    result = {"tau": tau, "tau_leg": tau_leg, "leg_share": share, "fit_rms": math.sqrt(error / count),
              "static": sum(edge[4] for edge in edges) / len(edges)}
    for (rising, _, _, middle, _), lead in zip(edges, leads):
        result["rise" if rising else "fall"] = middle - lead
    return result


def folder_of(work, rng):
    folder = work / f"range_{rng}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_block_decks(work, ranges=RANGES):
    """Runs the decks at the corner, leaving their logs and records.

    In each range the search deck finds the trim code by the SAR's rule on
    operating points of the current chain, the array and the comparator, as
    the RF benches do on the whole top level. The transistors' orthogonal
    deck then runs the orthogonal code over its own window at that code with
    the half LSB, and the model is judged against it. The block decks run at
    the same code: the unit current by an operating point of the static
    array, its output admittance at the pins by a small-signal run, and the
    isolated LO edges of one cell of each word. The unit sources' mismatch
    and the gates' timing are read once at the corner.
    """
    decks = ROOT / "benches/model"
    for rng in ranges:
        folder = folder_of(work, rng)
        code = printed(run_deck(decks / "search.sp", folder, "search", f".param range = {rng}"), "trim_code")
        at_code = f".param range = {rng}\n.param code = {code:.0f}\n.param half = 1"
        run_deck(decks / "orthogonal.sp", folder, "orthogonal", at_code)
        run_deck(decks / "unit.sp", folder, "unit", at_code)
        run_deck(decks / "output.sp", folder, "output", at_code)
        run_deck(decks / "edges.sp", folder, "edges", at_code)
    instances = "\n".join(f"xu{k} d vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58"
                          for k in range(UNITS_DRAWN))
    control = "\n".join([".control", "set num_threads=1", "op",
                         *[f"print @m.xu{k}.msky130_fd_pr__nfet_01v8[id]" for k in range(UNITS_DRAWN)], ".endc"])
    run_deck(decks / "units.sp", work, "units", instances + "\n" + control)
    run_deck(decks / "timing.sp", work, "timing")


def parameters(work, rng=0):
    """The model's parameters in one range from the block decks' logs and
    records, with the transistors' orthogonal fundamental beside them."""
    folder = folder_of(work, rng)
    unit = printed((folder / "unit.log").read_text(errors="replace"), "iu")
    text = (work / "units.log").read_text(errors="replace")
    drawn = [printed(text, f"@m.xu{k}.msky130_fd_pr__nfet_01v8[id]") for k in range(UNITS_DRAWN)]
    mean = sum(drawn) / len(drawn)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in drawn) / (len(drawn) - 1)) / mean
    gates = gate_timing(work / "timing.txt")

    # Each word's edge response from its own isolated edges
    found = dict(unit=unit, sigma=sigma)
    times, values = waveform(folder / "edges.txt")
    for word in "ab":
        edges = word_edges(times, values, EDGE_SOURCES[word])
        found.update({f"{word}_tau": edges["tau"], f"{word}_tau_leg": edges["tau_leg"],
                      f"{word}_leg_share": edges["leg_share"], f"{word}_rise": edges["rise"],
                      f"{word}_fall": edges["fall"], f"{word}_fit_rms": edges["fit_rms"],
                      f"{word}_cell": edges["static"]})

    # Data instants at the current follow those at the gates by the array's
    # own delay from gate to current, taken from the LO edges of the same word
    for word in "ab":
        extra = 0.5 * (found[f"{word}_rise"] + found[f"{word}_fall"]
                       - gates[f"{word}_gate_rise"] - gates[f"{word}_gate_fall"])
        for half in (1, 2):
            found[f"{word}_data{half}"] = gates[f"{word}_gate_data{half}"] + extra

    # The pins' load: the benches' balun and the array's output admittance
    text = (folder / "output.log").read_text(errors="replace")
    found.update(r_load=LOAD[rng], g_out=printed(text, "g_out"), c_out=printed(text, "c_out"))

    found["code"] = printed((folder / "search.log").read_text(errors="replace"), "trim_code")
    found["transistor_orthogonal"] = transistor_orthogonal(folder / "orthogonal.txt")
    return found


def transistor_orthogonal(record, start=ORTHOGONAL_START):
    """The transistors' fundamental at the orthogonal code, over the same
    window after the LO starts as the model's."""
    times, values = waveform(record)
    return fourier.amplitude(times, values, FLO, start + ORTHOGONAL_WINDOW[0] * TLO,
                             start + ORTHOGONAL_WINDOW[1] * TLO)


def agreement(image, work, transistor):
    """Error of the model's fundamental at the orthogonal code against the
    transistors' (dB, magnitude), over the same window after the LO starts,
    and the model's fundamental (mA)."""
    times, values = simulate(image, work, "model_orthogonal", (62, -62), [(62, -62)], first_falling(2),
                             LO_START + (ORTHOGONAL_WINDOW[1] + 0.5) * TLO, record=LO_START - 10 * NS)
    fundamental = fourier.amplitude(times, values, FLO, LO_START + ORTHOGONAL_WINDOW[0] * TLO,
                                    LO_START + ORTHOGONAL_WINDOW[1] * TLO)
    return abs(fourier.db(fundamental / transistor)), fundamental * 1e3


IDEAL = {"unit": NOMINAL_UNIT, "sigma": 0.0,
         "a_tau": 1e-15, "a_leg_share": 0.0, "a_tau_leg": 1e-12,
         "b_tau": 1e-15, "b_leg_share": 0.0, "b_tau_leg": 1e-12,
         "a_rise": 0.0, "a_fall": 0.0, "b_rise": 0.0, "b_fall": 0.0,
         "a_data1": 0.0, "a_data2": TLO / 4, "b_data1": 0.0, "b_data2": TLO / 4,
         "r_load": 0.0, "g_out": 0.0, "c_out": 0.0}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def build(work, values, b_gain=1.0, lo_start=LO_START, name="ashmap_model"):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    names = {"IU": values["unit"], "SIGMA": values["sigma"],
             "A_TAU": values["a_tau"] / NS, "A_LEG_SHARE": values["a_leg_share"], "A_TAU_LEG": values["a_tau_leg"] / NS,
             "B_TAU": values["b_tau"] / NS, "B_LEG_SHARE": values["b_leg_share"], "B_TAU_LEG": values["b_tau_leg"] / NS,
             "A_RISE": values["a_rise"] / NS, "A_FALL": values["a_fall"] / NS,
             "A_DATA1": values["a_data1"] / NS, "A_DATA2": values["a_data2"] / NS,
             "B_RISE": values["b_rise"] / NS, "B_FALL": values["b_fall"] / NS,
             "B_DATA1": values["b_data1"] / NS, "B_DATA2": values["b_data2"] / NS,
             "B_GAIN": b_gain, "TLO": TLO / NS, "LO_START": lo_start / NS,
             "R_LOAD": values.get("r_load", 0.0), "G_OUT": values.get("g_out", 0.0), "C_OUT": values.get("c_out", 0.0)}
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
            values["a_tau"] = values["b_tau"] = 20e-12
            image = build(work, values)
            found = image_tone(image, work)
            report({"image_dbc": found["image_dbc"],
                    "data_split_ps": 1e12 * (values["a_data2"] - values["a_data1"])})
            return 0

        run_block_decks(work)
        figures = {}
        ranges = {}
        for rng in RANGES:
            folder = folder_of(work, rng)
            values = parameters(work, rng)
            image = build(folder, values)
            error, fundamental = agreement(image, folder, values["transistor_orthogonal"])
            ranges[rng] = (values, image)
            figures[f"fund_err_db_range{rng}"] = error
            figures[f"trim_code_range{rng}"] = values["code"]
            figures[f"orthogonal_ma_range{rng}"] = fundamental
            figures[f"transistor_orthogonal_ma_range{rng}"] = values["transistor_orthogonal"] * 1e3
            figures[f"iu_ua_range{rng}"] = values["unit"] * 1e6
            for word in "ab":
                figures[f"{word}_tau_ps_range{rng}"] = values[f"{word}_tau"] * 1e12
                figures[f"{word}_leg_share_pct_range{rng}"] = values[f"{word}_leg_share"] * 100
                figures[f"{word}_tau_leg_ps_range{rng}"] = values[f"{word}_tau_leg"] * 1e12
                figures[f"{word}_fit_rms_pct_range{rng}"] = values[f"{word}_fit_rms"] * 100
            figures[f"g_out_us_range{rng}"] = values["g_out"] * 1e6
            figures[f"c_out_ff_range{rng}"] = values["c_out"] * 1e15
        figures["fund_err_db"] = max(figures[f"fund_err_db_range{rng}"] for rng in RANGES)

        # The records at the image bench's tone are those of the low range
        values, image = ranges[0]
        tone = image_tone(image, work)
        worst = max(image_tone(image, work, f"model_draw{seed}", seed, MISMATCH_STEP_PS)["image_dbc"]
                    for seed in range(1, DRAWS + 1))
        figures.update({
            "im3_dbc": two_tone(image, work),
            "image_mm_dbc": worst,
            "image_dbc": tone["image_dbc"],
            "unit_sigma_pct": values["sigma"] * 100,
            "data_split_ps": (values["a_data2"] - values["a_data1"]) * 1e12,
        })
        report(figures)
    except (ModelError, RecordError, subprocess.TimeoutExpired) as error:
        print(f"ashmap.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
