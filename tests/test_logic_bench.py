"""Logic bench (benches/logic.py): log parser, figures and a short run."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import logic  # noqa: E402

CASE_LOG = """case word_in_trim
  pass  WORD written in the high trim at 8.02 us
    step  1: word 11.6520, reach 9.0938 to 13.7812, direct
  FAIL  the word is held pending
  time  lock_us = 20.22
  pass  in lock: ring on frequency at 8.0000 over 256 cycles (+0.0000 %)
  time  relock_us = 1.5
  time  relock_us = 2.5
  FAIL  LOCK never stands 1.6 % off frequency (longest 3.10 us)
  pass  model assertions: 0
case word_in_trim: 3 passed, 2 failed at 30.90 us
/work/main/benches/logic_tb.sv:1089: $finish called at 30905000000 (1fs)
"""

RESET_LOG = """delmash_logic reset testbench
  pass  outputs unknown before reset, so the test can see an unknown
  FAIL  clk_ref stopped high, clk_div running: no unknown output after reset
unknown_outputs = 3
9 passed, 1 failed
"""


def test_parse_case_known_counts():
    result = logic.parse_case(CASE_LOG, "word_in_trim")
    assert (result["passed"], result["failed"]) == (3, 2)
    assert [ok for ok, _ in result["checks"]] == [True, False, True, False, True]
    assert result["times"] == {"lock_us": [20.22], "relock_us": [1.5, 2.5]}
    print(logic.describe(result))


def test_summarise_adds_failures_and_counts_cases():
    first = logic.parse_case(CASE_LOG, "word_in_trim")
    second = logic.parse_case(CASE_LOG.replace("  FAIL", "  pass").replace("3 passed, 2 failed", "5 passed, 0 failed"),
                              "word_in_trim")
    assert second["failed"] == 0
    assert logic.summarise([first, second]) == {"failures": 2, "cases": 2}
    assert logic.summarise([second, first]) == {"failures": 2, "cases": 2}


@pytest.mark.parametrize("name, text, message", [
    ("empty log", "", "does not start"),
    ("other case", CASE_LOG, "does not start"),
    ("cut before the count", CASE_LOG.split("case word_in_trim:")[0], "final count"),
    ("count off by one", CASE_LOG.replace("3 passed, 2 failed", "3 passed, 1 failed"), "does not match"),
    ("count twice", CASE_LOG + "case word_in_trim: 3 passed, 2 failed at 30.90 us\n", "final count"),
    ("garbled check", CASE_LOG.replace("  FAIL  the word", "  FAIL: the word"), "unparsed line"),
    ("garbled time", CASE_LOG.replace("lock_us = 20.22", "lock_us = 20.2.2"), "unparsed time"),
    ("garbled count", CASE_LOG.replace("3 passed, 2 failed at", "3 passed, two failed at"), "unparsed line"),
])
def test_parse_case_rejects_bad_logs(name, text, message):
    case = "other_case" if name == "other case" else "word_in_trim"
    with pytest.raises(logic.LogicBenchError, match=message):
        logic.parse_case(text, case)


def test_parse_reset():
    assert logic.parse_reset(RESET_LOG) == {"unknown_outputs": 3, "passed": 9, "failed": 1}
    with pytest.raises(logic.LogicBenchError, match="unknown_outputs"):
        logic.parse_reset(RESET_LOG.replace("unknown_outputs = 3\n", ""))
    with pytest.raises(logic.LogicBenchError, match="unknown_outputs"):
        logic.parse_reset(RESET_LOG.replace("unknown_outputs = 3", "unknown_outputs = three"))
    with pytest.raises(logic.LogicBenchError, match="final count"):
        logic.parse_reset(RESET_LOG.replace("9 passed, 1 failed\n", ""))


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert logic.main(["--params", str(tmp_path / "absent.params"), "--work", str(tmp_path)]) != 0
    assert "missing parameter file" in capsys.readouterr().err


# Short runs on a ring of the architecture's typical figures

def typical_params(path, root=ROOT):
    """Band 0 at 1.9 GHz at 0.85 V, bank ratio 3.5, gain 0.8 f per volt, pump of 0.5 uA units."""
    lines = ["# typical figures for tests/test_logic_bench.py", *fit.source_lines(root), "corner tt", "fref 1e8",
             "vdd 1.8", "r1 2.0e4", "c1 2.0e-11", "c2 1.6e-12", "treset 2.5e-10", "tretime 1.5e-10", "rforce 2.0e3",
             "rforce_c1 2.0e3", "ileak 0.0"]
    lines += [f"vtap {index} {value}" for index, value in enumerate((0.55, 0.75, 0.85, 0.95, 1.15))]
    volts = np.linspace(0.3, 1.5, 13)
    lines += [f"nv {len(volts)}"] + [f"v {index} {value:.4f}" for index, value in enumerate(volts)]
    for band in range(16):
        lines += [f"f {band} {index} {1.9e9 / 3.5 ** (band / 15) * (1 + 0.8 * (v - 0.85) - 0.4 * (v - 0.85) ** 2):.9e}"
                  for index, v in enumerate(volts)]
    for code in range(64):
        lines += [f"iup {code} {code * 0.5e-6:.6e}", f"idn {code} {code * 0.5e-6:.6e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    values = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            values[words[0]] = float(words[1])
    return values


@pytest.fixture(scope="module")
def tools():
    missing = [tool for tool in ("iverilog", "vvp", "patch") if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"


def test_one_case_runs_clean(tools, tmp_path, capsys):
    params = typical_params(tmp_path / "typical.params")
    code = logic.main(["--params", str(params), "--work", str(tmp_path / "run"), "--case", "cold_start_9_3",
                       "--skip-reset"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert figures(output)["failures"] == 0 and figures(output)["cases"] == 1
    assert "unknown_outputs" not in figures(output)


def test_unknown_case_crashes(tools, tmp_path):
    params = typical_params(tmp_path / "typical.params")
    work = tmp_path / "run"
    work.mkdir()
    logic.compile_bench(work)
    with pytest.raises(logic.LogicBenchError, match="exited"):
        logic.run_case(work, params, "no_such_case")


def test_band_search_fault_fails_a_case(tools, tmp_path, capsys):
    # Apply the planted fault to a copy
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "tests/rtl", "tests/faults", "circuits"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "benches").mkdir()
    (copy / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "ring.tcl", copy / "layout" / "ring.tcl")
    for name in ("logic.py", "logic_tb.sv", "fit.py", "spice.py"):
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/band_search_reversed.patch"], cwd=copy, check=True,
                   capture_output=True)

    # Run one case there
    params = typical_params(tmp_path / "typical.params")
    result = subprocess.run([sys.executable, "benches/logic.py", "--params", str(params), "--work", str(copy / "run"),
                             "--case", "cold_start_12_0", "--skip-reset"], cwd=copy, capture_output=True, text=True,
                            timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


# Source record of the parameter file

def source_copy(tmp_path):
    """The logic bench with the recorded sources alone, and a parameter file recording them."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "circuits", tree / "circuits")
    (tree / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "ring.tcl", tree / "layout" / "ring.tcl")
    (tree / "benches").mkdir()
    for name in ("logic.py", "fit.py", "spice.py"):
        shutil.copy(ROOT / "benches" / name, tree / "benches" / name)
    return tree, typical_params(tmp_path / "typical.params", root=tree)


