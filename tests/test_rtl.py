"""RTL testbenches."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOLS = ("iverilog", "vvp", "verilator", "yosys", "make")


def test_rtl_benches():
    # Check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"

    # Run every target
    result = subprocess.run(["make", "-C", str(ROOT / "tests" / "rtl")], capture_output=True, text=True)
    print(result.stdout[-4000:])
    assert result.returncode == 0, result.stderr[-4000:]

    # Check each count
    for log in ("icarus.log", "verilator.log", "reset.log"):
        text = (ROOT / "build" / "rtl" / log).read_text()
        counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
        assert counts, f"{log} has no final count"
        passed, failed = map(int, counts[-1])
        assert passed > 0 and failed == 0, f"{log}: {passed} passed, {failed} failed"
