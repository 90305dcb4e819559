# Loop model bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BenchError = spice.BenchError
FREF = 100e6

# words and runs
WORDS = (6.00, 6.01, 6.5, 7.5, 9.0, 9.55, 11.99, 12.00)
WORD_LOW, WORD_HIGH = 6.0, 12.0
RELEASE = 100e-9
FIRST_STEP = 21e-6
STEP_SPAN = 3.5e-6
RELOCK_STEP = 0.02
REACH_WORD = 9.0
REACH_MARGIN = 0.01
SPUR_WORD = 9
SPUR_FRACTIONS = (2 ** -8, 2 ** -6)
SPUR_SETTLE = 2e-6
SPUR_CYCLES = 512

# sequencer parameters, read from the RTL
LOGIC = ROOT / "rtl" / "delmash_logic.sv"
TRIM_COUNTS = 256
REACH_STEP = 0.04
REACH_SPAN = 2.5e-6

# records and their judgement
COLUMNS = ("cycle", "t_ref", "t_fb", "error", "vctrl", "vc1", "band", "icp", "lock", "busy", "err", "modulus")
AVERAGE_CYCLES = 8
RELOCK_LIMIT = 100e-12
HELD_SKIP = 100
# Reference cycles from a WORD write to the first divider cycle at the new word: bus, toggle
# handshake and the modulator's load, seen in the model as 12.0 changed to 11.76.
WORD_LATENCY = 9
SLOPE_SPAN = 0.05
FORCED_FC = 3e6

# pulse charge at the code of the loop bench's word
PULSE_WORD = 12.0
CHOICE_STOP = 30e-6


class Model:
    """model_run compiled once and run from stimulus lists in one folder."""

    def __init__(self, folder, params):
        self.folder = Path(folder).resolve()
        self.params = Path(params).resolve()
        self.cpu = 0.0
        self.binary = self.folder / "model_run.vvp"
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + \
            sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
        if not any("model_run" in source for source in sources):
            raise BenchError("model/model_run.sv is missing")
        self.execute("compile", ["iverilog", "-g2012", "-o", str(self.binary), "-s", "model_run", *sources])

    def execute(self, name, command):
        before = spice.child_cpu()
        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"model {name}: cannot run {command[0]}: {error.strerror}")
        self.cpu += spice.child_cpu() - before
        output = result.stdout + result.stderr
        (self.folder / f"model_{name}.log").write_text(output)
        if result.returncode != 0 or any(line.startswith("FATAL") for line in output.splitlines()):
            tail = output.strip().splitlines()[-3:]
            raise BenchError(f"model {name}: exit {result.returncode}: {' / '.join(tail)}")
        return output

    def run(self, name, commands):
        """Records of one model_run from (time, command) pairs."""
        stimulus = self.folder / f"model_{name}_stimulus.txt"
        records = self.folder / f"model_{name}_records.txt"
        write_stimulus(stimulus, commands)
        records.unlink(missing_ok=True)
        self.execute(name, ["vvp", "-n", str(self.binary), f"+params={self.params}", f"+stimulus={stimulus}",
                            f"+records={records}"])
        return read_records(records)


def write_stimulus(path, commands):
    times = [time for time, _ in commands]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("stimulus times go back")
    Path(path).write_text("".join(f"{time:.12e} {command}\n" for time, command in commands))


def read_records(path):
    """Records of model_run, every column of the interface present and every row whole."""
    header, table = measure.read_columns(path, 2, BenchError, COLUMNS)
    records = {name: table[:, column] for column, name in enumerate(header)}
    for name in ("cycle", "t_ref", "vctrl", "vc1", "band", "icp", "modulus"):
        if not np.all(np.isfinite(records[name])):
            raise BenchError(f"{path}: {name} holds a value that is not finite")
    if np.any(np.diff(records["cycle"]) != 1):
        raise BenchError(f"{path}: cycles are not consecutive")
    if np.any(np.diff(records["t_ref"]) <= 0):
        raise BenchError(f"{path}: t_ref does not increase")
    if np.any(np.isinf(records["error"])) or np.any(np.isnan(records["error"]) != np.isnan(records["t_fb"])):
        raise BenchError(f"{path}: error and t_fb disagree on missing edges")
    return records


# stimulus

