# Jitter estimate tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chatter  # noqa: E402
import noise  # noqa: E402
import plot_noise  # noqa: E402

FREF = 100e6
PULSE_WIDTHS = (30e-12, 100e-12, 300e-12, 1000e-12)
STATED_LOOP = {"icp": 7e-6, "kvco": 0.9e9, "ratio": 6 + 1 / 64, "r1": 20e3, "c1": 20e-12, "c2": 1.2e-12}


def stated_loop(word):
    return dict(STATED_LOOP, ratio=word)


def hand_loop(loop, freq):
    """L(j 2 pi f) of the stated loop, written out without the script."""
    s = 2j * math.pi * freq
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return loop["icp"] * loop["kvco"] / loop["ratio"] * impedance / s


def formula_jitter(word, loop):
    """MASH 1-1 jitter by quadrature of the textbook formula through the hand-written loop."""
    period = 1 / (word * FREF)

    def density(freq):
        gain = hand_loop(loop, freq)
        shaping = (2 * math.sin(math.pi * freq / FREF)) ** 2
        return 2 / FREF * period ** 2 / 12 * shaping * abs(gain / (1 + gain)) ** 2

    edges = np.logspace(4, math.log10(50e6), 60)
    return math.sqrt(sum(quad(density, low, high)[0] for low, high in zip(edges[:-1], edges[1:])))


def script_mash(word, loop):
    freq = noise.grid()
    _, high, _ = noise.loop_responses(loop, freq)
    return math.sqrt(noise.integrate(freq, noise.mash_time_psd(freq, word) * np.abs(high) ** 2))


# known answers

def test_100fs_at_100mhz_is_63urad():
    phase = noise.phase_rms(100e-15, 100e6)
    print(f"100 fs at 100 MHz: {phase * 1e6:.2f} urad")
    assert phase * 1e6 == pytest.approx(62.83, rel=0.01)


def test_flat_minus_167_dbc_over_100mhz_is_63urad():
    freq = np.linspace(1.0, 100e6, 10001)
    sphi = np.full(len(freq), 2 * 10 ** (-167 / 10))
    phase = math.sqrt(noise.integrate(freq, sphi, low=freq[0], high=freq[-1]))
    jitter = math.sqrt(noise.integrate(freq, noise.time_psd(sphi, 100e6), low=freq[0], high=freq[-1]))
    print(f"-167 dBc/Hz over 100 MHz: {phase * 1e6:.2f} urad, {jitter * 1e15:.1f} fs at 100 MHz")
    assert phase * 1e6 == pytest.approx(63.2, rel=0.01)
    assert jitter * 1e15 == pytest.approx(100.6, rel=0.01)


def test_script_l_is_half_sphi():
    assert float(noise.script_l(np.array([2e-17]))[0]) == pytest.approx(-170.0, abs=1e-6)
    assert noise.phase_psd(noise.time_psd(3e-12, 1e9), 1e9) == pytest.approx(3e-12)


def test_chatter_threshold_brick_wall():
    freq = np.linspace(0, 2e9, 200001)
    threshold = chatter.chatter_frequency(freq, np.full(len(freq), 10e-9), 0.1)
    print(f"100 mV peak, 10 nV/rtHz to 2 GHz: {threshold / 1e6:.3f} MHz")
    assert threshold / 1e6 == pytest.approx(5.2, rel=0.01)


# modulator through a stated loop

@pytest.mark.parametrize("word", [6 + 1 / 64, 11.5, 12 - 1 / 64])
def test_mash_matches_the_formula(word):
    loop = stated_loop(word)
    expected = formula_jitter(word, loop)
    found = script_mash(word, loop)
    print(f"word {word}: script {found * 1e12:.3f} ps, formula {expected * 1e12:.3f} ps")
    assert found == pytest.approx(expected, rel=0.05)


