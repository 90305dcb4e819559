#!/usr/bin/env python3
"""Divider bench counts"""
import glob
import os
import sys

import numpy as np

# Moduli held two periods each, then a modulator-like run across 7 and 8
HELD = [n for n in range(5, 15) for _ in range(2)]
MASH = [6, 9, 7, 8, 8, 6, 9, 7, 7, 8, 6, 9, 8, 7, 7, 8, 9, 6, 8, 7, 6, 9, 7, 8]
SEQUENCE = HELD + MASH


def write_states(path, sequence=SEQUENCE):
    """State file of the modulus source: one state a word, next word on each fb edge."""
    lines = []
    for state, word in enumerate(sequence):
        bits = " ".join("1s" if (word >> bit) & 1 else "0s" for bit in (3, 2, 1, 0))
        for level in ("0", "1"):
            lines.append(f"{state} {bits} {level} -> {(state + 1) % len(sequence)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, value, rising=True):
    """Times where a waveform crosses its mid level."""
    level = 0.5 * (value.max() + value.min())
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(clock_edges, fb_edges):
    """Input edges counted between successive fb edges."""
    counts = np.searchsorted(clock_edges, fb_edges[1:]) - np.searchsorted(clock_edges, fb_edges[:-1])
    return counts.astype(int)


def check_counts(counts, sequence=SEQUENCE, skip=3):
    """Wrong held moduli and wrong modulator-like periods.

    The word set after an fb edge is counted one or two periods later, depending on
    how the first fb edge after power-up falls, so the offset that fits best is kept.
    It is one fixed offset for the whole run, so a miscount still shows.
    """
    best = None
    for offset in (0, 1, 2):
        result = check_offset(counts, sequence, skip, offset)
        if best is None or result[0] < best[0]:
            best = result
    return best


def check_offset(counts, sequence, skip, offset):
    held = len(sequence) - len(MASH) if sequence is SEQUENCE else len(sequence)
    wrong_held, seen_held = set(), set()
    wrong_mash, seen_mash = 0, set()
    for i in range(skip, len(counts)):
        position = (i - offset) % len(sequence)
        expected = sequence[position]
        if position < held:
            seen_held.add(expected)
            if counts[i] != expected:
                wrong_held.add(expected)
        else:
            seen_mash.add(position)
            if counts[i] != expected:
                wrong_mash += 1
    missing_held = set(sequence[:held]) - seen_held
    missing_mash = len(set(range(held, len(sequence))) - seen_mash)
    return len(wrong_held | missing_held) + wrong_mash + missing_mash, sorted(wrong_held), wrong_mash


def lead_times(clock_edges, data_edges):
    """Time from each data edge to the next clock edge."""
    index = np.searchsorted(clock_edges, data_edges)
    valid = index < len(clock_edges)
    return clock_edges[index[valid]] - data_edges[valid]


def setup_time(table):
    """Least lead of d before ckbuf that still gives a whole fb pulse."""
    time, clock, data, fb = table["time"], table["ck"], table["d"], table["fb"]
    clock_edges = crossings(time, clock)
    rises = crossings(time, data)
    level = 0.5 * (fb.max() + fb.min())
    period = np.median(np.diff(clock_edges))
    passed = []
    for start in rises:
        k = np.searchsorted(clock_edges, start)
        if k + 1 >= len(clock_edges):
            break
        edge = clock_edges[k]
        high = np.interp(edge + 0.5 * period, time, fb) > level
        low = np.interp(edge + 1.5 * period, time, fb) < level
        passed.append((edge - start, high and low))
    passed.sort()
    # smallest lead above which every pulse is caught
    least = None
    for lead, ok in reversed(passed):
        if not ok:
            break
        least = lead
    return least


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    wrong_total = 0
    margins = []
    setup = None
    if os.path.exists("setup.txt"):
        setup = setup_time(read_table("setup.txt"))
        if setup is not None:
            print(f"retimer_setup_ps = {setup * 1e12:.1f}")

    sweep = []
    files = sorted(glob.glob("run_*"))
    for path in files:
        name = os.path.basename(path)[4:].split(".")[0]
        table = read_table(path)
        time = table["time"]
        clock_edges = crossings(time, table["ck"])
        fb_edges = crossings(time, table["fb"])
        frequency = 1e-9 / np.median(np.diff(clock_edges))
        counts = periods(clock_edges, fb_edges)
        wrong, held, mash = check_counts(counts)
        print(f"{name}: {frequency:.3f} GHz, {len(counts)} periods, wrong held {held}, wrong modulator periods {mash}",
              file=sys.stderr)
        if name in ("ring", "slow"):
            wrong_total += wrong
            print(f"{name}_ghz = {frequency:.3f}")
        if name.startswith("pulse"):
            sweep.append((frequency, wrong))
        if name == "ring":
            leads = np.concatenate([lead_times(clock_edges, crossings(time, table["d"], rising)) for rising in (True, False)])
            margins.append(leads.min())
        if name == "current" and "idd" in table:
            # supply current over the periods of modulus 12
            start = HELD.index(12)
            index = [i for i in range(2, len(counts)) if i % len(SEQUENCE) in range(start, start + 2)]
            if index:
                t0, t1 = fb_edges[index[0]], fb_edges[index[-1] + 1]
                window = (time >= t0) & (time <= t1)
                integrate = getattr(np, "trapezoid", None) or np.trapz
                current = integrate(table["idd"][window], time[window]) / (t1 - t0)
                print(f"supply_ua = {current * 1e6:.1f}")

    if any(os.path.basename(path).split(".")[0] in ("run_ring", "run_slow") for path in files):
        print(f"wrong_moduli = {wrong_total}")
    if margins and setup is not None:
        print(f"setup_margin_ps = {(min(margins) - setup) * 1e12:.1f}")
    if sweep:
        # highest frequency below which every run divides right
        highest = 0.0
        for frequency, wrong in sorted(sweep):
            if wrong:
                break
            highest = frequency
        print(f"f_max_ghz = {highest:.2f}")


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "states":
        write_states(sys.argv[2])
    else:
        main()
