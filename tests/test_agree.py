# Comparison tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402

FREF = 100e6
STEP = 54
CYCLES = 234


def loop_response(gain=1.0, lag=1e-9, ratio=1.005):
    """Detector error of a linear type-2 loop, about 1.5 MHz wide, after a phase and a frequency step."""
    proportional = 0.094 * gain
    integral = 0.0024 * gain
    period = 1 / FREF
    t_ref, t_fb = period + lag, period
    state = 0.0
    errors = []
    for cycle in range(CYCLES):
        error = t_fb - t_ref
        errors.append(error)
        state += integral * error / period
        t_fb += period * (1 - proportional * error / period - state)
        t_ref += period / ratio if cycle + 1 >= STEP else period
    return np.array(errors)


def test_identical_records():
    error = loop_response()
    figures = agree.compare(error, error.copy(), STEP)
    assert figures == {"phase_step_agree_pct": 0.0, "freq_step_agree_pct": 0.0}


def test_response_shape():
    error = loop_response()
    assert error[0] == pytest.approx(-1e-9)
    assert abs(error[STEP - 1]) < 0.2e-9
    assert 100e-12 < np.max(np.abs(error[STEP:])) < 1e-9
    assert abs(error[-1]) < 5e-12


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_twice_or_half_the_gain_fails(gain):
    figures = agree.compare(loop_response(), loop_response(gain=gain), STEP)
    assert figures["phase_step_agree_pct"] > 25
    assert figures["freq_step_agree_pct"] > 40


def test_small_difference_passes():
    figures = agree.compare(loop_response(), loop_response(gain=1.05), STEP)
    assert figures["phase_step_agree_pct"] < 10
    assert figures["freq_step_agree_pct"] < 10


@pytest.mark.parametrize("sign", [1, -1])
def test_known_difference_either_sign(sign):
    error = loop_response()
    model = error.copy()
    model[10] += sign * 0.1 * np.max(np.abs(error[:STEP]))
    model[STEP + 20] -= sign * 0.25 * np.max(np.abs(error[STEP:]))
    figures = agree.compare(error, model, STEP)
    assert figures["phase_step_agree_pct"] == pytest.approx(10, abs=1e-6)
    assert figures["freq_step_agree_pct"] == pytest.approx(25, abs=1e-6)


def test_both_orders_scale_by_own_peak():
    small, large = loop_response(), 2 * loop_response()
    forward = agree.compare(small, large, STEP)
    backward = agree.compare(large, small, STEP)
    assert forward["phase_step_agree_pct"] == pytest.approx(100)
    assert backward["phase_step_agree_pct"] == pytest.approx(50)
    assert forward["freq_step_agree_pct"] == pytest.approx(100)
    assert backward["freq_step_agree_pct"] == pytest.approx(50)


def test_short_model_record():
    error = loop_response()
    with pytest.raises(agree.AgreeError, match="ends after"):
        agree.compare(error, error[:-1], STEP)


def test_missing_fb_edge():
    error = loop_response()
    model = error.copy()
    model[STEP + 3] = np.nan
    with pytest.raises(agree.AgreeError, match="model record has no fb edge"):
        agree.compare(error, model, STEP)
    with pytest.raises(agree.AgreeError, match="transistor record has no fb edge"):
        agree.compare(model, error, STEP)


@pytest.mark.parametrize("step", [0, CYCLES])
def test_step_outside(step):
    error = loop_response()
    with pytest.raises(agree.AgreeError, match="outside"):
        agree.compare(error, error, step)


def write(path, error):
    t_ref = (np.arange(len(error)) + 1) / FREF
    agree.write_records(path, t_ref, t_ref + error, {"vctrl": np.full(len(error), 0.85)})


def test_records_round_trip(tmp_path):
    error = loop_response()
    error[0] = np.nan
    write(tmp_path / "loop.txt", error)
    records = agree.read_records(tmp_path / "loop.txt")
    assert list(records) == ["cycle", "t_ref", "t_fb", "error", "vctrl"]
    assert np.isnan(records["error"][0])
    assert records["error"][1:] == pytest.approx(error[1:], abs=1e-18)


def test_missing_record(tmp_path):
    with pytest.raises(agree.AgreeError, match="cannot read"):
        agree.read_records(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "header lacks"),
    ("cycle t_ref t_fb\n0 1e-8 1e-8\n1 2e-8 2e-8\n", "header lacks error"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n1 2e-8 2e-8\n", "line 3 has 3 columns"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n1 2e-8 x 0\n", "line 3 is not numeric"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n", "fewer than 2"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n2 2e-8 2e-8 0\n", "not consecutive"),
    ("cycle t_ref t_fb error\n0 2e-8 1e-8 0\n1 1e-8 2e-8 0\n", "does not increase"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n1 nan 2e-8 0\n", "not finite"),
    ("cycle t_ref t_fb error\n0 1e-8 1e-8 0\n1 2e-8 2e-8 inf\n", "infinite"),
])
def test_garbled_record(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(agree.AgreeError, match=message):
        agree.read_records(path)


def test_cli(tmp_path):
    error = loop_response()
    write(tmp_path / "loop.txt", error)
    write(tmp_path / "model.txt", np.concatenate(([np.nan, np.nan], loop_response(gain=2.0))))
    command = [sys.executable, str(ROOT / "benches" / "agree.py"), str(tmp_path / "loop.txt"),
               str(tmp_path / "model.txt"), "--loop-first", "0", "--model-first", "2", "--step", str(STEP)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "phase_step_agree_pct = " in result.stdout
    assert float(result.stdout.split("freq_step_agree_pct = ")[1]) > 30

    (tmp_path / "model.txt").write_text("cycle t_ref\n")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "agree:" in result.stderr