def test_mash_sequence_agrees_at_a_busy_fraction():
    word = 6 + 12345 / 65536
    loop = stated_loop(word)
    record = noise.quantisation_time(word)
    simulated = math.sqrt(noise.record_power(record, FREF, lambda freq: noise.loop_responses(loop, freq)[1]))
    expected = formula_jitter(word, loop)
    print(f"16-bit MASH 1-1 sequence {simulated * 1e12:.3f} ps, formula {expected * 1e12:.3f} ps")
    assert simulated == pytest.approx(expected, rel=0.05)


def test_zero_fraction_gives_zero():
    loop = stated_loop(9.0)
    assert script_mash(9.0, loop) == 0.0
    record = noise.quantisation_time(9.0)
    assert not np.any(record)
    table = noise.dc_table(loop["icp"], 0.2e-6, 130e-12, PULSE_WIDTHS)
    folded, _, _ = noise.folding_record(record, loop, table, PULSE_WIDTHS)
    assert not np.any(folded)


def test_mash_sequence_mean_is_the_fraction():
    sequence = noise.mash_sequence(6 + 1 / 64, 4096)
    assert set(np.unique(sequence)) <= {-1, 0, 1, 2}
    assert np.mean(sequence) == pytest.approx(1 / 64, abs=1e-3)


def rtl_sequence(tmp_path, word, dither, count):
    """y of rtl/mash11.sv in Icarus at every edge after a load at the first edge out of reset."""
    binary = tmp_path / "mash11_dump.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "mash11.sv"),
                    str(ROOT / "tests" / "rtl" / "mash11_dump_tb.sv")], check=True, capture_output=True)
    data = int(round(word * 65536))
    result = subprocess.run(["vvp", "-n", str(binary), f"+word={data:05x}", f"+dither={int(dither)}",
                             f"+count={count}"], check=True, capture_output=True, text=True)
    return np.array([int(line) for line in result.stdout.splitlines() if line.strip().lstrip("-").isdigit()])


@pytest.mark.parametrize("word,dither", [(6 + 1 / 64, False), (6 + 3 / 8, False), (6 + 12345 / 65536, False),
                                         (6 + 1 / 64, True), (11.5, True)])
def test_mash_sequence_is_the_rtl(tmp_path, word, dither):
    count = 3000
    found = rtl_sequence(tmp_path, word, dither, count + 16)
    assert len(found) == count + 16
    # The load edge and the pipeline put the first fractional edge a few edges after the dump starts, and
    # the dither sequence a step or two ahead of it.
    matches = [(start, phase) for start in range(8) for phase in range(4)
               if np.array_equal(found[start:start + count],
                                 noise.mash_sequence(word, count, dither=dither, dither_phase=phase))]
    print(f"word {word:.6f}, dither {int(dither)}: RTL and script agree over {count} edges at (start, dither "
          f"phase) {matches}")
    assert matches


@pytest.mark.parametrize("word", [6 + 1 / 64, 6 + 1 / 16, 6 + 3 / 8, 6.5])
def test_windowed_estimate_matches_whole_periods(word):
    loop = stated_loop(word)
    response = lambda freq: noise.loop_responses(loop, freq)[1]  # noqa: E731
    record = noise.quantisation_time(word)
    periodic = math.sqrt(noise.record_power(record, FREF, response))
    windowed = math.sqrt(noise.spectrum_power(*noise.windowed_psd(record), response))
    print(f"word {word:.6f}, dither off: Hann {windowed * 1e12:.3f} ps, whole periods {periodic * 1e12:.3f} ps")
    assert windowed == pytest.approx(periodic, rel=0.01)


@pytest.mark.parametrize("word", [6 + 1 / 64, 6 + 3 / 8, 6.5])
def test_dithered_sequence_matches_the_formula(word):
    loop = stated_loop(word)
    response = lambda freq: noise.loop_responses(loop, freq)[1]  # noqa: E731
    record = noise.quantisation_time(word, dither=True)
    found = math.sqrt(noise.spectrum_power(*noise.windowed_psd(record), response))
    expected = formula_jitter(word, loop)
    print(f"word {word:.6f}, dither on: Hann {found * 1e12:.3f} ps, formula {expected * 1e12:.3f} ps")
    assert found == pytest.approx(expected, rel=0.05)


