"""Loop model (model/, Icarus) against known answers."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREF = 1e8
PERIOD = 1 / FREF
TRETIME = 1.5e-10

# Synthetic loop: linear ring f = F0 + K (v - V0) at band 8, pump of 0.5 uA units
F0 = 1.2e9
K = 1.0e9
V0 = 0.85
R1 = 2.0e4
C1 = 2.0e-11
C2 = 1.6e-12
UNIT = 0.5e-6
CODE = 14
ICP = CODE * UNIT
VDD = 1.8
VTAP = (0.55, 0.75, 0.85, 0.95, 1.15)
RFORCE = 2.0e3
RFORCE_C1 = 2.5e3
BAND_RATIO = 0.9


def band_frequency(band, v, curve=0.0):
    """Synthetic table: linear around V0 (curved if asked), 10 % slower a band."""
    return (F0 + K * (v - V0) - curve * (v - V0) ** 2) * BAND_RATIO ** (band - 8)


def params_text(treset=0.0, ileak=0.0, curve=0.0, points=13, drop=None, extra=()):
    lines = ["# synthetic parameters for tests/test_model.py", "corner tt", f"fref {FREF:.9e}", f"vdd {VDD}",
             f"r1 {R1:.9e}", f"c1 {C1:.9e}", f"c2 {C2:.9e}", f"treset {treset:.9e}", f"tretime {TRETIME:.9e}",
             f"rforce {RFORCE:.9e}", f"rforce_c1 {RFORCE_C1:.9e}", f"ileak {ileak:.9e}", f"nv {points}"]
    lines += [f"vtap {index} {value}" for index, value in enumerate(VTAP)]
    voltages = np.linspace(0.3, 1.5, points)
    lines += [f"v {index} {value:.6f}" for index, value in enumerate(voltages)]
    for band in range(16):
        lines += [f"f {band} {index} {band_frequency(band, value, curve):.12e}" for index, value in enumerate(voltages)]
    for code in range(64):
        lines += [f"iup {code} {code * UNIT:.9e}", f"idn {code} {code * UNIT:.9e}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines + list(extra)) + "\n"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """Compile model_run with the logic, as the benches do."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + \
        sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
    target = tmp_path_factory.mktemp("model") / "model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "model_run", *sources],
                            capture_output=True, text=True)
    print(result.stderr[-2000:])
    assert result.returncode == 0, f"model does not compile:\n{result.stderr[-4000:]}"
    return target


def run_model(model, folder, stimulus, params=None, params_path=None):
    """Run model_run, returning the process and the records."""
    folder.mkdir(parents=True, exist_ok=True)
    if params_path is None:
        params_path = folder / "params.txt"
        params_path.write_text(params if params is not None else params_text())
    (folder / "stimulus.txt").write_text(stimulus)
    records = folder / "records.txt"
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params_path}",
                             f"+stimulus={folder / 'stimulus.txt'}", f"+records={records}"],
                            capture_output=True, text=True, cwd=folder)
    print(f"{folder.name}: vvp exit {result.returncode}")
    data = None
    if result.returncode == 0:
        data = np.genfromtxt(records, names=True)
    return result, data


def linear_loop_error(times, icp=ICP, gain=K, modulus=12, step=1e-9):
    """Detector error of the continuous-time linearised loop after the reference steps late by step.

    States are vctrl, vc1 (about their lock values) and the fb advance x in seconds; the pump's average
    current is icp e / T with e = -x - step.
    """
    system = np.array([[-1 / (R1 * C2), 1 / (R1 * C2), -icp / (PERIOD * C2)],
                       [1 / (R1 * C1), -1 / (R1 * C1), 0.0],
                       [PERIOD * gain / modulus, 0.0, 0.0]])
    drive = np.array([-icp * step / (PERIOD * C2), 0.0, 0.0])
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = system
    augmented[:3, 3] = drive
    errors = []
    for time in times:
        state = expm(augmented * time) @ np.array([0.0, 0.0, 0.0, 1.0])
        errors.append(-state[2] - step)
    return np.array(errors)


