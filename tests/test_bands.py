# Band table checks
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bands  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "bands.py")
LEVELS = (bands.VLOW, bands.VMID, bands.VHIGH)

# Bank of known capacitors: fixed load of p1, each bit's MIM and its plate's capacitance, fF
FIXED = 30.0
MIM = (2.4, 4.8, 9.6, 19.2)
PLATE = (1.2, 1.6, 2.4, 3.2)


def synthetic(low=0.9, mid=1.0, high=1.1):
    # Bands 100 MHz apart at 0.85 V, each spanning 0.9 to 1.1 of its centre over the reach
    table = {}
    for band in range(bands.BANDS):
        centre = 2.0 - 0.1 * band
        table[(band, bands.VLOW)] = centre * low
        table[(band, 0.85)] = centre * mid
        table[(band, bands.VHIGH)] = centre * high
    table[(0, 1.1)] = 2.0 * 1.12
    return table


def spans(spread):
    # Centre 1.0 at 0.85 V for every band and a reach of +/- spread[band]
    table = {}
    for band in range(bands.BANDS):
        centre = 2.0 - 0.1 * band
        table[(band, bands.VLOW)] = centre * (1 - spread[band])
        table[(band, 0.85)] = centre
        table[(band, bands.VHIGH)] = centre * (1 + spread[band])
    table[(0, 1.1)] = 2.3
    return table


def write(path, table, skip=None, garble=None):
    with open(path, "w") as handle:
        for (band, vctrl), freq in sorted(table.items()):
            if (band, vctrl) == skip:
                continue
            line = f"band {band} vctrl {vctrl} f_ghz {freq:.6f}"
            if (band, vctrl) == garble:
                line = f"band {band} vctrl {vctrl} f_ghz "
            handle.write(line + "\n")


def write_drift(path, pairs):
    with open(path, "w") as handle:
        for freq, ref in pairs:
            handle.write(f"drift band 0 from 15 vctrl 0.85 f_ghz {freq} ref_ghz {ref}\n")


def network(conductance=0.0):
    # Capacitance of p1 (complex, fF, with the plate's conductance over w as its quadrature part)
    # with every switch off and with each bit on alone, and each plate's share of p1
    plates = [complex(plate, -conductance) for plate in PLATE]
    series = [mim * plate / (mim + plate) for mim, plate in zip(MIM, plates)]
    base = FIXED + sum(series)
    nodes = {"none": base}
    for bit, mim in enumerate(MIM):
        nodes[bit] = base - series[bit] + mim
    ratios = {bit: mim / (mim + plate) for bit, (mim, plate) in enumerate(zip(MIM, plates))}
    return nodes, ratios


def write_offcap(path, nodes, ratios, skip=None, garble=None):
    lines = []
    for key, value in nodes.items():
        lines.append((f"node {key}", f"p1 on {key} c_ff {value.real:.9g} cq_ff {value.imag:.9g}"))
    for bit, ratio in ratios.items():
        lines.append((f"sw {bit}", f"sw {bit} k_re {ratio.real:.9g} k_im {ratio.imag:.9g}"))
    with open(path, "w") as handle:
        for name, line in lines:
            if name == skip:
                continue
            if name == garble:
                line = line.rsplit(" ", 1)[0] + " failed"
            handle.write(line + "\n")


def write_all(folder, table=None, drift=((2.0, 2.0),), offcap=None):
    write(folder / "bands.txt", synthetic() if table is None else table)
    write_drift(folder / "drift.txt", drift)
    write_offcap(folder / "offcap.txt", *(offcap or network()))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_known_overlap():
    print("checking overlap of a uniform table")
    table = synthetic()
    # Pair 0: reach 1.9 * 1.1 - 2.0 * 0.9 = 0.29 over the step 0.1; swapped ends would give 490
    assert bands.overlaps(table)[0] == pytest.approx(290, rel=1e-6)
    result = bands.figures(table)
    # Narrowest pair is the last: 0.5 * 1.1 - 0.6 * 0.9 = 0.01 over 0.1
    assert result["overlap_pct"] == pytest.approx(10, rel=1e-6)
    assert result["f_high_ghz"] == pytest.approx(2.2)
    assert result["f_low_ghz"] == pytest.approx(0.45)
    assert result["band0_1v1_ghz"] == pytest.approx(2.24)
    assert result["bank_ratio"] == pytest.approx(4.0)