def test_fractions_up_to_64ths():
    words = noise.fraction_words(6.3)
    print(f"{len(words)} words from {words[0]:.6f} to {words[-1]:.6f}")
    assert len(words) == 63 and words[0] == 6 + 1 / 64 and words[-1] == 6 + 63 / 64
    assert noise.fraction_name(6 + 24 / 64) == "3/8"


# ring and stage known answers

def test_ring_white_stage_noise_matches_the_closed_form():
    # One white device in each stage, with the impulse sensitivity function Gamma(x) = sin(2 pi x) over a
    # maximum charge of 10 fC: L(f) = 3 Gamma_rms^2 S / (2 qmax^2 (2 pi f)^2), each stage alike.
    freq = np.logspace(4, 8, 41)
    density = 1e-24
    charge = 10e-15
    phases = np.arange(24) / 24
    psi = np.sin(2 * math.pi * phases) / charge
    points = [{"m.xring.x1.msky130": (np.full(len(freq), density), np.zeros(len(freq)))} for _ in phases]
    white, flicker = noise.ring_phase_noise(psi, points, lambda device: "stage", freq)
    at = int(np.argmin(np.abs(freq - 1e6)))
    expected = 10 * math.log10(3 * 0.5 * density / (2 * charge ** 2 * (2 * math.pi * 1e6) ** 2))
    found = float(noise.script_l(white[at:at + 1])[0])
    print(f"white stages at 1 MHz: {found:.3f} dBc/Hz, closed form {expected:.3f} dBc/Hz; flicker "
          f"{np.max(flicker):.3g} rad^2/Hz with a zero-mean Gamma")
    assert found == pytest.approx(expected, abs=0.01)
    assert np.max(flicker) < 1e-12 * np.max(white)


def test_ring_flicker_upconverts_through_the_mean():
    # Flicker K/f converts through Gamma_dc alone: Sphi = 3 Gamma_dc^2 K / (f qmax^2 (2 pi f)^2).
    freq = np.logspace(4, 8, 41)
    corner = 1e-18
    charge = 10e-15
    mean = 0.2
    phases = np.arange(24) / 24
    psi = (np.sin(2 * math.pi * phases) + mean) / charge
    slow = corner / freq
    points = [{"m.xring.x1.msky130": (slow + 1e-30, slow)} for _ in phases]
    _, flicker = noise.ring_phase_noise(psi, points, lambda device: "stage", freq)
    expected = 3 * mean ** 2 * slow / (charge ** 2 * (2 * math.pi * freq) ** 2)
    print(f"flicker at 100 kHz: {flicker[10]:.4g} rad^2/Hz, closed form {expected[10]:.4g} rad^2/Hz")
    assert np.allclose(flicker, expected, rtol=1e-6)


def test_line_level_is_a_time_average_over_whole_periods():
    # A line at 0.8 V with a 20 mV ripple at the ring's frequency, sampled densely near each edge as ngspice
    # does, must read 0.8 V over whole periods, though the mean of its samples does not.
    period = 1.6e-9
    coarse = np.arange(0, 20 * period, period / 50)
    dense = (np.arange(20)[:, None] * period + np.linspace(-0.02, 0.02, 40)[None, :] * period).ravel()
    time = np.unique(np.concatenate((coarse, dense[dense > 0])))
    values = 0.8 + 0.02 * np.cos(2 * math.pi * time / period)
    edges = np.arange(1, 19) * period
    level = noise.line_level(time, values, edges, 0.5 * period, 18.5 * period)
    inside = (time >= edges[0]) & (time <= edges[-1])
    print(f"line level {level * 1e3:.4f} mV over whole periods, sample mean {np.mean(values[inside]) * 1e3:.4f} mV")
    assert level == pytest.approx(0.8, abs=1e-5)
    assert abs(np.mean(values[inside]) - 0.8) > 1e-3


