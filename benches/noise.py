# Jitter estimate

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import chatter  # noqa: E402
import fit  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FREF = 100e6
BOLTZMANN = 1.380649e-23

# words and band
WORDS = (6 + 1 / 64, 6.5, 11.5, 12 - 1 / 64)
BAND_LOW, BAND_HIGH = 10e3, 50e6
GRID_POINTS = 4000
SPECTRA_FILE = "noise_spectra.txt"

# worst-case search
# Bands that calibrate a word up to LOW_WORD_TOP have their reaches searched; the calibrations run a
# little beyond it so that each such band's highest calibration word is found.
LOW_WORD_TOP = 7.0
SCAN_TOP = 7.6
SCAN_STEP = 0.005
REACH_LEVELS = (0.65, 0.70, 0.80, 0.90, 1.00, 1.05, 1.10)
# Ring runs are shared by the cases of one band whose vctrl rounds to the same level.
RUN_LEVEL_STEP = 0.05
FRACTION_BITS = 6

# kick transient, in ring periods
STEPS_PER_CYCLE = 200
# The ring's frequency settles from its start with a time constant of about three periods, so the kicks
# wait 30 periods and the free-running period is taken over the last 8 of them.
SETTLE_PERIODS = 30
BASE_PERIODS = 8
KICKS = 20
KICK_SPACING = 4
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_FLAT = 1e-12
STEP_RAMP = 1
STEP_SETTLE = 6
STEP_MEASURE = 6

# current steps after the kicks: name, node vector, step (A)
STEPS = (("iring", None, 0.3e-6), ("voff", "v(xring.voff)", 0.1e-6), ("nbias", "v(xring.nbias)", 0.3e-6),
         ("pbias", "v(xring.pbias)", 0.3e-6))

# bias points of one cycle, a multiple of the three stages
CYCLE_POINTS = 24
WHITE_FREQUENCY = 10e6

# refbuf: smallest reference, 0.4 Vpp
REF_AMPLITUDE = 0.2

# retimer clock path before a rising fb edge: node, edge
RETIME_STAGES = (("ckn", False), ("ckbuf", True), ("rqb", False), ("fb", True))
RETIME_NODES = ("ckring", "d", "ckn", "ckbuf", "rx", "ry", "rqb", "fb")
RETIME_VECTORS = {"ckring": "v(p2)", "d": "v(f1)", "ckn": "v(xretime.ckn)", "ckbuf": "v(ckbuf)",
                  "rx": "v(xretime.rx)", "ry": "v(xretime.ry)", "rqb": "v(xretime.rqb)", "fb": "v(fb)"}

# modulator
MASH_BITS = 16
MASH_RECORD = 1 << 17
FOLD_RECORD = 1 << 15
LFSR_SEED = 0x1FFFF
MASH_SKIP = 1 << 12

SOURCES = ("ring", "chain", "bias", "voff", "pump", "filter", "refbuf", "retime", "mash", "folding")
SOURCE_NAMES = {"ring": "ring stage devices through the impulse sensitivity",
                "chain": "ring's own bias chain through its nbias and pbias sensitivities",
                "bias": "bias cell through the ring's current sensitivity",
                "voff": "switch-off level voff", "pump": "pump", "filter": "filter R1 thermal",
                "refbuf": "reference buffer", "retime": "retimer", "mash": "MASH 1-1 quantisation",
                "folding": "pump mismatch folding the modulator's phase"}


class NoiseError(Exception):
    pass


# conversions

def phase_rms(jitter, frequency):
    """Phase in rad rms of a timing jitter in s rms at a carrier frequency."""
    return 2 * math.pi * frequency * jitter


def time_psd(sphi, frequency):
    """S_x = Sphi / (4 pi^2 nu0^2), in s^2/Hz."""
    return np.asarray(sphi) / (4 * math.pi ** 2 * frequency ** 2)


def phase_psd(sx, frequency):
    return np.asarray(sx) * 4 * math.pi ** 2 * frequency ** 2


def script_l(sphi):
    """L(f) in dBc/Hz from the single-sided Sphi in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(sphi) / 2, 1e-300))


def integrate(freq, psd, low=BAND_LOW, high=BAND_HIGH):
    """Integral of a single-sided density from low to high, trapezoids on the given grid."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than 2 points between {low:g} and {high:g} Hz")
    if not np.all(np.isfinite(psd[inside])) or np.any(psd[inside] < 0):
        raise NoiseError("a noise density is negative or not finite")
    return float(np.trapezoid(psd[inside], freq[inside]))


