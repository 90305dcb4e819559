# Loop bench helper tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
PERIOD = 1 / loop.FREF


def square(time, rises, high):
    """Clock with 20 ps linear edges at the given rising times."""
    voltage = np.zeros_like(time)
    for edge in rises:
        voltage += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - np.clip((time - edge - high) / 20e-12 + 0.5, 0, 1)
    return VDD * voltage


def test_standard_cells_takes_only_missing(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 a\n.ends\n"
        ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\nX1 b\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text("x1 a 0 0 v v b sky130_fd_sc_hd__buf_1\nx2 c d 0 0 v v q sky130_fd_sc_hd__dfxtp_1\n")
    target = tmp_path / "standard_cells.spice"
    assert spice.standard_cells([top], netlist, target) == [str(target)]
    text = target.read_text()
    assert "dfxtp_1" in text and "buf_1" not in text


def test_standard_cells_unknown(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    top = tmp_path / "top.spice"
    top.write_text("x1 a b sky130_fd_sc_hd__nope_1\n")
    with pytest.raises(spice.BenchError, match="nope_1"):
        spice.standard_cells([top], netlist, tmp_path / "out.spice")


def test_deck_loads_clk_div_from_library():
    cells = [line.split()[-1] for line in loop.DECK.read_text().splitlines()
             if line.lower().startswith("x") and "sky130_fd_sc_hd__" in line]
    assert cells == ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_1"]


def test_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["loop"]) == 1
    assert "missing environment" in capsys.readouterr().err


def test_inner_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* cells\n.subckt other a b\nR1 a n9 1k\n.ends\n"
        ".subckt refbuf ref_in ref vdda vssa\n"
        "XCc a ref_in sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\n"
        "XM1 s1 a vdda vdda sky130_fd_pr__pfet_01v8 L=0.3 W=4 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ ps='2 * (W + 0.29)'\n"
        "XR1 r1 a vssa sky130_fd_pr__res_high_po_0p35 l=44\n"
        "Cw1 a 0 2f\n"
        "XM4 ref s1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2\n.ends\n")
    assert loop.inner_nodes(netlist, "refbuf") == ["a", "r1", "s1"]
    with pytest.raises(loop.BenchError, match="no subcircuit ring"):
        loop.inner_nodes(netlist, "ring")


