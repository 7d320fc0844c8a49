import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import lpf5, xquad
from layout.schematic import SchematicError
from layout.sg13g2 import PITCH, LayoutError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "lpf5.spice"
NODES = [("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n"), ("n4p", "n4n"), ("outp", "outn")]
LABEL_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0), (67, 25): (67, 0)}
CELLS = ("xin", "xs", "x21", "x12", "x32", "x23", "x43", "x34", "x54", "x45", "xl")


def run(netlist, out, kit="ihp-sg13g2"):
    env = dict(os.environ, PDK=kit)
    return subprocess.run([sys.executable, "-m", "layout.lpf5", "--netlist", str(netlist), "--out", str(out)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


def edited(tmp_path, old, new, count=1):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "lpf5.spice"
    path.write_text(text.replace(old, new, count))
    return path


# SCHEMATIC AND LADDER

def test_block_of_the_committed_netlist():
    block = lpf5.read_block(NETLIST)
    assert block.ports == lpf5.PORTS
    assert sorted(inst.cell for inst in block.instances).count("xquad") == 11
    assert len(block.capacitors) == 10
    assert lpf5.nodes_in_order(block) == NODES
    row = lpf5.row_order(block, NODES)
    assert [inst.name for inst in row] == ["xbias", "xcm1", "xin", "xs", "x21", "xcm2", "x12", "x32", "xcm3", "x23", "x43",
                                           "xcm4", "x34", "x54", "xcm5", "x45", "xl"]


def test_ladder_order_does_not_follow_the_netlist_order(tmp_path):
    text = NETLIST.read_text()
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt lpf5 ")))
    end = lines.index(".ends lpf5")
    body = lines[start + 1:end]
    path = tmp_path / "lpf5.spice"
    path.write_text("\n".join(lines[:start + 1] + body[::-1] + lines[end:]) + "\n")
    block = lpf5.read_block(path)
    assert lpf5.nodes_in_order(block) == NODES


def test_broken_ladder_is_refused(tmp_path):
    path = edited(tmp_path, "X32 n3p n3n n2n n2p", "X32 n3p n3n n4n n4p")
    path.write_text(path.read_text().replace("X23 n2p n2n n3p n3n", "X23 n4p n4n n3p n3n"))
    block = lpf5.read_block(path)
    with pytest.raises(LayoutError, match="the ladder reaches 2 of the 5 sensed nodes"):
        lpf5.nodes_in_order(block)


@pytest.mark.parametrize("old, new, error, says", [
    ("XC3B n3n n3p cap_cmim", "XC3B n3p n3n cap_cmim", LayoutError, "top plates on opposite nets"),
    ("XC3B n3n n3p cap_cmim w=20.15u", "XC3B n3n n3p cap_cmim w=20.1u", LayoutError, "differ in size"),
    ("XC3B n3n n3p cap_cmim", "XC3B n3n n2p cap_cmim", LayoutError, "has 1 capacitors"),
    ("XC1A n1p n1n cap_cmim w=7.985u", "XC1A n1p n1n cap_cmim w=abc", SchematicError, "has no plain w"),
    ("Xbias ibias itune vcm vcast vtail vcasn vcasp vdd vss lpf5_bias", "Xbias ibias itune vcm vcast vtail vcasn vcasp vdd lpf5_bias",
     SchematicError, "Xbias has 8 nets, but lpf5_bias has 9 ports"),
    ("vcmfb5 vload5 vtail itune vdd vss lpf5_cmfb", "vcmfb5 vload5 vtail itune vdd vss lpf5_amp", SchematicError,
     "uses lpf5_amp, which the block's layout cannot place"),
    (".subckt lpf5 inp inn", ".subckt lpf5 inn inp", LayoutError, "the layout expects inp inn"),
])
def test_bad_block_fails_with_a_clear_error(tmp_path, old, new, error, says):
    path = edited(tmp_path, old, new)
    with pytest.raises(error, match=says):
        block = lpf5.read_block(path)
        nodes = lpf5.nodes_in_order(block)
        lpf5.array_order(block.capacitors, nodes)


def test_missing_block_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SchematicError, match="no .subckt lpf5"):
        lpf5.read_block(path)


# CAPACITOR ARRAY

def test_array_is_mirrored_about_its_centre():
    block = lpf5.read_block(NETLIST)
    order = lpf5.array_order(block.capacitors, NODES)
    names = [capacitor.name for capacitor in order]
    assert names == ["XC5B", "XC4B", "XC3B", "XC2B", "XC1B", "XC1A", "XC2A", "XC3A", "XC4A", "XC5A"]
    for left, right in zip(order, order[::-1]):
        assert (left.w, left.l) == (right.w, right.l)
        assert {left.top, left.bottom} == {right.top, right.bottom}
        assert left.top == right.bottom


# TRACKS

@pytest.mark.parametrize("spans", [
    {"a": (0, 1000), "b": (5000, 9000), "c": (500, 6000)},
    {"c": (500, 6000), "b": (5000, 9000), "a": (0, 1000)},
])
def test_tracks_are_shared_only_by_nets_apart(spans):
    tracks, count = lpf5.assign_tracks(spans, [])
    assert count == 2
    assert tracks["a"] == tracks["b"] != tracks["c"]


def test_pairs_take_neighbouring_tracks():
    spans = {"p": (0, 1000), "n": (3000, 5000), "x": (0, 8000)}
    tracks, count = lpf5.assign_tracks(spans, [("p", "n")])
    assert count == 3
    assert abs(tracks["p"] - tracks["n"]) == 1


def test_nets_closer_than_the_gap_take_two_tracks():
    tracks, count = lpf5.assign_tracks({"a": (0, 1000), "b": (1000 + lpf5.SEGMENT_GAP - 5, 3000)}, [])
    assert count == 2
    tracks, count = lpf5.assign_tracks({"a": (0, 1000), "b": (1000 + lpf5.SEGMENT_GAP, 3000)}, [])
    assert count == 1


@pytest.mark.parametrize("pairs", [
    [("ap", "an"), ("bp", "bn")],
    [("bp", "bn"), ("ap", "an")],
])
def test_every_pair_lies_between_shields(pairs):
    spans = {"ap": (0, 9000), "an": (0, 9000), "bp": (0, 9000), "bn": (0, 9000), "x": (0, 1000), "y": (2000, 3000)}
    tracks, shields, count = lpf5.band_tracks(spans, pairs)
    for first, second in pairs:
        low, high = sorted((tracks[first], tracks[second]))
        assert high - low == lpf5.PAIR_SPREAD
        below = max(shield for shield in shields if shield < low)
        above = min(shield for shield in shields if shield > high)
        assert low - below == above - high == lpf5.PAIR_SPREAD
    # the other nets share one track above the last shield
    assert tracks["x"] == tracks["y"] > max(shields)
    assert count == max(shields) + lpf5.PAIR_SPREAD + 1
    assert len(shields) == len(pairs) + 1


def test_pair_with_a_net_missing_takes_no_shield():
    tracks, shields, count = lpf5.band_tracks({"ap": (0, 9000), "x": (0, 1000)}, [("ap", "an")])
    assert shields == [0]
    assert tracks == {"ap": lpf5.PAIR_SPREAD, "x": lpf5.PAIR_SPREAD + 1}


# ACCESS

def test_every_port_of_a_cell_is_reached_with_its_own_way_up():
    plan, canvas, _ = xquad.build(ROOT / "cells" / "xquad.spice")
    points = lpf5.access_points(canvas, xquad.PORTS, "xquad")
    assert set(points) == set(xquad.PORTS)
    ways = []
    for port, spots in points.items():
        for x, y, _ in spots:
            assert x % PITCH == 0
            ways.append((x, y, port == "vss", port))
    for x, y, down, port in ways:
        for other_x, other_y, _, other in ways:
            if other != port and other_x == x:
                assert (other_y > y) == down, f"{port} and {other} share column {x}"


def test_port_with_no_metal_fails():
    plan, canvas, _ = xquad.build(ROOT / "cells" / "xquad.spice")
    canvas.shapes = [shape for shape in canvas.shapes if shape[2] != "vcast"]
    with pytest.raises(LayoutError, match="no free place to reach the port vcast"):
        lpf5.access_points(canvas, xquad.PORTS, "xquad")


# GENERATOR

def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("lpf5")
    found = {}
    for (number, kind), metal in LABEL_LAYERS.items():
        index = layout.find_layer(number, kind)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in top.shapes(index).each():
            point = text.text.trans.disp
            found[text.text.string] = shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
    return found, layout


def test_committed_block_lays_out_with_every_port_and_probe_labelled(tmp_path):
    result = run(NETLIST, tmp_path / "lpf5.gds")
    assert result.returncode == 0, result.stderr
    found, layout = labels(tmp_path / "lpf5.gds")
    probes = {f"{cell}_{net}" for cell in CELLS for net in ("gp", "shp")}
    nodes = {net for pair in NODES for net in pair}
    assert set(lpf5.PORTS) | probes | nodes <= set(found)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]
    top = layout.cell("lpf5")
    children = {layout.cell(inst.cell_index).name: 0 for inst in top.each_inst()}
    for inst in top.each_inst():
        children[layout.cell(inst.cell_index).name] += 1
    assert children["xquad"] == 11 and children["lpf5_cmfb"] == 5 and children["lpf5_bias"] == 1
    for name in ("xquad", "lpf5_cmfb", "lpf5_bias"):
        for number, kind in LABEL_LAYERS:
            index = layout.find_layer(number, kind)
            assert index is None or layout.cell(name).shapes(index).is_empty(), f"{name} keeps its labels"