def test_range_ends_are_band_ends():
    print(f"making band 3 the fastest at {bands.VHIGH} V and band 12 the slowest at {bands.VLOW} V")
    table = synthetic()
    table[(3, bands.VHIGH)] = 5.0
    table[(12, bands.VLOW)] = 0.1
    result = bands.figures(table)
    assert result["f_high_ghz"] == pytest.approx(2.2)
    assert result["f_low_ghz"] == pytest.approx(0.45)


def test_levels_are_the_reach():
    print("checking that 0.5 V and 1.2 V are neither needed nor read")
    table = synthetic()
    for band in range(bands.BANDS):
        table[(band, 0.5)] = 0.01
        table[(band, 1.2)] = 9.0
    result = bands.figures(table)
    assert result["f_high_ghz"] == pytest.approx(2.2)
    assert result["f_low_ghz"] == pytest.approx(0.45)
    assert result["overlap_pct"] == pytest.approx(10, rel=1e-6)


def test_known_gain():
    print("checking the gain of a uniform table")
    # (1.1 - 0.9) of the centre over the reach, 0.3 V: 0.667 f per volt in every band
    gain = 0.2 / (bands.VHIGH - bands.VLOW)
    result = bands.figures(synthetic())
    assert result["gain_min_per_v"] == pytest.approx(gain, rel=1e-9)
    assert result["gain_max_per_v"] == pytest.approx(gain, rel=1e-9)
    assert result["gain_band0_per_v"] == pytest.approx(gain, rel=1e-9)
    assert result["gain_band15_per_v"] == pytest.approx(gain, rel=1e-9)


def test_gain_is_per_search_frequency():
    print("checking that the gain divides by the frequency at 0.85 V")
    table = synthetic(low=0.8, mid=1.0, high=1.2)
    table[(0, 0.85)] = 1.0
    # Band 0: (2.4 - 1.6) / 0.3 / 1.0 = 2.667; band 1: (2.28 - 1.52) / 0.3 / 1.9 = 1.333
    reach = bands.VHIGH - bands.VLOW
    assert bands.gains(table)[0] == pytest.approx(0.8 / reach, rel=1e-9)
    assert bands.gains(table)[1] == pytest.approx(0.4 / reach, rel=1e-9)


@pytest.mark.parametrize("steep, flat", [(7, 9), (9, 7), (0, 15), (15, 0)])
def test_gain_extremes_either_order(steep, flat):
    print(f"band {steep} steepest and band {flat} flattest")
    spread = [0.1] * bands.BANDS
    spread[steep] = 0.3
    spread[flat] = 0.05
    result = bands.figures(spans(spread))
    reach = bands.VHIGH - bands.VLOW
    assert result["gain_max_per_v"] == pytest.approx(0.6 / reach, rel=1e-9)
    assert result["gain_min_per_v"] == pytest.approx(0.1 / reach, rel=1e-9)
    expected = {steep: 0.6 / reach, flat: 0.1 / reach}
    assert result["gain_band0_per_v"] == pytest.approx(expected.get(0, 0.2 / reach), rel=1e-9)
    assert result["gain_band15_per_v"] == pytest.approx(expected.get(15, 0.2 / reach), rel=1e-9)


@pytest.mark.parametrize("first", [6, 7])
def test_swapped_pair_is_negative(first):
    print(f"swapping band {first} with its neighbour")
    table = synthetic()
    for vctrl in LEVELS:
        table[(first, vctrl)], table[(first + 1, vctrl)] = table[(first + 1, vctrl)], table[(first, vctrl)]
    assert bands.figures(table)["overlap_pct"] < 0