def word_data(word):
    """WORD register value, or an error for a word the register cannot hold."""
    value = round(word * 65536)
    if not 0 <= value < 1 << 20:
        raise BenchError(f"word {word} does not fit the WORD register")
    return value


def cold_start(word):
    """Reset release at a word: EN low, the word, EN high, since a word written while the sequencer is
    busy waits for the running calibration to end."""
    return [(0.0, "mode logic"), (0.0, f"ref_start {1 / FREF:.6e}"),
            (0.0, "apb_write 4 0"), (0.0, f"apb_write 0 {word_data(word):x}"), (0.0, "apb_write 4 1"),
            (RELEASE, "reset_release")]


def step_words(word):
    """A 2 % change up, back and 2 % down, leaving out words the register refuses."""
    steps = [word * (1 + RELOCK_STEP), word, word * (1 - RELOCK_STEP)]
    steps = [value for value in steps if WORD_LOW <= value <= WORD_HIGH]
    return steps if steps[0] != word else steps[1:]


# linear loop

def filter_impedance(r1, c1, c2):
    """Z(s) of C2 in parallel with R1 and C1 in series."""
    s = control.tf("s")
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def loop_gain(icp, kvco, ratio, r1, c1, c2):
    """Open loop L(s) = Icp Z(s) Kvco / (N s), Kvco in Hz/V, in time units at the detector."""
    s = control.tf("s")
    return icp * kvco / ratio * filter_impedance(r1, c1, c2) / s


def crossover(gain):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    _, margin, _, omega = control.margin(gain)
    if not (math.isfinite(omega) and omega > 0 and math.isfinite(margin)):
        raise BenchError("the open loop has no unity-gain crossing")
    return omega / (2 * math.pi), float(margin)


def icp_for_crossover(target, kvco, ratio, r1, c1, c2):
    """Pump current that puts the crossover at target, by bisection on a log scale."""
    low, high = 1e-9, 1e-2
    for _ in range(80):
        middle = math.sqrt(low * high)
        if crossover(loop_gain(middle, kvco, ratio, r1, c1, c2))[0] < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def table_slope(voltages, frequencies, at, span=SLOPE_SPAN):
    """Local slope of the linearly interpolated ring table, as a secant over at +/- span."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    low, high = max(at - span, voltages[0]), min(at + span, voltages[-1])
    if high <= low:
        raise BenchError(f"vctrl {at} V lies outside the ring table")
    return float((np.interp(high, voltages, frequencies) - np.interp(low, voltages, frequencies)) / (high - low))


def loop_matrices(icp, kvco, ratio, r1, c1, c2, fref):
    """Sampled loop: state (vctrl, vc1, fb shift), charge impulse at each reference edge."""
    a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), 0.0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [kvco / (ratio * fref), 0.0, 0.0]])
    transition = expm(a / fref)
    charge = np.array([icp / c2, 0.0, 0.0])
    return transition, charge


def error_response(quantisation, icp, kvco, ratio, r1, c1, c2, fref=FREF):
    """Detector error that the linear loop gives for the modulator's phase q (fb late positive)."""
    transition, charge = loop_matrices(icp, kvco, ratio, r1, c1, c2, fref)
    state = np.zeros(3)
    error = np.zeros(len(quantisation))
    for index, value in enumerate(quantisation):
        error[index] = value - state[2]
        state = transition @ (state + charge * error[index])
    return error


def quantisation_phase(modulus, words, fref=FREF):
    """Accumulated lateness of fb from the moduli against the words, in seconds."""
    modulus = np.asarray(modulus, dtype=float)
    words = np.asarray(words, dtype=float)
    return np.cumsum((modulus - words) / (words * fref))


def trailing_mean(values, count=AVERAGE_CYCLES):
    """Mean of each value with the count - 1 before it; nan where a value in the span is nan."""
    values = np.asarray(values, dtype=float)
    if len(values) < count:
        raise BenchError(f"{len(values)} cycles are fewer than the {count} of the average")
    kernel = np.ones(count) / count
    means = np.convolve(values, kernel, mode="valid")
    return np.concatenate((np.full(count - 1, np.nan), means))


