# Closed-loop bench

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 100e6
RATIO = 12
TARGET = RATIO * FREF
STOP = 3e-6
PHASE_RUN = 80e-9
ARM = 50e-9
LAG = 1e-9
START_OFFSET = -0.03
ICP_CODE = 14
BAND_VCTRL = 0.85
BANDS = list(range(16))
STEPS_PER_CYCLE = 50

# word 12 as m3..m0, pump code as icp5..icp0
WORD = {"m0": 0, "m1": 0, "m2": 1, "m3": 1}
ICP = {f"icp{bit}": (ICP_CODE >> bit) & 1 for bit in range(6)}
FORCE = {"force_en": 0, "s055": 0, "s075": 0, "s085": 0, "s095": 0, "s115": 0}
CORE_PORTS = ("vdda vssa ref_in clk_out fb pfd_en b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 "
              "m0 m1 m2 m3 force_en s055 s075 s085 s095 s115").split()


class BenchError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rail(level):
    return "vdda" if level else "0"


class Bench:
    def __init__(self, folder, header, netlist, vdd, includes=None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        if includes is None:
            includes = [ROOT / "circuits" / "divider.spice", ROOT / "circuits" / "delmash.spice"]
        self.includes = [str(path) for path in includes]
        self.cpu = {}

    def preamble(self, title):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        library = standard_cells(self.includes, self.netlist, self.folder / "standard_cells.spice")
        lines += [f".include {path}" for path in library + self.includes]
        # A 5 % supply step at 50 ps starts the ring from its operating point. Holding a ring node
        # at the operating point instead leaves ngspice without a solution at ff.
        lines += ["", "vdda vdda 0 pwl(0 {0.95*vdd} 50p {0.95*vdd} 100p {vdd})"]

        # A 1 TOhm shunt on every node lets the operating point converge at ff, where gmin and
        # source stepping fail; it draws under 2 pA from any node.
        lines += [".option rshunt=1e12"]
        return lines

    def run(self, name, lines):
        """Run one deck in the bench folder, raising on any simulator error."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n.end\n")
        before = child_cpu()
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        self.cpu[name] = child_cpu() - before
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        print(f"{name}: ngspice exit {result.returncode}, {self.cpu[name]:.1f} s CPU", flush=True)
        failed = [line for line in text.splitlines()
                  if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if result.returncode != 0 or failed:
            raise BenchError(f"{name}: ngspice failed: {failed[:3] or result.returncode}")
        return text

    # ring with its loads, vctrl driven by the bench
    def ring_lines(self):
        lines = self.preamble("Ring run of the loop bench")
        lines += [
            f"vctl vctrl 0 dc {BAND_VCTRL}",
            "vb0 b0 0 dc 0", "vb1 b1 0 dc 0", "vb2 b2 0 dc 0", "vb3 b3 0 dc 0",
            "xbias ipump iring iamp vdda 0 bias",
            "xpump 0 vdda 0 vdda vctrl " + " ".join(rail(ICP[f"icp{bit}"]) for bit in range(6))
            + " ipump iamp vdda 0 pump",
            "xring vctrl iring b0 b1 b2 b3 p1 p2 vdda 0 ring",
            "xoutbuf p1 clk_out vdda 0 outbuf",
            "cload clk_out 0 500f",
            "xretime p2 divout ckbuf fb vdda 0 retime",
            "xdivider ckbuf " + " ".join(rail(WORD[f"m{bit}"]) for bit in range(4)) + " divout vdda 0 divider",
        ]
        return lines

    def ring_frequencies(self, name, points):
        """Ring frequency at each (band, vctrl) point."""
        lines = self.ring_lines() + [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                                     "save v(p1)"]
        for index, (band, vctrl) in enumerate(points):
            for bit in range(4):
                lines.append(f"alter vb{bit} dc = {self.vdd if (band >> bit) & 1 else 0}")
            lines += [f"alter vctl dc = {vctrl}", "tran 10p 30n 0 10p", f"wrdata {name}_{index}.txt v(p1)",
                      "destroy all"]
        lines.append(".endc")
        self.run(name, lines)

        frequencies = []
        for index in range(len(points)):
            data = measure.read_wrdata(self.folder / f"{name}_{index}.txt")
            edges = measure.edges(data["time"], data["v(p1)"], self.vdd / 2)
            edges = edges[edges > 12e-9]
            if len(edges) < 5:
                raise BenchError(f"{name}: ring does not oscillate at band {points[index][0]}, "
                                 f"vctrl {points[index][1]} V")
            frequencies.append((len(edges) - 1) / (edges[-1] - edges[0]))
        return np.array(frequencies)

    def preset(self):
        """Band nearest the target at 0.85 V, and the vctrl that gives the target there."""
        measured = {}

        def frequency(band):
            if band not in measured:
                measured[band] = self.ring_frequencies(f"band{band}", [(band, BAND_VCTRL)])[0]
                print(f"band {band}: {measured[band] / 1e9:.4f} GHz at {BAND_VCTRL} V", flush=True)
            return measured[band]

        # search MSB first, a band still too fast keeps its bit
        band = 0
        for bit in (3, 2, 1, 0):
            if frequency(band | 1 << bit) > TARGET:
                band |= 1 << bit
        if band < BANDS[-1] and abs(frequency(band + 1) - TARGET) < abs(frequency(band) - TARGET):
            band += 1

        # bracket around 0.85 V, then refine by secant steps
        sides = np.array([BAND_VCTRL - 0.05, BAND_VCTRL + 0.05])
        ends = self.ring_frequencies("sweep", [(band, value) for value in sides])
        vctrl = crossing(np.array([sides[0], BAND_VCTRL, sides[1]]), np.array([ends[0], frequency(band), ends[1]]),
                         TARGET, extrapolate=True)
        for attempt in range(3):
            if not 0.3 < vctrl < 1.5:
                raise BenchError(f"band {band} needs vctrl {vctrl:.3f} V for {TARGET / 1e9} GHz")
            fine = np.array([vctrl - 0.01, vctrl + 0.01])
            frequencies = self.ring_frequencies(f"fine{attempt}", [(band, value) for value in fine])
            vctrl = crossing(fine, frequencies, TARGET, extrapolate=True)
            if fine[0] - 0.01 < vctrl < fine[1] + 0.01:
                break
        kvco = (frequencies[1] - frequencies[0]) / (fine[1] - fine[0])
        print(f"band {band}: {TARGET / 1e9} GHz at vctrl {vctrl:.4f} V, gain {kvco / 1e9:.3f} GHz/V")
        return band, vctrl, kvco

    # whole loop
    def loop_lines(self, band, vstart, delay, arm):
        ports = {"vdda": "vdda", "vssa": "0", "ref_in": "ref_in", "clk_out": "clk_out", "fb": "fb",
                 "pfd_en": "pfd_en"}
        ports.update({f"b{bit}": rail((band >> bit) & 1) for bit in range(4)})
        ports.update({name: rail(level) for name, level in {**ICP, **WORD, **FORCE}.items()})
        lines = self.preamble("Closed loop at word 12")

        # The sine starts at its mean so that the coupling capacitor of refbuf starts balanced.
        lines += [
            f"vref refsrc 0 sin(0 0.5 {FREF:g} {delay:.6e})",
            "rref refsrc ref_in 50",
            f"ven pfd_en 0 pulse(0 {{vdd}} {arm:.6e} 100p 100p 1 2)",
            "xcore " + " ".join(ports[name] for name in CORE_PORTS) + " delmash_core",
            "cload clk_out 0 500f",
            f".ic v(xcore.vctrl)={vstart:.5f} v(xcore.vc1)={vstart:.5f}",
        ]
        return lines

    def loop_run(self, name, band, vstart, delay, arm, stop, step):
        lines = self.loop_lines(band, vstart, delay, arm) + [
            ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "save v(xcore.ref) v(fb) v(xcore.p1) v(clk_out) v(xcore.vctrl) v(xcore.vc1) i(vdda)",
            f"tran {step} {stop:.6e} 0 {step}",
            "let ref = v(xcore.ref)", "let ring = v(xcore.p1)", "let vctrl = v(xcore.vctrl)",
            "let vc1 = v(xcore.vc1)",
            f"wrdata {name}.txt ref fb ring clk_out vctrl vc1 i(vdda)",
            ".endc",
        ]
        self.run(name, lines)
        return measure.read_wrdata(self.folder / f"{name}.txt")

    def phase_preset(self, band, vstart, step):
        """Reference delay and detector enable that give the first comparison a 1 ns lag."""
        delay = 1e-9
        data = self.loop_run("phase", band, vstart, delay, 1.0, PHASE_RUN, step)
        ref_edges, _ = measure.phase_history(data, self.vdd, FREF)
        fb_edges = measure.edges(data["time"], data["fb"], self.vdd / 2)
        fb_edges = fb_edges[fb_edges > ARM + LAG]
        if len(fb_edges) == 0 or len(ref_edges) == 0:
            raise BenchError("phase run: no feedback or reference edges before the detector is enabled")
        target = fb_edges[0] - LAG
        settled = ref_edges[(ref_edges > ARM / 2) & (ref_edges < target)]
        if len(settled) == 0:
            raise BenchError("phase run: no reference edge between start-up and the first comparison")
        shift = (target - settled[-1]) % (1 / FREF)
        return delay + shift, target - 2e-9


def standard_cells(includes, netlist, target):
    """Library cells that the hand-written levels use and the cell netlist lacks."""
    defined = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1])
    wanted = []
    for path in includes:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1].startswith("sky130_fd_sc_hd__"):
                if words[-1] not in defined and words[-1] not in wanted:
                    wanted.append(words[-1])
    if not wanted:
        return []

    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = source.read_text().splitlines()
    chosen = []
    for name in wanted:
        start = next((index for index, line in enumerate(text)
                      if line.split()[:2] == [".subckt", name]), None)
        if start is None:
            raise BenchError(f"library cell {name} is not in {source}")
        stop = next(index for index in range(start, len(text)) if text[index].lower().startswith(".ends"))
        chosen += text[start:stop + 1] + [""]
    Path(target).write_text("* Library cells of the divider and top level\n" + "\n".join(chosen))
    return [str(target)]


def crossing(x, y, level, extrapolate=False):
    """x where y crosses level, linear between neighbours."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    for index in range(len(x) - 1):
        if (y[index] - level) * (y[index + 1] - level) <= 0 and y[index] != y[index + 1]:
            return x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    if extrapolate and y[-1] != y[0]:
        return x[0] + (level - y[0]) * (x[-1] - x[0]) / (y[-1] - y[0])
    raise BenchError(f"ring never reaches {level / 1e9:.3f} GHz between {x[0]} and {x[-1]} V "
                     f"({y.min() / 1e9:.3f} to {y.max() / 1e9:.3f} GHz)")


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed loop at word 12")
    parser.add_argument("--step", default=f"{1 / (STEPS_PER_CYCLE * TARGET):.4g}", help="maximum time step")
    parser.add_argument("--stop", type=float, default=STOP)
    arguments = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = environment()
        bench = Bench(folder, header, netlist, vdd)

        # preset band and start voltage
        band, vlock, kvco = bench.preset()
        vstart = vlock + START_OFFSET
        delay, arm = bench.phase_preset(band, vstart, arguments.step)
        print(f"reference delay {delay * 1e9:.3f} ns, detector enabled at {arm * 1e9:.3f} ns")

        # run and measure the loop
        data = bench.loop_run("loop", band, vstart, delay, arm, arguments.stop, arguments.step)
        figures = measure.measure_loop(data, vdd, FREF, RATIO)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    figures.update({"band": band, "vctrl_lock_v": vlock, "vctrl_start_v": vstart, "kvco_ghz_per_v": kvco / 1e9,
                    "loop_cpu_s": bench.cpu["loop"], "cpu_s": sum(bench.cpu.values())})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