def run_copy(tree, params, work):
    return subprocess.run([sys.executable, str(tree / "benches" / "logic.py"), "--params", str(params), "--work",
                           str(work), "--case", "cold_start_9_3", "--skip-reset"], capture_output=True, text=True,
                          timeout=120)


def test_changed_source_fails_before_any_case(tmp_path):
    tree, params = source_copy(tmp_path)
    ring = tree / "circuits" / "ring.sch"
    ring.write_text(ring.read_text() + "\n")
    (tree / "layout" / "ring.tcl").unlink()
    work = tmp_path / "run"
    result = run_copy(tree, params, work)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "fitted from other sources than the checkout" in result.stderr
    assert "circuits/ring.sch (changed since the fit)" in result.stderr
    assert "layout/ring.tcl (recorded, missing from the checkout)" in result.stderr
    assert "circuits/pump.sch" not in result.stderr
    assert not list(work.glob("*.vvp")) and not list(work.glob("*.log")), "the bench went on past the record"
    assert "failures =" not in result.stdout


def test_parameter_file_without_record_fails(tmp_path):
    tree, params = source_copy(tmp_path)
    params.write_text("".join(line for line in params.read_text().splitlines(keepends=True)
                              if not line.startswith("# source")))
    result = run_copy(tree, params, tmp_path / "run")
    assert result.returncode != 0 and "records no source files" in result.stderr


def test_matching_record_passes_the_check(tmp_path):
    tree, params = source_copy(tmp_path)
    logic.check_sources(params, tree)

    # The copy holds no RTL, so the bench stops at its compile, after the check
    result = run_copy(tree, params, tmp_path / "run")
    print(result.stdout + result.stderr)
    assert "source record matches the checkout" in result.stdout
    assert result.returncode != 0 and "missing RTL" in result.stderr
