# Top-level bench with the logic on transistors

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "top.sp"
TOP = ROOT / "circuits" / "delmash_top.spice"
LOGIC = ROOT / "build" / "cosim" / "delmash_cosim.vvp"
BenchError = spice.BenchError

FREF = 100e6
REF_AMPLITUDE = loop.REF_AMPLITUDE

# Word, band and pump code
# Band 7 and code 8 are what calibration picks at word 9.50 at tt in doc/word_sweep.md (the model
# bench's word sweep, make sweep). vctrl starts where band 7 reaches 0.95 GHz in the ring table of
# the model bench at tt (signoff sim signoff/delmash.toml model --corner tt, blocks_ring_table.txt).
WORD = 9.5
BAND = 7
CODE = 8
VSTART = 0.904

# Register writes, in reference cycles counted from the first rising zero of the sine
# Each write is a setup cycle and an access cycle, and every signal changes 4 ns after the sine's
# rising zero, clear of clk_ref's edge, which follows the zero by about a nanosecond.
RESET_CYCLE = 5
WRITE_CYCLES = (8, 11, 14)
CHANGE = 4e-9
EDGE = 100e-12
WORD_ADDRESS = 0x0
CTRL_ADDRESS = 0x4
MANUAL_ADDRESS = 0x8
CTRL_EN = 1 << 0
CTRL_MANUAL = 1 << 3
APB_MARGIN = 1e-9

# Run
STEPS_PER_CYCLE = 50
STOP = 5e-6
AFTER_LOCK = 40e-9


def word_value(word):
    """WORD register value: four integer and sixteen fraction bits."""
    fraction = round((word - int(word)) * 65536)
    return (int(word) << 16) | fraction


def writes():
    """The three register writes of the bench: WORD, MANUAL with BAND and ICP, CTRL with EN and MANUAL."""
    return [(WORD_ADDRESS, word_value(WORD)), (MANUAL_ADDRESS, BAND | (CODE << 8)),
            (CTRL_ADDRESS, CTRL_EN | CTRL_MANUAL)]


def levels():
    """Every APB and reset signal as a list of (cycle, level) changes, all low at the start."""
    signals = {"rst_n": [(RESET_CYCLE, 1)], "psel": [], "penable": [], "pwrite": []}
    signals.update({f"paddr{bit}": [] for bit in range(4)})
    signals.update({f"pwdata{bit}": [] for bit in range(32)})
    for cycle, (address, value) in zip(WRITE_CYCLES, writes()):
        signals["psel"] += [(cycle, 1), (cycle + 2, 0)]
        signals["pwrite"] += [(cycle, 1), (cycle + 2, 0)]
        signals["penable"] += [(cycle + 1, 1), (cycle + 2, 0)]
        for bit in range(4):
            signals[f"paddr{bit}"] += [(cycle, (address >> bit) & 1), (cycle + 2, 0)]
        for bit in range(32):
            signals[f"pwdata{bit}"] += [(cycle, (value >> bit) & 1), (cycle + 2, 0)]
    return signals


def source_lines(signals):
    """PWL sources with 100 ps edges, each change 4 ns after its cycle's rising zero."""
    lines = []
    for name, changes in signals.items():
        points, level = ["0 0"], 0
        for cycle, new in changes:
            if new == level:
                continue
            start = cycle / FREF + CHANGE
            points += [f"{start:.6e} {{vdd*{level}}}", f"{start + EDGE:.6e} {{vdd*{new}}}"]
            level = new
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return lines


def change_times(signals):
    return np.array(sorted({cycle / FREF + CHANGE for changes in signals.values() for cycle, _ in changes}))


def build_logic():
    """Compile the logic with make cosim, which rebuilds it whenever the RTL has changed."""
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "cosim"], capture_output=True,
                            text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0 or not LOGIC.is_file():
        raise BenchError(f"make cosim failed: {result.stderr.strip() or result.stdout.strip()}")


def run_cost(log):
    """Time points and Newton iterations that ngspice logged at the end of the run."""
    counts = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("Accepted timepoints", "Rejected timepoints", "Transient iterations"):
            counts[name.strip()] = value.strip()
    return (f"top: {counts.get('Accepted timepoints', '?')} time points accepted, "
            f"{counts.get('Rejected timepoints', '?')} rejected, {counts.get('Transient iterations', '?')} iterations")


def first_after(times, after):
    later = times[times > after]
    return later[0] if len(later) else None