PHASE_STEP = f"""0 mode preset 8 {CODE} {V0} {V0}
0 word 12
0 ref_start {PERIOD + TRETIME + 1e-9:.6e}
0 pfd_enable
2.0e-6 finish
"""


def test_phase_step_matches_linear_loop(model, tmp_path):
    print("phase step of 1 ns at word 12, linear ring, no reset overlap")
    result, data = run_model(model, tmp_path / "step", PHASE_STEP)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = data["error"]
    assert np.all(np.isfinite(errors)), "a reference edge has no fb edge"
    assert abs(errors[0] + 1e-9) < 1e-15, f"first error {errors[0]} s, expected -1 ns"

    # The pump's charge comes at the start of each cycle, half a period ahead of the averaged current
    cycles = np.arange(len(errors))
    tolerance = 30e-12
    difference = np.max(np.abs(errors - linear_loop_error((cycles + 0.5) * PERIOD)))
    print(f"largest difference from the linear loop {difference * 1e12:.2f} ps")
    assert difference < tolerance

    # The tolerance must catch a factor of 2 in either gain
    for name, icp, gain in (("2 Icp", 2 * ICP, K), ("Icp / 2", ICP / 2, K), ("2 K", ICP, 2 * K), ("K / 2", ICP, K / 2)):
        wrong = np.max(np.abs(errors - linear_loop_error((cycles + 0.5) * PERIOD, icp=icp, gain=gain)))
        print(f"against a loop with {name}: {wrong * 1e12:.1f} ps")
        assert wrong > 5 * tolerance


