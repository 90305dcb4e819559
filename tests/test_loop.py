# Loop bench helper tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_interpolates(order):
    vctrl = np.array([0.6, 0.7, 0.8, 0.9])[::order]
    frequency = np.array([0.9e9, 1.0e9, 1.1e9, 1.3e9])[::order]
    assert loop.crossing(vctrl, frequency, 1.2e9) == pytest.approx(0.85)


def test_crossing_out_of_reach():
    with pytest.raises(loop.BenchError, match="never reaches"):
        loop.crossing(np.array([0.6, 0.7]), np.array([0.9e9, 1.0e9]), 1.2e9)


def test_crossing_extrapolates_when_asked():
    assert loop.crossing(np.array([0.6, 0.7]), np.array([0.9e9, 1.0e9]), 1.2e9, extrapolate=True) == pytest.approx(0.9)


def test_word_and_pump_code():
    assert sum(level << int(name[1:]) for name, level in loop.WORD.items()) == 12
    assert sum(level << int(name[3:]) for name, level in loop.ICP.items()) == 14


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
    assert loop.standard_cells([top], netlist, target) == [str(target)]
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
    with pytest.raises(loop.BenchError, match="nope_1"):
        loop.standard_cells([top], netlist, tmp_path / "out.spice")


def test_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1
    assert "missing environment" in capsys.readouterr().err