def test_stage_jitter_sum_matches_a_sampled_noise_current():
    # Each stage integrates a white current of single-sided density S over its window before the crossing,
    # so the edge moves by the charge over the slewing current. The retimer sums the stages' variances.
    stages = ((4e-22, 120e-6, 74e-12), (1e-21, 520e-6, 47e-12), (6e-22, 350e-6, 26e-12), (5e-22, 320e-6, 11e-12))
    generator = np.random.default_rng(7)
    step = 0.5e-12
    trials = 20000
    shift = np.zeros(trials)
    expected = 0.0
    for density, current, window in stages:
        samples = int(round(window / step))
        noise_current = generator.normal(0.0, math.sqrt(density / 2 / step), (trials, samples))
        shift += noise_current.sum(axis=1) * step / current
        expected += noise.stage_jitter(density, 0.0, current, window)[0]
    found = float(np.var(shift))
    print(f"four stages: sampled {math.sqrt(found) * 1e15:.2f} fs rms, summed {math.sqrt(expected) * 1e15:.2f} fs rms")
    assert found == pytest.approx(expected, rel=0.04)


# signs and transfer functions

def test_reference_is_low_passed_and_ring_high_passed():
    loop = stated_loop(6.5)
    freq = np.array([10e3, 50e6])
    _, high, low = noise.loop_responses(loop, freq)
    assert abs(high[0]) == pytest.approx(1, abs=0.01)
    assert abs(low[0]) < 0.01
    assert abs(high[1]) < 0.01
    assert abs(low[1]) == pytest.approx(1, abs=0.01)
    assert np.allclose(high + low, 1)


def test_an_earlier_edge_is_a_positive_phase():
    period = 1e-9
    kick = 10.3e-9
    edges = np.arange(20) * period
    edges[edges > kick] -= 2e-12
    phases, shifts = noise.kick_shifts(edges, period, [kick])
    assert phases[0] == pytest.approx(0.3)
    assert shifts[0] == pytest.approx(-2e-12)


def test_folding_offset_opposes_a_strong_up_current():
    loop = stated_loop(6 + 1 / 64)
    record = noise.quantisation_time(6 + 1 / 64, count=noise.FOLD_RECORD)
    table = noise.dc_table(loop["icp"], 0.1 * loop["icp"], 0.0, PULSE_WIDTHS)
    folded, offset, gain = noise.folding_record(record, loop, table, PULSE_WIDTHS)
    print(f"10 % more up current: static offset {offset * 1e12:+.2f} ps, folded {np.std(folded) * 1e12:.3f} ps rms, "
          f"gain {100 * gain:+.2f} %")
    assert offset < 0
    assert np.std(folded) > 0


def test_exact_pump_folds_nothing():
    loop = stated_loop(6 + 1 / 64)
    record = noise.quantisation_time(6 + 1 / 64, count=noise.FOLD_RECORD)
    table = noise.dc_table(loop["icp"], 0.0, 0.0, PULSE_WIDTHS)
    folded, offset, gain = noise.folding_record(record, loop, table, PULSE_WIDTHS)
    print(f"matched pump: static offset {offset * 1e12:+.4f} ps, folded {np.std(folded) * 1e15:.4f} fs rms")
    assert abs(offset) < 1e-14
    assert np.std(folded) < 1e-16 and abs(gain) < 1e-9


def test_pulse_charge_follows_the_table():
    table = {"qzero": 1e-18, "qup": [3e-16, 1e-15, 3e-15, 1e-14], "qdn": [2e-16, 1e-15, 3e-15, 1e-14]}
    charges = noise.pulse_charge(table, PULSE_WIDTHS, np.array([0.0, 15e-12, -30e-12, 2000e-12]))
    expected = [1e-18, 1e-18 + 1.5e-16, 1e-18 - 2e-16, 1e-18 + 1e-14 + 1000e-12 * 7e-15 / 700e-12]
    print("pulse charges " + ", ".join(f"{value * 1e15:.4f}" for value in charges) + " fC")
    assert np.allclose(charges, expected, rtol=1e-9, atol=0)


