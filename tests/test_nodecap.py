import dataclasses
import math
import re

import numpy as np
import pytest

from lavgyro import filter, kit, ladder, model, network, nodecap, prewarp, spec
from lavgyro.cli import main
from lavgyro.gyrator import Cell as Coupling, Network
from lavgyro.nodecap import NodeCapError

LPF5 = spec.load()
_, LADDER, _, _ = filter.network(LPF5)
SCHEMATIC = kit.ROOT / "cells" / "lpf5.spice"
OMEGA = 2 * math.pi * np.array(nodecap.FREQUENCIES)


# INVERSION BY HAND

def two_nodes():
    """Admittance of two nodes joined by 1 Mohm, 150 fF and 400 fF to ground, and 4 uA/V from node 1
    into node 2 only, so the matrix is not symmetric."""
    s = 1j * OMEGA
    g, gm = 1e-6, 4e-6
    matrix = np.zeros((OMEGA.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = g + s * 150e-15
    matrix[:, 0, 1] = -g
    matrix[:, 1, 0] = -g - gm
    matrix[:, 1, 1] = g + s * 400e-15
    return matrix


@pytest.mark.parametrize("order", [1, -1])
def test_inversion_of_a_hand_network_in_both_orders(order):
    hand = two_nodes()
    impedance = np.linalg.inv(hand)
    columns = {injected + 1: {node + 1: impedance[:, node, injected] for node in (0, 1)[::order]}
               for injected in (0, 1)[::order]}
    found = nodecap.admittance(columns)
    assert np.allclose(found, hand, rtol=1e-12, atol=1e-18)
    assert found[1, 1, 0] == pytest.approx(-5e-6) and found[1, 0, 1] == pytest.approx(-1e-6)
    capacitance = nodecap.node_capacitance(nodecap.FREQUENCIES, found, "the hand network")
    assert np.allclose(capacitance, [[150e-15, 400e-15]] * 2, rtol=1e-12)


@pytest.mark.ngspice
def test_network_deck_against_its_matrix_by_hand(tmp_path):
    # one cell from node 1 into node 2, one that feeds node 1 itself; node 2 feeds no cell
    chain = Network(nodes=2, capacitors={1: 150e-15, 2: 400e-15},
                    cells=[Coupling("in", "in", 1, 1), Coupling("s", 1, 1, -1), Coupling("12", 1, 2, 1)])
    cell = network.Cell(gm=4e-6, ro=30e6, g_in=20e-9, c_out=40e-15, c_in=60e-15, zero=1.3e9, pole=3.3e8)
    deck = nodecap.network_deck(chain, cell, LPF5.fc, kit.corner("tt"), "chain")
    from lavgyro import spice
    [table] = spice.run_decks([deck], tmp_path, jobs=1)
    frequency, found = nodecap.admittance_table(table, 2)

    s = 1j * OMEGA
    gm = cell.gm * (1 + s / cell.zero) / (1 + s / cell.pole)
    hand = np.zeros((OMEGA.size, 2, 2), dtype=complex)
    hand[:, 0, 0] = s * (150e-15 + 2 * 40e-15 + 2 * 60e-15) + 2 / 30e6 + 2 * 20e-9 + gm
    hand[:, 1, 0] = -gm
    hand[:, 1, 1] = s * (400e-15 + 40e-15) + 1 / 30e6
    assert np.allclose(frequency, nodecap.FREQUENCIES)
    assert np.allclose(found, hand, rtol=1e-6, atol=1e-15)


# LIMITS

def diagonal(first, second):
    """Admittance of two separate nodes that read first and second farads at the two frequencies."""
    matrix = np.zeros((OMEGA.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = 1e-7 + 1j * OMEGA * np.array(first)
    matrix[:, 1, 1] = 1e-7 + 1j * OMEGA * np.array(second)
    return matrix


def test_readings_just_inside_the_spread_pass():
    found = nodecap.node_capacitance(nodecap.FREQUENCIES, diagonal([400e-15, 400e-15], [1.00999e-12, 1e-12]), "t")
    assert found[0, 1] == pytest.approx(1.00999e-12)


def test_readings_just_past_the_spread_fail():
    with pytest.raises(NodeCapError, match=r"t: node 2 reads 1010 fF at 100 kHz and 1000 fF at 1 MHz, 1.00% apart"):
        nodecap.node_capacitance(nodecap.FREQUENCIES, diagonal([400e-15, 400e-15], [1.01001e-12, 1e-12]), "t")


def test_a_negative_reading_fails():
    with pytest.raises(NodeCapError, match="node 1 reads -2 fF, not a positive capacitance"):
        nodecap.node_capacitance(nodecap.FREQUENCIES, diagonal([-2e-15, -2e-15], [1e-12, 1e-12]), "t")


def test_a_singular_matrix_fails():
    columns = {1: {1: np.ones(2), 2: np.ones(2)}, 2: {1: np.ones(2), 2: np.ones(2)}}
    with pytest.raises(NodeCapError, match="singular"):
        nodecap.admittance(columns)


def test_estimate_just_inside_and_just_past_the_match():
    found = nodecap.Measured(path=kit.ROOT / "x.toml", run={}, difference={1: 5e-15}, estimate={1: 200e-15})
    assert nodecap.checked_estimate(found, {1: 200.099e-15}) == {1: 5e-15}
    with pytest.raises(NodeCapError, match="node 1, the difference was taken against 200.00 fF"):
        nodecap.checked_estimate(found, {1: 200.101e-15})


def test_measured_difference_counts_in_the_fill():
    # node 1 holds 3 outputs and 2 inputs; the difference takes it just past two thirds
    cell = network.Cell(gm=4e-6, c_out=40e-15, c_in=50e-15)
    total = LADDER.capacitors[1]
    room = prewarp.FILL_MAX * total - 220e-15
    inside = {node: 0.0 for node in range(1, 6)} | {1: room * (1 - 1e-9)}
    prewarp.placed(LADDER, cell, 1.0, measured=inside)
    with pytest.raises(prewarp.FillError, match="node 1"):
        prewarp.placed(LADDER, cell, 1.0, measured=inside | {1: room * (1 + 1e-9)})


# PRE-WARP

def prediction():
    return model.Prediction(corner="tt", vb=0.13, ib=2.6e-6, rb=50e3, gm=4e-6, ro=30e6, gain_db=41.6, phase=0.0,
                            lead=0.0, lag=0.0, noise=4e-7, c_in=90e-15, c_out=70e-15, c_shift=0.0, g_in=0.0,
                            points={}, edges={})


def test_prewarp_places_the_measured_difference_off_each_node():
    measured = {1: 3e-15, 2: 10e-15, 3: -4e-15, 4: 10e-15, 5: 12e-15}
    before, _ = filter.corner_rows(LPF5, {"tt": prediction()})
    after, rows = filter.corner_rows(LPF5, {"tt": prediction()}, measured)
    for node, value in measured.items():
        assert after.capacitors[node] == pytest.approx(before.capacitors[node] - value, abs=1e-19)
        assert after.cells[node] == pytest.approx(before.cells[node] + value, abs=1e-21)
    assert rows[0].after == pytest.approx(LPF5.fc, rel=1e-6)
    assert "measured difference of +3.0, +10.0, -4.0, +10.0, +12.0 fF" in filter.corner_table(LPF5, after, rows)


# FILES

def result(**changes):
    block = nodecap.Block(path=SCHEMATIC, name="lpf5", kind="schematic", source="* generated", digest="0" * 64,
                          mims={})
    measured = np.array([[436.0, 996.3, 1436.1, 996.3, 443.0], [435.9, 996.2, 1436.0, 996.2, 442.9]]) * 1e-15
    model_ = np.array([[433.3, 986.6, 1426.4, 986.6, 433.3]] * 2) * 1e-15
    mim = np.array([[196.6, 784.7, 1224.5, 784.7, 240.3]] * 2) * 1e-15
    values = dict(block=block, spec=LPF5, itune=20.77e-6, frequency=nodecap.FREQUENCIES, measured=measured,
                  model=model_, mim=mim, estimate={1: 245.6e-15, 2: 201.9e-15, 3: 201.9e-15, 4: 201.9e-15,
                                                   5: 201.9e-15})
    values.update(changes)
    return nodecap.Result(**values)


def written(tmp_path, edit=None):
    text = nodecap.record(result(), "lavgyro nodecap --write")
    if edit:
        text = edit(text)
    path = tmp_path / "lpf5_node_capacitance.toml"
    path.write_text(text)
    return path


def node_block(node):
    return re.compile(rf"\[\[node\]\]\nnode = {node}\n.*?(?=\n\n|\Z)", re.S)


def test_file_reads_back(tmp_path):
    text = nodecap.record(result(), "lavgyro nodecap --write")
    assert text.startswith(f"# {nodecap.GENERATED} from cells/lpf5.spice;")
    found = nodecap.read(written(tmp_path), LPF5)
    assert found.run["kind"] == "schematic" and found.run["netlist"] == "cells/lpf5.spice"
    assert found.difference[1] == pytest.approx(2.6e-15, abs=1e-20)
    assert found.difference[5] == pytest.approx(9.6e-15, abs=1e-20)
    assert found.estimate[3] == pytest.approx(201.9e-15)


@pytest.mark.parametrize("edit, words", [
    (lambda text: node_block(3).sub("", text), "node 3 of lpf5 is missing"),
    (lambda text: text.replace("model_ff = 986.6000", 'model_ff = "986.6"', 1), "node 2: model_ff = '986.6' is not a number"),
    (lambda text: text.replace("mim_ff = 196.6000", "mim_ff = -196.6", 1), "node 1: mim_ff = -196.6 is a negative capacitance"),
    (lambda text: text.replace("difference_ff = 9.6000", "difference_ff = 19.6", 1), "node 2: difference_ff 19.6 is not"),
    (lambda text: text.replace('block = "lpf5"', 'block = "qosc"'), "measured on block 'qosc', not lpf5"),
    (lambda text: text.replace("node = 4", "node = 2"), "node 2 is given twice"),
    (lambda text: text.replace("measured_ff = 996.2000", "measured_ff = 996.2.0", 1), "not valid TOML"),
    (lambda text: text.replace("estimate_ff = 245.6000\n", ""), "node 1: no estimate_ff"),
])
def test_bad_file_fails(tmp_path, edit, words):
    with pytest.raises(NodeCapError, match=re.escape(words)):
        nodecap.read(written(tmp_path, edit), LPF5)


def test_missing_file_fails_before_the_fit(tmp_path, capsys):
    assert main(["design", "--node-capacitance", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "none.toml: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, words", [
    ("* nothing\n.subckt other a b\n.ends other\n", "holds no subcircuit lpf5"),
    (".subckt lpf5 inp inn outp outn vdd vss\n.ends lpf5\n", "lpf5 has ports inp inn outp outn vdd vss"),
    (".subckt lpf5 inp inn outp outn ibias itune vcm vdd vss\nXC1A n1p n2n cap_cmim w=8u l=8u\n.ends lpf5\n",
     "XC1A joins n1p and n2n, which are not the two nets of one node"),
    (".subckt lpf5 inp inn outp outn ibias itune vcm vdd vss\nXC1A n1p n1n cap_cmim w=8u l=8u\n.ends lpf5\n",
     "no cap_cmim on node 2, 3, 4, 5 of lpf5"),
])
def test_bad_netlist_fails(tmp_path, text, words):
    path = tmp_path / "lpf5.spice"
    path.write_text(text)
    with pytest.raises(NodeCapError, match=re.escape(words)):
        nodecap.read_block(path, LPF5)


# SCHEMATIC AT TT

def drawn(block, node):
    """cap_cmim of a node's instance lines from their w and l, in the kit's area and edge terms."""
    total = 0.0
    for line in block.mims[node]:
        sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        total += ladder.mim_capacitance(float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6)
    return total


@pytest.mark.ngspice
def test_schematic_against_the_model(tmp_path):
    # The schematic has no wiring, and the model counts one drawn cell's wiring on every input and
    # output (38.7 fF on nodes 2 to 5) but leaves out the inputs of each node's CMFB amplifier (about
    # 48 fF). Either term dropped or counted twice moves a node by 39 fF or more, past the 20 fF allowed.
    found = nodecap.measure(SCHEMATIC, tmp_path, LPF5)
    assert found.block.kind == "schematic"
    for node in range(1, 6):
        assert found.mim[:, node - 1] == pytest.approx([drawn(found.block, node)] * 2, rel=1e-4)
        assert np.all(found.measured[:, node - 1] > found.mim[:, node - 1])
        assert np.all(np.abs(found.measured[:, node - 1] - found.model[:, node - 1]) < 20e-15), node
    text = nodecap.report(found)
    assert text.splitlines()[1].startswith("netlist cells/lpf5.spice, schematic: * generated by lavgyro design")
