# Chatter threshold tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chatter  # noqa: E402

DENSITY = 10e-9
BAND = 2e9
AMPLITUDE = 0.1
KNOWN_MHZ = 5.16


def write_spectrum(path, freq, inoise, onoise):
    with open(path, "w") as handle:
        for f, i, o in zip(freq, inoise, onoise):
            handle.write(f" {f:.10e}  {i:.10e}  {f:.10e}  {o:.10e} \n")


def brick_wall_file(path):
    """Flat input noise, gain 10 up to 2 GHz and 0.1 above, on a log grid holding 2 GHz."""
    freq = 2e9 * np.logspace(-6, 1, 7 * 40 + 1)
    inoise = np.full(len(freq), DENSITY)
    gain = np.where(freq <= BAND * 1.0000001, 10.0, 0.1)
    write_spectrum(path, freq, inoise, inoise * gain)


def test_known_answer_formula():
    freq = np.linspace(0, BAND, 200001)
    result = chatter.chatter_frequency(freq, np.full(len(freq), DENSITY), AMPLITUDE)
    print(f"brick wall: {result / 1e6:.3f} MHz against {KNOWN_MHZ}")
    assert result / 1e6 == pytest.approx(KNOWN_MHZ, rel=0.02)


def test_known_answer_scales():
    freq = np.linspace(0, BAND, 20001)
    base = chatter.chatter_frequency(freq, np.full(len(freq), DENSITY), AMPLITUDE)
    doubled = chatter.chatter_frequency(freq, np.full(len(freq), 2 * DENSITY), AMPLITUDE)
    larger = chatter.chatter_frequency(freq, np.full(len(freq), DENSITY), 2 * AMPLITUDE)
    assert doubled == pytest.approx(2 * base, rel=1e-6)
    assert larger == pytest.approx(base / 2, rel=1e-6)


def test_known_answer_from_file(tmp_path, capsys):
    path = tmp_path / "refbuf_noise.txt"
    brick_wall_file(path)
    assert chatter.main([str(path), "--amplitude", str(AMPLITUDE)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    print(figures)
    assert float(figures["chatter_mhz"]) == pytest.approx(KNOWN_MHZ, rel=0.02)
    assert float(figures["noise_band_mhz"]) == pytest.approx(2000, rel=0.01)
    assert float(figures["noise_density_nv"]) == pytest.approx(10, rel=1e-3)


def test_band_follows_gain(tmp_path, capsys):
    """Half the band gives an eighth of the integral, so the threshold falls by 2.83."""
    freq = 1e9 * np.logspace(-6, 1, 7 * 40 + 1)
    inoise = np.full(len(freq), DENSITY)
    path = tmp_path / "half.txt"
    write_spectrum(path, freq, inoise, inoise * np.where(freq <= 1.0000001e9, 10.0, 0.1))
    assert chatter.main([str(path), "--amplitude", str(AMPLITUDE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["chatter_mhz"]) == pytest.approx(KNOWN_MHZ / math.sqrt(8), rel=0.02)


def test_missing_file_fails(tmp_path, capsys):
    assert chatter.main([str(tmp_path / "absent.txt")]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, reason", [
    ("", "points"),
    ("1e3 1e-8 1e3\n" * 20, "columns"),
    ("1e3 1e-8 1e3 garbage\n" * 20, "not a number"),
    ("".join(f"{k + 1}e3 nan {k + 1}e3 1e-7\n" for k in range(20)), "nan"),
    ("".join(f"{20 - k}e3 1e-8 {20 - k}e3 1e-7\n" for k in range(20)), "increasing"),
    ("".join(f"{k + 1}e3 -1e-8 {k + 1}e3 1e-7\n" for k in range(20)), "positive"),
    ("".join(f"{k + 1}e3 1e-8 {k + 2}e3 1e-7\n" for k in range(20)), "differ"),
])
def test_garbled_file_fails(tmp_path, capsys, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    assert chatter.main([str(path)]) == 1
    assert reason in capsys.readouterr().err


def test_post_script_reads_run_folder(tmp_path):
    brick_wall_file(tmp_path / "refbuf_noise.txt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chatter.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "chatter_mhz = " in done.stdout


def test_post_script_fails_without_spectrum(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chatter.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "missing" in done.stderr