def settling_time(times, values, limit, start, stop):
    """Time from start until |values| stays under limit up to stop; nan if it never does.

    A nan in values counts as over the limit.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times < stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("settling window holds fewer than 2 cycles")
    over = inside & ~(np.abs(values) < limit)
    if not np.any(over):
        return float(times[inside][0] - start)
    last = np.nonzero(over)[0][-1]
    if last + 1 >= len(times) or not inside[last + 1]:
        return math.nan
    return float(times[last + 1] - start)


def spur_dbc(deviation, rate, count):
    """Largest tone in a phase record, in dBc, and its offset as a share of the sample rate.

    deviation is the ring's timing deviation in seconds at each reference edge and rate the
    output frequency. The record spans whole periods of the modulator in lock, so it is periodic
    and needs no window: with its mean removed, a tone on a bin reads its amplitude A rad, and a
    phase tone of A gives two sidebands of A/2.
    """
    deviation = np.asarray(deviation, dtype=float)[:count]
    if len(deviation) < count or not np.all(np.isfinite(deviation)):
        raise BenchError(f"spur record has {len(deviation)} finite samples, needs {count}")
    phase = 2 * math.pi * rate * (deviation - np.mean(deviation))
    amplitude = 2 * np.abs(np.fft.rfft(phase)) / count
    tones = amplitude[1:count // 2]
    worst = int(np.argmax(tones)) + 1
    return 20 * math.log10(max(tones[worst - 1], 1e-30) / 2), worst / count


def logic_parameters(path=LOGIC):
    """K_TRIM and the reach factors in quarters, as rtl/delmash_logic.sv sets them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    values = {}
    for name in ("K_TRIM", "REACH_BELOW", "REACH_ABOVE"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", text)
        if not match:
            raise BenchError(f"{path}: no parameter {name}")
        values[name] = int(match.group(1))
    return values


def trim_frequencies(params, band):
    """Ring frequency of a band at the 0.75 V and 0.95 V taps."""
    voltages, frequencies = params["v"], params["f"][band]
    return (float(np.interp(params["vtap"][1], voltages, frequencies)),
            float(np.interp(params["vtap"][3], voltages, frequencies)))


def reach_words(params, band, below, above, margin=REACH_MARGIN):
    """Words at the two ends of a band's reach, pulled in by a margin.

    The trim counts are 256 f / (word fref) at the two taps, and the reach runs from
    c1 - below/4 (c2 - c1) to c2 + above/4 (c2 - c1) counts, which in words depends on the
    table alone.
    """
    low_tap, high_tap = (value / params["fref"] for value in trim_frequencies(params, band))
    span = high_tap - low_tap
    return ((low_tap - below / 4 * span) * (1 + margin), (high_tap + above / 4 * span) * (1 - margin))


def trim_code(params, band, word, k_trim):
    """Pump code that the trim gives at a calibration word, counts taken as whole clk_div edges."""
    counts = [math.floor(TRIM_COUNTS * value / (word * params["fref"])) for value in trim_frequencies(params, band)]
    slope = counts[1] - counts[0]
    if slope <= 0:
        return 14
    return min(max(int(math.floor(k_trim / slope + 0.5)), 1), 63)


def table_vctrl(params, band, frequency):
    """Highest vctrl at which a band reaches a frequency, or nan if it never does.

    The table can fall with vctrl at the low end (a fast small-swing mode at ff), so the crossing
    on the branch nearest the top is the one a loop settles on.
    """
    voltages = np.asarray(params["v"], dtype=float)
    frequencies = np.asarray(params["f"][band], dtype=float)
    for index in range(len(voltages) - 1, 0, -1):
        low, high = frequencies[index - 1], frequencies[index]
        if high > low and low <= frequency <= high:
            return float(voltages[index - 1] + (frequency - low) / (high - low) * (voltages[index] - voltages[index - 1]))
    return math.nan


def band_words(params, band):
    """Calibration words for which the search keeps a band: nearer its frequency at the 0.85 V tap
    than a neighbour's."""
    at = [float(np.interp(params["vtap"][2], params["v"], row)) / params["fref"] for row in params["f"]]
    low = (at[band] + at[band + 1]) / 2 if band < len(at) - 1 else at[band] * 0.9
    high = (at[band] + at[band - 1]) / 2 if band > 0 else at[band] * 1.1
    low, high = max(low, WORD_LOW), min(high, WORD_HIGH)
    return (low, high) if low < high else None


def reach_cases(params, k_trim, below, above):
    """Crossover and margin at both ends of every band's reach, for calibrations at both ends of
    the words that keep the band. Rows: (band, calibration word, word, vctrl, fc Hz, margin deg)."""
    rows = []
    for band in range(len(params["f"])):
        words = band_words(params, band)
        if words is None:
            continue
        edges = reach_words(params, band, below, above, margin=0.0)
        for calibration in words:
            code = trim_code(params, band, calibration, k_trim)
            for word in (calibration, *edges):
                word = min(max(word, WORD_LOW), WORD_HIGH)
                vctrl = table_vctrl(params, band, word * params["fref"])
                if math.isnan(vctrl):
                    rows.append((band, calibration, word, vctrl, 0.0, -180.0))
                    continue
                loop = linear_loop(params, band, code, vctrl, word)
                fc, margin = crossover(loop_gain(**loop))
                rows.append((band, calibration, word, vctrl, fc, margin))
    return rows


def recommend(corners, k_trims, limits=(1.05e6, 2.85e6, 52.0)):
    """K_TRIM and reach factors that hold the crossover and margin at every corner's reach ends.

    corners maps a corner name to its parameters. For each K_TRIM, the widest reach in quarters,
    below plus above, whose every case stays inside the limits is returned with its worst case. A
    negative factor puts that end of the reach inside the trim counts.
    """
    low_fc, high_fc, least_margin = limits
    rows = []
    for k_trim in k_trims:
        best = None
        for below in range(4, -3, -1):
            for above in range(4, -3, -1):
                cases = [(name, *row) for name, params in corners.items()
                         for row in reach_cases(params, k_trim, below, above)]
                if all(low_fc <= case[5] <= high_fc and case[6] >= least_margin for case in cases):
                    if best is None or below + above > best[0] + best[1]:
                        best = (below, above, min(case[5] for case in cases), max(case[5] for case in cases),
                                min(case[6] for case in cases))
        rows.append((k_trim, best))
    return rows


def walk(start, target, step=REACH_STEP):
    """Words from start to target in equal ratios no larger than 1 + step."""
    count = max(1, math.ceil(abs(math.log(target / start)) / math.log(1 + step)))
    return [start * (target / start) ** ((index + 1) / count) for index in range(count)]


# one run

class WordRun:
    """Cold start at a word, lock, then direct word changes, each judged on its own window."""

    def __init__(self, word, changes=()):
        self.word = word
        self.changes = list(changes)

    def commands(self):
        commands = cold_start(self.word)
        for index, (word, _) in enumerate(self.changes):
            commands.append((self.change_time(index), f"apb_write 0 {word_data(word):x}"))
        commands.append((self.change_time(len(self.changes)), "finish"))
        return commands

    def change_time(self, index):
        return FIRST_STEP + sum(span for _, span in self.changes[:index])


def words_at(records, run):
    """Word that the modulator holds for each record's divider cycle."""
    words = np.full(len(records["t_ref"]), float(run.word))
    for index, (word, _) in enumerate(run.changes):
        first = np.searchsorted(records["t_ref"], run.change_time(index)) + WORD_LATENCY
        words[first:] = word
    return words


def lock_point(params, records, start, stop):
    """Band, code and mean vctrl over a held window."""
    inside = (records["t_ref"] >= start) & (records["t_ref"] < stop)
    if not np.any(inside):
        raise BenchError("empty window")
    bands = set(records["band"][inside].astype(int))
    codes = set(records["icp"][inside].astype(int))
    if len(bands) != 1 or len(codes) != 1:
        raise BenchError(f"band or code changes inside a held window: bands {sorted(bands)}, codes {sorted(codes)}")
    return bands.pop(), codes.pop(), float(np.mean(records["vctrl"][inside]))


def linear_loop(params, band, code, vctrl, word):
    icp = 0.5 * (params["iup"][code] + params["idn"][code])
    kvco = table_slope(params["v"], params["f"][band], vctrl)
    return {"icp": icp, "kvco": kvco, "ratio": word, "r1": params["r1"], "c1": params["c1"], "c2": params["c2"]}


def judge_run(params, records, run, label):
    """Lock time, residual with the word held, and relock and margins after each change."""
    figures = {"word": run.word, "locked": False, "changes": [], "lock_us": (FIRST_STEP - RELEASE) * 1e6}
    locked = np.nonzero(records["lock"] == 1)[0]
    locked = locked[records["t_ref"][locked] < FIRST_STEP]
    if len(locked) == 0:
        print(f"{label}: no LOCK before the first word change at {FIRST_STEP * 1e6:.0f} us", flush=True)
        return figures, records
    first = locked[0]
    figures["lock_us"] = (records["t_ref"][first] - RELEASE) * 1e6

    # linear loop at the lock point
    held_start = records["t_ref"][min(first + HELD_SKIP, len(records["t_ref"]) - 1)]
    try:
        band, code, vctrl = lock_point(params, records, held_start, FIRST_STEP)
    except BenchError as error:
        print(f"{label}: LOCK at {figures['lock_us']:.2f} us does not hold: {error}", flush=True)
        figures["lock_us"] = (FIRST_STEP - RELEASE) * 1e6
        return figures, records
    figures["locked"] = True
    loop = linear_loop(params, band, code, vctrl, run.word)
    figures["loop"] = loop
    gain = loop_gain(**loop)
    figures.update(band=band, icp=code, vctrl=vctrl, kvco=loop["kvco"])
    figures["bw_mhz"], figures["pm_deg"] = (value for value in crossover(gain))
    figures["bw_mhz"] /= 1e6

    # phase error less the modulator's phase through the loop, from the lock windows on
    begin = max(first - 4 * 64, 0)
    words = words_at(records, run)
    quantisation = quantisation_phase(records["modulus"][begin:], words[begin:])
    residual = records["error"][begin:] - error_response(quantisation, **loop)
    average = trailing_mean(residual)
    times = records["t_ref"][begin:]
    held = (times >= held_start) & (times < FIRST_STEP)
    figures["residual_ps"] = float(np.nanmax(np.abs(average[held]))) * 1e12

    # each change
    figures["changes"] = []
    for index, (word, span) in enumerate(run.changes):
        start = run.change_time(index)
        stop = start + span
        window = (records["t_ref"] >= start) & (records["t_ref"] < stop)
        recalibrated = bool(np.any(records["busy"][window] == 1))
        settle = settling_time(times, average, RELOCK_LIMIT, start, stop)
        tail = window & (records["t_ref"] >= stop - 0.3 * span)
        change = {"word": word, "relock_us": settle * 1e6, "recalibrated": recalibrated}
        if not recalibrated:
            band, code, vctrl = lock_point(params, records, stop - 0.3 * span, stop)
            loop = linear_loop(params, band, code, vctrl, word)
            change.update(band=band, icp=code, vctrl=vctrl, kvco=loop["kvco"])
            change["bw_mhz"], change["pm_deg"] = crossover(loop_gain(**loop))
            change["bw_mhz"] /= 1e6
            change["residual_ps"] = float(np.nanmax(np.abs(average[tail[begin:]]))) * 1e12
        figures["changes"].append(change)
    return figures, records


def spur_figures(params, records, run, index):
    """Worst fractional spur over the last SPUR_CYCLES records before the next change."""
    stop = run.change_time(index + 1)
    inside = np.nonzero(records["t_ref"] < stop)[0][-SPUR_CYCLES:]
    word = run.changes[index][0]
    deviation = records["error"][inside] - quantisation_phase(records["modulus"][inside], np.full(len(inside), word))
    level, offset = spur_dbc(deviation, word * FREF, SPUR_CYCLES)
    return level, offset * FREF


# the bench

def reach_run(model, params, base, logic):
    """Walks from a locked word to each end of its band's reach in direct changes of 4 % (FL6).

    A single change across the reach would slip the lock windows and recalibrate, so the word
    moves in steps, each judged against the calibration. The last step's loop is the one judged.
    """
    low, high = reach_words(params, base["band"], logic["REACH_BELOW"], logic["REACH_ABOVE"])
    print(f"reach of band {base['band']} after calibration at {base['word']}: words {low:.4f} to {high:.4f}",
          flush=True)
    ends = []
    for name, edge in (("low", low), ("high", high)):
        edge = min(max(edge, WORD_LOW), WORD_HIGH)
        run = WordRun(base["word"], [(word, REACH_SPAN) for word in walk(base["word"], edge)])
        figures, _ = judge_run(params, model.run(f"reach_{name}_{base['word']:.2f}", run.commands()), run,
                               f"reach of word {base['word']}")
        last = figures["changes"][-1]
        walked = [change for change in figures["changes"] if change["recalibrated"]]
        if walked:
            print(f"  walk to {edge:.4f} recalibrated at word {walked[0]['word']:.4f}", flush=True)
        else:
            print(f"  reach end {edge:.4f}: band {last['band']} code {last['icp']}, vctrl {last['vctrl']:.3f} V, "
                  f"kvco {last['kvco'] / 1e9:.3f} GHz/V, fc {last['bw_mhz']:.3f} MHz, margin {last['pm_deg']:.1f} deg",
                  flush=True)
        ends.append(last)
    return ends


def reach_summary(params, logic):
    """Worst crossover and margin over the reach ends of every band, from the table."""
    rows = reach_cases(params, logic["K_TRIM"], logic["REACH_BELOW"], logic["REACH_ABOVE"])
    if not rows:
        raise BenchError("no band is kept for any word")
    low = min(rows, key=lambda row: row[4])
    high = max(rows, key=lambda row: row[4])
    margin = min(rows, key=lambda row: row[5])
    for label, row in (("lowest crossover", low), ("highest crossover", high), ("smallest margin", margin)):
        print(f"reach check, {label}: band {row[0]} calibrated at {row[1]:.3f}, word {row[2]:.3f} at vctrl "
              f"{row[3]:.3f} V: fc {row[4] / 1e6:.3f} MHz, margin {row[5]:.1f} deg", flush=True)
    return low[4], high[4], margin[5]


def spur_run(model, params):
    """Worst fractional spur at small fractions above an integer word, dither off."""
    changes = [(SPUR_WORD + fraction, SPUR_SETTLE + SPUR_CYCLES / FREF) for fraction in SPUR_FRACTIONS]
    run = WordRun(float(SPUR_WORD), changes)
    records = model.run(f"spur_{SPUR_WORD}", run.commands())
    figures, _ = judge_run(params, records, run, f"spur run at {SPUR_WORD}")
    spurs = []
    for index, (word, _) in enumerate(changes):
        if figures["changes"][index]["recalibrated"]:
            raise BenchError(f"spur run: word {word} recalibrated instead of a direct change")
        level, offset = spur_figures(params, records, run, index)
        spurs.append((word, level, offset))
    return spurs


def forced_margin(loop, target=FORCED_FC):
    """Phase margin of a loop whose pump current is scaled to put the crossover at target."""
    others = {key: value for key, value in loop.items() if key != "icp"}
    icp = icp_for_crossover(target, **others)
    return crossover(loop_gain(icp, **others))[1], icp


def environment():
    folder, header, netlist, vdd = spice.environment()
    return folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "tt")


