# Loop with behavioural blocks

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["refbuf", "pfd", "pump", "filter", "vforce", "bias", "ring", "outbuf", "retime", "divider"]


def behavioural(lines, ideal):
    """Point instances of the chosen cells at their stand-ins."""
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in ideal:
            words[-1] += "_ideal"
            line = " ".join(words)
        result.append(line)
    return result


class SwapBench(loop.Bench):
    def __init__(self, folder, header, netlist, vdd, ideal, ring):
        self.ideal = set(ideal)
        self.ring = ring
        core = Path(folder) / "core.spice"
        text = (ROOT / "circuits" / "delmash.spice").read_text().splitlines()
        text = behavioural(text, self.ideal)
        if "ring" in self.ideal:
            values = f" fzero={ring[0]:g} vzero={ring[1]:g} kvco={ring[2]:g}"
            text = [line + values if line.startswith("xring") else line for line in text]
        core.write_text("\n".join(text) + "\n")
        includes = [HERE / "ideal_cells.spice"]
        if "divider" not in self.ideal:
            includes.append(ROOT / "circuits" / "divider.spice")
        includes.append(core)
        super().__init__(folder, header, netlist, vdd, includes)

    def ring_lines(self):
        return behavioural(super().ring_lines(), self.ideal)

    def loop_lines(self, band, vstart, delay, arm):
        lines = super().loop_lines(band, vstart, delay, arm)
        if "ring" in self.ideal:
            lines = [line.replace("v(xcore.p1)=0", "v(xcore.xring.phase)=0") for line in lines]
        return lines

    def preset(self):
        if "ring" in self.ideal:
            frequency, vzero, kvco = self.ring
            return 0, vzero + (loop.TARGET - frequency) / kvco, kvco
        return super().preset()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop with some blocks behavioural")
    parser.add_argument("--ideal", default=",".join(BLOCKS), help="comma-separated blocks kept behavioural")
    parser.add_argument("--ring", default="1.2e9,0.85,0.84e9", help="behavioural ring: f at v, v, gain")
    parser.add_argument("--stop", type=float, default=loop.STOP)
    parser.add_argument("--step", default="16p")
    arguments = parser.parse_args(argv)
    ideal = [name for name in arguments.ideal.split(",") if name]
    unknown = set(ideal) - set(BLOCKS)
    if unknown:
        print(f"swap: unknown blocks {sorted(unknown)}", file=sys.stderr)
        return 2
    print(f"behavioural: {' '.join(ideal) or 'none'}")

    try:
        folder, header, netlist, vdd = loop.environment()
        bench = SwapBench(folder, header, netlist, vdd, ideal, [float(x) for x in arguments.ring.split(",")])
        band, vlock, kvco = bench.preset()
        vstart = vlock + loop.START_OFFSET
        delay, arm = bench.phase_preset(band, vstart, arguments.step)
        print(f"reference delay {delay * 1e9:.3f} ns, detector enabled at {arm * 1e9:.3f} ns")
        data = bench.loop_run("loop", band, vstart, delay, arm, arguments.stop, arguments.step)
        figures = measure.measure_loop(data, vdd, loop.FREF, loop.RATIO)
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"swap: {error}", file=sys.stderr)
        return 1

    figures.update({"band": band, "vctrl_lock_v": vlock, "vctrl_start_v": vstart, "cpu_s": sum(bench.cpu.values())})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