def grid(low=BAND_LOW, high=BAND_HIGH, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def log_interp(freq, measured_freq, measured):
    """Density on freq from a measured density, linear in log-log; zeros stay zero."""
    measured = np.asarray(measured, dtype=float)
    floor = 1e-300
    values = np.interp(np.log(freq), np.log(measured_freq), np.log(np.maximum(measured, floor)))
    return np.where(values <= math.log(floor) * 0.999, 0.0, np.exp(values))


def level_at(at, freq, sphi):
    """L in dBc/Hz at one offset from a measured Sphi."""
    return float(script_l(log_interp(np.array([at]), freq, sphi))[0])


# loop

def loop_responses(loop, freq):
    """Open loop L, the reference-to-output H = L / (1 + L) and the ring-to-output E = 1 / (1 + L),
    all in time units, on freq."""
    gain = model.loop_gain(loop["icp"], loop["kvco"], loop["ratio"], loop["r1"], loop["c1"], loop["c2"])
    open_loop = np.asarray(gain(2j * math.pi * np.asarray(freq)), dtype=complex).reshape(-1)
    return open_loop, open_loop / (1 + open_loop), 1 / (1 + open_loop)


# modulator

def word_fraction(word, bits=MASH_BITS):
    """Integer part and the modulator's fraction in steps of 2^-bits."""
    scaled = int(round(word * (1 << bits)))
    return scaled >> bits, scaled & ((1 << bits) - 1)


def mash_time_psd(freq, word, fref=FREF):
    """Single-sided fb timing density of a MASH 1-1: a white error of variance 1/12 shaped by
    (1 - z^-1)^2 and summed to phase, in units of the output period. Zero at an integer word."""
    freq = np.asarray(freq, dtype=float)
    _, fraction = word_fraction(word)
    if fraction == 0:
        return np.zeros_like(freq)
    period = 1 / (word * fref)
    return 2 / fref * period ** 2 / 12 * (2 * np.sin(math.pi * freq / fref)) ** 2


def lfsr_bits(count, seed=LFSR_SEED):
    """Dither bit of rtl/mash11.sv before each clk_div edge: lfsr[0] of x^17 + x^14 + 1 from its reset."""
    state = seed
    bits = np.zeros(count, dtype=np.int64)
    for index in range(count):
        bits[index] = state & 1
        state = ((state & 0xFFFF) << 1) | (((state >> 16) ^ (state >> 13)) & 1)
    return bits


def mash_sequence(word, count=MASH_RECORD, bits=MASH_BITS, dither=False, skip=0, dither_phase=0):
    """Modulus offsets y of rtl/mash11.sv from reset, one per clk_div edge, with its register pipeline,
    after the first skip edges. The dither sequence has stepped dither_phase times when the fraction starts.

    The first stage adds the fraction and the dither bit; the second adds the first stage's registered
    value, so the first carry is delayed one edge, and y = c1(z^-2) + c2(z^-1) - c2(z^-2). A zero
    fraction bypasses both stages."""
    _, fraction = word_fraction(word, bits)
    if fraction == 0:
        return np.zeros(count)
    size = 1 << bits
    total = count + skip
    inputs = np.full(total, fraction, dtype=np.int64)
    if dither:
        inputs = inputs + lfsr_bits(total + dither_phase)[dither_phase:]

    # carries of both stages at each edge, from the running sums
    first = np.cumsum(inputs)
    carry1 = np.diff(np.concatenate(([0], first // size)))
    held = np.concatenate(([0], (first % size)[:-1]))
    second = np.cumsum(held)
    carry2 = np.diff(np.concatenate(([0], second // size)))

    # combine the registered carries
    late1 = np.concatenate(([0, 0], carry1))[:total]
    late2 = np.concatenate(([0, 0], carry2))[:total]
    last2 = np.concatenate(([0], carry2))[:total]
    return (late1 + last2 - late2)[skip:].astype(float)


def quantisation_time(word, fref=FREF, count=MASH_RECORD, dither=False):
    """fb lateness from the modulator at each reference edge, in s, mean removed."""
    # The first edges after reset carry the pipeline's start, a phase step that the loop tracks, so they
    # are left out and an undithered record holds whole periods of the modulator.
    offsets = mash_sequence(word, count, dither=dither, skip=MASH_SKIP)
    if not np.any(offsets):
        return np.zeros(count)
    lateness = np.cumsum(offsets - np.mean(offsets)) / (word * fref)
    return lateness - np.mean(lateness)


def record_power(record, fref, response, low=BAND_LOW, high=BAND_HIGH):
    """Variance of a periodic record sampled at fref after a response(freq) filter, within the band."""
    count = len(record)
    spectrum = np.fft.rfft(record)
    freq = np.arange(len(spectrum)) * fref / count
    power = 2 * np.abs(spectrum) ** 2 / count ** 2
    inside = (freq >= low) & (freq <= high) & (freq < fref / 2)
    return float(np.sum(power[inside] * np.abs(response(freq[inside])) ** 2))


def windowed_psd(record, fref=FREF):
    """Single-sided density of a record sampled at fref, Hann window, in units^2/Hz on its bins."""
    count = len(record)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((record - np.mean(record)) * window)
    freq = np.arange(len(spectrum)) * fref / count
    psd = 2 * np.abs(spectrum) ** 2 / (fref * np.sum(window ** 2))
    psd[0] /= 2
    return freq, psd


def spectrum_power(freq, psd, response, low=BAND_LOW, high=BAND_HIGH):
    """Variance of a density on evenly spaced bins after a response(freq) filter, within the band."""
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than 2 bins between {low:g} and {high:g} Hz")
    step = freq[1] - freq[0]
    return float(np.sum(psd[inside] * np.abs(response(freq[inside])) ** 2) * step)


def onto_grid(grid_freq, freq, psd):
    """Mean of a density's bins within each cell of a log grid, interpolated where a cell holds none."""
    if len(grid_freq) < 2:
        return np.interp(grid_freq, freq, psd)
    edges = np.sqrt(grid_freq[1:] * grid_freq[:-1])
    edges = np.concatenate(([grid_freq[0] ** 2 / edges[0]], edges, [grid_freq[-1] ** 2 / edges[-1]]))
    cells = np.searchsorted(edges, freq) - 1
    inside = (cells >= 0) & (cells < len(grid_freq))
    sums = np.bincount(cells[inside], psd[inside], len(grid_freq))
    counts = np.bincount(cells[inside], minlength=len(grid_freq))
    result = np.interp(grid_freq, freq, psd)
    filled = counts > 0
    result[filled] = sums[filled] / counts[filled]
    return result


def pulse_charge(table, widths, error):
    """Charge into vctrl (C) of comparisons with fb late by error (s), from a pulse table: the zero-error
    charge plus the up or dn charge of the pulse width, linear between widths and beyond the last."""
    error = np.asarray(error, dtype=float)
    edges = np.concatenate(([0.0], widths))
    width = np.abs(error)
    result = np.full(error.shape, float(table["qzero"]))
    for name, sign, chosen in (("qup", 1.0, error > 0), ("qdn", -1.0, error < 0)):
        charges = np.concatenate(([0.0], table[name]))
        slope = (charges[-1] - charges[-2]) / (edges[-1] - edges[-2])
        value = np.interp(width, edges, charges) + np.maximum(width - edges[-1], 0.0) * slope
        result = np.where(chosen, result + sign * value, result)
    return result


def dc_table(icp, mismatch, reset, widths):
    """Pulse table of a pump whose up and down currents differ by mismatch and whose pulses are exact."""
    widths = np.asarray(widths, dtype=float)
    return {"qzero": mismatch * reset, "qup": list((icp + mismatch / 2) * widths),
            "qdn": list((icp - mismatch / 2) * widths)}


def folding_record(quantisation, loop, table, widths, fref=FREF):
    """Equivalent detector timing error (s) that a pump with a pulse table adds to the modulator's phase,
    the static offset at which its mean charge is zero, and its gain against the DC pump current.

    The detector error that the linear loop leaves of the modulator's phase is passed through the table.
    What the table gives beyond the DC current's charge, less the part that is a mere gain error on that
    error, is the folded error."""
    count = len(quantisation)
    if not np.any(quantisation):
        return np.zeros(count), 0.0, 0.0
    freq = np.arange(count // 2 + 1) * fref / count
    _, _, error = loop_responses(loop, np.maximum(freq, freq[1]))
    error[0] = 0
    linear = np.fft.irfft(np.fft.rfft(quantisation) * error, count)
    icp = loop["icp"]

    def charge(offset):
        return float(np.mean(pulse_charge(table, widths, linear + offset)))

    span = 20 / fref
    offset = brentq(charge, -span, span, xtol=1e-15)
    residual = pulse_charge(table, widths, linear + offset) / icp - (linear + offset)
    residual = residual - np.mean(residual)
    centred = linear - np.mean(linear)
    gain = float(np.dot(residual, centred) / np.dot(centred, centred))
    return residual - gain * centred, offset, gain


# ngspice outputs

def read_plots(path):
    """Every plot of an ASCII raw file as a dict of real vectors."""
    return spice.read_plots(path, NoiseError)


def device_densities(plot):
    """Per device, the total and the flicker current density squared (A^2/Hz) on the plot's frequencies.

    A device whose density is not finite is left out and named, since the kit can give a fully-on
    switch negative thermal noise."""
    total, flicker, dropped = {}, {}, []
    for name, values in plot.items():
        # Read resistors too: ngspice names their sources onoise_r.NAME, NAME_1overf and NAME_thermal.
        if name.startswith("onoise_r."):
            device = "r." + name[len("onoise_r."):]
            if device.endswith("_1overf"):
                flicker[device[:-len("_1overf")]] = values
            elif not device.endswith("_thermal"):
                total[device] = values
            continue
        if not name.startswith("onoise.") or name == "onoise_spectrum":
            continue
        device = name[len("onoise."):]
        if device.endswith(".1overf"):
            flicker[device[:-len(".1overf")]] = values
        elif "." in device and device.split(".")[-1] in ("id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                                                         "rbps", "rbsb", "rd", "rg", "rs"):
            continue
        else:
            total[device] = values
    result = {}
    for device, values in total.items():
        part = flicker.get(device, np.zeros_like(values))
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(part))):
            dropped.append(device)
            continue
        result[device] = (values ** 2, np.minimum(part ** 2, values ** 2))
    if not result:
        raise NoiseError("the noise run holds no device densities")
    return result, dropped


def instance_of(device):
    """Instance path of a noise source, 'xring.x34' from 'm.xring.x34.msky130_fd_pr__nfet_01v8'."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]


def ring_groups(netlist):
    """Instances of the ring cell by what their noise moves: the stage nodes, the nbias or pbias line of the
    shared bias chain, or the bank's gate lines and switch-off level."""
    nodes = {}
    inside = False
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "ring"
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xmr":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes[words[0]] = set(terminals)
    if not nodes:
        raise NoiseError(f"{netlist}: no devices in subcircuit ring")

    # The decks reach these nets inside the ring by name, and a name that is missing would make a new,
    # floating node without any error from ngspice.
    missing = {"p3", "voff", "nbias", "pbias"} - set().union(*nodes.values())
    if missing:
        raise NoiseError(f"{netlist}: subcircuit ring has no net {' '.join(sorted(missing))}")
    groups = {}
    for name, terminals in nodes.items():
        if any(node == "voff" or node.startswith("sg") or (node.startswith("nb") and node[2:].isdigit())
               for node in terminals):
            groups[name] = "bank"
        elif any(node in ("p1", "p2", "p3") or node.startswith(("tp", "tn", "sw")) for node in terminals):
            groups[name] = "stage"
        else:
            groups[name] = "pbias" if "pbias" in terminals else "nbias"
    return groups


def ring_group(groups):
    """Group of a noise source of the ring cell, from ring_groups, or None for a device of another cell."""
    def group_of(device):
        instance = instance_of(device)
        return groups.get(instance.split(".")[1]) if instance.startswith("xring.") else None
    return group_of


# ring impulse sensitivity

def edge_windows(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise NoiseError(f"{len(inside)} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def line_level(time, values, edges, start, stop):
    """Time average of a line over the whole ring periods between start and stop.

    The line ripples with the ring and ngspice crowds its time points at the edges, so a plain mean of the
    samples reads the ripple as a shift of the level."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise NoiseError(f"{len(inside)} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    between = (time > inside[0]) & (time < inside[-1])
    at = np.concatenate(([inside[0]], time[between], [inside[-1]]))
    return float(np.trapezoid(np.interp(at, time, values), at) / (inside[-1] - inside[0]))


def kick_shifts(edges, period, kicks):
    """Phase of each kick in the cycle of p1 (0 at a rising edge) and the shift of the edges after it, s."""
    phases, shifts = [], []
    for kick in kicks:
        before = edges[(edges < kick) & (edges > kick - 2.6 * period)][-2:]
        after = edges[(edges > kick + 1.4 * period) & (edges < kick + 3.9 * period)]
        if len(before) < 2 or len(after) < 2:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns has {len(before)} edges before and {len(after)} after")
        reference = before[-1]
        steps_before = np.round((before - reference) / period)
        steps_after = np.round((after - reference) / period)
        shift = np.mean(after - steps_after * period) - np.mean(before - steps_before * period)
        phases.append(((kick - reference) / period) % 1.0)
        shifts.append(shift)
    return np.array(phases), np.array(shifts)


def periodic_interp(at, phases, values):
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(at, extended, np.concatenate((values, values, values)))


def ring_phase_noise(psi, densities, group_of, freq, white_at=WHITE_FREQUENCY):
    """Sphi of the ring's stage devices (rad^2/Hz) on the noise run's frequencies, white and flicker parts,
    from the impulse sensitivity psi (rad/C) of p1 at each point and the device densities into p1 at the
    same points. group_of(device) is "stage" for a device that is counted.

    The three stages are alike and a third of a cycle apart, so each device's share counts three times."""
    column = int(np.argmin(np.abs(np.log(freq / white_at))))
    omega2 = (2 * math.pi * freq) ** 2
    white = np.zeros(len(freq))
    flicker = np.zeros(len(freq))
    for device in densities[0]:
        if group_of(device) != "stage":
            continue
        total = np.array([point[device][0] for point in densities])
        slow = np.array([point[device][1] for point in densities])
        thermal = np.maximum(total[:, column] - slow[:, column], 0)
        white += 3 * np.mean(psi ** 2 * thermal) / omega2
        flicker += 3 * np.mean(psi[:, None] * np.sqrt(slow), axis=0) ** 2 / omega2
    return white, flicker


def line_frequency_noise(densities, members, gain):
    """Frequency noise (Hz^2/Hz) of the devices in members from their voltage densities on one line, through
    the ring's sensitivity gain (Hz/V) to that line."""
    found = [total for device, (total, _) in densities.items() if members(device)]
    if not found:
        raise NoiseError("a bias line shows none of its devices")
    return gain ** 2 * sum(found)


# stage jitter

def stage_jitter(density_white, density_flicker, current, window):
    """Edge jitter variance (s^2) of a stage whose output current noise (A^2/Hz, single-sided) acts for
    window before its crossing while it slews with current, and the low-frequency timing density factor
    of its flicker part (s^2/Hz per A^2/Hz)."""
    if not current > 0 or not window > 0:
        raise NoiseError(f"stage current {current:.3g} A and window {window:.3g} s must be positive")
    return density_white * window / (2 * current ** 2), (window / current) ** 2


def refbuf_jitter(freq, inoise, onoise, amplitude=REF_AMPLITUDE, fref=FREF):
    """Edge jitter of the reference buffer, s rms: input-referred noise over the first stage's band,
    over the slope of the smallest sine."""
    mask = chatter.passband(freq, onoise / inoise)
    band = freq[mask]
    if len(band) < 2:
        raise NoiseError("reference buffer noise band holds fewer than 2 points")
    variance = float(np.trapezoid(inoise[mask] ** 2, band))
    return math.sqrt(variance) / (2 * math.pi * fref * amplitude)


# bench

class NoiseBench:
    def __init__(self, folder, header, netlist, vdd):
        self.blocks = blocks.Blocks(folder, header, netlist, vdd)
        self.runner = self.blocks.runner
        self.folder = Path(folder).resolve()
        self.vdd = vdd
        self.includes = self.runner.includes()

    def deck(self, name, deck, values, vectors=None, outputs=()):
        """Run a deck of benches/ with its parameter include, after removing its old outputs."""
        lines = [f"* Parameters of run {name}, written by benches/noise.py"] + self.includes
        lines += [f".param {key}={value:.12g}" for key, value in values.items()]
        if vectors:
            lines += [".control", "setplot const"]
            # Bracket each value, since compose reads "a -b" as one difference.
            lines += [f"compose {key} values " + " ".join(f"({value:.9g})" for value in row)
                      for key, row in vectors.items()]
            lines.append(".endc")
        text = "\n".join(lines) + "\n"
        include = deck.replace(".sp", "_params.spice")
        (self.folder / include).write_text(text)
        (self.folder / f"{name}_params.spice").write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.runner.run_deck(name, BENCHES / deck)
        for output in outputs:
            if not (self.folder / output).exists():
                raise NoiseError(f"{name}: ngspice wrote no {output}")
            (self.folder / output).rename(self.folder / f"{name}_{output}")
        return log

    # ring frequencies at the forcing taps
    def ring_entries(self, table, levels, wanted):
        """Measure the (band, level index) entries of wanted that are not in the table yet."""
        missing = {}
        for band, column in wanted:
            if np.isnan(table[band, column]):
                missing.setdefault(column, set()).add(band)
        for column in sorted(missing):
            bands = sorted(missing[column])
            guesses, rise = self.blocks.level_guesses(levels, table, levels[column], bands)
            measured = self.blocks.ring_level(levels[column], guesses, rise, bands)
            for band, value in measured.items():
                table[band, column] = value
            print(f"ring at {levels[column]:.4f} V: " + ", ".join(f"band {band} {measured[band] / 1e9:.4f} GHz"
                                                              for band in bands), flush=True)

    def calibrations(self, words, logic, shown=()):
        """The calibration's band, code and lock point for each word, from ring runs at the forcing taps and
        the levels between them. Returns the choices and the table's params for the model's functions.

        The entries are gathered for every word before each round of runs, so each level takes one run for
        each group of bands."""
        taps, _, _, _ = self.blocks.vforce()
        print("vforce taps: " + " ".join(f"{level:.4f}" for level in taps) + " V", flush=True)
        levels = sorted(set(taps) | set(REACH_LEVELS))
        column = [levels.index(tap) for tap in taps]
        table = np.full((len(blocks.BANDS), len(levels)), np.nan)
        params = {"v": levels, "f": table, "vtap": list(taps), "fref": FREF}
        self.levels, self.table, self.params = levels, table, params
        below, above = logic["REACH_BELOW"], logic["REACH_ABOVE"]
        last = len(blocks.BANDS) - 1

        # search level, then the recounts at the extreme bands
        self.ring_entries(table, levels, [(band, column[2]) for band in blocks.BANDS])
        wanted = []
        for word in words:
            band = model.search_band(list(table[:, column[2]]), word, FREF)
            if band == 0 and table[0, column[2]] < word * FREF:
                wanted.append((0, column[4]))
            if band == last and table[last, column[2]] > word * FREF:
                wanted.append((last, column[0]))
        self.ring_entries(table, levels, wanted)

        # trim levels of the searched bands, then of the bands that the centre check moves to
        searched = {}
        for word in words:
            searched[word] = model.searched_band(params, word)
            if searched[word] is None:
                raise NoiseError(f"word {word}: the calibration finds no band")
        self.ring_entries(table, levels, [(band, column[tap]) for band in set(searched.values()) for tap in (1, 3)])
        moved = {}
        for word, band in searched.items():
            counts = tuple(math.floor(value) for value in model.trim_counts(params, band, word))
            moved[word] = model.centre_move(counts, band, below, above, len(blocks.BANDS))
        self.ring_entries(table, levels, [(band, column[tap]) for band in set(moved.values()) for tap in (1, 3)])

        # lock points, with the tap beyond the trim levels where a word lies outside them
        result = {}
        for word in words:
            calibration = model.calibrate(params, word, logic)
            if calibration is None or calibration["band"] != moved[word]:
                raise NoiseError(f"word {word}: the calibration's band differs from the one measured")
            result[word] = {"band": calibration["band"], "code": calibration["code"], "calibration": calibration}
        wanted = set()
        for word, choice in result.items():
            band = choice["band"]
            if math.isnan(self.lock_vctrl(band, word * FREF)):
                wanted.add((band, column[0] if table[band, column[1]] > word * FREF else column[4]))
        self.ring_entries(table, levels, sorted(wanted))
        for word, choice in result.items():
            choice["vctrl"], choice["table_gain"] = self.lock_point(choice["band"], word)
            if word in shown:
                print(f"word {word:.6f}: band {choice['band']}, code {choice['code']}, lock vctrl "
                      f"{choice['vctrl']:.4f} V, table gain {choice['table_gain'] / 1e9:.3f} GHz/V", flush=True)
        return result

    def reach_entries(self, bands):
        """Measure the given bands at the reach levels and the three inner taps."""
        wanted = set(REACH_LEVELS) | set(self.params["vtap"][1:4])
        self.ring_entries(self.table, self.levels, [(band, column) for band in sorted(bands)
                                                    for column, level in enumerate(self.levels) if level in wanted])

    def band_curve(self, band):
        """Measured levels and frequencies of one band."""
        known = ~np.isnan(self.table[band])
        return np.asarray(self.levels)[known], self.table[band][known]

    def lock_vctrl(self, band, frequency):
        voltages, frequencies = self.band_curve(band)
        if len(voltages) < 2:
            return math.nan
        return model.table_vctrl({"v": voltages, "f": [frequencies]}, 0, frequency)

    def lock_point(self, band, word):
        """vctrl at which a band runs at a word, and the table's gain there, from measured entries only."""
        target = word * FREF
        vctrl = self.lock_vctrl(band, target)
        voltages, frequencies = self.band_curve(band)
        if math.isnan(vctrl):
            raise NoiseError(f"word {word:.6f}: band {band} does not reach {target / 1e9:.4f} GHz between "
                             f"{voltages[0]:.3f} and {voltages[-1]:.3f} V")
        near = voltages[np.abs(voltages - vctrl) <= model.SLOPE_SPAN + 1e-9]
        if len(near) == 0:
            raise NoiseError(f"word {word:.6f}: band {band} has no measured gain at vctrl {vctrl:.4f} V, "
                             f"since the ring table lacks a level within {model.SLOPE_SPAN} V of it")
        return vctrl, model.table_slope(voltages, frequencies, vctrl)

    # kick transient
    def kicks(self, tag, band, vctrl, frequency):
        period = 1 / frequency
        kick_period = (KICK_SPACING + 1 / KICKS) * period
        # A kick that starts on a multiple of the time step can leave ngspice with a step of 1e-23 s, so
        # the kicks start a third of a step later.
        kick_start = SETTLE_PERIODS * period + period / STEPS_PER_CYCLE / 3
        step_span = (STEP_RAMP + STEP_SETTLE + STEP_MEASURE) * period
        starts = [kick_start + KICKS * kick_period + period + index * step_span for index in range(len(STEPS))]
        stop = starts[-1] + step_span
        values = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        values.update(vctrl=vctrl, ramp=STEP_RAMP * period, kickpeak=KICK_CHARGE / (KICK_EDGE + KICK_FLAT),
                      kickstart=kick_start, kickedge=KICK_EDGE, kickflat=KICK_FLAT, kickperiod=kick_period,
                      kicks=KICKS, tstep=period / STEPS_PER_CYCLE, tstop=stop)
        for (step, _, size), start in zip(STEPS, starts):
            values[f"{step[0]}start"] = start
            values[f"d{step}"] = size
        name = f"noise_ring_{tag}"
        self.deck(name, "noise_ring.sp", values, outputs=["noise_ring.txt"])
        data = blocks.read_table(self.folder / f"{name}_noise_ring.txt", "time")
        time = data["time"]
        edges = blocks.crossings(time, data["v(p1)"], self.vdd / 2)

        # free-running period before the kicks
        base = edges[(edges > kick_start - (BASE_PERIODS + 0.5) * period) & (edges < kick_start)]
        if len(base) < BASE_PERIODS:
            raise NoiseError(f"{name}: {len(base)} edges before the kicks")
        measured_period = float(np.mean(np.diff(base)))
        kick_times = kick_start + np.arange(KICKS) * kick_period + KICK_EDGE + KICK_FLAT / 2
        phases, shifts = kick_shifts(edges, measured_period, kick_times)
        psi = -2 * math.pi * shifts / measured_period / KICK_CHARGE
        result = {"frequency": 1 / measured_period, "period": measured_period, "phases": phases, "psi": psi,
                  "unsettled": []}

        # each step's frequency against the one before, and the line's own move
        before = 1 / measured_period
        levels = {vector: line_level(time, data[vector], edges, base[0], base[-1]) for _, vector, _ in STEPS if vector}
        for (step, vector, size), start in zip(STEPS, starts):
            low, high = start + (STEP_RAMP + STEP_SETTLE) * period, start + step_span
            after = edge_windows(edges, low, high)
            halves = edge_windows(edges, low, (low + high) / 2), edge_windows(edges, (low + high) / 2, high)
            result["unsettled"].append(abs(halves[0] - halves[1]) / abs(after - before) if after != before
                                       else math.inf)
            if vector is None:
                result[f"{step}_gain"] = (after - before) / size
            else:
                level = line_level(time, data[vector], edges, low, high)
                moved = level - levels[vector]
                if abs(moved) < 1e-5:
                    raise NoiseError(f"{name}: the {step} step moves its line by {moved * 1e3:.4f} mV")
                result[f"{step}_gain"] = (after - before) / moved
                result[f"{step}_level"] = levels[vector]
                result[f"{step}_move"] = moved
            for other in levels:
                levels[other] = line_level(time, data[other], edges, low, high)
            before = after

        # bias points of one cycle, from the last rising edge of p1 two periods before the kicks
        first = edges[edges < kick_start - 2 * period][-1]
        at = first + np.arange(CYCLE_POINTS) / CYCLE_POINTS * measured_period
        result["holds"] = {f"hold{index + 1}": np.interp(at, time, data[vector])
                           for index, vector in enumerate(("v(p1)", "v(p2)", "v(xring.p3)"))}
        result["retime"] = self.retime_points(data, first, measured_period)
        return result

    def retime_points(self, data, start, period):
        """Node voltages of the retimer at each clock-path stage's crossing before the first rising fb edge
        after start, with each stage's slewing window."""
        time = data["time"]
        half = self.vdd / 2
        fb = blocks.crossings(time, data["v(fb)"], half)
        fb = fb[fb > start]
        if len(fb) == 0:
            raise NoiseError("no rising fb edge before the kicks")
        points = []
        for node, rising in RETIME_STAGES:
            values = data[RETIME_VECTORS[node]]
            crossing = blocks.crossings(time, values, half, rising)
            crossing = crossing[(crossing <= fb[0] + 1e-15) & (crossing > fb[0] - period)]
            if len(crossing) == 0:
                raise NoiseError(f"retimer node {node} does not cross before the fb edge")
            instant = crossing[-1]
            level = 0.1 * self.vdd if rising else 0.9 * self.vdd
            began = blocks.crossings(time, values, level, rising)
            began = began[began < instant]
            if len(began) == 0:
                raise NoiseError(f"retimer node {node} has no start of its edge")
            holds = {other: float(np.interp(instant, time, data[RETIME_VECTORS[other]])) for other in RETIME_NODES}
            points.append({"node": node, "instant": instant, "window": instant - began[-1], "holds": holds})
        return points

    # device noise
    def cycle_noise(self, tag, band, vctrl, holds):
        """Device densities into p1 at each point of the cycle, and at the first point the densities of the
        bias line current, voff, nbias and pbias."""
        values = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        values["vctrl"] = vctrl
        name = f"noise_cycle_{tag}"
        lines = ("line", "voff", "nbias", "pbias")
        self.deck(name, "noise_cycle.sp", values, holds,
                  outputs=["noise_cycle.raw"] + [f"noise_{line}.raw" for line in lines])
        cycle = read_plots(self.folder / f"{name}_noise_cycle.raw")
        if len(cycle) != CYCLE_POINTS:
            raise NoiseError(f"{name}: {len(cycle)} noise runs for {CYCLE_POINTS} points")
        densities, dropped = [], set()
        for plot in cycle:
            found, left = device_densities(plot)
            densities.append(found)
            dropped.update(left)
        common = set.intersection(*(set(point) for point in densities))
        densities = [{device: point[device] for device in common} for point in densities]
        single = {}
        for line in lines:
            single[line], left = device_densities(read_plots(self.folder / f"{name}_noise_{line}.raw")[0])
            dropped.update(left)
        if dropped:
            print(f"{name}: left out for densities that are not finite: {' '.join(sorted(dropped))}", flush=True)
        return cycle[0]["frequency"], densities, single

    def pump_noise(self, tag, code, vctrl):
        values = {f"icp{bit}": (code >> bit) & 1 for bit in range(6)}
        values["vctrl"] = vctrl
        name = f"noise_pump_{tag}"
        log = self.deck(name, "noise_pump.sp", values, outputs=["noise_pump.txt"])
        currents = blocks.echoed(log, "pump", 4)
        if 0 not in currents:
            raise NoiseError(f"{name}: pump currents missing from the log")
        iup, idn, _ = currents[0]
        if not (iup > 0 and idn > 0):
            raise NoiseError(f"{name}: up {iup:.3g} A and down {idn:.3g} A must both be positive")
        rows = read_numbers(self.folder / f"{name}_noise_pump.txt", 2)
        return iup, idn, rows[:, 0], rows[:, 1] ** 2

    def refbuf_noise(self):
        name = "noise_refbuf"
        self.deck(name, "noise_refbuf.sp", {}, outputs=["noise_refbuf.txt"])
        try:
            freq, inoise, onoise = chatter.read_spectrum(self.folder / f"{name}_noise_refbuf.txt")
        except chatter.SpectrumError as error:
            raise NoiseError(str(error))
        return refbuf_jitter(freq, inoise, onoise)

    def retime_noise(self, tag, points):
        vectors = {f"hold_{node}": [point["holds"][node] for point in points] for node in RETIME_NODES}
        name = f"noise_retime_{tag}"
        log = self.deck(name, "noise_retime.sp", {}, vectors, outputs=["noise_retime.raw"])
        currents = blocks.echoed(log, "retime", 5)
        plots = read_plots(self.folder / f"{name}_noise_retime.raw")
        if len(currents) != len(points) or len(plots) != len(points) * len(RETIME_STAGES):
            raise NoiseError(f"{name}: {len(currents)} operating points and {len(plots)} noise runs")
        freq = plots[0]["frequency"]
        column = int(np.argmin(np.abs(np.log(freq / WHITE_FREQUENCY))))
        variance, flicker = 0.0, np.zeros(len(freq))
        stages = []
        for index, point in enumerate(points):
            found, _ = device_densities(plots[index * len(RETIME_STAGES) + index])
            total = sum(values for values, _ in found.values())
            slow = sum(values for _, values in found.values())
            current = abs(currents[float(index)][index])
            edge, factor = stage_jitter(max(total[column] - slow[column], 0.0), slow, current, point["window"])
            variance += edge
            flicker = flicker + factor * slow
            stages.append((point["node"], math.sqrt(edge), current, point["window"]))
        return variance, freq, flicker, stages


    def ring_point(self, tag, band, level, in_ring):
        """Frequency noise of the ring's stages, its bias chain, the bias cell and voff, and the retimer's
        jitter, from one kick transient and its noise runs at a band and vctrl level."""
        voltages, frequencies = self.band_curve(band)
        target = float(np.interp(level, voltages, frequencies))
        print(f"ring runs {tag}: kick transient at band {band}, vctrl {level:.4f} V", flush=True)
        ring = self.kicks(tag, band, level, target)

        # ring stages, its bias chain, the bias cell and voff
        psi_points = periodic_interp(np.arange(CYCLE_POINTS) / CYCLE_POINTS, ring["phases"], ring["psi"])
        freq, densities, single = self.cycle_noise(tag, band, level, ring["holds"])
        white, flicker = ring_phase_noise(psi_points, densities, in_ring, freq)
        of_bias = lambda device: instance_of(device).startswith("xbias.")  # noqa: E731
        bias_frequency = line_frequency_noise(single["line"], of_bias, ring["iring_gain"])
        chain_frequency = (
            line_frequency_noise(single["nbias"], lambda device: in_ring(device) == "nbias", ring["nbias_gain"])
            + line_frequency_noise(single["pbias"], lambda device: in_ring(device) == "pbias", ring["pbias_gain"]))
        voff_frequency = line_frequency_noise(single["voff"], lambda device: True, ring["voff_gain"])
        bias_through_nbias = line_frequency_noise(single["nbias"], of_bias, ring["nbias_gain"])
        variance, retime_freq, retime_flicker, stages = self.retime_noise(tag, ring["retime"])

        # report
        print(f"ring runs {tag}: ring {ring['frequency'] / 1e9:.5f} GHz (table {target / 1e9:.5f}), "
              f"{ring['iring_gain'] * 1e-12:.3f} MHz/uA of bias current, {ring['voff_gain'] / 1e9:.3f} GHz/V of voff "
              f"at {ring['voff_level']:.4f} V, {ring['nbias_gain'] / 1e9:.3f} GHz/V of nbias at "
              f"{ring['nbias_level']:.4f} V, {ring['pbias_gain'] / 1e9:.3f} GHz/V of pbias at "
              f"{ring['pbias_level']:.4f} V", flush=True)
        print(f"ring runs {tag}: the two halves of each step's window differ by "
              + ", ".join(f"{100 * value:.1f}" for value in ring["unsettled"])
              + " % of the step (" + ", ".join(step for step, _, _ in STEPS) + ")", flush=True)
        print(f"ring runs {tag}: impulse sensitivity {np.sqrt(np.mean(psi_points ** 2)) * 1e-15:.4f} rad/fC rms, "
              f"{np.mean(psi_points) * 1e-15:+.4f} rad/fC mean; free-running L(1 MHz) of the stage devices "
              f"{level_at(1e6, freq, white + flicker):.1f} dBc/Hz, of the bias chain "
              f"{level_at(1e6, freq, chain_frequency / freq ** 2):.1f} dBc/Hz, of the bias cell "
              f"{level_at(1e6, freq, bias_frequency / freq ** 2):.1f} dBc/Hz through the current sensitivity and "
              f"{level_at(1e6, freq, bias_through_nbias / freq ** 2):.1f} dBc/Hz through nbias", flush=True)
        print(f"ring runs {tag}: retimer stages " + ", ".join(
            f"{node} {edge * 1e15:.1f} fs ({current * 1e6:.0f} uA over {window * 1e12:.0f} ps)"
            for node, edge, current, window in stages), flush=True)
        return {"tag": tag, "noise_freq": freq, "ring_white": white, "ring_flicker": flicker,
                "bias_frequency": bias_frequency, "chain_frequency": chain_frequency,
                "voff_frequency": voff_frequency, "retime_variance": variance, "retime_freq": retime_freq,
                "retime_flicker": retime_flicker}


def read_numbers(path, columns):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise NoiseError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path} line {number}: not a number")
    if len(rows) < 3:
        raise NoiseError(f"{path}: fewer than 3 rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0):
        raise NoiseError(f"{path}: values that are not finite or frequencies that are not positive")
    return table


def budget(word, loop, pieces, fref=FREF, freq=None):
    """Output timing densities (s^2/Hz) of every source on freq, from the measured pieces and the
    modulator's windowed spectrum (mash_freq, mash_density)."""
    freq = grid() if freq is None else freq
    _, high, low = loop_responses(loop, freq)
    to_output = np.abs(high) ** 2
    from_ring = np.abs(low) ** 2
    frequency = word * fref
    icp_rate = (loop["icp"] * fref) ** 2
    densities = {}

    # ring, its bias chain, the bias cell and voff move the ring's own phase
    ring = log_interp(freq, pieces["noise_freq"], pieces["ring_white"] + pieces["ring_flicker"])
    densities["ring"] = time_psd(ring, frequency) * from_ring
    for source in ("chain", "bias", "voff"):
        sphi = log_interp(freq, pieces["noise_freq"], pieces[f"{source}_frequency"]) / freq ** 2
        densities[source] = time_psd(sphi, frequency) * from_ring

    # pump and filter as equivalent detector timing
    duty = pieces["reset"] * fref
    pump_white = float(np.min(pieces["pump_density"][pieces["pump_freq"] >= 1e6]))
    pump_flicker = np.maximum(pieces["pump_density"] - pump_white, 0)
    pump = duty * pump_white + duty ** 2 * log_interp(freq, pieces["pump_freq"], pump_flicker)
    densities["pump"] = pump / icp_rate * to_output
    omega = 2 * math.pi * freq
    branch = np.abs(1j * omega * loop["c1"] / (1 + 1j * omega * loop["r1"] * loop["c1"])) ** 2
    densities["filter"] = 4 * BOLTZMANN * pieces["kelvin"] * loop["r1"] * branch / icp_rate * to_output

    # reference and feedback edges
    densities["refbuf"] = np.full(len(freq), 2 * pieces["refbuf_jitter"] ** 2 / fref) * to_output
    retime = 2 * pieces["retime_variance"] / fref + log_interp(freq, pieces["retime_freq"], pieces["retime_flicker"])
    densities["retime"] = retime * to_output

    # modulator
    densities["mash"] = onto_grid(freq, pieces["mash_freq"], pieces["mash_density"]) * to_output
    return freq, densities


# worst-case search

def open_loop(loop, freq):
    """L(j 2 pi f) of model.loop_gain written out, for scans over many loops."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return loop["icp"] * loop["kvco"] / loop["ratio"] * impedance / s


def fast_crossover(loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of open_loop."""
    def excess(log_freq):
        return math.log(abs(complex(open_loop(loop, math.exp(log_freq)))))

    low, high = math.log(1e3), math.log(1e9)
    if not excess(low) > 0 > excess(high):
        raise NoiseError(f"the open loop of Icp {loop['icp']:.3g} A and gain {loop['kvco']:.3g} Hz/V "
                         "has no unity-gain crossing between 1 kHz and 1 GHz")
    fc = math.exp(brentq(excess, low, high, xtol=1e-9))
    return fc, 180 + math.degrees(float(np.angle(open_loop(loop, fc))))


def run_level(vctrl, step=RUN_LEVEL_STEP):
    return round(round(vctrl / step) * step, 4)


def scan_reaches(bench, choices, logic, current, filter_fit, bands):
    """Every calibration of the given bands among the scanned words, and every word that a direct change
    inside its reach can take, in steps of the sequencer's 1/64 with both judged ends, with the code scaled
    to the word. Each trim count is taken as counted and one clk_div edge either way. Rows hold band,
    calibration word, counts (the two count errors), word, kind, code, vctrl, gain, icp, fc and margin."""
    k_trim = logic["K_TRIM"]
    step = model.UPPER_STEP
    spread = range(-model.COUNT_ERROR, model.COUNT_ERROR + 1)
    points, loops, rows = {}, {}, []
    for calibrated, choice in sorted(choices.items()):
        band = choice["band"]
        if band not in bands:
            continue
        calibration = choice["calibration"]
        words = [(calibrated, "calibration")]
        plan = model.reach_plan(calibration, logic)
        if plan is not None:
            words += [(plan["low"], "reach low end"), (plan["high"], "reach high end")]
            first, last = math.ceil(plan["low"] / step - 0.5), math.floor(plan["high"] / step - 0.5)
            words += [((index + 0.5) * step, "inside the reach") for index in range(first, last + 1)
                      if plan["low"] < (index + 0.5) * step < plan["high"]]
        for counts in [(one, two) for one in spread for two in spread]:
            slope = calibration["counts"][1] + counts[1] - calibration["counts"][0] - counts[0]
            for word, kind in words:
                scale = None if kind == "calibration" else (model.word_upper(word), model.word_upper(calibrated))
                code = model.code_of(k_trim, slope, scale)
                if (band, word) not in points:
                    points[(band, word)] = bench.lock_point(band, word)
                vctrl, gain = points[(band, word)]
                if (band, word, code) not in loops:
                    loops[(band, word, code)] = fast_crossover({"icp": current[code], "kvco": gain, "ratio": word,
                                                                **filter_fit})
                fc, margin = loops[(band, word, code)]
                rows.append({"band": band, "calibrated": calibrated, "counts": counts, "word": word, "kind": kind,
                             "code": code, "vctrl": vctrl, "gain": gain, "icp": current[code], "fc": fc,
                             "margin": margin})
    return rows


def judged_cases(rows, words, choices, current, filter_fit):
    """The cases judged in full: the calibrated words; in each searched band both reach ends of the
    calibrations at its lowest and highest word, and its lowest crossover; and the highest crossover of the
    words up to LOW_WORD_TOP."""
    cases = []
    for word in words:
        choice = choices[word]
        icp = current[choice["code"]]
        fc, margin = fast_crossover({"icp": icp, "kvco": choice["table_gain"], "ratio": word, **filter_fit})
        cases.append({"band": choice["band"], "calibrated": word, "counts": (0, 0), "word": word,
                      "kind": "calibrated word", "code": choice["code"], "vctrl": choice["vctrl"],
                      "gain": choice["table_gain"], "icp": icp, "fc": fc, "margin": margin})
    for band in sorted({row["band"] for row in rows}):
        own = [row for row in rows if row["band"] == band]
        ends = (min(row["calibrated"] for row in own), max(row["calibrated"] for row in own))
        cases += [row for row in own if row["calibrated"] in ends and row["counts"] == (0, 0)
                  and row["kind"] in ("reach low end", "reach high end")]
        cases.append(dict(min(own, key=lambda row: row["fc"]), kind="lowest fc of the band's reaches"))
    low = [row for row in rows if row["word"] <= LOW_WORD_TOP]
    if low:
        cases.append(dict(max(low, key=lambda row: row["fc"]), kind="highest fc of the low words"))
    judged = {}
    for case in cases:
        key = (case["band"], case["code"], round(case["word"], 6))
        source = (case["calibrated"], case["counts"])
        if key not in judged:
            judged[key] = dict(case, level=run_level(case["vctrl"]), calibrated=[source])
        elif case["kind"] not in judged[key]["kind"]:
            judged[key]["kind"] += ", " + case["kind"]
        if source not in judged[key]["calibrated"]:
            judged[key]["calibrated"].append(source)
    return list(judged.values())


def fraction_words(word, bits=FRACTION_BITS):
    """Words floor(word) + k/2^n for every n up to bits, each fraction once."""
    whole = math.floor(word)
    return [whole + index / (1 << bits) for index in range(1, 1 << bits)]


def fraction_name(word):
    _, fraction = word_fraction(word)
    if fraction == 0:
        return "0"
    denominator = 1 << MASH_BITS
    divisor = math.gcd(fraction, denominator)
    return f"{fraction // divisor}/{denominator // divisor}"


def case_name(case):
    kind = case["kind"]
    sources = [f"{word:.4f}" + ("" if counts == (0, 0) else f" with trim counts {counts[0]:+d} and {counts[1]:+d}")
               for word, counts in case["calibrated"]]
    where = "" if kind == "calibrated word" else " (calibrated at " + ", ".join(sources) + ")"
    return (f"{kind}, word {case['word']:.6f}{where}, band {case['band']}, code {case['code']}, "
            f"vctrl {case['vctrl']:.4f} V, fc {case['fc'] / 1e6:.3f} MHz")


class Estimate:
    """Jitter of the judged cases from the measured pieces, with the modulator's terms for any word."""

    def __init__(self, pieces, filter_fit, tables, widths):
        self.pieces = pieces
        self.filter_fit = filter_fit
        self.tables = tables
        self.widths = widths
        self.spectra = {}
        self.records = {}
        self.responses = {}
        self.folded = {}
        self.kept = {}

    def loop(self, case):
        return {"icp": case["icp"], "kvco": case["gain"], "ratio": case["word"], **self.filter_fit}

    def mash_spectrum(self, word, dither):
        key = (word, dither)
        if key not in self.spectra:
            self.spectra[key] = windowed_psd(quantisation_time(word, dither=dither))
        return self.spectra[key]

    def response(self, case, freq):
        key = (id(case), len(freq))
        if key not in self.responses:
            self.responses[key] = np.abs(loop_responses(self.loop(case), np.maximum(freq, freq[1]))[1])
        return self.responses[key]

    def modulator(self, case, word, dither):
        """MASH and folding jitter (s rms) of a case's loop with the modulator at word, and the folding's
        static offset and gain error."""
        freq, psd = self.mash_spectrum(word, dither)
        inside = (freq >= BAND_LOW) & (freq <= BAND_HIGH)
        mash = math.sqrt(float(np.sum(psd[inside] * self.response(case, freq)[inside] ** 2)) * (freq[1] - freq[0]))
        key = (id(case), word, dither)
        if key not in self.folded:
            if (word, dither) not in self.records:
                self.records[(word, dither)] = quantisation_time(word, count=FOLD_RECORD, dither=dither)
            if case["code"] not in self.tables:
                raise NoiseError(f"{case_name(case)}: pump code {case['code']} has no pulse table")
            folded, offset, gain = folding_record(self.records[(word, dither)], self.loop(case),
                                                  self.tables[case["code"]], self.widths)
            fold_freq, fold_psd = windowed_psd(folded)
            inside = (fold_freq >= BAND_LOW) & (fold_freq <= BAND_HIGH)
            power = float(np.sum(fold_psd[inside] * self.response(case, fold_freq)[inside] ** 2))
            self.folded[key] = (math.sqrt(power * (fold_freq[1] - fold_freq[0])), offset, gain)
        return mash, self.folded[key]

    def continuous(self, case, point, pump):
        """Jitter (s rms) of the sources other than the modulator, and their output densities."""
        pieces = dict(self.pieces, **point, pump_freq=pump[2], pump_density=pump[3])
        mash_freq, mash_density = self.mash_spectrum(case["word"], False)
        pieces.update(mash_freq=mash_freq, mash_density=mash_density)
        freq, densities = budget(case["word"], self.loop(case), pieces)
        jitter = {source: math.sqrt(integrate(freq, density)) for source, density in densities.items()
                  if source != "mash"}
        return jitter, freq, densities

    def figures(self, case, point, pump, word, dither=False):
        key = (id(case), point["tag"])
        if key not in self.kept:
            self.kept[key] = self.continuous(case, point, pump)[0]
        jitter = dict(self.kept[key])
        mash, (folding, offset, gain) = self.modulator(case, word, dither)
        jitter.update(mash=mash, folding=folding)
        total = math.sqrt(sum(jitter[source] ** 2 for source in SOURCES))
        return jitter, total, offset, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter estimate of delmash at one corner")
    parser.parse_args(argv)
    started = spice.child_cpu() + own_cpu()
    try:
        folder, header, netlist, vdd = spice.environment()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        print("Jitter estimate from simulated sensitivities and device noise, not a noise transient. "
              "L(f) = Sphi(f)/2 and S_x = Sphi/(4 pi^2 nu0^2); integrated from 10 kHz to 50 MHz.", flush=True)
        bench = NoiseBench(folder, header, netlist, vdd)
        logic = model.logic_parameters()
        in_ring = ring_group(ring_groups(netlist))

        # calibrations of the named words and of the low words
        scanned = [round(float(word), 4) for word in np.arange(model.WORD_LOW, SCAN_TOP + SCAN_STEP / 2, SCAN_STEP)]
        choices = bench.calibrations(sorted(set(scanned) | set(WORDS)), logic, shown=WORDS)
        low_bands = sorted({choices[word]["band"] for word in scanned if word <= LOW_WORD_TOP})
        print(f"bands that calibrate words {model.WORD_LOW:.2f} to {LOW_WORD_TOP:.2f}: "
              + ", ".join(str(band) for band in low_bands) + f" (calibrations scanned to {SCAN_TOP:.2f} in steps "
              f"of {SCAN_STEP})", flush=True)
        bench.reach_entries(low_bands)

        # loop parts shared by every case
        iup, idn = bench.blocks.pump()
        current = 0.5 * (np.asarray(iup) + np.asarray(idn))
        filter_fit = bench.blocks.filter()
        print(f"filter: R1 {filter_fit['r1'] / 1e3:.2f} kOhm, C1 {filter_fit['c1'] * 1e12:.2f} pF, C2 with loads "
              f"{filter_fit['c2'] * 1e12:.3f} pF", flush=True)
        filter_fit = {name: filter_fit[name] for name in ("r1", "c1", "c2")}
        reset = bench.blocks.detector()
        print(f"detector: reset pulse {reset * 1e12:.1f} ps", flush=True)
        refbuf = bench.refbuf_noise()
        print(f"reference buffer: {refbuf * 1e15:.1f} fs rms an edge at {REF_AMPLITUDE} V peak", flush=True)

        # reach ends and the lowest crossover, from the table
        rows = scan_reaches(bench, {word: choices[word] for word in scanned}, logic, current, filter_fit,
                            set(low_bands))
        lowest = min(rows, key=lambda row: row["fc"])
        print(f"reach scan: {len(rows)} lock points of {len({row['calibrated'] for row in rows})} calibrations in "
              f"bands {', '.join(str(band) for band in low_bands)}, each trim count as counted and one edge "
              f"either way, each direct change with its scaled code; fc "
              f"{lowest['fc'] / 1e6:.3f} to {max(row['fc'] for row in rows) / 1e6:.3f} MHz", flush=True)
        cases = judged_cases(rows, WORDS, choices, current, filter_fit)
        for case in cases:
            fc, _ = model.crossover(model.loop_gain(case["icp"], case["gain"], case["word"], **filter_fit))
            if abs(fc / case["fc"] - 1) > 1e-3:
                raise NoiseError(f"{case_name(case)}: the scan's crossover differs from the model's "
                                 f"{fc / 1e6:.4f} MHz")

        # pulse tables at the lock code range, the codes between interpolated in the DC current
        code_range = fit.run_lock_codes(corner)
        measured_codes = (code_range[0], (code_range[0] + code_range[1]) // 2, code_range[1])
        fitted = bench.blocks.pulses(measured_codes, model.PULSE_LEVEL)
        tables, _ = model.pulse_tables(fitted, iup, idn, *measured_codes)
        print(f"pulse tables measured at codes {', '.join(str(code) for code in measured_codes)} at vctrl "
              f"{model.PULSE_LEVEL} V, codes between interpolated in the DC current", flush=True)
        for code in sorted({case["code"] for case in cases}):
            if code not in tables:
                raise NoiseError(f"pump code {code} of a judged case lies outside the lock code range "
                                 f"{code_range[0]} to {code_range[1]}")
            mismatch = 100 * (iup[code] - idn[code]) / current[code]
            print(f"pump code {code}: DC {current[code] * 1e6:.3f} uA ({mismatch:+.2f} % up against down), "
                  f"zero-error charge {tables[code]['qzero'] * 1e15:+.4f} fC, static phase "
                  f"{model.table_static_phase(tables[code], fitted['widths']) * 1e12:+.1f} ps from its table",
                  flush=True)

        # transistor runs at the band and vctrl level of every case
        estimate = Estimate({"reset": reset, "kelvin": temperature + 273.15, "refbuf_jitter": refbuf},
                            filter_fit, tables, fitted["widths"])
        points, pumps = {}, {}
        for case in cases:
            key = (case["band"], case["level"])
            if key not in points:
                points[key] = bench.ring_point(f"b{key[0]}_{key[1]:.2f}", key[0], key[1], in_ring)
            key = (case["code"], case["level"])
            if key not in pumps:
                pumps[key] = bench.pump_noise(f"c{key[0]}_{key[1]:.2f}", *key)
                print(f"pump runs c{key[0]}_{key[1]:.2f}: up {pumps[key][0] * 1e6:.3f} uA, down "
                      f"{pumps[key][1] * 1e6:.3f} uA at vctrl {key[1]:.2f} V", flush=True)

        # every case at its own word, and the low bands' cases over the fractions
        low_cases = [case for case in cases if case["band"] in low_bands]
        results = []
        for case in cases:
            point, pump = points[(case["band"], case["level"])], pumps[(case["code"], case["level"])]
            words = [case["word"]] + (fraction_words(case["word"]) if case in low_cases else [])
            for word in words:
                jitter, total, offset, gain = estimate.figures(case, point, pump, word)
                results.append((total, case, word, jitter, offset, gain))
        worst = max(results, key=lambda result: result[0])

        # cases
        print(f"{len(cases)} judged cases; the ring runs of one band and vctrl level (rounded to "
              f"{RUN_LEVEL_STEP} V) serve every case there, and so do the pump runs of one code and level; the "
              f"fraction scan keeps each case's loop and takes the modulator at the case's integer word plus "
              f"k/{1 << FRACTION_BITS}", flush=True)
        for index, case in enumerate(cases):
            own = [result for result in results if result[1] is case]
            at_word = next(result for result in own if result[2] == case["word"])
            worst_fraction = max(own, key=lambda result: result[0])
            case["worst_word"] = worst_fraction[2]
            scanned_fraction = f", {worst_fraction[0] * 1e12:.3f} ps at its worst fraction " \
                f"{fraction_name(worst_fraction[2])}" if case in low_cases else ""
            print(f"case {index}: {case_name(case)}, margin {case['margin']:.1f} deg; ring runs "
                  f"b{case['band']}_{case['level']:.2f}; {at_word[0] * 1e12:.3f} ps at its own fraction "
                  f"{fraction_name(case['word'])}{scanned_fraction}", flush=True)

        # the worst case
        total, case, word, jitter, offset, gain = worst
        print(f"worst case: {case_name(case)}, modulator at word {word:.6f} (fraction {fraction_name(word)}), "
              f"CTRL.DITHER = 0 (its reset setting); ring runs b{case['band']}_{case['level']:.2f}", flush=True)
        for source in SOURCES:
            print(f"worst case {source}: {jitter[source] * 1e12:.3f} ps rms, "
                  f"{100 * jitter[source] ** 2 / total ** 2:.1f} % of the variance ({SOURCE_NAMES[source]})",
                  flush=True)
        print(f"worst case: pump code {case['code']} folds the modulator's phase through its pulse table with a static "
              f"offset of {offset * 1e12:+.2f} ps; the table's gain on the detector error is {100 * gain:+.2f} % "
              "from the DC current, which moves fc and is not counted as noise", flush=True)
        own = max((result for result in results if result[2] == result[1]["word"]), key=lambda result: result[0])
        print(f"worst case with every case at its own word: {own[0] * 1e12:.3f} ps at {case_name(own[1])}", flush=True)
        white_mash = mash_formula(word, estimate.loop(case))
        print(f"worst case: the white-noise formula for a dithered MASH 1-1 would give {white_mash * 1e12:.3f} ps "
              "through the same loop", flush=True)

        # dither on, at each case's own word and its worst fraction with dither off
        dithered = []
        for case in cases:
            point, pump = points[(case["band"], case["level"])], pumps[(case["code"], case["level"])]
            for word in sorted({case["word"], case["worst_word"]}):
                dithered.append((estimate.figures(case, point, pump, word, True), case, word))
        same = next(figures for figures, case, word in dithered if case is worst[1] and word == worst[2])
        top = max(dithered, key=lambda result: result[0][1])
        print(f"with CTRL.DITHER = 1: {same[1] * 1e12:.3f} ps at the worst case (mash {same[0]['mash'] * 1e12:.3f} "
              f"ps), and the worst is {top[0][1] * 1e12:.3f} ps at {case_name(top[1])}, modulator at word "
              f"{top[2]:.6f}; the row holds the reset setting, dither off", flush=True)
        print(f"dithered_jitter_ps = {top[0][1] * 1e12:.3f}", flush=True)

        # calibrated words
        for case in cases[:len(WORDS)]:
            result = next(result for result in results if result[1] is case and result[2] == case["word"])
            print(f"word {case['word']:.6f}: {result[0] * 1e12:.3f} ps rms (" + ", ".join(
                f"{source} {result[3][source] * 1e12:.2f}" for source in SOURCES) + ")", flush=True)

        # spectra of the calibrated words
        spectra = {}
        for case in cases[:len(WORDS)]:
            point, pump = points[(case["band"], case["level"])], pumps[(case["code"], case["level"])]
            _, freq, densities = estimate.continuous(case, point, pump)
            spectra[case["word"]] = (freq, {source: phase_psd(density, case["word"] * FREF)
                                            for source, density in densities.items()})
        write_spectra(Path(folder) / SPECTRA_FILE, spectra)
    except (NoiseError, spice.BenchError, blocks.BenchError, model.BenchError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"worst case: word {worst[2]:.6f}, band {worst[1]['band']}, code {worst[1]['code']}, vctrl "
          f"{worst[1]['vctrl']:.4f} V, fc {worst[1]['fc'] / 1e6:.3f} MHz, fraction {fraction_name(worst[2])}, "
          "dither off")
    print(f"jitter_ps = {worst[0] * 1e12:.3f}")
    print(f"cpu_s = {spice.child_cpu() + own_cpu() - started:.1f}", flush=True)
    return 0


def mash_formula(word, loop):
    """MASH 1-1 jitter of the white-noise formula for a dithered modulator through a loop, s rms."""
    freq = grid()
    _, high, _ = loop_responses(loop, freq)
    return math.sqrt(integrate(freq, mash_time_psd(freq, word) * np.abs(high) ** 2))


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def write_spectra(path, spectra):
    """Output Sphi of each source for each word, one frequency a line."""
    words = list(spectra)
    freq = spectra[words[0]][0]
    names = [f"{word:.6f}:{source}" for word in words for source in spectra[word][1]]
    columns = [spectra[word][1][source] for word in words for source in spectra[word][1]]
    lines = ["# output Sphi in rad^2/Hz by word and source, written by benches/noise.py",
             "frequency " + " ".join(names)]
    lines += [f"{value:.6e} " + " ".join(f"{column[row]:.6e}" for column in columns)
              for row, value in enumerate(freq)]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