def test_capacitor_centroids_meet_in_the_middle(tmp_path):
    result = run(NETLIST, tmp_path / "lpf5.gds")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "lpf5.gds"))
    mim = layout.find_layer(36, 0)
    centres = {}
    for inst in layout.cell("lpf5").each_inst():
        cell = layout.cell(inst.cell_index)
        if not cell.name.startswith("sg13_cmim"):
            continue
        box = inst.bbox_per_layer(mim)
        centres.setdefault((box.width(), box.height()), []).append(box.center())
    sizes = sorted(centres, key=lambda size: size[0] * size[1])
    assert len(sizes) == 4  # C2 and C4 share a size, and so do C5 and the end dummies
    middles = set()
    for size in sizes:
        points = centres[size]
        assert len(points) in (2, 4)
        middles.add((sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)))
    xs, ys = [x for x, _ in middles], [y for _, y in middles]
    assert max(xs) - min(xs) <= 5 and max(ys) - min(ys) <= 5  # one grid step, from halves of odd widths


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "lpf5.gds")
    assert result.returncode == 1
    assert "absent.spice: no such schematic" in result.stderr
    assert not (tmp_path / "lpf5.gds").exists()


def test_other_kit_is_refused(tmp_path):
    result = run(NETLIST, tmp_path / "lpf5.gds", kit="nokit")
    assert result.returncode == 1
    assert "PDK is nokit" in result.stderr