@pytest.mark.parametrize("word, band", [(12, 8), (7, 13)])
def test_locked_frequency(model, tmp_path, word, band):
    print(f"lock at word {word}, band {band}, curved ring, 250 ps reset, 0.2 nA leakage, then a 0.5 % step")
    new_period = PERIOD / 1.005
    stimulus = f"""0 mode preset {band} {CODE} 0.80 0.80
0 word {word}
0 ref_start 5e-9
0 pfd_enable
4e-6 ref_period {new_period:.12e}
12e-6 finish
"""
    params = params_text(treset=2.5e-10, ileak=2e-10, curve=2.5e8)
    result, data = run_model(model, tmp_path / f"lock{word}", stimulus, params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    before = data["t_fb"][(data["t_ref"] > 3.4e-6) & (data["t_ref"] < 4e-6)]
    after = data["t_fb"][-51:]
    assert np.all(np.isfinite(before)) and np.all(np.isfinite(after))
    for name, edges, period in (("before", before, PERIOD), ("after", after, new_period)):
        ring = word / np.mean(np.diff(edges))
        print(f"ring {name} the step {ring / 1e9:.9f} GHz against {word / period / 1e9:.9f} GHz")
        assert abs(ring * period / word - 1) < 1e-6
    assert np.all(data["modulus"] == word)
    assert abs(data["error"][-1]) < 1e-12


def test_divider_counts_the_ring(model, tmp_path):
    print("open loop: each fb edge comes the modulus' ring cycles after the last")
    for word, band in ((5, 11), (9, 8), (14, 8)):
        # Set vctrl so that fb runs at the reference frequency
        ring = word * FREF
        vctrl = V0 + (ring / BAND_RATIO ** (band - 8) - F0) / K
        stimulus = f"0 mode preset {band} {CODE} {vctrl:.12f} {vctrl:.12f}\n0 word {word}\n0 ref_start 1e-8\n0.3e-6 finish\n"
        result, data = run_model(model, tmp_path / f"open{word}", stimulus)
        assert result.returncode == 0, result.stdout + result.stderr
        edges = data["t_fb"][np.isfinite(data["t_fb"])]
        assert len(edges) == len(data)
        ring = band_frequency(band, round(vctrl, 12))
        print(f"word {word}: first fb {edges[0] * 1e9:.6f} ns, spacing {np.mean(np.diff(edges)) * 1e9:.9f} ns")
        assert abs(edges[0] - (word / ring + TRETIME)) < 1e-16
        assert np.max(np.abs(np.diff(edges) - word / ring)) < 1e-16
        assert np.all(data["modulus"] == word)


def test_divider_restart(model, tmp_path):
    print("restart: taken at the next ring edge, two ring cycles held, a fresh cycle; a level held high never halts")
    word = 12
    stimulus = f"""0 mode preset 8 {CODE} {V0} {V0}
0 word {word}
0 ref_start 1e-8
55.3e-9 div_restart 1
65.3e-9 div_restart 0
105.3e-9 div_restart 1
2e-7 finish
"""
    result, data = run_model(model, tmp_path / "restart", stimulus)
    assert result.returncode == 0, result.stdout + result.stderr

    # Ring edges sit at whole cycles of F0 from time 0
    def restarted(time):
        return (np.floor(time * F0) + 1 + 2 + word) / F0 + TRETIME

    expected = [k * word / F0 + TRETIME for k in range(1, 6)]
    expected += [restarted(55.3e-9) + k * word / F0 for k in range(4)]
    expected += [restarted(105.3e-9) + k * word / F0 for k in range(8)]
    seen = np.unique(data["t_fb"][np.isfinite(data["t_fb"])])
    print("fb edges (ns):", " ".join(f"{edge * 1e9:.3f}" for edge in seen))
    assert len(seen) == len(expected)
    assert np.max(np.abs(seen - np.array(expected))) < 1e-16


def filter_reference(times, start, events, current):
    """vctrl and vc1 from matrix exponentials, with vforce switched at the event times."""
    def propagate(state, duration, tap):
        g_vctrl = 0.0 if tap is None else 1 / RFORCE
        g_vc1 = 0.0 if tap is None else 1 / RFORCE_C1
        v_tap = 0.0 if tap is None else VTAP[tap]
        system = np.array([[-(1 / R1 + g_vctrl) / C2, 1 / (R1 * C2)], [1 / (R1 * C1), -(1 / R1 + g_vc1) / C1]])
        drive = np.array([(current + g_vctrl * v_tap) / C2, g_vc1 * v_tap / C1])
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = system
        augmented[:2, 2] = drive
        return (expm(augmented * duration) @ np.array([state[0], state[1], 1.0]))[:2]

    state, now, tap, pending, out = np.array(start), 0.0, None, list(events), []
    for time in times:
        while pending and pending[0][0] <= time:
            state = propagate(state, pending[0][0] - now, tap)
            now, tap = pending.pop(0)
        out.append(propagate(state, time - now, tap))
    return np.array(out)


def test_filter_exact_integration(model, tmp_path):
    print("constant current into the filter, vforce on and off, against matrix exponentials")
    current = 3e-6
    stimulus = f"""0 mode preset 8 {CODE} 0.60 0.40
0 word 12
0 ref_start 1e-9
3.05e-7 force 3
6.05e-7 force off
8e-7 finish
"""
    result, data = run_model(model, tmp_path / "filter", stimulus, params=params_text(ileak=current))
    assert result.returncode == 0, result.stdout + result.stderr
    expected = filter_reference(data["t_ref"], (0.60, 0.40), [(3.05e-7, 3), (6.05e-7, None)], current)
    worst = np.max(np.abs(expected - np.column_stack([data["vctrl"], data["vc1"]])))
    print(f"largest difference {worst * 1e9:.2f} nV over {len(data)} records")
    assert worst < 2e-9

    # A wrong sign or a lost C1 would show far above the print resolution
    assert abs(data["vctrl"][-1] - data["vctrl"][0]) > 0.1


@pytest.mark.parametrize("current, rail", [(2e-5, VDD), (-2e-5, 0.0)])
def test_rails_hold(model, tmp_path, current, rail):
    print(f"a {current * 1e6:+.0f} uA leak drives vctrl into the rail at {rail} V")
    stimulus = f"0 mode preset 8 {CODE} 1.0 1.0\n0 word 12\n0 ref_start 1e-9\n3e-6 finish\n"
    result, data = run_model(model, tmp_path / f"rail{rail}", stimulus, params=params_text(ileak=current))
    assert result.returncode == 0, result.stdout + result.stderr
    assert np.all((data["vctrl"] >= 0.0) & (data["vctrl"] <= VDD))
    assert np.all((data["vc1"] >= 0.0) & (data["vc1"] <= VDD))
    assert data["vctrl"][-1] == rail
    assert abs(data["vc1"][-1] - rail) < 0.01


def test_reference_stop_and_resume(model, tmp_path):
    print("reference stopped high at 203 ns and resumed at 455 ns, a period of 8 ns after the edge due at 715 ns")
    stimulus = f"""0 mode preset 8 {CODE} {V0} {V0}
0 word 12
0 ref_start 5e-9
203e-9 ref_stop high
455e-9 ref_resume
707e-9 ref_period 8e-9
1e-6 finish
"""
    result, data = run_model(model, tmp_path / "refstop", stimulus)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = data["t_ref"]
    expected = [5e-9 + k * PERIOD for k in range(21)]
    expected += [455e-9 + k * PERIOD for k in range(1, 27)]
    expected += [expected[-1] + k * 8e-9 for k in range(1, 38)]
    expected = [edge for edge in expected if edge + 4e-9 <= 1e-6]
    print(f"{len(edges)} reference edges, {len(expected)} expected")
    assert len(edges) == len(expected)
    assert np.max(np.abs(edges - np.array(expected))) < 1e-15


def test_logic_mode_cold_start(model, tmp_path):
    print("logic mode: cold start at the reset word 12 with the real logic")
    stimulus = "0 mode logic\n0 ref_start 5e-9\n1e-7 reset_release\n30e-6 finish\n"
    params = params_text(treset=2.5e-10, ileak=2e-10, curve=2.5e8)
    result, data = run_model(model, tmp_path / "cold", stimulus, params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    assert np.all(data["band"] >= 0) and np.all(data["icp"] >= 0)
    assert set(np.unique(data["busy"][data["t_ref"] > 1e-6])) <= {0.0, 1.0}
    locked = data["t_ref"][data["lock"] == 1]
    assert len(locked), "no LOCK within 30 us"
    print(f"LOCK from {locked[0] * 1e6:.2f} us, band {int(data['band'][-1])}, code {int(data['icp'][-1])}")
    assert data["busy"][-1] == 0 and data["err"][-1] == 0
    ring = 12 / np.mean(np.diff(data["t_fb"][-51:]))
    assert abs(ring / (12 * FREF) - 1) < 1e-6


# Synthetic pulse charge of code CODE: widths in s, up and down charges at each width in C
PULSE_WIDTHS = (1e-10, 4e-10, 1e-9)
PULSE_UP = 3.0e-6
PULSE_DOWN = 1.5e-6


def pulse_lines(hold=0.0, keep=0.0, qzero=0.0, up=PULSE_UP, down=PULSE_DOWN, code=CODE, bend=1.0):
    """Pulse charge keys with straight charges up * w and down * w, the last width's charge times bend."""
    lines = [f"npulse {len(PULSE_WIDTHS)}", f"qhold {hold}", f"qkeep {keep}", f"qzero {code} {qzero:.9e}"]
    lines += [f"wpulse {index} {width:.9e}" for index, width in enumerate(PULSE_WIDTHS)]
    for name, current in (("qup", up), ("qdn", down)):
        charges = [current * width for width in PULSE_WIDTHS]
        charges[-1] *= bend
        lines += [f"{name} {code} {index} {charge:.9e}" for index, charge in enumerate(charges)]
    return lines


def test_pulse_charge_sets_the_loop_gain(model, tmp_path):
    print("phase step with pulse charges of half the DC current: the loop follows the pulse current")
    params = params_text(extra=pulse_lines(up=ICP / 2, down=ICP / 2))
    result, data = run_model(model, tmp_path / "pulsestep", PHASE_STEP, params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = data["error"]
    cycles = np.arange(len(errors))
    half = np.max(np.abs(errors - linear_loop_error((cycles + 0.5) * PERIOD, icp=ICP / 2)))
    whole = np.max(np.abs(errors - linear_loop_error((cycles + 0.5) * PERIOD, icp=ICP)))
    print(f"against the loop at ICP/2 {half * 1e12:.2f} ps, at ICP {whole * 1e12:.2f} ps")
    assert half < 30e-12
    assert whole > 150e-12


@pytest.mark.parametrize("qzero", [4e-17, -4e-17])
def test_zero_error_charge_sets_the_static_phase(model, tmp_path, qzero):
    print(f"qzero {qzero * 1e15:+.3f} fC with up twice as strong as down: the loop settles where the pulse cancels it")
    stimulus = f"0 mode preset 8 {CODE} {V0} {V0}\n0 word 12\n0 ref_start {PERIOD + TRETIME:.6e}\n0 pfd_enable\n6e-6 finish\n"
    params = params_text(treset=2e-10, extra=pulse_lines(qzero=qzero))
    result, data = run_model(model, tmp_path / f"static{qzero > 0}", stimulus, params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    current = PULSE_DOWN if qzero > 0 else PULSE_UP
    expected = -qzero / current
    static = np.mean(data["error"][-20:])
    print(f"static phase {static * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps")
    assert abs(static - expected) < 0.3e-12


def held_train(charge, count, hold, keep, qzero=0.0):
    """Charge into vctrl of each comparison of a run of equal pulses of the given charge."""
    held, out = 0.0, []
    for _ in range(count):
        out.append(qzero + (1 - hold) * charge + (1 - keep) * held)
        held = keep * held + hold * charge
    return np.array(out)


@pytest.mark.parametrize("offset", [3e-10, -7e-10, 1.5e-9])
def test_pulse_train_with_held_charge(model, tmp_path, offset):
    print(f"open loop, fb {offset * 1e12:+.0f} ps from the reference each cycle: charge of each comparison")
    hold, keep, qzero, bend = 0.2, 0.6, 2e-17, 1.1
    stimulus = f"""0 mode preset 8 {CODE} {V0} {V0}
0 word 12
0 knob ring_slope_scale 0
0 ref_start {PERIOD + TRETIME - offset:.9e}
0 pfd_enable
3e-7 finish
"""
    params = params_text(treset=2e-10, extra=pulse_lines(hold=hold, keep=keep, qzero=qzero, bend=bend))
    result, data = run_model(model, tmp_path / f"train{offset:+.0e}", stimulus, params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    assert np.max(np.abs(data["error"] - offset)) < 1e-15
    charge = C1 * data["vc1"] + C2 * data["vctrl"]
    measured = np.diff(charge)[1:]

    # charge of one pulse from the tables, the last piece's slope carried on past the last width
    width = abs(offset)
    current = PULSE_UP if offset > 0 else PULSE_DOWN
    last = np.array(PULSE_WIDTHS[-2:])
    slope = current * (bend * last[1] - last[0]) / (last[1] - last[0])
    table = current * width if width <= PULSE_WIDTHS[-2] else current * last[0] + slope * (width - last[0])
    expected = held_train(np.sign(offset) * table, len(measured) + 1, hold, keep, qzero)[1:]
    worst = np.max(np.abs(measured - expected))
    print(f"{len(measured)} comparisons, first {measured[0] * 1e15:+.5f} fC, last {measured[-1] * 1e15:+.5f} fC, "
          f"worst difference {worst * 1e18:.3f} aC")
    assert worst < 2e-19

    # swapped shares, no memory or the other direction's current would show
    for name, other in (("hold and keep swapped", held_train(np.sign(offset) * table, len(measured) + 1, keep, hold, qzero)),
                        ("no memory", held_train(np.sign(offset) * table, len(measured) + 1, 0, 0, qzero))):
        print(f"against {name}: {np.max(np.abs(measured - other[1:])) * 1e18:.1f} aC")
        assert np.max(np.abs(measured - other[1:])) > 20 * 2e-19


GOOD_STIMULUS = f"0 mode preset 8 {CODE} {V0} {V0}\n0 word 12\n0 ref_start 1e-9\n1e-7 finish\n"


@pytest.mark.parametrize("case, text, message", [
    ("garbled value", params_text().replace("r1 2.0", "r1 2.O"), "not a number"),
    ("unknown key", params_text(extra=["r2 1e3"]), "unknown key"),
    ("missing key", params_text(drop="c2"), "missing key c2"),
    ("missing table point", params_text(drop="f 15 12"), "missing key f 15 12"),
    ("repeated key", params_text(extra=["vdd 1.8"]), "given twice"),
    ("extra field", params_text().replace("vdd 1.8", "vdd 1.8 V"), "fields"),
    ("falling vctrl points", params_text().replace("v 3 0.600000", "v 3 0.450000"), "not above"),
    ("half a pump code", params_text(drop="idn 14"), "only one of iup and idn"),
    ("pulse width missing", params_text(extra=[line for line in pulse_lines() if not line.startswith("wpulse 1")]),
     "missing key wpulse 1"),
    ("pulse charge missing", params_text(extra=[line for line in pulse_lines() if not line.startswith("qdn 14 2")]),
     "missing key qup or qdn 14 2"),
    ("pulse charge without qzero", params_text(extra=[line for line in pulse_lines() if not line.startswith("qzero")]),
     "without qzero"),
    ("pulse group without qkeep", params_text(extra=[line for line in pulse_lines() if not line.startswith("qkeep")]),
     "needs qhold and qkeep"),
    ("falling pulse charge", params_text(extra=pulse_lines(bend=0.3)), "falls from width"),
    ("hold share of 1", params_text(extra=[line.replace("qhold 0.0", "qhold 1.0") for line in pulse_lines()]),
     "share must lie"),
    ("pulse charge of an unknown code", params_text(drop="iup 14", extra=[f"iup 14 {ICP}"] + pulse_lines(code=70)),
     "outside 0..63"),
    ("empty", "", "missing key"),
])
def test_bad_parameter_file_fails(model, tmp_path, case, text, message):
    print(f"parameter file with {case}")
    result, _ = run_model(model, tmp_path / "bad", GOOD_STIMULUS, params=text)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_files_fail(model, tmp_path):
    print("missing parameter and stimulus files")
    result, _ = run_model(model, tmp_path / "noparams", GOOD_STIMULUS, params_path=tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot open parameter file" in result.stdout + result.stderr
    folder = tmp_path / "nostimulus"
    folder.mkdir()
    (folder / "params.txt").write_text(params_text())
    result = subprocess.run(["vvp", "-n", str(model), f"+params={folder / 'params.txt'}",
                             f"+stimulus={folder / 'absent.txt'}", f"+records={folder / 'records.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot open stimulus file" in result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", str(model)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("case, stimulus, message", [
    ("unknown command", GOOD_STIMULUS.replace("0 word 12", "0 wrod 12"), "unknown command"),
    ("no finish", GOOD_STIMULUS.replace("1e-7 finish\n", ""), "no finish"),
    ("fractional preset word", GOOD_STIMULUS.replace("word 12", "word 12.5"), "integer modulus"),
    ("time going back", GOOD_STIMULUS.replace("0 ref_start", "2e-7 ref_start"), "time goes back"),
    ("logic command in preset mode", GOOD_STIMULUS.replace("0 word 12", "0 apb_write 0 C0000"), "logic mode"),
])
def test_bad_stimulus_fails(model, tmp_path, case, stimulus, message):
    print(f"stimulus with {case}")
    result, _ = run_model(model, tmp_path / "badstim", stimulus)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_failed_assertion_fails_the_run(model, tmp_path):
    print("clk_div leading the ring edge breaks an assertion, which must fail the run")
    stimulus = GOOD_STIMULUS.replace("0 word 12", f"0 word 12\n0 knob clk_div_skew {-2 * TRETIME}")
    result, _ = run_model(model, tmp_path / "assert", stimulus)
    assert result.returncode != 0
    assert "model assertions failed" in result.stdout + result.stderr