def test_swapped_pair_either_order():
    print("moving band 9 above band 8 and band 8 below band 9")
    up = synthetic()
    down = synthetic()
    for vctrl in LEVELS:
        up[(9, vctrl)] = up[(8, vctrl)] * 1.05
        down[(8, vctrl)] = down[(9, vctrl)] * 0.95
    assert bands.figures(up)["overlap_pct"] < 0
    assert bands.figures(down)["overlap_pct"] < 0


def test_script_prints_figures(tmp_path):
    print("running the script on a full table")
    write_all(tmp_path, drift=[(2.0, 2.02)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "overlap_pct = 10\n" in result.stdout
    assert "f_low_ghz = 0.45\n" in result.stdout
    assert "f_high_ghz = 2.2\n" in result.stdout
    assert "bank_ratio = 4\n" in result.stdout
    assert "gain_min_per_v = 0.666667\n" in result.stdout


def test_missing_file_fails(tmp_path):
    print("running the script with no table")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no band table" in result.stderr


@pytest.mark.parametrize("skip", [(5, bands.VLOW), (5, bands.VMID), (5, bands.VHIGH), (0, 1.1), (15, bands.VLOW),
                                  (0, bands.VHIGH)])
def test_missing_band_fails(tmp_path, skip):
    print(f"dropping band {skip[0]} at {skip[1]} V")
    write_all(tmp_path)
    write(tmp_path / "bands.txt", synthetic(), skip=skip)
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"band {skip[0]} at vctrl {skip[1]}" in result.stderr


def test_reach_point_is_band_zero(tmp_path):
    print("adding band 1 at 1.1 V above band 0")
    table = synthetic()
    table[(1, 1.1)] = 3.0
    write_all(tmp_path, table=table)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "band0_1v1_ghz = 2.24\n" in result.stdout


def test_garbled_line_fails(tmp_path):
    print(f"blanking the frequency of band 3 at {bands.VHIGH} V")
    write_all(tmp_path)
    write(tmp_path / "bands.txt", synthetic(), garble=(3, bands.VHIGH))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr or "not a number" in result.stderr


def test_text_line_fails(tmp_path):
    print("adding a stray line")
    write_all(tmp_path)
    with open(tmp_path / "bands.txt", "a") as handle:
        handle.write("Error: measure failed\n")
    result = run(tmp_path)
    assert result.returncode != 0


def test_known_drift(tmp_path):
    print("reading one drift check 1 % slow")
    write_drift(tmp_path / "drift.txt", [(1.98, 2.0)])
    checks = bands.read_drift(str(tmp_path / "drift.txt"))
    assert checks[0]["band"] == 0 and checks[0]["from"] == 15 and checks[0]["vctrl"] == 0.85
    assert bands.switch_drift(checks) == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("pairs, worst", [
    ([(2.01, 2.0), (1.98, 2.0)], -1.0),
    ([(1.98, 2.0), (2.01, 2.0)], -1.0),
    ([(2.03, 2.0), (1.99, 2.0)], 1.5),
    ([(1.99, 2.0), (2.03, 2.0)], 1.5),
])
def test_drift_worst_either_order(tmp_path, pairs, worst):
    print(f"picking the largest drift of {pairs}")
    write_drift(tmp_path / "drift.txt", pairs)
    assert bands.switch_drift(bands.read_drift(str(tmp_path / "drift.txt"))) == pytest.approx(worst, rel=1e-9)


def test_script_prints_drift(tmp_path):
    print("running the script with a drift check 0.5 % fast")
    write_all(tmp_path, drift=[(2.01, 2.0)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "switch_drift_pct = 0.5\n" in result.stdout


def test_missing_drift_fails(tmp_path):
    print("running the script with no drift table")
    write_all(tmp_path)
    os.remove(tmp_path / "drift.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no drift table" in result.stderr


def test_empty_drift_fails(tmp_path):
    print("running the script with an empty drift table")
    write_all(tmp_path)
    (tmp_path / "drift.txt").write_text("")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no drift check" in result.stderr


@pytest.mark.parametrize("line", [
    "drift switched 1 failed",
    "drift band 0 from 15 vctrl 0.85 f_ghz  ref_ghz 2.0",
    "drift band 0 from 15 vctrl 0.85 f_ghz nan ref_ghz 2.0",
    "drift band 0 from 15 vctrl 0.85 f_ghz 2.0 ref_ghz 0",
])
def test_garbled_drift_fails(tmp_path, line):
    print(f"reading the drift line {line!r}")
    write_all(tmp_path)
    (tmp_path / "drift.txt").write_text(line + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr or "not a number" in result.stderr or "not positive" in result.stderr


def test_known_offcap():
    print("recovering the off bank of a known capacitor network")
    bank = bands.offcap(*network())
    # Series MIM and plate: 0.8, 1.2, 1.92 and 2.742857 fF on a node of 36.662857 fF
    assert bank["parts_ff"] == pytest.approx([0.8, 1.2, 1.92, 2.742857], rel=1e-5)
    assert bank["c0_ff"] == pytest.approx(36.662857, rel=1e-6)
    assert bank["offcap_pct"] == pytest.approx(100 * 6.662857 / 36.662857, rel=1e-5)


def test_offcap_with_plate_conductance():
    print("recovering the off bank with a conductance on each plate")
    nodes, ratios = network(conductance=0.5)
    bank = bands.offcap(nodes, ratios)
    series = [mim * complex(plate, -0.5) / (mim + complex(plate, -0.5)) for mim, plate in zip(MIM, PLATE)]
    assert bank["parts_ff"] == pytest.approx([part.real for part in series], rel=1e-9)
    assert bank["c0_ff"] == pytest.approx(nodes["none"].real, rel=1e-9)


def test_offcap_of_tied_off_switch():
    print("tying off the switch of bit 3, so its bit on adds nothing")
    nodes, ratios = network()
    nodes[3] = nodes["none"]
    bank = bands.offcap(nodes, ratios)
    assert bank["parts_ff"][3] == pytest.approx(0.0, abs=1e-12)
    assert bank["parts_ff"][:3] == pytest.approx([0.8, 1.2, 1.92], rel=1e-5)


def test_script_prints_offcap(tmp_path):
    print("running the script with the known network")
    write_all(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "offcap_pct = 18.1733\n" in result.stdout
    assert "c0_ff = 36.6629\n" in result.stdout


def test_missing_offcap_fails(tmp_path):
    print("running the script with no off-capacitance table")
    write_all(tmp_path)
    os.remove(tmp_path / "offcap.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no off-capacitance table" in result.stderr


@pytest.mark.parametrize("skip, message", [
    ("node none", "every switch off is missing"),
    ("node 2", "bit 2 on is missing"),
    ("sw 0", "plate of bit 0 is missing"),
    ("sw 3", "plate of bit 3 is missing"),
])
def test_missing_offcap_line_fails(tmp_path, skip, message):
    print(f"dropping the line {skip!r}")
    write_all(tmp_path)
    write_offcap(tmp_path / "offcap.txt", *network(), skip=skip)
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("garble", ["node none", "node 1", "sw 2"])
def test_garbled_offcap_fails(tmp_path, garble):
    print(f"garbling the line {garble!r}")
    write_all(tmp_path)
    write_offcap(tmp_path / "offcap.txt", *network(), garble=garble)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("line", [
    "p1 on none c_ff failed",
    "sw 1 k_re failed",
    "p1 on 5 c_ff 30 cq_ff 0 extra",
])
def test_failed_offcap_line_fails(tmp_path, line):
    print(f"adding the line {line!r}")
    write_all(tmp_path)
    with open(tmp_path / "offcap.txt", "a") as handle:
        handle.write(line + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


@pytest.mark.parametrize("ratio", [0.0, -0.2, 1.0, 1.3])
def test_plate_ratio_out_of_range_fails(ratio):
    print(f"reading a plate at {ratio} of p1")
    nodes, ratios = network()
    ratios[1] = complex(ratio, 0)
    with pytest.raises(bands.BandError, match="plate of bit 1"):
        bands.offcap(nodes, ratios)


def test_empty_node_fails():
    print("reading p1 at 0 fF with every switch off")
    nodes, ratios = network()
    nodes["none"] = complex(0, 0)
    with pytest.raises(bands.BandError, match="every switch off reads"):
        bands.offcap(nodes, ratios)