def lock_choice(model, word):
    """Band and pump code with which the sequencer locks at a word from reset."""
    records = model.run(f"choice_{word:.2f}", cold_start(word) + [(CHOICE_STOP, "finish")])
    locked = np.nonzero(records["lock"] == 1)[0]
    if len(locked) == 0:
        raise BenchError(f"the model does not lock at word {word} within {CHOICE_STOP * 1e6:.0f} us from reset")
    first = locked[0]
    return int(records["band"][first]), int(records["icp"][first]), (records["t_ref"][first] - RELEASE) * 1e6


def fit_blocks(folder, header, netlist, vdd, corner, cases=None):
    """Block measurements written and read back as the model's parameter file, with the model.

    The pulse charge is measured at the code that the sequencer picks at PULSE_WORD, which the
    loop bench runs, so the model runs once on the pump's currents alone to find that code.
    """
    measurer = blocks.Blocks(folder, header, netlist, vdd)
    measured = blocks.measure(folder, header, netlist, vdd, corner, measurer)
    params_path = Path(folder) / "model_params.txt"
    source = f"written by benches/model.py (signoff bench model) at corner {corner} from the runs of benches/blocks.py"
    fit.write_params(measured, params_path, [source])
    model = Model(folder, params_path)

    # pulse charge at the code of PULSE_WORD
    band, code, lock_us = lock_choice(model, PULSE_WORD)
    params = fit.read_params(params_path)
    vctrl = table_vctrl(params, band, PULSE_WORD * params["fref"])
    if math.isnan(vctrl):
        raise BenchError(f"band {band} does not reach word {PULSE_WORD} in the ring table")
    pulse = measurer.pulses(code, vctrl)
    measured["pulse"] = {"widths": pulse["widths"], "hold": pulse["hold"], "keep": pulse["keep"],
                         "codes": {code: {name: pulse[name] for name in ("qzero", "qup", "qdn")}}}
    measured["pulse_code"] = code
    current = 0.5 * (params["iup"][code] + params["idn"][code])
    print(f"pulse charge at code {code} (band {band}, vctrl {vctrl:.3f} V, DC {current * 1e6:.3f} uA, lock at "
          f"{lock_us:.2f} us on DC currents): zero error {pulse['qzero'] * 1e15:+.4f} fC "
          f"({-pulse['qzero'] / current * 1e12:+.1f} ps), hold {pulse['hold']:.3f}, keep {pulse['keep']:.3f}, "
          f"worst residual {pulse['worst'] * 1e15:.4f} fC", flush=True)
    for width, up, down in zip(pulse["widths"], pulse["qup"], pulse["qdn"]):
        print(f"  {width * 1e12:.0f} ps: up {up / width * 1e6:.3f} uA, down {down / width * 1e6:.3f} uA", flush=True)

    fit.write_params(measured, params_path, [source])
    if cases:
        Path(cases).parent.mkdir(parents=True, exist_ok=True)
        fit.write_params(measured, cases, [source, "typical parameters of the logic bench, regenerated by make cases; do not edit"])
        print(f"parameters written to {cases}", flush=True)
    return measured, params_path, fit.read_params(params_path), model


