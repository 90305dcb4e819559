# Band table checks
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bands  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "bands.py")


def synthetic(low=0.9, mid=1.0, high=1.1):
    # Bands 10 MHz apart at 0.85 V, each 200 MHz wide
    table = {}
    for band in range(bands.BANDS):
        centre = 2.0 - 0.01 * band * 10
        table[(band, 0.5)] = centre * low
        table[(band, 0.85)] = centre * mid
        table[(band, 1.2)] = centre * high
    table[(0, 1.1)] = 2.0 * 1.07
    return table


def write(path, table, skip=None, garble=None):
    with open(path, "w") as handle:
        for (band, vctrl), freq in sorted(table.items()):
            if (band, vctrl) == skip:
                continue
            line = f"band {band} vctrl {vctrl} f_ghz {freq:.6f} duty_pct 50.0"
            if (band, vctrl) == garble:
                line = f"band {band} vctrl {vctrl} f_ghz  duty_pct "
            handle.write(line + "\n")


def write_drift(path, pairs):
    with open(path, "w") as handle:
        for freq, ref in pairs:
            handle.write(f"drift band 0 from 15 vctrl 0.85 f_ghz {freq} ref_ghz {ref}\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_known_overlap():
    print("checking overlap of a uniform table")
    table = synthetic()
    # Pair 0: step 0.1, reach 1.9 * 1.1 - 2.0 * 0.9 = 0.29
    assert bands.overlaps(table)[0] == pytest.approx(290, rel=1e-6)
    result = bands.figures(table)
    # Narrowest pair is the last: 0.5 * 1.1 - 0.6 * 0.9 = 0.01 over 0.1
    assert result["overlap_pct"] == pytest.approx(10, rel=1e-6)
    assert result["f_high_ghz"] == pytest.approx(2.2)
    assert result["f_low_ghz"] == pytest.approx(0.45)
    assert result["band0_1v1_ghz"] == pytest.approx(2.14)
    assert result["band0_1v2_ghz"] == pytest.approx(2.2)
    assert result["band15_0v5_ghz"] == pytest.approx(0.45)


@pytest.mark.parametrize("first", [6, 7])
def test_swapped_pair_is_negative(first):
    print(f"swapping band {first} with its neighbour")
    table = synthetic()
    for vctrl in (0.5, 0.85, 1.2):
        table[(first, vctrl)], table[(first + 1, vctrl)] = table[(first + 1, vctrl)], table[(first, vctrl)]
    assert bands.figures(table)["overlap_pct"] < 0


def test_swapped_pair_either_order():
    print("moving band 9 above band 8 and band 8 below band 9")
    up = synthetic()
    down = synthetic()
    for vctrl in (0.5, 0.85, 1.2):
        up[(9, vctrl)] = up[(8, vctrl)] * 1.05
        down[(8, vctrl)] = down[(9, vctrl)] * 0.95
    assert bands.figures(up)["overlap_pct"] < 0
    assert bands.figures(down)["overlap_pct"] < 0


def test_script_prints_figures(tmp_path):
    print("running the script on a full table")
    write(tmp_path / "bands.txt", synthetic())
    write_drift(tmp_path / "drift.txt", [(2.0, 2.02)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "overlap_pct = 10" in result.stdout


def test_missing_file_fails(tmp_path):
    print("running the script with no table")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no band table" in result.stderr


def test_missing_band_fails(tmp_path):
    print("dropping band 5 at 0.85 V")
    write(tmp_path / "bands.txt", synthetic(), skip=(5, 0.85))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "band 5" in result.stderr


def test_missing_reach_point_fails(tmp_path):
    print("dropping band 0 at 1.1 V")
    write(tmp_path / "bands.txt", synthetic(), skip=(0, 1.1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "band 0 at vctrl 1.1" in result.stderr


def test_reach_point_is_band_zero(tmp_path):
    print("adding band 1 at 1.1 V above band 0")
    table = synthetic()
    table[(1, 1.1)] = 3.0
    write(tmp_path / "bands.txt", table)
    write_drift(tmp_path / "drift.txt", [(2.0, 2.0)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "band0_1v1_ghz = 2.14\n" in result.stdout


def test_garbled_line_fails(tmp_path):
    print("blanking the frequency of band 3 at 1.2 V")
    write(tmp_path / "bands.txt", synthetic(), garble=(3, 1.2))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr or "not a number" in result.stderr


def test_text_line_fails(tmp_path):
    print("adding a stray line")
    write(tmp_path / "bands.txt", synthetic())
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
    write(tmp_path / "bands.txt", synthetic())
    write_drift(tmp_path / "drift.txt", [(2.01, 2.0)])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "switch_drift_pct = 0.5\n" in result.stdout


def test_missing_drift_fails(tmp_path):
    print("running the script with no drift table")
    write(tmp_path / "bands.txt", synthetic())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no drift table" in result.stderr


def test_empty_drift_fails(tmp_path):
    print("running the script with an empty drift table")
    write(tmp_path / "bands.txt", synthetic())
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
    write(tmp_path / "bands.txt", synthetic())
    (tmp_path / "drift.txt").write_text(line + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr or "not a number" in result.stderr or "not positive" in result.stderr
