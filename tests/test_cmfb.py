import math

import numpy as np
import pytest

from lavgyro import cmfb
from lavgyro.cmfb import Loop, LoopError

FILTER = """* generated
.subckt xquad inp inn outp outn vcmfb vload vtail vcasn vcasp vtune vcast vdd vss
.ends xquad
.subckt lpf5 inp inn outp outn ibias itune vcm vdd vss
X12 n1p n1n n2p n2n vcmfb2 vload2 vtail vcasn vcasp itune vcast vdd vss xquad
X32 n3p n3n n2n n2p vcmfb2 vload2 vtail vcasn vcasp itune vcast vdd vss xquad
X23 n2p n2n n3p n3n vcmfb3 vload3 vtail vcasn vcasp itune vcast vdd vss xquad
Xcm2 n2p n2n vcm vcmfb2 vload2 vtail itune vdd vss lpf5_cmfb
Xcm3 n3p n3n vcm vcmfb3 vload3 vtail itune vdd vss lpf5_cmfb
.ends lpf5
"""


def loop(**changes):
    values = dict(gain=0.4, control=30e-6, node=0.45e-12, line_conductance=28e-6, line=0.8e-12,
                  path_conductance=20e-6, path=12e-15)
    values.update(changes)
    return Loop(**values)


# HAND CALCULATION

def test_line_pole_at_the_crossover_leaves_45_degrees():
    # k / (s (1 + s/p)) crosses one at p when k = sqrt(2) p, and the path pole is put far away
    pole = 2 * math.pi * 5e6
    chosen = loop(gain=1.0, control=math.sqrt(2) * pole * 1e-12, node=1e-12, line_conductance=pole * 1e-12,
                  line=1e-12, path_conductance=1.0, path=1e-15)
    margin, frequency = cmfb.phase_margin(chosen)
    assert frequency == pytest.approx(5e6, rel=1e-3)
    assert margin == pytest.approx(45.0, abs=0.1)


def test_poles_by_hand():
    chosen = loop()
    assert chosen.line_pole == pytest.approx(28e-6 / (2 * math.pi * 0.8e-12))
    assert chosen.path_pole == pytest.approx(20e-6 / (2 * math.pi * 12e-15))


def test_more_gain_leaves_less_margin():
    low, _ = cmfb.phase_margin(loop(gain=0.3))
    high, _ = cmfb.phase_margin(loop(gain=0.6))
    assert high < low


def test_overshoot_at_45_degrees_is_the_rows_23_percent():
    assert cmfb.overshoot(45) == pytest.approx(cmfb.OVERSHOOT_MAX, abs=0.01)
    assert cmfb.overshoot(60) < cmfb.overshoot(45) < cmfb.overshoot(30)


def test_overshoot_ends_at_critical_damping():
    assert cmfb.overshoot(76.2) > 0
    assert cmfb.overshoot(76.4) == 0.0


@pytest.mark.parametrize("margin", [0, -5, 90, 120])
def test_overshoot_outside_a_two_pole_loop_fails(margin):
    with pytest.raises(LoopError, match="no two-pole equivalent"):
        cmfb.overshoot(margin)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    found = dict(list({("tt", 2): 55.8, ("fast_cold", 1): 41.6}.items())[::order])
    assert cmfb.least(found) == (("fast_cold", 1), 41.6)


def test_least_of_nothing_fails():
    with pytest.raises(LoopError, match="no loop"):
        cmfb.least({})


@pytest.mark.parametrize("name, value", [("gain", 0), ("node", -1e-12), ("line", math.nan), ("control", "30u"),
                                         ("path", math.inf), ("gain", True)])
def test_garbled_loop_fails(name, value):
    with pytest.raises(LoopError, match=name):
        loop(**{name: value})


def test_loop_that_never_crosses_fails():
    with pytest.raises(LoopError, match="does not cross one"):
        cmfb.crossover(loop(gain=1e-9))