def figures(data, vdd, signals):
    """LOCK, the restart's first cycle and the moduli counted after Close, from the run's waveforms."""
    half = vdd / 2
    time = data["time"]
    result = {}

    # reset release and the register writes against clk_ref
    releases = measure.edges(time, data["reset"], half)
    if len(releases) != 1:
        raise BenchError(f"rst_n rises {len(releases)} times")
    release = releases[0]
    ref_edges = measure.edges(time, data["clk_ref"], half)
    if len(ref_edges) < 20:
        raise BenchError(f"clk_ref shows {len(ref_edges)} edges")
    changes = change_times(signals)
    gap = np.min(np.abs(changes[:, None] - ref_edges[None, :]))
    print(f"reset released at {release * 1e9:.3f} ns; APB and reset changes stay {gap * 1e9:.2f} ns "
          f"or more from clk_ref's rising edges", flush=True)
    if gap < APB_MARGIN:
        raise BenchError(f"an APB or reset change comes {gap * 1e12:.0f} ps from a clk_ref edge")

    # LOCK pin
    rises = measure.edges(time, data["lockpin"], half)
    rises = rises[rises > release]
    locked = len(rises) > 0 and data["lockpin"][-1] > half
    result["lock_pin"] = 1 if locked else 0
    if locked:
        result["lock_us"] = (rises[0] - release) * 1e6
    else:
        print(f"LOCK did not rise within {(time[-1] - release) * 1e6:.2f} us of the reset release", flush=True)
    end = rises[0] if locked else time[-1]

    # Close and the restart
    restarts = measure.edges(time, data["restart"], half)
    restarts = restarts[restarts > release]
    if len(restarts) == 0:
        raise BenchError("div_restart never rises")
    close = restarts[-1]
    if locked and close > end:
        raise BenchError("div_restart rises after LOCK")
    holds = measure.edges(time, data["hold"], half)
    hold_end = first_after(holds, close)
    if hold_end is None:
        raise BenchError(f"the divider's hold does not end after the restart at {close * 1e9:.2f} ns")
    clock_edges = measure.edges(time, data["ckbuf"], half)
    fb_edges = measure.edges(time, data["clk_div"], half)
    first_clock = first_after(clock_edges, hold_end)
    first_fb = first_after(fb_edges, first_clock) if first_clock is not None else None
    if first_fb is None:
        raise BenchError("no fb edge after the restart")
    modulus = sum(int(np.interp(hold_end, time, data[f"p{bit}"]) > half) << bit for bit in range(4))
    count = int(np.count_nonzero((clock_edges > first_clock) & (clock_edges < first_fb)))
    lag = first_fb - ref_edges[ref_edges < first_fb][-1]
    print(f"Close: div_restart at {close * 1e9:.3f} ns, divider released at {hold_end * 1e9:.3f} ns, first "
          f"cycle {count} ring cycles at modulus {modulus}, fb {lag * 1e9:.3f} ns after clk_ref", flush=True)
    result["restart_count"] = count
    result["restart_modulus"] = modulus
    result["restart_lag_ns"] = lag * 1e9

    # moduli after Close, each a count of ring cycles between fb edges
    cycle_fb = fb_edges[(fb_edges >= first_fb) & (fb_edges <= end)]
    if len(cycle_fb) < 20:
        raise BenchError(f"{len(cycle_fb)} fb edges between the restart and the end")
    moduli = np.searchsorted(clock_edges, cycle_fb[1:]) - np.searchsorted(clock_edges, cycle_fb[:-1])
    mean = float(np.mean(moduli))
    result["modulus_cycles"] = len(moduli)
    result["modulus_mean"] = mean
    result["modulus_error_ppm"] = (mean / WORD - 1) * 1e6
    # A MASH 1-1 keeps its running sum within two of the word's, whatever the count.
    result["modulus_bound_ppm"] = 2 / (len(moduli) * WORD) * 1e6
    values, counts = np.unique(moduli, return_counts=True)
    print("moduli after Close: " + ", ".join(f"{value} x {number}" for value, number in zip(values, counts)),
          flush=True)
    return result


def main():
    try:
        folder, header, netlist, vdd = spice.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        print(f"top bench at {corner}: word {WORD}, MANUAL band {BAND} code {CODE}, vctrl from {VSTART} V",
              flush=True)

        # logic
        build_logic()
        shutil.copyfile(LOGIC, folder / LOGIC.name)

        # reference buffer in its steady state, as the loop bench starts it
        runner = spice.Runner(folder, header, netlist, vdd, levels=spice.LEVELS + [TOP])
        reference = loop.LoopBench(runner)
        reference.settle_reference()
        start = (folder / "loop_start.spice").read_text().replace("v(xcore.", "v(xtop.xcore.")
        (folder / "top_start.spice").write_text(start.replace("written by benches/loop.py", "written by benches/top.py"))

        # parameters of the run
        signals = levels()
        step = 1 / (STEPS_PER_CYCLE * WORD * FREF)
        lines = ["* Settings of the top bench, written by benches/top.py"] + runner.includes(users=[DECK])
        lines += [f".param fref={FREF:.9g} refamp={REF_AMPLITUDE:.9g} vstart={VSTART:.9g}",
                  f".csparam tstep={step:.6e}", f".csparam tstop={STOP:.6e}", f".csparam tafter={AFTER_LOCK:.6e}",
                  f".csparam vhalf={vdd / 2:.6g}", ".include top_start.spice"]
        lines += source_lines(signals)
        (folder / "top_params.spice").write_text("\n".join(lines) + "\n")

        # run to LOCK
        output = folder / "top.txt"
        output.unlink(missing_ok=True)
        log = runner.run_deck("top", DECK)
        print(run_cost(log), flush=True)
        if not output.exists():
            raise BenchError("ngspice wrote no waveforms")
        if "d_cosim" in log.lower() and "error" in log.lower():
            raise BenchError("the co-simulation reported an error")
        data = measure.read_wrdata(output)
        missing = [name for name in ("clk_ref", "clk_div", "ckbuf", "restart", "hold", "lockpin", "reset",
                                     "p0", "p1", "p2", "p3") if name not in data]
        if missing:
            raise BenchError(f"top.txt lacks {' '.join(missing)}")
        result = figures(data, vdd, signals)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1

    for name in ("lock_pin", "lock_us", "modulus_mean", "modulus_error_ppm", "modulus_bound_ppm", "modulus_cycles",
                 "restart_count", "restart_modulus", "restart_lag_ns"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
