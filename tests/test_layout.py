import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rows, schematic, xquad

ROOT = Path(__file__).resolve().parents[1]

LABEL_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
PROBED = {"gp", "gn", "shp", "shn", "tail"}

# A small cut of the cell, with four-segment shift chains tapped after two, independent of the sizing in cells/
SCHEMATIC = """\
* xquad cut for the layout tests
.subckt xquad inp inn outp outn vcmfb vload vtail vcasn vcasp vtune vcast vdd vss
XM1 da gp tail vss sg13_lv_nmos w=0.4u l=2u ng=2
XM2 db gn tail vss sg13_lv_nmos w=0.4u l=2u ng=2
XM3 db shp tail vss sg13_lv_nmos w=0.4u l=2u ng=2
XM4 da shn tail vss sg13_lv_nmos w=0.4u l=2u ng=2
XMT tail vtail vss vss sg13_lv_nmos w=8u l=1u ng=2
XMCA outn vcasn da vss sg13_lv_nmos w=8u l=2u ng=2
XMCB outp vcasn db vss sg13_lv_nmos w=8u l=2u ng=2
XMPCA outn vcasp pa vdd sg13_lv_pmos w=16u l=1u ng=4
+ m=1
XMPCB outp vcasp pb vdd sg13_lv_pmos w=16u l=1u ng=4
XMPLA pa vload vdd vdd sg13_lv_pmos w=24u l=2u ng=4
XMPLB pb vload vdd vdd sg13_lv_pmos w=24u l=2u ng=4
XMPFCA outn vcasp fa vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPFCB outp vcasp fb vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPFA fa vcmfb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
XMPFB fb vcmfb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
XRA1 inp ra1 vss rppd w=0.5u l=8u
XRA2 ra1 gp vss rppd w=0.5u l=8u
XRA3 gp ra3 vss rppd w=0.5u l=8u
XRA4 ra3 shp vss rppd w=0.5u l=8u
XRB1 inn rb1 vss rppd w=0.5u l=8u
XRB2 rb1 gn vss rppd w=0.5u l=8u
XRB3 gn rb3 vss rppd w=0.5u l=8u
XRB4 rb3 shn vss rppd w=0.5u l=8u
XMSCA shp vcast sa vss sg13_lv_nmos w=4u l=2u ng=1
XMSCB shn vcast sb vss sg13_lv_nmos w=4u l=2u ng=1
XMSA sa vtune vss vss sg13_lv_nmos w=4u l=4u ng=1
XMSB sb vtune vss vss sg13_lv_nmos w=4u l=4u ng=1
.ends xquad
"""
PORTS = SCHEMATIC.splitlines()[1].split()[2:]


