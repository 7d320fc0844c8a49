import subprocess
import sys
import warnings

import pytest

from lavgyro import design, filter, margins, netlist, transconductor
from lavgyro.cli import main
from lavgyro.kit import ROOT

CASES = ROOT / "tests" / "cases"
GENERATED = ("design/xquad_sizing.toml", "design/xquad_bench.spice", "design/vb_range.spice",
             "design/lpf5_capacitors.spice", "cells/xquad.spice", "cells/lpf5.spice")


def error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith("lavgyro: error: ")
    assert "Traceback" not in lines[0]
    return lines[0]


def committed():
    return {name: (ROOT / name).read_bytes() for name in GENERATED}


def git_status():
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout


@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    """One real device fit, shared by the cases that only need the window to refuse them."""
    from lavgyro import kit
    return transconductor.fit_inputs(kit.corners(), tmp_path_factory.mktemp("fits"), jobs=4)


@pytest.fixture
def fitted(fits, monkeypatch):
    monkeypatch.setattr(transconductor, "fit_inputs", lambda *args, **kwargs: fits)
    return fits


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


def test_bad_record_exits_with_message(tmp_path, capsys):
    record = tmp_path / "xquad_sizing.toml"
    record.write_text(netlist.RECORD.read_text().replace("[device.sink]", "[device.sunk]"))

    assert main(["netlist", "--record", str(record), "--out", str(tmp_path / "out")]) == 1
    line = error_line(capsys)
    assert str(record) in line
    assert "device.sunk" in line
    assert not (tmp_path / "out").exists()


# DISPATCH

def test_unknown_command_fails(capsys):
    assert main(["layout"]) == 2
    assert "invalid choice: 'layout'" in capsys.readouterr().err
    assert main([]) == 2


# DESIGN