def test_node_loop_counts_the_cells_on_the_node():
    amplifier = {"sense": 12e-6, "line_conductance": 30e-6, "line_own": 0.25e-12, "amplifier_input": 50e-15,
                 "path_conductance": 20e-6, "path": 12e-15}
    cell = cmfb.CELL["tt"]
    three = cmfb.node_loop(cell, amplifier, 3, 2)
    assert three.gain == pytest.approx(0.4)
    assert three.control == pytest.approx(3 * 15.6e-6)
    assert three.node == pytest.approx(3 * 86.1e-15 + 2 * 114.1e-15 + 50e-15)
    assert three.line == pytest.approx(3 * 271e-15 + 0.25e-12)


# LOOP-GAIN RUN

def test_broken_netlist_moves_only_the_nodes_cells():
    text, moved = cmfb.broken(FILTER, "lpf5", 2)
    assert moved == 2
    assert ".subckt lpf5_cmloop inp inn" in text and text.rstrip().endswith(".ends lpf5_cmloop")
    assert "X12 n1p n1n n2p n2n vcmfb2i vload2" in text
    assert "X32 n3p n3n n2n n2p vcmfb2i vload2" in text
    assert "Xcm2 n2p n2n vcm vcmfb2 vload2" in text
    assert "X23 n2p n2n n3p n3n vcmfb3 vload3" in text
    assert "Vinj vcmfb2 vcmfb2i dc 0 ac {vinj}" in text
    assert "Iinj 0 vcmfb2i dc 0 ac {iinj}" in text
    assert ".subckt xquad" not in text


def test_broken_netlist_refuses_a_node_without_cells():
    with pytest.raises(LoopError, match="no cell of lpf5 sits on vcmfb7"):
        cmfb.broken(FILTER, "lpf5", 7)


def test_broken_netlist_refuses_a_missing_block():
    with pytest.raises(LoopError, match="no subcircuit lpf5"):
        cmfb.broken(FILTER.replace(".ends lpf5", ".ends"), "lpf5", 2)


def test_broken_netlist_refuses_a_line_without_one_amplifier():
    with pytest.raises(LoopError, match="0 drivers"):
        cmfb.broken(FILTER.replace("Xcm2 n2p n2n vcm vcmfb2", "Xcm2 n2p n2n vcm vcmfbx"), "lpf5", 2)


def test_double_injection_by_hand():
    # amplifier of gain a behind za driving a load zb: T = a zb / (za + zb); voltage injection
    # gives a + za/zb and current injection (a + 1) zb/za
    a, za, zb = 0.7 + 0.2j, 30e3 - 5e3j, -40e3j
    voltage = a + za / zb
    current = (a + 1) * zb / za
    assert cmfb.double_injection(voltage, current) == pytest.approx(a * zb / (za + zb))


def test_sampled_margin_against_the_closed_form():
    frequency = np.logspace(4, 9, 101)
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * 4e6
    gain = 3 * pole / (s * (1 + s / pole))
    crossing, margin = cmfb.measured_margin(frequency, gain)
    exact = math.sqrt((math.sqrt(1 + 4 * 9) - 1) / 2) * pole  # |k/(w (1 + jw/p))| = 1 with k = 3p
    assert crossing == pytest.approx(exact / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / pole)), abs=0.5)


def test_sampled_loop_without_a_crossing_fails():
    frequency = np.logspace(4, 9, 11)
    with pytest.raises(LoopError, match="0 times"):
        cmfb.measured_margin(frequency, 1e-3 / frequency)


@pytest.mark.parametrize("gain", [np.array([1.0, np.nan, 0.1]), np.array([1.0, 0.1])])
def test_garbled_sampled_loop_fails(gain):
    with pytest.raises(LoopError):
        cmfb.measured_margin(np.array([1e5, 1e6, 1e7]), gain)


def test_cmloop_command_refuses_a_node_without_cells(capsys):
    from lavgyro import cli

    assert cli.main(["cmloop", "--node", "9"]) != 0
    assert "no cell of lpf5 sits on vcmfb9" in capsys.readouterr().err


def test_cmloop_command_refuses_an_unknown_corner(capsys):
    from lavgyro import cli

    assert cli.main(["cmloop", "--corner", "nocorner"]) != 0
    assert "nocorner" in capsys.readouterr().err