def write_raw(path, names, table):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(table):
        lines.append(f" {number}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_read_raw(tmp_path):
    table = np.array([[0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 1.25, 3.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(ref)", "v(xrefbuf.a)"], table)
    vectors = loop.read_raw(tmp_path / "run.raw")
    assert list(vectors) == ["time", "v(ref)", "v(xrefbuf.a)"]
    assert vectors["v(xrefbuf.a)"] == pytest.approx([2.0, 2.5, 3.0])


@pytest.mark.parametrize("cut, message", [(-1, "whole points"), (5, "not an ASCII raw")])
def test_read_raw_garbled(tmp_path, cut, message):
    table = np.array([[0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 1.25, 3.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(ref)", "v(xrefbuf.a)"], table)
    lines = (tmp_path / "run.raw").read_text().splitlines()
    (tmp_path / "run.raw").write_text("\n".join(lines[:cut] if cut < 0 else lines[cut:]) + "\n")
    with pytest.raises(loop.BenchError, match=message):
        loop.read_raw(tmp_path / "run.raw")


def test_read_raw_missing(tmp_path):
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.read_raw(tmp_path / "absent.raw")


def ring_table(order=1):
    voltages = [0.6, 0.7, 0.8, 0.9]
    frequencies = [[0.9e9, 1.0e9, 1.1e9, 1.3e9]] * 2
    return {"v": voltages, "f": [row[::order] for row in frequencies]}


def test_table_vctrl():
    vctrl, slope = loop.table_vctrl(ring_table(), 1, 1.2e9)
    assert vctrl == pytest.approx(0.85)
    assert slope == pytest.approx(2e9)
    vctrl, slope = loop.table_vctrl(ring_table(), 0, 1.05e9)
    assert vctrl == pytest.approx(0.75)
    assert slope == pytest.approx(1e9)


def test_table_vctrl_out_of_reach():
    with pytest.raises(loop.BenchError, match="not 1.4 GHz"):
        loop.table_vctrl(ring_table(), 1, 1.4e9)


def test_table_vctrl_falling():
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.table_vctrl(ring_table(order=-1), 1, 1.2e9)


def test_ring_frequency():
    time = np.arange(0, 100e-9, 5e-12)
    period = 1 / 1.203e9
    data = {"time": time, "ring": square(time, np.arange(0.1e-9, 100e-9, period), period / 2)}
    assert loop.ring_frequency(data, VDD, 50e-9, 90e-9) == pytest.approx(1.203e9, rel=1e-5)
    with pytest.raises(loop.BenchError, match="edges"):
        loop.ring_frequency(data, VDD, 50e-9, 51e-9)


class FakeBench(loop.LoopBench):
    """Preset and timing with waveforms of a linear ring in place of ngspice."""

    def __init__(self, lock_vctrl=0.8412, gain=1.1e9, fb_first=57.3e-9, buffer_delay=0.95e-9):
        self.vdd = VDD
        self.lock_vctrl, self.gain = lock_vctrl, gain
        self.fb_first, self.buffer_delay = fb_first, buffer_delay
        self.runs = []

    def run(self, name, band, code, vstart, refshift, arm, refstep, stop):
        self.runs.append(vstart)
        time = np.arange(0, stop, 5e-12)

        # the ring follows vctrl, which starts above vc1 and falls back to it
        excess = 2e-3 * np.exp(-time / 30e-9)
        start, end = loop.FREQUENCY_WINDOW
        mean_excess = 2e-3 * 30e-9 * (np.exp(-start / 30e-9) - np.exp(-end / 30e-9)) / (end - start)
        frequency = loop.TARGET + self.gain * (vstart + mean_excess - self.lock_vctrl)
        ring = np.arange(0.2e-9, stop, 1 / frequency)
        fb = self.fb_first + np.arange(-5, 3) * PERIOD
        ref = refshift + self.buffer_delay + np.arange(0, 8) * PERIOD
        return {"time": time, "ring": square(time, ring, 0.4e-9), "fb": square(time, fb, 5e-9),
                "ref": square(time, ref, 5e-9), "vctrl": vstart + excess, "vc1": np.full_like(time, vstart)}


def test_preset_converges():
    bench = FakeBench()
    vstart, _ = bench.preset(3, 14, 0.80, 1.6e9)
    assert len(bench.runs) <= 3
    assert vstart == pytest.approx(0.8412, abs=0.2e-3)


def test_preset_gives_up():
    bench = FakeBench(gain=-1.1e9)
    with pytest.raises(loop.BenchError, match="after 3 preset runs"):
        bench.preset(3, 14, 0.80, 1.6e9)
    assert len(bench.runs) == 3


def test_preset_out_of_range():
    with pytest.raises(loop.BenchError, match="needs vctrl"):
        FakeBench().preset(3, 14, 1.6, 1.6e9)


@pytest.mark.parametrize("buffer_delay", [0.95e-9, 9.8e-9])
def test_timing(buffer_delay):
    bench = FakeBench(buffer_delay=buffer_delay)
    data = bench.run("preset0", 3, 14, 0.8412, 0.0, 1.0, 1.0, loop.PRESET_STOP)
    times = bench.timing(data)
    assert times["first"] == pytest.approx(57.3e-9 + loop.LAG, abs=1e-13)
    assert times["arm"] == pytest.approx(57.3e-9 - loop.ARM_LEAD, abs=1e-13)

    # the shifted sine puts a reference edge exactly at the first comparison
    lag = (times["first"] - times["refshift"] - buffer_delay) / PERIOD
    assert lag == pytest.approx(round(lag), abs=1e-4)
    assert -PERIOD / 2 <= times["refshift"] < PERIOD / 2
    assert abs(times["refstep"] - loop.STEP_TIME) <= PERIOD / 2
    assert (times["step_edge"] - times["first"]) / PERIOD == pytest.approx(
        round((times["step_edge"] - times["first"]) / PERIOD), abs=1e-4)


def test_timing_without_fb():
    bench = FakeBench(fb_first=-100e-9)
    data = bench.run("preset0", 3, 14, 0.8412, 0.0, 1.0, 1.0, loop.PRESET_STOP)
    with pytest.raises(loop.BenchError, match="no fb edge"):
        bench.timing(data)


def test_detector_record():
    time = np.arange(0, 100e-9, 5e-12)
    ref = np.arange(1, 10) * PERIOD + 0.3e-9
    data = {"time": time, "ref": square(time, ref, 5e-9), "fb": square(time, ref - 1e-9, 5e-9)}
    edges, error = loop.detector_record(data, VDD, 25e-9)
    assert edges == pytest.approx(ref[2:9], abs=1e-13)
    assert error == pytest.approx(np.full(7, -1e-9), abs=1e-13)


class FakeModel:
    def __init__(self, lock):
        self.lock = lock

    def run(self, name, commands):
        count = len(self.lock)
        return {"cycle": np.arange(count), "t_ref": np.arange(count) * PERIOD, "lock": np.array(self.lock),
                "band": np.full(count, 5), "icp": np.array([14] * (count - 2) + [17, 17])}


def test_cold_start():
    assert loop.cold_start(FakeModel([0] * 10 + [1, 1])) == (5, 17)


def test_cold_start_without_lock():
    with pytest.raises(loop.BenchError, match="does not lock"):
        loop.cold_start(FakeModel([0] * 12))