def run(netlist, out, kit="ihp-sg13g2"):
    env = dict(os.environ, PDK=kit)
    return subprocess.run([sys.executable, "-m", "layout.xquad", "--netlist", str(netlist), "--out", str(out)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("xquad")
    found = {}
    for (number, kind), metal in LABEL_LAYERS.items():
        index = layout.find_layer(number, kind)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in top.shapes(index).each():
            point = text.text.trans.disp
            found[text.text.string] = shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count() > 0
    return found


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "xquad.spice"
    path.write_text(SCHEMATIC)
    return path


def names(pair):
    return tuple(device.name for device in pair)


# ROLES

def reversed_devices(text):
    lines = text.replace("\n+", "").splitlines()
    return "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:]) + "\n"


@pytest.mark.parametrize("order", [lambda text: text, reversed_devices])
def test_roles_of_the_cut(netlist, order):
    netlist.write_text(order(SCHEMATIC))
    roles = xquad.find_roles(schematic.read(netlist, "xquad"))
    assert names(roles.quad) == ("XM1", "XM2", "XM3", "XM4")
    assert roles.taps == ("gp", "gn")
    assert names(roles.loads) == ("XMPLA", "XMPLB")
    assert names(roles.controlled_loads) == ("XMPFA", "XMPFB")
    assert names(roles.pmos_cascodes) == ("XMPCA", "XMPCB")
    assert names(roles.controlled_cascodes) == ("XMPFCA", "XMPFCB")
    assert [[device.name for device, _, _ in steps] for steps in roles.chains] == [["XRA1", "XRA2", "XRA3", "XRA4"], ["XRB1", "XRB2", "XRB3", "XRB4"]]
    assert set(roles.probed) == PROBED


def test_roles_of_the_committed_cell():
    roles = xquad.find_roles(schematic.read(ROOT / "cells" / "xquad.spice", "xquad"))
    assert len(roles.ports) == len(xquad.PORTS) == 13
    assert names(roles.quad) == ("XM1", "XM2", "XM3", "XM4")
    assert [device.nets["g"] for device in roles.quad] == ["gp", "gn", "shp", "shn"]
    assert [[near for _, near, _ in steps] for steps in roles.chains] == [["inp", "ra1", "gp", "ra3", "ra4", "ra5"],
                                                                           ["inn", "rb1", "gn", "rb3", "rb4", "rb5"]]
    assert [steps[-1][2] for steps in roles.chains] == ["shp", "shn"]
    assert names(roles.loads) == ("XMPLA", "XMPLB")
    assert names(roles.controlled_loads) == ("XMPFA", "XMPFB")
    assert names(roles.controlled_cascodes) == ("XMPFCA", "XMPFCB")


# GENERATOR

def test_every_port_and_probe_is_labelled_on_metal(netlist, tmp_path):
    result = run(netlist, tmp_path / "gds" / "xquad.gds")
    assert result.returncode == 0, result.stderr
    found = labels(tmp_path / "gds" / "xquad.gds")
    assert set(PORTS) | PROBED <= set(found)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]


def test_committed_schematic_lays_out(tmp_path):
    result = run(ROOT / "cells" / "xquad.spice", tmp_path / "xquad.gds")
    assert result.returncode == 0, result.stderr
    found = labels(tmp_path / "xquad.gds")
    assert set(found) >= set(schematic.read(ROOT / "cells" / "xquad.spice", "xquad").ports) | PROBED
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("w=8u l=1u ng=2", "w=abc l=1u ng=2"), "cannot read the value 'abc'"),
    (lambda text: text.replace("XMT tail vtail vss vss", "XMT tail vtail"), "XMT (sg13_lv_nmos) has 2 nets, not 4"),
    (lambda text: text.replace(".subckt", "* .subckt"), "no .subckt"),
    (lambda text: text.replace("XMSA sa vtune vss vss sg13_lv_nmos", "XMSA sa vtune vss vss sg13_hv_nmos"),
     "XMSA uses sg13_hv_nmos, which the layout cannot draw"),
    (lambda text: text.replace(".ends", "XMX spare spare vss vss sg13_lv_nmos w=1u l=1u\n.ends"), "XMX has no place"),
    (lambda text: text.replace("XRB1 inn rb1", "XRB1 inn gn").replace("XRB2 rb1 gn vss rppd w=0.5u l=8u\n", ""),
     "4 in series on one side and 3 on the other"),
    (lambda text: text.replace(" vload", "", 1), "has 12 ports; the layout expects 13"),
    (lambda text: text.replace("XM1 da gp", "XM1 da vtune"), "the chain from inp meets 0 quad gates before its end"),
    (lambda text: text.replace("XM3 db shp", "XM3 db ra1"), "the chain from inp meets 2 quad gates before its end"),
    (lambda text: text.replace("XM3 db shp", "XM3 db shn").replace("XM4 da shn", "XM4 da shp"), "must take their gates from the chain ends"),
    (lambda text: text.replace("XMPFCA outn vcasp fa", "XMPFCA outn vcasp pa"), "on the drains of the loads pa, pb, found 3"),
    (lambda text: text.replace("XMPFB fb vcmfb vdd vdd", "XMPFB fb vload vdd vdd"), "expected 2 pmos gated by vload, found 3"),
    (lambda text: text.replace("w=12u l=2u ng=2", "w=12u l=2u ng=3"), "a controlled load needs an even ng"),
    (lambda text: text.replace("XMPFB fb vcmfb vdd vdd sg13_lv_pmos w=12u", "XMPFB fb vcmfb vdd vdd sg13_lv_pmos w=14u"),
     "XMPFA and XMPFB are matched in the layout but sized differently"),
    (lambda text: text.replace("w=0.4u l=2u ng=2", "w=0.4u l=2u ng=1"), "the quad needs an even ng"),
])
def test_bad_schematic_fails_with_a_clear_error(netlist, tmp_path, edit, says):
    netlist.write_text(edit(SCHEMATIC))
    result = run(netlist, tmp_path / "xquad.gds")
    assert result.returncode == 1
    assert says in result.stderr
    assert not (tmp_path / "xquad.gds").exists()


def test_missing_schematic_fails_with_a_clear_error(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "xquad.gds")
    assert result.returncode == 1
    assert "absent.spice: no such schematic" in result.stderr


def test_other_kit_is_refused(netlist, tmp_path):
    result = run(netlist, tmp_path / "xquad.gds", kit="nokit")
    assert result.returncode == 1
    assert "PDK is nokit" in result.stderr


# FLOORPLAN

def test_quad_and_loads_share_their_centroids(netlist, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    plan, roles = xquad.floorplan(schematic.read(netlist, "xquad"))
    plan.build()

    def centroids(names):
        places = {}
        for row in (item for item in plan.items if item.name in names):
            fingers = [finger for block in row.blocks if not block.dummy for finger in block.fingers]
            heads = [head for head in row.heads if not head["block"].dummy]
            for finger, head in zip(fingers, heads):
                places.setdefault(finger.device, []).append(row.frame.x(head["x"]) - plan.cell_width / 2)
        return {device: sum(xs) / len(xs) for device, xs in places.items()}

    m1, m2, m3, m4 = (device.name for device in roles.quad)
    quad = centroids(("quad_low", "quad_high"))
    assert quad[m1] == pytest.approx(quad[m2], abs=5) and quad[m3] == pytest.approx(quad[m4], abs=5)
    assert quad[m1] + quad[m4] == pytest.approx(0, abs=5)
    assert all(abs(x) < 5 for x in centroids(("loads_low", "loads_high")).values())
    loads = centroids(("loads_low", "loads_high"))
    assert {"XMPLA", "XMPLB", "XMPFA", "XMPFB"} <= set(loads)
    cascodes = centroids(("pmos_cascodes",))
    for a, b in (roles.pmos_cascodes, roles.controlled_cascodes):
        assert cascodes[a.name] == pytest.approx(-cascodes[b.name], abs=5)


def test_quad_drains_have_equal_diffusion(netlist, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    plan, roles = xquad.floorplan(schematic.read(netlist, "xquad"))
    strips = [strip["net"] for item in plan.items if item.name.startswith("quad") for strip in item.strips if not strip["block"].dummy]
    drains = [device.nets["d"] for device in roles.quad[:2]]
    assert strips.count(drains[0]) == strips.count(drains[1])


def test_fingers_must_share_diffusion():
    block = rows.Block("nmos", 1000, 1000, [rows.Finger("XA", "a", "g", "s1"), rows.Finger("XB", "b", "g", "s2")])
    with pytest.raises(rows.LayoutError, match="share no diffusion"):
        block.strip_nets()
