# Loop measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

VDD = 1.8
FREF = 100e6
RISE = 40e-12


def clock(time, rises, falls):
    """Clock with linear edges centred on the given times, starting low."""
    voltage = np.zeros_like(time)
    for edge in rises:
        voltage += np.clip((time - edge) / RISE + 0.5, 0, 1)
    for edge in falls:
        voltage -= np.clip((time - edge) / RISE + 0.5, 0, 1)
    return VDD * voltage


def loop_data(phase=lambda k: 0.0, ring_scale=1.0, ring_high=0.5, cycles=30, step=5e-12, fref=FREF):
    time = np.arange(0, cycles / fref, step)
    count = np.arange(1, cycles)
    ref_rise = count / fref
    fb_rise = ref_rise + np.array([phase(k) for k in count])
    ring_period = ring_scale / (12 * fref)
    ring_rise = np.arange(0.2e-9, time[-1] - ring_period, ring_period)
    return {
        "time": time,
        "ref": clock(time, ref_rise, ref_rise + 5e-9),
        "fb": clock(time, fb_rise, fb_rise + 5e-9),
        "ring": clock(time, ring_rise, ring_rise + ring_high * ring_period),
        "clk_out": clock(time, ring_rise, ring_rise + ring_high * ring_period),
        "i(vdda)": np.full_like(time, -2e-3),
    }


def test_edges_pick_direction():
    time = np.linspace(0, 4e-9, 401)
    voltage = clock(time, [1.3e-9], [2.7e-9])
    assert measure.edges(time, voltage, VDD / 2) == pytest.approx([1.3e-9], abs=1e-15)
    assert measure.edges(time, voltage, VDD / 2, rising=False) == pytest.approx([2.7e-9], abs=1e-15)


@pytest.mark.parametrize("offset", [37e-12, -37e-12])
def test_static_phase_sign(offset):
    figures = measure.measure_loop(loop_data(lambda k: offset), VDD, FREF)
    assert figures["locked"] == 1
    assert figures["static_phase_signed_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(37, abs=0.05)


@pytest.mark.parametrize("swing, locked", [(8e-12, 1), (11e-12, 0)])
def test_spread_limit(swing, locked):
    data = loop_data(lambda k: swing * (-1) ** k)
    assert measure.measure_loop(data, VDD, FREF)["locked"] == locked


@pytest.mark.parametrize("scale, locked", [(1.0005, 1), (1.002, 0), (0.998, 0)])
def test_ring_period_limit(scale, locked):
    assert measure.measure_loop(loop_data(ring_scale=scale), VDD, FREF)["locked"] == locked


@pytest.mark.parametrize("data_fref, ring_scale, locked", [
    (1.005 * FREF, 1.0, 1),
    (1.005 * FREF, 1.005, 0),
    (FREF, 1 / 1.005, 0),
])
def test_ring_against_stepped_reference(data_fref, ring_scale, locked):
    data = loop_data(ring_scale=ring_scale, fref=data_fref)
    assert measure.measure_loop(data, VDD, 1.005 * FREF)["locked"] == locked


def test_reference_other_than_fref():
    with pytest.raises(measure.MeasureError, match="not 1/fref"):
        measure.measure_loop(loop_data(), VDD, 1.05 * FREF)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_drift_ramp(sign):
    # 12 ps over the last 500 ns, on top of a 30 ps offset
    data = loop_data(lambda k: 30e-12 + sign * 0.24e-12 * k, cycles=80)
    figures = measure.measure_loop(data, VDD, FREF)
    assert figures["phase_drift_ps"] == pytest.approx(sign * 12, abs=0.1)


def test_phase_drift_flat():
    data = loop_data(lambda k: 30e-12 + 5e-12 * (-1) ** k, cycles=80)
    assert measure.measure_loop(data, VDD, FREF)["phase_drift_ps"] == pytest.approx(0, abs=1)


def test_phase_drift_short_record():
    time = np.arange(0, 40) * 10e-9
    assert np.isnan(measure.phase_drift(time[:5], np.zeros(5), 500e-9))
    phase = np.zeros(40)
    phase[-3] = np.nan
    assert np.isnan(measure.phase_drift(time, phase, 200e-9))


@pytest.mark.parametrize("high", [0.4, 0.6])
def test_duty(high):
    assert measure.measure_loop(loop_data(ring_high=high), VDD, FREF)["duty_pct"] == pytest.approx(high * 100, abs=0.01)


def test_power_time_weighted():
    time = np.concatenate((np.linspace(0, 100e-9, 11), np.linspace(100.1e-9, 200e-9, 1000)))
    current = np.where(time <= 100e-9, -5e-3, -1e-3)
    assert 1.8 * 3e-3 == pytest.approx(-VDD * measure.time_mean(time, current, 0, 200e-9), rel=2e-3)


def test_power_figure():
    data = loop_data()
    assert measure.measure_loop(data, VDD, FREF)["power_mw"] == pytest.approx(3.6, rel=1e-6)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.001), (0.001, 0.01), (0.02, 0.002)])
def test_sideband_takes_larger(upper, lower):
    carrier = 12 * FREF
    time = np.linspace(0, 30 / FREF, 300001)
    voltage = (np.cos(2 * np.pi * carrier * time) + upper * np.cos(2 * np.pi * (carrier + FREF) * time)
               + lower * np.cos(2 * np.pi * (carrier - FREF) * time))
    expected = 20 * np.log10(max(upper, lower))
    assert measure.sideband_dbc(time, voltage, 5 / FREF, 20, FREF, 12) == pytest.approx(expected, abs=0.05)


def test_missing_waveform():
    data = loop_data()
    del data["fb"]
    with pytest.raises(measure.MeasureError, match="fb"):
        measure.measure_loop(data, VDD, FREF)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *arguments, "--vdd", "1.8"],
                          capture_output=True, text=True)


def test_cli_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "time ref\n0 0\n1e-9 zz\n2e-9 1\n",
    "time ref\n0 0\n1e-9 1 5\n2e-9 1\n",
    "ref time\n0 0\n1 1\n2 2\n",
    "time ref\n0 0\n2e-9 1\n1e-9 1\n",
])
def test_cli_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = run_cli(str(path))
    assert result.returncode != 0
    assert "measure:" in result.stderr


def test_cli_prints_figures(tmp_path):
    data = loop_data(lambda k: 25e-12)
    names = list(data)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    result = run_cli(str(path))
    assert result.returncode == 0, result.stderr
    assert "locked = 1" in result.stdout
    assert "static_phase_ps = 25" in result.stdout
