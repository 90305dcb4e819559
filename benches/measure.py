# Loop waveform measurements

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, least, error=None, needed=()):
    """Header names and the numeric rows of a table written one row a line, named on its first line.

    Raises error (MeasureError unless given) on an unreadable file, a header without the needed names, a
    row whose width differs from the header, a field that is not a number, or fewer than least rows."""
    error = error or MeasureError
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.readlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}")
    if not header:
        raise error(f"{path}: empty file, so its header lacks {' '.join(needed) or 'every column'}")
    missing = [name for name in needed if name not in header]
    if missing:
        raise error(f"{path}: header lacks {' '.join(missing)}")
    values = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise error(f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}: line {number} is not numeric")
    if len(values) < least:
        raise error(f"{path}: fewer than {least} rows")
    return header, np.array(values)


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = read_columns(path, 3)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: table[:, column] for column, name in enumerate(header)}


def edges(time, voltage, level, rising=True):
    """Crossing times of level, linearly interpolated between points."""
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = voltage[index]
    v1 = voltage[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def offsets(ref_edges, fb_edges, period):
    """Per reference edge, the nearest feedback edge's offset (fb late positive)."""
    if len(fb_edges) == 0:
        return np.full(len(ref_edges), np.nan)
    position = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(position - 1, 0, len(fb_edges) - 1)] - ref_edges
    after = fb_edges[np.clip(position, 0, len(fb_edges) - 1)] - ref_edges
    nearest = np.where(np.abs(before) < np.abs(after), before, after)
    return np.where(np.abs(nearest) <= period / 2, nearest, np.nan)


def time_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def duty(time, voltage, level, start, stop):
    """Share of whole periods in [start, stop] spent above level, in percent."""
    rise = edges(time, voltage, level, rising=True)
    fall = edges(time, voltage, level, rising=False)
    rise = rise[(rise >= start) & (rise <= stop)]
    if len(rise) < 2:
        raise MeasureError("fewer than two output edges in the window")
    high = 0.0
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if len(inside) != 1:
            raise MeasureError(f"output has {len(inside)} falling edges in one period near {first * 1e9:.3f} ns")
        high += inside[0] - first
    return 100.0 * high / (rise[-1] - rise[0])


def sideband_dbc(time, voltage, start, cycles, fref, ratio, points_per_cycle=64):
    """Larger reference sideband of the carrier at ratio * fref, in dBc."""
    count = cycles * ratio * points_per_cycle
    grid = start + np.arange(count) * (cycles / fref) / count
    if grid[-1] > time[-1] or start < time[0]:
        raise MeasureError("spur window lies outside the data")
    samples = np.interp(grid, time, voltage)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    carrier = spectrum[ratio * cycles]
    if carrier <= 0:
        raise MeasureError("no carrier in the spur window")
    upper = spectrum[(ratio + 1) * cycles]
    lower = spectrum[(ratio - 1) * cycles]
    return 20 * math.log10(max(upper, lower, 1e-30) / carrier)


def phase_drift(ref_edges, phase, span):
    """Change of the fb offset over the last span of reference edges, from a straight-line fit."""
    inside = ref_edges >= ref_edges[-1] - span
    if np.count_nonzero(inside) < 10 or np.any(np.isnan(phase[inside])):
        return math.nan
    slope = np.polyfit(ref_edges[inside] - ref_edges[-1], phase[inside], 1)[0]
    return float(slope * span)


def measure_loop(data, vdd, fref, ratio=12, cycles=20, ref="ref", fb="fb", ring="ring",
                 out="clk_out", supplies=("i(vdda)",), drift_span=500e-9):
    """Lock, static phase, phase drift, spur, power and duty over the last reference cycles.

    fref is the reference frequency at the end of the data, and the ring is judged against the
    reference period measured over the window."""
    for name in (ref, fb, ring, out) + tuple(supplies):
        if name not in data:
            raise MeasureError(f"waveform {name} is missing")
    time = data["time"]
    level = vdd / 2
    period = 1 / fref

    # pair reference and feedback edges
    ref_edges = edges(time, data[ref], level)
    fb_edges = edges(time, data[fb], level)
    phase = offsets(ref_edges, fb_edges, period)
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"only {len(ref_edges)} reference edges, need {cycles + 1}")

    # take the last whole window before the data end
    window = ref_edges[-(cycles + 1):]
    start, stop = window[0], window[-1]
    window_phase = phase[-(cycles + 1):-1]
    ref_period = (stop - start) / cycles
    if abs(ref_period * fref - 1) > 0.01:
        raise MeasureError(f"reference period {ref_period * 1e9:.4f} ns is not 1/fref ({1e9 / fref:.4f} ns)")
    ring_edges = edges(time, data[ring], level)
    ring_edges = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]

    figures = {}
    if np.any(np.isnan(window_phase)) or len(ring_edges) < 2:
        spread = math.inf
        figures["static_phase_ps"] = math.nan
        figures["static_phase_signed_ps"] = math.nan
        ring_period = math.nan
    else:
        spread = float(np.max(window_phase) - np.min(window_phase))
        static = float(np.mean(window_phase))
        figures["static_phase_ps"] = abs(static) * 1e12
        figures["static_phase_signed_ps"] = static * 1e12
        ring_period = (ring_edges[-1] - ring_edges[0]) / (len(ring_edges) - 1)
    period_error = abs(ring_period * ratio / ref_period - 1)
    figures["locked"] = int(spread < 20e-12 and period_error < 1e-3)
    figures["phase_spread_ps"] = spread * 1e12
    figures["ring_period_error_pct"] = period_error * 100
    figures["phase_drift_ps"] = phase_drift(ref_edges[:-1], phase[:-1], drift_span) * 1e12

    # spectrum, power and duty over the window
    figures["ref_spur_dbc"] = sideband_dbc(time, data[out], start, cycles, fref, ratio)
    power = sum(-vdd * time_mean(time, data[name], start, stop) for name in supplies)
    figures["power_mw"] = power * 1e3
    figures["duty_pct"] = duty(time, data[out], level, start, stop)
    return figures


def phase_history(data, vdd, fref, ref="ref", fb="fb"):
    """Reference edge times and their feedback offsets, for plots."""
    time = data["time"]
    ref_edges = edges(time, data[ref], vdd / 2)
    fb_edges = edges(time, data[fb], vdd / 2)
    return ref_edges, offsets(ref_edges, fb_edges, 1 / fref)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a loop transient written by wrdata")
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--ratio", type=int, default=12)
    parser.add_argument("--cycles", type=int, default=20)
    parser.add_argument("--supply", action="append", help="supply current column, repeatable")
    arguments = parser.parse_args(argv)
    try:
        data = read_wrdata(arguments.data)
        figures = measure_loop(data, arguments.vdd, arguments.fref, arguments.ratio, arguments.cycles,
                               supplies=tuple(arguments.supply or ["i(vdda)"]))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
