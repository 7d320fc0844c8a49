import subprocess
import sys

import pytest

from lavgyro import netlist, transconductor
from lavgyro.cli import main
from lavgyro.kit import ROOT



def error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("lavgyro: error: ")
    return lines[0]


# NETLIST

def test_netlist_writes_below_out(tmp_path, capsys):
    assert main(["netlist", "--out", str(tmp_path / "build")]) == 0
    written = tmp_path / "build" / "cells" / "xquad.spice"
    assert written.read_text() == netlist.cell_netlist()
    assert str(written) in capsys.readouterr().out


def test_module_entry_matches_committed(tmp_path):
    subprocess.run([sys.executable, "-m", "lavgyro", "netlist", "--out", str(tmp_path)], cwd=ROOT, check=True,
                   capture_output=True)
    built = (tmp_path / "cells" / "xquad.spice").read_text().splitlines()
    assert built[1:] == (ROOT / "cells" / "xquad.spice").read_text().splitlines()[1:]


def test_bad_record_exits_with_message(tmp_path, monkeypatch, capsys):
    record = tmp_path / "xquad_sizing.toml"
    record.write_text(netlist.RECORD.read_text().replace("[device.sink]", "[device.sunk]"))
    monkeypatch.setattr(netlist, "RECORD", record)

    assert main(["netlist", "--out", str(tmp_path)]) == 1
    line = error_line(capsys)
    assert str(record) in line
    assert "device.sunk" in line
    assert not (tmp_path / "cells").exists()


# DISPATCH

def test_unknown_command_fails(capsys):
    assert main(["layout"]) == 2
    assert "invalid choice: 'layout'" in capsys.readouterr().err
    assert main([]) == 2


@pytest.mark.ngspice
def test_design_runs_every_step(capsys, tmp_path):
    assert main(["design", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("lpf5: fifth-order Butterworth low-pass, fc 1 MHz, gm 4 uA/V")
    steps = ["element", "xquad sizing for g0 = 4 uA/V", "pre-warped at tt", "lpf5_capacitors.spice", "xquad.spice"]
    assert [out.index(step) for step in steps] == sorted(out.index(step) for step in steps)
    for name in ("design/xquad_sizing.toml", "design/xquad_bench.spice", "design/vb_range.spice",
                 "design/lpf5_capacitors.spice", "cells/xquad.spice"):
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), name


def test_paper_design_compares_with_the_paper(capsys):
    assert main(["design", str(ROOT / "specs" / "gyrator_paper.toml")]) == 0
    out = capsys.readouterr().out
    assert "corner 195.6 kHz before pre-warping" in out
    assert "for comparison only, the paper: corner 182.4 kHz, factor 1.096" in out


def test_design_error_is_one_line(monkeypatch, capsys):
    def refuse(out, gm, fc):
        raise transconductor.RangeError("slow_hot: predicted VB 0.31 V lies outside 0.031 to 0.300 V")
    monkeypatch.setattr(transconductor, "design", refuse)
    assert main(["design"]) == 1
    assert "slow_hot" in error_line(capsys)


def test_fit_unknown_corner(capsys):
    assert main(["fit", "--corner", "tt", "--corner", "nocorner"]) == 1
    assert "no corner named 'nocorner'" in error_line(capsys)


@pytest.mark.ngspice
def test_fit_one_corner(capsys, tmp_path):
    assert main(["fit", "--corner", "tt", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines if line.startswith(("sg13", "tt"))] == [
        "sg13_lv_nmos", "tt", "sg13_lv_pmos", "tt"]