def require_measured(measured, bands, what):
    """Fail unless every band in bands was measured over the whole ring table (blocks.ring_table)."""
    missing = sorted(set(bands) - set(measured["bands_measured"]))
    if missing:
        raise BenchError(f"{what} lock in band {', '.join(map(str, missing))}, whose ring table was partly filled "
                         f"rather than measured (measured in full: {measured['bands_measured']})")


def run_bench(folder, header, netlist, vdd, corner, cases=None):
    """Measure the blocks, fit, run the model over the words and return every figure."""
    before = spice.child_cpu()
    measured, params_path, params, model = fit_blocks(folder, header, netlist, vdd, corner, cases)
    cpu = {"blocks": spice.child_cpu() - before - model.cpu}

    logic = logic_parameters()
    results, reach = [], []
    for word in WORDS:
        run = WordRun(word, [(value, STEP_SPAN) for value in step_words(word)])
        figures, _ = judge_run(params, model.run(f"word_{word:.2f}", run.commands()), run, f"word {word}")
        report_word(figures)
        results.append(figures)
        if word == REACH_WORD and figures["locked"]:
            reach = reach_run(model, params, figures, logic)
    spurs = spur_run(model, params)
    for word, level, offset in spurs:
        print(f"word {word:.6f}: worst tone {level:.1f} dBc at {offset / 1e6:.3f} MHz from the carrier, dither off",
              flush=True)
    locked = [figures for figures in results if figures["locked"]]
    if not locked:
        raise BenchError("no word locks")
    changes = [change for figures in locked for change in figures["changes"]] + reach
    bands = {figures["band"] for figures in locked}
    bands |= {change["band"] for change in changes if not change["recalibrated"]}
    require_measured(measured, bands, "the model bench's words")
    margin_3mhz, icp_3mhz = forced_margin(locked[-1]["loop"])
    print(f"loop of word {locked[-1]['word']} with the pump at {icp_3mhz * 1e6:.2f} uA: crossover 3 MHz, margin "
          f"{margin_3mhz:.1f} deg", flush=True)
    reach_table = reach_summary(params, logic)
    cpu["model"] = model.cpu
    return {"measured": measured, "params": params, "words": results, "reach": reach, "spurs": spurs,
            "pm_3mhz_deg": margin_3mhz, "reach_table": reach_table, "cpu": cpu}