def test_filter_noise_is_4ktr_at_the_zero():
    pieces = {"noise_freq": np.array([1e3, 1e9]), "ring_white": np.zeros(2), "ring_flicker": np.zeros(2),
              "bias_frequency": np.zeros(2), "chain_frequency": np.zeros(2), "voff_frequency": np.zeros(2),
              "reset": 0.0, "pump_freq": np.array([1e3, 1e6, 1e8]), "pump_density": np.zeros(3), "kelvin": 300.0,
              "refbuf_jitter": 0.0, "retime_variance": 0.0, "retime_freq": np.array([1e3, 1e9]),
              "retime_flicker": np.zeros(2)}
    loop = stated_loop(6.5)
    freq = np.array([10e6])
    pieces["mash_freq"], pieces["mash_density"] = noise.windowed_psd(noise.quantisation_time(6.5))
    _, densities = noise.budget(6.5, loop, pieces, freq=freq)
    _, high, _ = noise.loop_responses(loop, freq)
    omega = 2 * math.pi * 10e6
    current = 4 * noise.BOLTZMANN * 300 * 20e3 * (omega * 20e-12) ** 2 / (1 + (omega * 20e3 * 20e-12) ** 2)
    expected = current / (7e-6 * FREF) ** 2 * abs(high[0]) ** 2
    assert densities["filter"][0] == pytest.approx(expected, rel=1e-6)
    assert not np.any(densities["mash"] == 0)


# inputs that are missing or garbled

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_plots(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nPlotname: y\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\n"
                    "\t1\tonoise.m.x1\tv\n\t2\tonoise.m.x1.1overf\tv\nValues:\n 0\t1e3\n\t1e-9\n\tnan?\n")
    with pytest.raises(noise.NoiseError):
        noise.read_plots(path)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text(" 1e3 1e-12\n 1e4 1e-12 3\n 1e5 1e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_numbers(path, 2)
    path.write_text(" 1e3 1e-12\n 1e4 x\n 1e5 1e-12\n")
    with pytest.raises(noise.NoiseError):
        noise.read_numbers(path, 2)


def test_resistor_sources_are_read():
    frequency = np.array([1e3, 1e6])
    plot = {"frequency": frequency,
            "onoise_r.xbias.xr1.x0.rbody": np.array([2e-9, 1e-9]),
            "onoise_r.xbias.xr1.x0.rbody_1overf": np.array([1e-9, 1e-12]),
            "onoise_r.xbias.xr1.x0.rbody_thermal": np.array([1.7e-9, 1e-9])}
    found, dropped = noise.device_densities(plot)
    assert list(found) == ["r.xbias.xr1.x0.rbody"] and not dropped
    total, flicker = found["r.xbias.xr1.x0.rbody"]
    assert np.allclose(total, [4e-18, 1e-18]) and np.allclose(flicker, [1e-18, 1e-24])
    assert noise.instance_of("r.xbias.xr1.x0.rbody").startswith("xbias.")


def test_density_that_is_not_finite_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1e4, 1e6, 5e7]), np.array([1.0, math.nan, 1.0]))


def test_script_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "noise:" in result.stderr
    assert "jitter_ps" not in result.stdout


def test_script_fails_on_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vctrl iring\nthis is not a device line\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=environment,
                            capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(result.stderr.strip()[-300:])
    assert result.returncode != 0
    assert "jitter_ps" not in result.stdout


def test_plot_fails_on_a_garbled_spectra_file(tmp_path):
    path = tmp_path / "noise_spectra.txt"
    path.write_text("frequency 6.015625:ring\n1e4 1e-10\n2e4 oops\n")
    assert plot_noise.main([str(path), "--run", "test", "--out", str(tmp_path / "out.png")]) != 0
    assert plot_noise.main([str(tmp_path / "absent.txt"), "--run", "test", "--out", str(tmp_path / "out.png")]) != 0


def test_ring_without_its_inner_nets_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vctrl iring b0 b1 b2 b3 p1 p2 vdda vssa\n"
                       "X1 p1 p3 tn1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    with pytest.raises(noise.NoiseError, match="nbias"):
        noise.ring_groups(netlist)
