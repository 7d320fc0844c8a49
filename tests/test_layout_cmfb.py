import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import lpf5_cmfb, rows, schematic

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "lpf5.spice"
CELL = "lpf5_cmfb"

LABEL_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
ABOVE_METAL3 = {49, 50, 66, 67, 125, 126, 133, 134}  # Via3 to TopMetal2


def run(netlist, out, kit="ihp-sg13g2"):
    env = dict(os.environ, PDK=kit)
    return subprocess.run([sys.executable, "-m", "layout.lpf5_cmfb", "--netlist", str(netlist), "--out", str(out)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


def subcircuit():
    """The committed lpf5_cmfb, alone."""
    lines = NETLIST.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL}"))
    end = next(k for k, line in enumerate(lines) if k > start and line.lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


def renet(text, name, **nets):
    """text with the terminals of one transistor moved to other nets, or the transistor dropped."""
    lines = text.splitlines()
    (k,) = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    if nets.pop("drop", False):
        del lines[k]
    else:
        words = lines[k].split()
        for index, terminal in enumerate("dgsb", 1):
            words[index] = nets.get(terminal, words[index])
        lines[k] = " ".join(words)
    return "\n".join(lines) + "\n"


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    found = {}
    for (number, kind), metal in LABEL_LAYERS.items():
        index = layout.find_layer(number, kind)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in top.shapes(index).each():
            point = text.text.trans.disp
            found[text.text.string] = shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
    high = [info.layer for index, info in zip(layout.layer_indexes(), layout.layer_infos())
            if info.layer in ABOVE_METAL3 and not top.bbox_per_layer(index).empty()]
    return found, high


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "lpf5_cmfb.spice"
    path.write_text(subcircuit())
    return path


# GENERATOR

def test_committed_schematic_lays_out_with_every_port_on_metal(tmp_path):
    result = run(NETLIST, tmp_path / "lpf5_cmfb.gds")
    assert result.returncode == 0, result.stderr
    found, high = labels(tmp_path / "lpf5_cmfb.gds")
    assert set(found) >= set(schematic.read(NETLIST, CELL).ports)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]
    assert not high


def test_broken_schematic_fails_without_a_layout(netlist, tmp_path):
    netlist.write_text(renet(netlist.read_text(), "XMD", drop=True))
    result = run(netlist, tmp_path / "lpf5_cmfb.gds")
    assert result.returncode == 1
    assert "expected 1 line diode (pmos with d on vcmfb, g on vcmfb, s on vdd), found 0" in result.stderr
    assert not (tmp_path / "lpf5_cmfb.gds").exists()


def test_missing_schematic_fails_with_a_clear_error(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "lpf5_cmfb.gds")
    assert result.returncode == 1
    assert "absent.spice: no such schematic" in result.stderr


def test_other_kit_is_refused(netlist, tmp_path):
    result = run(netlist, tmp_path / "lpf5_cmfb.gds", kit="nokit")
    assert result.returncode == 1
    assert "PDK is nokit" in result.stderr


# ROLES

@pytest.mark.parametrize("edit, says", [
    (lambda text: renet(text, "XMTBS4", drop=True), "expected 1 tail under XMTB4 (nmos with d on tbs4"),
    (lambda text: renet(text, "XMTB4", drop=True), "the tails are 4 stacks on one side and 3 on the other"),
    (lambda text: renet(text, "XMBB", drop=True), "expected 1 tuned tail on tb"),
    (lambda text: renet(text, "XMRP", s="tb"), "expected 1 sensing reference (nmos with g on vcm, d on vcmfb, s on ta), found 0"),
    (lambda text: renet(text, "XMIN", d="ob"), "the integrating inputs XMIP and XMIN drain to oa and ob, not one net"),
    (lambda text: renet(text, "XMOB", g="vload"), "expected 1 mirror output"),
    (lambda text: renet(text, "XMOB", b="vss"), "XMOB has its body on vss, but every pmos body here is tied to vdd"),
    (lambda text: text.replace(".ends", "XMX spare spare vss vss sg13_lv_nmos w=1u l=1u\n.ends"), "XMX has no place"),
    (lambda text: text.replace(" vload", "", 1), "has 8 ports; the layout expects 9"),
    (lambda text: renet(text, "XMRN", drop=True), "expected 1 sensing reference (nmos with g on vcm, d on vcmfb, s on tb)"),
])
def test_broken_roles_fail_with_a_clear_error(netlist, edit, says):
    netlist.write_text(edit(netlist.read_text()))
    with pytest.raises(rows.LayoutError) as error:
        lpf5_cmfb.floorplan(schematic.read(netlist, CELL))
    assert says in str(error.value)


def test_sizes_that_break_matching_fail(netlist):
    text = netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMBB "))
    netlist.write_text(text.replace(line, line.replace(" l=", " l=1").replace("w=", "w=2")))
    with pytest.raises(rows.LayoutError, match="XMBA and XMBB are matched in the layout but sized differently"):
        lpf5_cmfb.floorplan(schematic.read(netlist, CELL))


# MATCHING

def test_pairs_share_centroids_and_sides_mirror(netlist, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    plan, canvas, roles = lpf5_cmfb.build(netlist)
    places = {}
    for row in (item for item in plan.items if isinstance(item, rows.Row)):
        if row.name != "pmos":
            assert row.blocks[0].dummy and row.blocks[-1].dummy, row.name
        fingers = [finger for block in row.blocks if not block.dummy for finger in block.fingers]
        heads = [head for head in row.heads if not head["block"].dummy]
        for finger, head in zip(fingers, heads):
            places.setdefault(finger.device, []).append(row.frame.x(head["x"]) - plan.cell_width / 2)
    centre = {device: sum(xs) / len(xs) for device, xs in places.items()}

    for a, b in roles.sensing + (roles.biases,):
        assert centre[a.name] == pytest.approx(centre[b.name], abs=5), (a.name, b.name)
    for a, b in (*zip(*roles.sensing), *zip(*roles.integrating), roles.sinks, roles.biases):
        assert centre[a.name] == pytest.approx(-centre[b.name], abs=5), (a.name, b.name)
    a, b = roles.tails
    assert sorted(centre[upper.name] for upper, _ in a) == pytest.approx(sorted(-centre[upper.name] for upper, _ in b), abs=5)
    assert canvas.labels[roles.ports["vss"]][0] == canvas.labels[roles.ports["vdd"]][0] == "Metal3"