@pytest.mark.ngspice
def test_design_runs_every_step(capsys, tmp_path):
    assert main(["design", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("lpf5: fifth-order Butterworth low-pass, fc 1 MHz, gm 4 uA/V")
    steps = ["element", "xquad sizing for g0 = 4 uA/V", "pre-warped at tt", "least margins", "lpf5_capacitors.spice",
             "xquad.spice"]
    assert [out.index(step) for step in steps] == sorted(out.index(step) for step in steps)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), name


@pytest.mark.ngspice
def test_copy_gives_the_same_capacitors_with_and_without_out(capsys, tmp_path):
    # the sizing of the run itself reaches pre-warping, whatever the checkout holds
    before, status = committed(), git_status()
    default = ROOT / "build" / "lpf5"
    assert main(["design", str(CASES / "lpf5_gm5.toml"), "--out", str(tmp_path)]) == 0
    with_out = capsys.readouterr().out
    assert main(["design", str(CASES / "lpf5_gm5.toml")]) == 0
    without = capsys.readouterr().out

    def placed(text):
        return next(line for line in text.splitlines() if line.startswith("pre-warped"))

    assert placed(with_out) == placed(without)
    assert f"wrote {default / 'design' / 'lpf5_capacitors.spice'}" in without
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (default / name).read_text(), name
    assert "quad W/L 1.19/4 um" in with_out
    assert committed() == before and git_status() == status


@pytest.mark.ngspice
@pytest.mark.parametrize("case, words", [
    ("lpf5_gm0p5", ["gm 0.5 uA/V lies below the window 1.25", "least quad finger of 0.15 um"]),
    ("lpf5_gm0p001", ["gm 0.001 uA/V lies below the window", "least quad finger"]),
    ("lpf5_gm20", ["gm 20 uA/V lies above the window", "tail sink's headroom at slow_hot"]),
    ("lpf5_fc10meg", ["fc 10 MHz lies above the window", "100 mrad phase of the gm zero at fast_cold"]),
    ("lpf5_fc1k", ["fc 1 kHz lies below the window", "largest cap_cmim unit"]),
    ("lpf5_order15", ["order 15", "fill node 1", "orders up to 5 fit"]),
    ("lpf5_order20", ["order 20", "fill node 1", "orders up to 5 fit"]),
    ("lpf5_order9", ["order 9", "fill node 1", "orders up to 5 fit"]),
    ("lpf5_order8", ["order 8", "fill node 1", "orders up to 5 fit"]),
    ("lpf5_order7", ["order 7", "fill node 1 to 87%", "orders up to 5 fit"]),
    ("lpf5_order6", ["order 6", "fill node 1 to 75%", "orders up to 5 fit"]),
    ("lpf5_gm3", ["order 5 at gm 3 uA/V", "fill node 1 to 78%", "orders up to 4 fit"]),
    ("lpf5_fc2meg", ["fc 2 MHz", "fill node 1", "fc up to 1.068 MHz"]),
])
def test_outside_the_window_fails_in_one_line_and_writes_nothing(fitted, case, words, tmp_path, capsys):
    before, status = committed(), git_status()
    assert main(["design", str(CASES / f"{case}.toml"), "--out", str(tmp_path / "out")]) == 1
    line = error_line(capsys)
    for word in words:
        assert word in line
    assert not (tmp_path / "out").exists()
    assert committed() == before and git_status() == status


@pytest.mark.ngspice
def test_failed_run_without_out_changes_no_file(fitted, capsys):
    before, status = committed(), git_status()
    assert main(["design", str(CASES / "lpf5_gm0p5.toml")]) == 1
    error_line(capsys)
    assert committed() == before and git_status() == status


@pytest.mark.ngspice
def test_order_just_inside_the_fill_limit_is_sized(fitted, tmp_path, capsys):
    assert main(["design", str(ROOT / "specs" / "lpf5.toml"), "--out", str(tmp_path)]) == 0
    placed = (tmp_path / "design" / "lpf5_capacitors.spice").read_text()
    assert placed.count("c5=") == 1 and "c6=" not in placed


@pytest.mark.ngspice
def test_failure_at_the_last_step_writes_nothing(fitted, monkeypatch, tmp_path, capsys):
    def refuse(spec, warp):
        raise filter.prewarp.PrewarpError("refused at the last file")

    monkeypatch.setattr(filter, "capacitors_file", refuse)
    before = committed()
    assert main(["design"]) == 1
    assert "refused at the last file" in error_line(capsys)
    assert committed() == before
    assert main(["design", "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_paper_design_compares_with_the_paper(capsys):
    assert main(["design", str(ROOT / "specs" / "gyrator_paper.toml")]) == 0
    out = capsys.readouterr().out
    assert "corner 195.6 kHz before pre-warping" in out
    assert "for comparison only, the paper: corner 182.4 kHz, factor 1.096" in out


@pytest.mark.parametrize("case, words", [
    ("paper_ro_10k", "gm*Ro = 0.0183, below the 0.11"),
    ("paper_gm_tiny", "gm*Ro = 2.8e-11, below the 0.11"),
])
def test_ideal_cell_too_lossy_names_its_window(case, words, capsys):
    assert main(["design", str(CASES / f"{case}.toml")]) == 1
    assert words in error_line(capsys)


def test_ideal_cell_at_the_highest_order(capsys):
    # an underflow of the response shows as a RuntimeWarning of numpy, so it is made an error here
    with warnings.catch_warnings():
        warnings.simplefilter("error", RuntimeWarning)
        assert main(["design", str(CASES / "paper_order153.toml")]) == 0
    out = capsys.readouterr().out
    assert "order-153 Butterworth low-pass" in out and "before pre-warping, factor" in out


def test_design_error_is_one_line(monkeypatch, capsys):
    def refuse(chosen, **kwargs):
        raise transconductor.RangeError("slow_hot: the sizing needs VB 0.31 V, outside the range 0.031 to 0.300 V")
    monkeypatch.setattr(design, "run", refuse)
    assert main(["design", "--out", "build/refused"]) == 1
    assert "slow_hot" in error_line(capsys)


def test_default_output_follows_the_specification():
    from lavgyro import spec
    assert design.default_output(spec.load()) == ROOT
    assert design.default_output(spec.load(CASES / "lpf5_gm3.toml")) == ROOT / "build" / "lpf5"


# FIT, MODEL, MARGINS, DELAY

def test_fit_unknown_corner(capsys):
    assert main(["fit", "--corner", "tt", "--corner", "nocorner"]) == 1
    assert "no corner named 'nocorner'" in error_line(capsys)


@pytest.mark.ngspice
def test_fit_one_corner(capsys, tmp_path):
    assert main(["fit", "--corner", "tt", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines if line.startswith(("sg13", "tt"))] == [
        "sg13_lv_nmos", "tt", "sg13_lv_pmos", "tt"]


@pytest.mark.parametrize("argv, words", [
    (["model", "--vb", "0"], "VB = 0 V must be above zero"),
    (["model", "--vb", "-0.1"], "VB = -0.1 V must be above zero"),
    (["model", "--vb=-0.1"], "VB = -0.1 V must be above zero"),
    (["model", "--vb", "abc"], "--vb must be a plain number"),
    (["model", "--vb", "nan"], "VB = nan V must be above zero"),
])
def test_model_refuses_a_vb_in_the_designers_terms(fitted, argv, words, capsys):
    assert main(argv) == 1
    line = error_line(capsys)
    assert words in line and "Bias(" not in line


@pytest.mark.ngspice
def test_model_refuses_a_vb_with_no_operating_point(fitted, capsys):
    assert main(["model", "--vb", "0.6"]) == 1
    line = error_line(capsys)
    assert "at VB 0.6 V the quad leaves no room for the tail node" in line and "Bias(" not in line


@pytest.mark.ngspice
def test_model_notes_a_vb_outside_the_stated_range(fitted, capsys):
    assert main(["model", "--vb", "0.025"]) == 0
    out = capsys.readouterr().out
    assert "note: VB 0.025 V lies outside the range 0.028 to 0.240 V" in out
    assert main(["model", "--vb", "0.2"]) == 0
    assert "note:" not in capsys.readouterr().out


@pytest.mark.parametrize("target", ["folder", "missing"])
def test_margins_refuse_their_output_before_the_bench(target, tmp_path, monkeypatch, capsys):
    def bench(corners, root=ROOT):
        raise AssertionError("the bench ran")

    monkeypatch.setattr(margins, "run", bench)
    out = tmp_path if target == "folder" else tmp_path / "missing" / "margins.rst"
    assert main(["margins", "--out", str(out)]) == 1
    assert ("is a folder" if target == "folder" else "does not exist") in error_line(capsys)


@pytest.mark.parametrize("argv", [["--fc", "-1e6"], ["--fc=-1e6"], ["--q", "-2e0"], ["--q=-2e0"]])
def test_delay_reads_a_negative_value_as_a_value(argv, capsys, tmp_path):
    assert main(["delay", *argv, "--out", str(tmp_path)]) == 1
    line = error_line(capsys)
    assert "expected one argument" not in line
    assert ("fc must be above 0 Hz" in line) if "fc" in argv[0] else ("Q must be above 1/2" in line)


@pytest.mark.parametrize("command", ["netlist", "design", "delay", "fit"])
def test_a_file_as_out_is_refused(command, tmp_path, capsys):
    target = tmp_path / "taken"
    target.write_text("")
    assert main([command, "--out", str(target)]) == 1
    assert "is a file" in error_line(capsys)


# THE PLACED SET, TUNED AS DRAWN

@pytest.mark.ngspice
def test_drawn_set_at_tt_needs_no_tuning_and_the_measured_node_asks_for_more(fitted, capsys):
    before, status = committed(), git_status()
    placed = str(ROOT / "design" / "lpf5_capacitors.spice")
    assert main(["design", "--drawn", placed]) == 0
    plain = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines() if line.split()}
    # the committed set was solved at tt on the same estimate, so tt is already at fc
    assert plain["tt"][1] == "1.0000" and plain["tt"][4] == "1.0000"
    assert main(["design", "--drawn", placed, "--node-capacitance",
                 str(ROOT / "design" / "lpf5_node_capacitance.toml")]) == 0
    out = capsys.readouterr().out
    assert "node capacitance besides the cells' estimate from design/lpf5_node_capacitance.toml" in out
    heavier = {line.split()[0]: line.split() for line in out.splitlines() if line.split()}
    for corner in ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot", "sf_cold", "fs_cold"):
        assert float(heavier[corner][1]) > float(plain[corner][1]), corner
    assert committed() == before and git_status() == status


@pytest.mark.parametrize("argv, says", [
    (["--drawn", "design/lpf5_capacitors.spice", "--out", "build/anywhere"], "--drawn writes nothing"),
    (["--drawn", "design/no_such_capacitors.spice"], "no such capacitors file"),
])
def test_drawn_refuses_out_and_a_missing_file(argv, says, tmp_path, capsys):
    assert main(["design", *argv]) == 1
    assert says in error_line(capsys)
    assert not (ROOT / "build" / "anywhere").exists()
