# Model bench tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import model  # noqa: E402

FREF = 100e6

# A loop whose zero and pole sit a factor 4 either side of the crossover: C1 = 15 C2, so
# PM = atan(4) - atan(1/4) = 61.93 deg at w = 1/sqrt(R1 C1 R1 C1 C2 / (C1 + C2)), where
# |L| = 1 needs Icp Kvco / (N (C1 + C2)) = w^2 / 4.
R1, C2 = 20e3, 1.25e-12
C1 = 15 * C2
OMEGA = 1 / math.sqrt(R1 * C1 * R1 * C1 * C2 / (C1 + C2))
KVCO, RATIO = 1e9, 10.0
ICP = OMEGA ** 2 / 4 * (C1 + C2) * RATIO / KVCO
LOOP = {"icp": ICP, "kvco": KVCO, "ratio": RATIO, "r1": R1, "c1": C1, "c2": C2}
MARGIN = math.degrees(math.atan(4) - math.atan(0.25))


def test_crossover_and_margin_by_hand():
    fc, margin = model.crossover(model.loop_gain(**LOOP))
    assert fc == pytest.approx(OMEGA / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(MARGIN, abs=0.05)


def test_crossover_moves_with_twice_the_current():
    fc, margin = model.crossover(model.loop_gain(**{**LOOP, "icp": 2 * ICP}))
    assert fc > 1.5 * OMEGA / (2 * math.pi)
    assert margin < MARGIN


def test_current_for_a_crossover():
    others = {key: value for key, value in LOOP.items() if key != "icp"}
    assert model.icp_for_crossover(OMEGA / (2 * math.pi), **others) == pytest.approx(ICP, rel=1e-6)


def test_table_slope():
    voltages = [0.3, 0.4, 0.5, 0.6]
    frequencies = [1.0e9, 1.1e9, 1.3e9, 1.6e9]
    # secant from 0.40 to 0.50 inside one piece, and across two pieces at a node
    assert model.table_slope(voltages, frequencies, 0.45) == pytest.approx(2e9)
    assert model.table_slope(voltages, frequencies, 0.5) == pytest.approx(2.5e9)
    assert model.table_slope(voltages, frequencies, 0.3) == pytest.approx(1e9)


def test_quantisation_phase_sign():
    # a longer divider cycle makes fb late
    phase = model.quantisation_phase([12, 13, 11, 12], [12.0] * 4)
    period = 1 / (12 * FREF)
    assert phase == pytest.approx([0, period, 0, 0])


def euler_error(quantisation, icp, kvco, ratio, r1, c1, c2, steps=400):
    """The same loop integrated by small Euler steps, as an independent check."""
    vctrl = vc1 = shift = 0.0
    dt = 1 / FREF / steps
    errors = []
    for value in quantisation:
        error = value - shift
        errors.append(error)
        vctrl += icp * error / c2
        for _ in range(steps):
            current = (vctrl - vc1) / r1
            vctrl -= current / c2 * dt
            vc1 += current / c1 * dt
            shift += kvco * vctrl / (ratio * FREF) * dt
    return np.array(errors)


def test_error_response_against_euler():
    quantisation = np.zeros(120)
    quantisation[5:] = 1e-9
    quantisation[40:60] += 0.3e-9
    exact = model.error_response(quantisation, **LOOP)
    assert exact == pytest.approx(euler_error(quantisation, **LOOP), abs=2e-12)


def test_error_response_of_a_phase_step_returns_to_zero():
    error = model.error_response(np.full(2000, 1e-9), **LOOP)
    assert error[0] == pytest.approx(1e-9)
    assert abs(error[-1]) < 1e-13


def test_trailing_mean():
    values = np.arange(10.0)
    means = model.trailing_mean(values, 4)
    assert np.all(np.isnan(means[:3]))
    assert means[3:] == pytest.approx(np.arange(1.5, 8.5))
    with pytest.raises(model.BenchError):
        model.trailing_mean(values[:3], 4)


def test_settling_time_known():
    times = np.arange(200) / FREF
    values = 1.5e-9 * np.exp(-times / 0.3e-6)
    # under 100 ps from 0.3 us ln 15 on, at the next reference edge
    expected = math.ceil(0.3e-6 * math.log(15) * FREF) / FREF
    assert model.settling_time(times, values, 100e-12, 0.0, times[-1] + 1e-9) == pytest.approx(expected, abs=1e-12)


def test_settling_time_counts_a_gap_as_over():
    times = np.arange(100) / FREF
    values = np.zeros(100)
    values[30] = np.nan
    assert model.settling_time(times, values, 100e-12, 0.0, 1.0) == pytest.approx(31 / FREF)


def test_settling_time_that_never_settles():
    times = np.arange(100) / FREF
    assert math.isnan(model.settling_time(times, np.full(100, 1e-9), 100e-12, 0.0, times[-1] + 1e-9))


@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_spur_of_known_amplitude(beta):
    count, bin_ = 512, 2
    rate = 9e8
    index = np.arange(count)
    deviation = beta / (2 * math.pi * rate) * np.sin(2 * math.pi * bin_ * index / count)
    deviation += 3e-12
    level, offset = model.spur_dbc(deviation, rate, count)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert offset == pytest.approx(bin_ / count)


@pytest.mark.parametrize("order", [1, -1])
def test_spur_picks_the_larger_tone(order):
    count, rate = 512, 9e8
    index = np.arange(count)
    amplitudes = [0.01, 0.03][::order]
    phase = amplitudes[0] * np.sin(2 * math.pi * 2 * index / count) + amplitudes[1] * np.cos(2 * math.pi * 8 * index / count)
    level, offset = model.spur_dbc(phase / (2 * math.pi * rate), rate, count)
    assert level == pytest.approx(20 * math.log10(0.03 / 2), abs=0.01)
    assert offset == pytest.approx((8 if order == 1 else 2) / count)


def test_spur_record_too_short():
    with pytest.raises(model.BenchError):
        model.spur_dbc(np.zeros(100), 1e9, 512)


def synthetic_records(path, word, step_word, settle_tau=0.3e-6, lock_cycle=1400, cycles=2800, fractional=True):
    """Records of a lock at word and a change at FIRST_STEP whose error decays from 1.5 ns."""
    t_ref = np.arange(cycles) / FREF
    run = model.WordRun(word, [(step_word, model.STEP_SPAN)])
    words = np.full(cycles, word)
    words[np.searchsorted(t_ref, model.FIRST_STEP) + model.WORD_LATENCY:] = step_word
    # a first-order accumulator for the fractional moduli, or the words themselves
    modulus = np.diff(np.floor(np.concatenate(([0.0], np.cumsum(words))))) if fractional else words.copy()
    begin = lock_cycle - 4 * 64
    loop = {**LOOP, "ratio": word}
    error = np.zeros(cycles)
    error[begin:] = model.error_response(model.quantisation_phase(modulus[begin:], words[begin:]), **loop)
    after = t_ref >= model.FIRST_STEP
    error[after] += 1.5e-9 * np.exp(-(t_ref[after] - model.FIRST_STEP) / settle_tau)
    lock = (np.arange(cycles) >= lock_cycle).astype(int)
    columns = {"cycle": np.arange(cycles), "t_ref": t_ref, "t_fb": t_ref + error, "error": error,
               "vctrl": np.full(cycles, 0.85), "vc1": np.full(cycles, 0.85), "band": np.full(cycles, 8),
               "icp": np.full(cycles, 14), "lock": lock, "busy": np.zeros(cycles), "err": np.zeros(cycles),
               "modulus": modulus, "fring": words * FREF, "error_pin": np.zeros(cycles)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return run


def synthetic_params():
    levels = [0.3 + 0.1 * index for index in range(13)]
    # band 8 gains KVCO around 0.85 V; the pump code 14 gives ICP
    table = [[1.2e9 / (1 + 0.05 * (band - 8)) + KVCO * (level - 0.85) for level in levels] for band in range(16)]
    return {"corner": "tt", "fref": FREF, "vdd": 1.8, "r1": R1, "c1": C1, "c2": C2, "treset": 2.5e-10,
            "tretime": 1.5e-10, "rforce": 2e3, "rforce_c1": 1e3, "ileak": 0.0,
            "vtap": [0.55, 0.75, 0.85, 0.95, 1.15], "v": levels, "f": table,
            "iup": [ICP * code / 14 for code in range(64)], "idn": [ICP * code / 14 for code in range(64)]}


@pytest.mark.parametrize("fractional", [False, True])
def test_relock_of_a_known_record(tmp_path, fractional):
    path = tmp_path / "records.txt"
    run = synthetic_records(path, 12.0 if not fractional else 11.9, 11.76 if not fractional else 11.66,
                            fractional=fractional)
    word = 12.0 if not fractional else 11.9
    figures, _ = model.judge_run(synthetic_params(), model.read_records(path), run, "synthetic")
    # 1.5 ns e^(-t/0.3 us) stays under 100 ps from 0.812 us on, and the 8-cycle mean lags by 3.5 cycles
    expected = 0.3 * math.log(15) + 3.5 / FREF * 1e6
    assert figures["changes"][0]["relock_us"] == pytest.approx(expected, abs=0.015)
    assert figures["lock_us"] == pytest.approx((1400 / FREF - model.RELEASE) * 1e6)
    assert figures["residual_ps"] < 1
    fc, margin = model.crossover(model.loop_gain(**{**LOOP, "ratio": word}))
    assert figures["bw_mhz"] == pytest.approx(fc / 1e6, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(margin, rel=1e-6)


def test_relock_fails_without_the_modulator_term(tmp_path):
    # with the quantisation left in, the held residual is far over 20 ps
    path = tmp_path / "records.txt"
    run = synthetic_records(path, 11.9, 11.66)
    records = model.read_records(path)
    records["modulus"] = np.full(len(records["modulus"]), 11.9)
    figures, _ = model.judge_run(synthetic_params(), records, run, "synthetic")
    assert figures["residual_ps"] > 20


@pytest.mark.parametrize("order", [1, -1])
def test_worst_relock_in_both_orders(order):
    changes = [{"relock_us": 1.1, "recalibrated": False}, {"relock_us": 2.4, "recalibrated": False}][::order]
    assert model.relock_of({"changes": changes, "locked": True}) == 2.4
    changes.append({"relock_us": math.nan, "recalibrated": False})
    assert model.relock_of({"changes": changes, "locked": True}) == model.STEP_SPAN * 1e6
    assert model.relock_of({"changes": [], "locked": False}) == model.STEP_SPAN * 1e6
    changes.append({"relock_us": 9.0, "recalibrated": True})
    assert model.relock_of({"changes": changes, "locked": True}) == model.STEP_SPAN * 1e6
    assert model.relock_of({"changes": changes[-1:], "locked": True}) is None


def test_table_vctrl_takes_the_upper_branch():
    params = {"v": [0.3, 0.4, 0.5, 0.6, 0.7], "f": [[2.0e9, 1.9e9, 1.8e9, 2.1e9, 2.4e9]]}
    assert model.table_vctrl(params, 0, 1.95e9) == pytest.approx(0.55)
    assert math.isnan(model.table_vctrl(params, 0, 2.5e9))


def test_run_without_lock(tmp_path):
    path = tmp_path / "records.txt"
    run = synthetic_records(path, 12.0, 11.76, lock_cycle=2500, fractional=False)
    figures, _ = model.judge_run(synthetic_params(), model.read_records(path), run, "synthetic")
    assert not figures["locked"]
    assert figures["lock_us"] == pytest.approx((model.FIRST_STEP - model.RELEASE) * 1e6)


def records_text(rows, header=" ".join(model.COLUMNS)):
    return header + "\n" + "".join(row + "\n" for row in rows)


GOOD = ["0 1e-8 1.00001e-8 1e-13 0.85 0.85 8 14 0 1 0 12", "1 2e-8 2.00001e-8 1e-13 0.85 0.85 8 14 0 1 0 12"]


@pytest.mark.parametrize("text, message", [
    (records_text(GOOD, "cycle t_ref t_fb error vctrl"), "header lacks"),
    (records_text([GOOD[0], "1 2e-8 2e-8 1e-13 0.85"]), "columns"),
    (records_text([GOOD[0], "1 2e-8 2e-8 x 0.85 0.85 8 14 0 1 0 12"]), "not numeric"),
    (records_text([GOOD[0], "3 2e-8 2e-8 1e-13 0.85 0.85 8 14 0 1 0 12"]), "consecutive"),
    (records_text([GOOD[0], "1 1e-8 2e-8 1e-13 0.85 0.85 8 14 0 1 0 12"]), "increase"),
    (records_text([GOOD[0], "1 2e-8 nan 1e-13 0.85 0.85 8 14 0 1 0 12"]), "disagree"),
    (records_text([GOOD[0], "1 2e-8 2e-8 1e-13 nan 0.85 8 14 0 1 0 12"]), "not finite"),
    (records_text(GOOD[:1]), "fewer than 2"),
    ("", "empty"),
])
def test_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "records.txt"
    path.write_text(text)
    with pytest.raises(model.BenchError, match=message):
        model.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(model.BenchError, match="cannot read"):
        model.read_records(tmp_path / "none.txt")


def test_records_with_more_columns(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text(records_text([row + " 1.2e9 0" for row in GOOD], " ".join(model.COLUMNS) + " fring error_pin"))
    assert model.read_records(path)["fring"][1] == 1.2e9


def test_step_words():
    assert model.step_words(12.0) == pytest.approx([11.76])
    assert model.step_words(6.0) == pytest.approx([6.12, 6.0])
    assert model.step_words(9.0) == pytest.approx([9.18, 9.0, 8.82])


def test_cold_start_commands():
    commands = model.cold_start(9.55)
    texts = [command for _, command in commands]
    assert texts.index("apb_write 4 0") < texts.index(f"apb_write 0 {round(9.55 * 65536):x}") < \
        texts.index("apb_write 4 1") < texts.index("reset_release")
    with pytest.raises(model.BenchError):
        model.word_data(16.0)


def test_walk_reaches_its_target():
    words = model.walk(9.0, 6.0)
    assert words[-1] == pytest.approx(6.0)
    ratios = np.array([9.0] + words[:-1]) / np.array(words)
    assert np.all(ratios <= 1 + model.REACH_STEP + 1e-12)


def test_reach_words_of_a_linear_band():
    params = synthetic_params()
    low, high = model.reach_words(params, 8, 3, 3, margin=0.0)
    # 0.75 V and 0.95 V give 11.0 and 13.0, so the reach runs 1.5 below and above
    assert low == pytest.approx(9.5)
    assert high == pytest.approx(14.5)
    low, high = model.reach_words(params, 8, 1, 2, margin=0.0)
    assert (low, high) == pytest.approx((10.5, 14.0))


def test_trim_code_rounds_k_trim():
    params = synthetic_params()
    # counts 256 f / (12 fref) at the taps differ by floor(256 * 13 / 12) - floor(256 * 11 / 12)
    slope = math.floor(256 * 13 / 12) - math.floor(256 * 11 / 12)
    assert model.trim_code(params, 8, 12.0, 504) == round(504 / slope)


def test_logic_parameters(tmp_path):
    path = tmp_path / "logic.sv"
    path.write_text("parameter int          K_TRIM = 480,\nparameter int REACH_BELOW = 2,\n"
                    "    parameter int REACH_ABOVE=1\n")
    assert model.logic_parameters(path) == {"K_TRIM": 480, "REACH_BELOW": 2, "REACH_ABOVE": 1}
    path.write_text("parameter int K_TRIM = 480,\n")
    with pytest.raises(model.BenchError, match="REACH_BELOW"):
        model.logic_parameters(path)


def test_logic_parameters_of_the_rtl():
    values = model.logic_parameters()
    assert set(values) == {"K_TRIM", "REACH_BELOW", "REACH_ABOVE"}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    folder = tmp_path_factory.mktemp("model")
    params = folder / "model_params.txt"
    values = synthetic_params()
    values.update(corner="tt")
    fit.write_params(values, params, ["synthetic parameters of the model bench tests"])
    return model.Model(folder, params)


def test_model_runs_in_preset_mode(compiled):
    records = compiled.run("preset", [(0.0, "mode preset 8 14 0.85 0.85"), (0.0, "word 12"),
                                      (0.0, "ref_start 1e-8"), (1e-6, "finish")])
    assert len(records["t_ref"]) >= 90
    assert set(records["band"]) == {8}


def test_model_run_with_a_garbled_stimulus_fails(compiled):
    with pytest.raises(model.BenchError, match="exit"):
        compiled.run("garbled", [(0.0, "mode logic"), (0.0, "bogus 1"), (1e-6, "finish")])


def test_stimulus_times_must_not_go_back(tmp_path):
    with pytest.raises(model.BenchError):
        model.write_stimulus(tmp_path / "s.txt", [(1e-6, "finish"), (0.0, "mode logic")])


def test_require_measured_refuses_a_filled_band():
    measured = {"bands_measured": [6, 7, 8]}
    model.require_measured(measured, [6, 8], "words")
    with pytest.raises(model.BenchError, match="band 5"):
        model.require_measured(measured, [5, 6], "words")
