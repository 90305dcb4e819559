"""RTL testbenches."""

import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
TOOLS = ("iverilog", "vvp", "verilator", "yosys", "make")
BENCHES = ("mash11", "counter", "refwatch", "regs", "sequencer")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def final_count(log):
    text = (BUILD / log).read_text()
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    assert counts, f"{log} has no final count"
    return text, tuple(map(int, counts[-1]))


def test_rtl_benches():
    # Check the tools and the library
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"
    liberty = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    assert liberty.is_file(), f"missing liberty {liberty}"

    # Run every target from a clean build
    subprocess.run(["make", "-C", str(ROOT / "tests" / "rtl"), "clean"], check=True, capture_output=True)
    result = subprocess.run(["make", "-C", str(ROOT / "tests" / "rtl")], capture_output=True, text=True)
    print(result.stdout[-4000:])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-4000:]

    # Check each count
    logs = [f"{tool}_{bench}.log" for tool in ("icarus", "verilator") for bench in BENCHES]
    logs += ["reset_mash11.log", "reset_delmash_logic.log"]
    for log in logs:
        _, (passed, failed) = final_count(log)
        assert passed > 0 and failed == 0, f"{log}: {passed} passed, {failed} failed"

    # Check the reset test's figure
    text, _ = final_count("reset_delmash_logic.log")
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    assert len(unknown) == 1, "reset_delmash_logic.log has no unknown_outputs line"
    assert int(unknown[0]) == 0, f"unknown_outputs = {unknown[0]}"

    # Check the synthesis of the whole logic
    log = (BUILD / "synth_logic.log").read_text()
    assert "Found and reported 0 problems" in log
    stat = (BUILD / "synth_logic_stat.txt").read_text()
    assert not re.search(r"\$_DLATCH|sky130_fd_sc_hd__dl[xr]|latch", stat, re.IGNORECASE), "latch in the logic"
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.MULTILINE)
    assert cells, "synth_logic_stat.txt has no cell count"
    print(f"delmash_logic: {cells[0]} cells on sky130_fd_sc_hd")
    assert 0 < int(cells[0])


def test_band_search_fault():
    # Apply the planted fault to a copy
    for tool in ("patch", "iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    fault = ROOT / "tests" / "faults" / "band_search_reversed.patch"
    assert fault.read_text().startswith("Deliberate test bug"), "the fault must say it is a deliberate test bug"
    subprocess.run(["patch", "-p1", "--dry-run", "-i", str(fault)], cwd=ROOT, check=True, capture_output=True)
    copy = BUILD / "fault_band_search"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "rtl", copy / "tests" / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=copy, check=True, capture_output=True)

    # Run the sequencer bench on it, which must fail
    subprocess.run(["iverilog", "-g2012", "-o", "sequencer_tb.vvp", "rtl/sequencer.sv",
                    "tests/rtl/sequencer_tb.sv"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "sequencer_tb.vvp"], cwd=copy, capture_output=True, text=True,
                            timeout=600)
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert counts, "the patched sequencer bench printed no final count"
    passed, failed = map(int, counts[-1])
    print(f"band search reversed: {passed} passed, {failed} failed")
    assert failed > 0 and result.returncode != 0, "the planted fault was not caught"
