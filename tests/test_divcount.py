"""Divider bench counting"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divcount  # noqa: E402


def square(edges, time, high=0.5e-9, vdd=1.8):
    """Ideal waveform that rises at each edge and stays high for a while."""
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = vdd
    return value


def synthetic(moduli, period=1e-9, step=10e-12):
    """Clock and fb waveforms of a divider counting the given moduli."""
    clock_edges = np.arange(sum(moduli) + 5) * period + period
    fb_edges = [clock_edges[0] + 0.1 * period]
    for modulus in moduli:
        fb_edges.append(fb_edges[-1] + modulus * period)
    time = np.arange(0, clock_edges[-1] + period, step)
    return time, square(clock_edges, time, 0.5 * period), square(fb_edges, time, 0.9 * period)


def test_crossings_find_each_edge():
    time = np.linspace(0, 10e-9, 10001)
    value = square([1e-9, 3e-9, 5e-9], time)
    edges = divcount.crossings(time, value)
    assert np.allclose(edges, [1e-9, 3e-9, 5e-9], atol=2e-12)


def test_right_counts_give_no_wrong_modulus():
    sequence = divcount.SEQUENCE
    moduli = [sequence[i % len(sequence)] for i in range(len(sequence) + 4)]
    time, clock, fb = synthetic(moduli)
    counts = divcount.periods(divcount.crossings(time, clock), divcount.crossings(time, fb))
    assert list(counts[:10]) == moduli[:10]
    wrong, held, mash = divcount.check_counts(counts)
    assert (wrong, held, mash) == (0, [], 0)


def test_short_cycle_after_range_extension_is_caught():
    sequence = divcount.SEQUENCE
    moduli = [sequence[i % len(sequence)] for i in range(len(sequence) + 4)]
    # a modulus 8 that ends after four input periods, as with an unheld third cell
    first_eight = len(divcount.HELD) + divcount.MASH.index(8)
    moduli[first_eight] = 4
    time, clock, fb = synthetic(moduli)
    counts = divcount.periods(divcount.crossings(time, clock), divcount.crossings(time, fb))
    wrong, held, mash = divcount.check_counts(counts)
    assert mash == 1 and wrong == 1


def test_missing_periods_count_as_wrong():
    counts = np.array([5, 5, 6, 6])
    wrong, _, _ = divcount.check_counts(counts)
    assert wrong > 0


def test_state_file_steps_through_the_sequence(tmp_path):
    path = tmp_path / "states.in"
    divcount.write_states(path, [6, 9])
    lines = path.read_text().splitlines()
    assert lines[0] == "0 0s 1s 1s 0s 0 -> 1"
    assert lines[2] == "1 1s 0s 0s 1s 0 -> 0"


def test_lead_times():
    clock = np.array([1.0, 2.0, 3.0])
    data = np.array([0.7, 1.9])
    assert np.allclose(divcount.lead_times(clock, data), [0.3, 0.1])