def report_word(figures, label="word"):
    if not figures["locked"]:
        print(f"{label} {figures['word']:.4f}: no lock held", flush=True)
        return
    print(f"{label} {figures['word']:.4f}: lock at {figures['lock_us']:.2f} us in band {figures['band']} code "
          f"{figures['icp']}, vctrl {figures['vctrl']:.3f} V, kvco {figures['kvco'] / 1e9:.3f} GHz/V, "
          f"fc {figures['bw_mhz']:.3f} MHz, margin {figures['pm_deg']:.1f} deg, "
          f"held residual {figures['residual_ps']:.1f} ps", flush=True)
    for change in figures["changes"]:
        if change["recalibrated"]:
            print(f"  to {change['word']:.4f}: recalibrated, relock {change['relock_us']:.2f} us", flush=True)
        else:
            print(f"  to {change['word']:.4f}: relock {change['relock_us']:.2f} us, band {change['band']}, "
                  f"vctrl {change['vctrl']:.3f} V, fc {change['bw_mhz']:.3f} MHz, margin {change['pm_deg']:.1f} deg, "
                  f"residual {change['residual_ps']:.1f} ps", flush=True)


def relock_of(figures):
    """Worst relock over a word's direct changes, or None if it has none.

    A change that never settles gives its whole span. A change that recalibrates left the band's
    reach, so it is no relock within a band and is left out.
    """
    if not figures["locked"]:
        return STEP_SPAN * 1e6
    values = [STEP_SPAN * 1e6 if math.isnan(change["relock_us"]) else change["relock_us"]
              for change in figures["changes"] if not change["recalibrated"]]
    return max(values) if values else None


