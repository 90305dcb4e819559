# Logic bench

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "tests" / "rtl" / "delmash_logic_reset_tb.sv"
CASE_TIMEOUT = 600

CASES = (
    "cold_start_6_0", "cold_start_9_3", "cold_start_12_0",
    "word_in_reach", "word_out_of_reach", "reach_low_9_3", "reach_high_9_3",
    "ramp_dr10", "ramp_capped_1pct", "ramp_capped_4pct", "single_step_3pct",
    "word_in_search", "word_in_trim",
    "bad_word",
    "ref_stop_lock_high", "ref_stop_lock_low", "ref_stop_search_high", "ref_stop_search_low",
    "ref_stop_trim_high", "ref_stop_trim_low",
    "ref_stop_close_high", "ref_stop_close_low", "ref_absent",
    "band0_slow_15pct", "band0_slow_30pct", "band15_fast_30pct",
    "no_band", "trim_flat", "trim_negative",
    "manual", "recal",
    "skew_12_0_0ns", "skew_12_0_p2ns", "skew_12_0_m2ns", "skew_12_0_p4_9ns",
    "skew_6_5_0ns", "skew_6_5_p2ns", "skew_6_5_m2ns", "skew_6_5_p4_9ns",
    "clk_div_250mhz", "clk_div_50mhz", "clk_div_25mhz",
)

CHECK = re.compile(r"^  (pass|FAIL)  (.*)$")
TIME = re.compile(r"^  time  (\w+) = (\S+)$")
HEADER = re.compile(r"^case (\w+)$")
FINAL = re.compile(r"^case (\w+): (\d+) passed, (\d+) failed at (\S+) us$")
COUNT = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


class LogicBenchError(Exception):
    pass


def parse_case(text, name):
    """Checks, times and counts of one case's log; a garbled or cut log raises."""
    lines = text.splitlines()
    headers = [match.group(1) for match in map(HEADER.match, lines) if match]
    if headers != [name]:
        raise LogicBenchError(f"{name}: log does not start the case once (headers {headers})")
    checks = []
    times = {}
    finals = []
    for line in lines:
        if match := CHECK.match(line):
            checks.append((match.group(1) == "pass", match.group(2)))
        elif match := TIME.match(line):
            try:
                times.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise LogicBenchError(f"{name}: unparsed time line: {line}")
        elif match := FINAL.match(line):
            finals.append(match)
        elif HEADER.match(line):
            continue
        elif line.startswith("case ") or line.startswith("  pass") or line.startswith("  FAIL"):
            raise LogicBenchError(f"{name}: unparsed line: {line}")
    if len(finals) != 1 or finals[0].group(1) != name:
        raise LogicBenchError(f"{name}: log has {len(finals)} final count lines")
    passed, failed = int(finals[0].group(2)), int(finals[0].group(3))
    if passed != sum(ok for ok, _ in checks) or failed != sum(not ok for ok, _ in checks):
        raise LogicBenchError(f"{name}: final count {passed} passed, {failed} failed does not match its checks")
    if not checks:
        raise LogicBenchError(f"{name}: no checks")
    return {"name": name, "passed": passed, "failed": failed, "checks": checks, "times": times}


def parse_reset(text):
    """unknown_outputs and the check counts of the reset test."""
    unknown = [int(match.group(1)) for match in map(UNKNOWN.match, text.splitlines()) if match]
    counts = [match for match in map(COUNT.match, text.splitlines()) if match]
    if len(unknown) != 1:
        raise LogicBenchError(f"reset test printed {len(unknown)} unknown_outputs lines")
    if not counts:
        raise LogicBenchError("reset test printed no final count")
    return {"unknown_outputs": unknown[0], "passed": int(counts[-1].group(1)), "failed": int(counts[-1].group(2))}


def summarise(results):
    """Figures of the bench from the parsed cases."""
    return {"failures": sum(result["failed"] for result in results),
            "cases": len(results)}


def describe(result):
    times = " ".join(f"{key} {'/'.join(f'{value:.3g}' for value in values)}"
                     for key, values in result["times"].items())
    verdict = "pass" if result["failed"] == 0 else f"FAIL ({result['failed']} of {result['passed'] + result['failed']})"
    return f"{result['name']:22s} {verdict:14s} {times}"


def run(command, cwd, timeout=CASE_TIMEOUT):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{' '.join(map(str, command))} timed out after {timeout} s")


def check_sources(params, root=ROOT):
    """Fail unless the parameter file's source record matches the source files under root."""
    try:
        stale = fit.stale_sources(params, root)
    except fit.ParamsError as error:
        raise LogicBenchError(str(error))
    if stale:
        raise LogicBenchError(f"{params} was fitted from other sources than the checkout; regenerate it with "
                              f"make cases. Files that differ:\n" + "\n".join(f"  {name}" for name in stale))


def compile_bench(work):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    if not sources or not TESTBENCH.is_file():
        raise LogicBenchError("missing RTL, model or testbench sources")
    result = run(["iverilog", "-g2012", "-o", "logic_tb.vvp", "-s", "logic_tb", *map(str, sources),
                  str(TESTBENCH)], work)
    if result.returncode != 0:
        raise LogicBenchError(f"logic bench does not compile:\n{result.stderr[-3000:]}")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    result = run(["iverilog", "-g2012", "-o", "reset_tb.vvp", "-s", "delmash_logic_reset_tb", *map(str, rtl),
                  str(RESET_TESTBENCH)], work)
    if result.returncode != 0:
        raise LogicBenchError(f"reset test does not compile:\n{result.stderr[-3000:]}")


def run_case(work, params, name):
    result = run(["vvp", "-n", "logic_tb.vvp", f"+params={params}", f"+case={name}"], work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{name}: simulation exited {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return parse_case(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the loop model")
    parser.add_argument("--params", type=Path, default=Path(os.environ.get("LOGIC_BENCH_PARAMS", PARAMS)),
                        help="model parameter file (default $LOGIC_BENCH_PARAMS or tests/cases/model_tt.params)")
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--skip-reset", action="store_true",
                        help="leave out the reset test and its unknown_outputs figure (short runs only)")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = args.params.resolve()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not params.is_file():
            raise LogicBenchError(f"missing parameter file {params}")
        print(f"logic bench: parameters {params}", flush=True)
        check_sources(params)
        print("logic bench: source record matches the checkout", flush=True)
        compile_bench(work)

        # Run the cases
        results = []
        for name in args.case or CASES:
            result = run_case(work, params, name)
            results.append(result)
            print(describe(result), flush=True)
            for ok, text in result["checks"]:
                if not ok:
                    print(f"    FAIL  {text}", flush=True)

        # Run the reset test of the whole logic
        # It ends through $fatal when a check fails, so its exit code is
        # left to the parsed counts.
        reset = None
        if not args.skip_reset:
            output = run(["vvp", "-n", "reset_tb.vvp"], work)
            (work / "reset_test.log").write_text(output.stdout + output.stderr)
            reset = parse_reset(output.stdout)
            results.append({"name": "reset_test", "passed": reset["passed"], "failed": reset["failed"],
                            "checks": [], "times": {}})
            print(f"{'reset_test':22s} {'pass' if reset['failed'] == 0 else 'FAIL':14s} "
                  f"unknown_outputs {reset['unknown_outputs']}", flush=True)
    except LogicBenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 2

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = summarise(results)
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    if reset is not None:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
