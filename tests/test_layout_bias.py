import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import lpf5_bias, schematic

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "lpf5.spice"
LABEL_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
ABOVE_METAL3 = [(49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]


def run(netlist, out, kit="ihp-sg13g2"):
    env = dict(os.environ, PDK=kit)
    return subprocess.run([sys.executable, "-m", "layout.lpf5_bias", "--netlist", str(netlist), "--out", str(out)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)


def labels(layout):
    top = layout.cell("lpf5_bias")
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
    """The committed bias cell alone."""
    text = COMMITTED.read_text()
    path = tmp_path / "lpf5_bias.spice"
    path.write_text(re.search(r"^\.subckt lpf5_bias .*?^\.ends lpf5_bias\n", text, re.MULTILINE | re.DOTALL).group(0))
    return path


def without(path, *names):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if line.split()[:1] not in ([name] for name in names)))


# ROLES

def test_roles_of_the_committed_cell():
    roles = lpf5_bias.find_roles(schematic.read(COMMITTED, "lpf5_bias"))
    assert [device.name for device in roles.delta] == ["XMA", "XMB"]
    assert roles.tune[0].name == "XMIT" and roles.reference[0].name == "XMIB"
    assert roles.pmos_mirrors[0][0].name == "XMPIB"
    assert {role: len(steps) for role, steps in roles.chains.items()} == {"loop": 18, "sink": 20, "cascode": 30, "supply": 10}
    assert [(steps[0][1], steps[-1][2]) for steps in roles.chains.values()] == [("ga", "gb"), ("ysc", "vss"), ("xf", "qn"), ("vdd", "zp")]


def test_only_chain_ends_take_lanes(netlist, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    plan, roles = lpf5_bias.floorplan(schematic.read(netlist, "lpf5_bias"))
    block = next(item for item in plan.items if isinstance(item, lpf5_bias.Chains))
    ends = {net for steps in roles.chains.values() for net in (steps[0][1], steps[-1][2])}
    assert {pad.net for pad in block.ends} == ends | {"vss"}


# GENERATOR

def test_committed_netlist_lays_out(tmp_path):
    result = run(COMMITTED, tmp_path / "lpf5_bias.gds")
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "lpf5_bias.gds"))
    found = labels(layout)
    assert set(found) >= set(schematic.read(COMMITTED, "lpf5_bias").ports)
    assert all(found.values()), [name for name, on_metal in found.items() if not on_metal]
    assert not [layer for layer in ABOVE_METAL3 if layout.find_layer(*layer) is not None]


@pytest.mark.parametrize("names, says", [
    (["XMB"], "the loop chain ga to gb needs an nmos gated by one end and an nmos diode on the other"),
    (["XMIB"], "expected 1 reference diode (nmos with d on ibias, g on ibias), found 0"),
    (["XMQT2"], "expected 1 tail under XMQT (nmos with d on qt, g on vtail, s on vss), found 0"),
    (["XMPCR"], "expected 1 pmos cascode diode (pmos with d on vcasp, g on vcasp), found 0"),
    (["XRY5"], "XRY4 ends on ry4, which nothing else touches: its resistor chain is broken"),
    (["XRN1", "XRN2"], "XRN3 ends on rn2, which nothing else touches: its resistor chain is broken"),
])
def test_bad_schematic_fails_with_a_clear_error(netlist, tmp_path, names, says):
    without(netlist, *names)
    result = run(netlist, tmp_path / "lpf5_bias.gds")
    assert result.returncode == 1
    assert says in result.stderr
    assert not (tmp_path / "lpf5_bias.gds").exists()


def test_missing_schematic_fails_with_a_clear_error(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "lpf5_bias.gds")
    assert result.returncode == 1
    assert "absent.spice: no such schematic" in result.stderr


def test_other_kit_is_refused(netlist, tmp_path):
    result = run(netlist, tmp_path / "lpf5_bias.gds", kit="nokit")
    assert result.returncode == 1
    assert "PDK is nokit" in result.stderr