def print_figures(result):
    measured = result["measured"]
    for level, value in measured["cadd"].items():
        print(f"cvctrl_pf = {value * 1e12:.4g}")
    print(f"c2_total_pf = {measured['c2'] * 1e12:.4g}")
    print(f"treset_ps = {measured['treset'] * 1e12:.4g}")
    print(f"tretime_ps = {measured['tretime'] * 1e12:.4g}")
    for figures in result["words"]:
        print(f"lock_us = {figures['lock_us']:.4g}")
    for figures in result["words"]:
        relock = relock_of(figures)
        if relock is None:
            print(f"word {figures['word']}: every 2 % change leaves the band's reach and recalibrates, so it has no "
                  "relock within a band")
        else:
            print(f"relock_us = {relock:.4g}")
    loops = [figures for figures in result["words"] if figures["locked"]]
    loops += [change for change in result["reach"] if not change["recalibrated"]]
    for figures in loops:
        print(f"bw_mhz = {figures['bw_mhz']:.4g}")
    for figures in loops:
        print(f"pm_deg = {figures['pm_deg']:.4g}")
    low, high, margin = result["reach_table"]
    print(f"reach_fc_low_mhz = {low / 1e6:.4g}")
    print(f"reach_fc_high_mhz = {high / 1e6:.4g}")
    print(f"reach_pm_deg = {margin:.4g}")
    print(f"pm_3mhz_deg = {result['pm_3mhz_deg']:.4g}")
    print(f"frac_spur_dbc = {max(level for _, level, _ in result['spurs']):.4g}")
    for name, key, scale in (("residual_ps", "residual_ps", 1), ("kvco_ghz_per_v", "kvco", 1e-9),
                             ("band", "band", 1), ("icp_code", "icp", 1)):
        for figures in result["words"]:
            if figures["locked"]:
                print(f"{name} = {figures[key] * scale:.4g}")
    for part, seconds in result["cpu"].items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(result['cpu'].values()):.1f}", flush=True)


