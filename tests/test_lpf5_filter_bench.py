import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lavgyro import kit

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lpf5_filter.py"

spec = importlib.util.spec_from_file_location("lpf5_filter", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BenchError = bench.BenchError
FINGER = "sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u"


def cell(*devices):
    return "\n".join([".subckt pair d g s b", *devices, ".ends pair"]) + "\n"


def settings(line):
    return dict(word.split("=") for word in line.split()[6:])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# MERGE

def test_two_fingers_merge_into_one_device():
    text, before, after = bench.merge_fingers(cell(f"XM1 d g s b {FINGER}", f"XM2 d g s b {FINGER}"))
    [line] = devices(text)
    assert line.split()[:6] == ["XM1", "d", "g", "s", "b", "sg13_lv_nmos"]
    found = settings(line)
    assert float(found["w"]) == pytest.approx(4e-6)
    assert float(found["ad"]) == pytest.approx(1.36e-12)
    assert float(found["as"]) == pytest.approx(1.36e-12)
    assert float(found["pd"]) == pytest.approx(9.36e-6)
    assert float(found["ps"]) == pytest.approx(9.36e-6)
    assert found["l"] == "1u" and found["ng"] == "2"
    assert (before, after) == (2, 1)


def test_swapped_drain_and_source_merge():
    text, before, after = bench.merge_fingers(cell(f"XM1 d g s b {FINGER}", f"XM2 s g d b {FINGER}",
                                                  f"XM3 d g s b {FINGER}"))
    [line] = devices(text)
    assert settings(line)["ng"] == "3"
    assert (before, after) == (3, 1)


def test_swapped_finger_areas_follow_the_nets():
    shape = "sg13_lv_nmos w=1u l=1u ad=1p as=2p pd=3u ps=4u"
    text, _, _ = bench.merge_fingers(cell(f"XM1 d g s b {shape}", f"XM2 s g d b {shape}"))
    found = settings(devices(text)[0])
    assert float(found["ad"]) == pytest.approx(3e-12)
    assert float(found["pd"]) == pytest.approx(7e-6)


@pytest.mark.parametrize("other", [f"XM2 d x s b {FINGER}", f"XM2 d g s b {FINGER.replace('l=1u', 'l=2u')}",
                                   f"XM2 d g s vdd {FINGER}"])
def test_different_devices_stay_apart(other):
    text, before, after = bench.merge_fingers(cell(f"XM1 d g s b {FINGER}", other))
    assert len(devices(text)) == 2
    assert (before, after) == (2, 2)
    assert all(settings(line)["ng"] == "1" for line in devices(text))


def test_other_lines_pass_through():
    source = "* title\nR1 a b 1k\n" + cell(f"XM1 d g s b {FINGER}", "R2 d s 10k", "C1 d 0 1f") + "V1 a 0 1\n"
    text, before, after = bench.merge_fingers(source)
    for line in ("* title", "R1 a b 1k", "R2 d s 10k", "C1 d 0 1f", "V1 a 0 1", ".subckt pair d g s b"):
        assert line in text.splitlines()
    assert (before, after) == (1, 1)


def test_continuation_lines_are_joined():
    split = "XM2 d g s b sg13_lv_nmos\n+ ad=0.68p pd=4.68u as=0.68p ps=4.68u\n+ w=2u l=1u"
    text, before, after = bench.merge_fingers(cell(f"XM1 d g s b {FINGER}", split))
    [line] = devices(text)
    assert float(settings(line)["w"]) == pytest.approx(4e-6)
    assert not [line for line in text.splitlines() if line.startswith("+")]
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("source, message", [
    (cell(f"XM1 d g s b {FINGER} m=2"), "m=2"),
    (cell("XM1 d g s b sg13_lv_nmos l=1u"), "no w"),
    (cell(f"XM1 d g s b {FINGER} loose"), "unparsed"),
    (f".subckt pair d g s b\nXM1 d g s b {FINGER}\n", "no .ends"),
    (cell("XM1 d g s b " + FINGER.replace("w=2u", "w=wide")), "not a number"),
    (cell(f"XM1 d g s b {FINGER}", "XM2 d g s b sg13_lv_nmos w=2u l=1u"), "do not all give"),
])
def test_merge_refuses(source, message):
    with pytest.raises(BenchError, match=message):
        bench.merge_fingers(source)


# SECOND SIMULATION

@pytest.mark.ngspice
def test_merged_device_carries_the_fingers_current(tmp_path):
    drawn = cell(f"XM1 d g s b {FINGER}", f"XM2 s g d b {FINGER}", f"XM3 d g s b {FINGER}")
    merged, _, after = bench.merge_fingers(drawn)
    assert after == 1
    deck = f"""* three fingers against the merged device
.lib cornerMOSlv.lib mos_tt
{drawn}{merged.replace("pair", "merged")}
Vg g 0 0.8
Vdrawn nd 0 0.6
Vmerged nm 0 0.6
X1 nd g 0 0 pair
X2 nm g 0 0 merged
.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata currents.txt i(vdrawn) i(vmerged)
.endc
.end
"""
    (tmp_path / "fingers.sp").write_text(deck)
    shutil.copyfile(kit.spiceinit(), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, check=True, env=env)
    names, row = (tmp_path / "currents.txt").read_text().splitlines()[:2]
    currents = dict(zip(names.split(), map(float, row.split())))
    assert abs(currents["i(vdrawn)"]) > 1e-5
    assert currents["i(vmerged)"] == pytest.approx(currents["i(vdrawn)"], rel=1e-3)


# ITUNE START

def test_itune_start_reads_microamps(tmp_path):
    path = tmp_path / "itune.toml"
    path.write_text("[itune_ua]\ntt = 21.3\nslow_hot = 38\n")
    assert bench.itune_start("tt", path) == pytest.approx(21.3e-6)
    assert bench.itune_start("slow_hot", path) == pytest.approx(38e-6)


@pytest.mark.parametrize("text", [None, "[itune_ua\ntt = 21.3\n", "[itune_ua]\nff = 21.3\n", "[itune_ua]\ntt = 0\n",
                                  "[itune_ua]\ntt = -21.3\n", "[itune_ua]\ntt = true\n", '[itune_ua]\ntt = "21.3"\n'])
def test_itune_start_refuses(tmp_path, text):
    path = tmp_path / "itune.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        bench.itune_start("tt", path)


def test_itune_start_refuses_a_bare_value(tmp_path):
    path = tmp_path / "itune.toml"
    path.write_text("itune_ua = 21.3\n")
    with pytest.raises(BenchError):
        bench.itune_start("tt", path)


# DECK

TEXT = "* filter\n.param itune=20.77u iref=1u\nIkick 0 xdut.{$cell}.n3p 0\n.end\n"


def test_deck_sets_the_start_and_includes():
    lines = bench.deck("head.spice", "cells.spice", 21.3e-6, True, text=TEXT).splitlines()
    assert lines[:3] == ["* filter", ".include head.spice", ".include cells.spice"]
    assert ".param itune=2.13e-05 iref=1u" in lines
    assert "Ikick 0 xdut.{$cell}.n3p 0" in lines


def test_flat_deck_names_inner_nets():
    text = bench.deck("head.spice", "cells.spice", 21.3e-6, False, text=TEXT)
    assert "Ikick 0 xdut.{$cell}_n3p 0" in text.splitlines()


@pytest.mark.parametrize("text", ["* filter\n.param iref=1u\n.end\n",
                                  "* filter\n.param itune=20u\n.param itune=21u\n.end\n"])
def test_deck_needs_one_itune(text):
    with pytest.raises(BenchError):
        bench.deck("head.spice", "cells.spice", 21.3e-6, True, text=text)


def control(text):
    """Lines of the deck's control block, comments and blank lines left out."""
    block = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def test_deck_stops_after_a_failed_tuning_before_any_figure():
    lines = control(bench.DECK.read_text())
    loop_end = lines.index("echo error: tuning did not reach 1.00 MHz within 1e-4 of the ratio in 20 steps")
    stop = lines.index("if tuned < 1", loop_end)
    assert lines[stop + 1:stop + 3] == ["quit", "end"]
    first_figure = next(index for index, line in enumerate(lines) if line.startswith("echo itune_ua"))
    analyses = [index for index, line in enumerate(lines) if line.split()[0] in ("op", "tran", "noise")]
    assert loop_end < stop < first_figure < analyses[0]
    # every failed branch of the search leaves tuned below 1 and breaks out of the loop
    failures = [index for index, line in enumerate(lines) if line.startswith("echo error:") and index < loop_end]
    assert len(failures) == 3
    for index in failures:
        assert lines[index + 1:index + 3] == ["let tuned = -1", "break"]


def test_every_transient_runs_on_klu_and_the_noise_on_sparse():
    lines = control(bench.DECK.read_text())
    solver = "sparse"
    seen = []
    for line in lines:
        words = line.split()
        if words[:2] in (["option", "klu"], ["option", "sparse"]):
            solver = words[1]
        elif words[0] == "reset":
            solver = "sparse"
        elif words[0] in ("tran", "noise", "op"):
            seen.append((words[0], solver))
    assert [item for item in seen if item[0] == "tran"] == [("tran", "klu")] * 3
    assert ("noise", "sparse") in seen and ("op", "klu") in seen
    # the solver is chosen in the control block, where a reset can be followed, never by a netlist option
    assert not any(line.startswith(".option") and "klu" in line.lower()
                   for line in bench.DECK.read_text().splitlines())


# LOG

def test_errors_are_lines_that_begin_with_error():
    log = "Error: unknown model\n  ERROR on line 3\nerror: tuning failed\nno error here\nerrors = 0\nNote: fine\n"
    assert bench.errors(log) == ["Error: unknown model", "ERROR on line 3", "error: tuning failed"]


# MAIN

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")


@pytest.mark.parametrize("missing", SETTINGS)
def test_main_names_the_missing_setting(monkeypatch, capsys, missing):
    for name in SETTINGS:
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv(missing)
    assert bench.main() == 1
    assert missing in capsys.readouterr().err


def test_main_without_any_setting(monkeypatch, capsys):
    for name in SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_nested_subcircuit_is_refused():
    with pytest.raises(BenchError, match="inside another"):
        bench.merge_fingers(f".subckt a d g s b\nXM1 d g s b {FINGER}\n.subckt c x\n.ends\n.ends\n")