def bench(folder=None, header=None, netlist=None, vdd=None, corner=None, cases=None):
    """The model bench as signoff runs it; returns the exit status."""
    if folder is None:
        folder, header, netlist, vdd, corner = environment()
    cases = cases or os.environ.get("DELMASH_MODEL_CASES")
    result = run_bench(folder, header, netlist, vdd, corner, cases)
    print_figures(result)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model bench at one corner")
    parser.add_argument("--cases", help="also write the fitted parameters to this file")
    parser.add_argument("--reach", nargs="+", metavar="PARAMS",
                        help="only weigh K_TRIM and the reach factors on these fitted parameter files")
    arguments = parser.parse_args(argv)
    try:
        if arguments.reach:
            corners = {Path(path).parent.name + ":" + fit.read_params(path)["corner"]: fit.read_params(path)
                       for path in arguments.reach}
            for k_trim, best in recommend(corners, range(400, 640, 16)):
                if best is None:
                    print(f"K_TRIM {k_trim}: no reach holds the limits")
                else:
                    print(f"K_TRIM {k_trim}: REACH_BELOW {best[0]}, REACH_ABOVE {best[1]}, fc {best[2] / 1e6:.3f} "
                          f"to {best[3] / 1e6:.3f} MHz, margin from {best[4]:.1f} deg")
            return 0
        return bench(cases=arguments.cases)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
