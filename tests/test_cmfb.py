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
    assert three.control == pytest.approx(3 * 25.84e-6)
    assert three.node == pytest.approx(3 * 89.6e-15 + 2 * 114.1e-15 + 50e-15)
    assert three.line == pytest.approx(3 * 316e-15 + 0.25e-12)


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


def test_cmloop_command_refuses_an_unknown_kick_corner(capsys):
    from lavgyro import cli

    assert cli.main(["cmloop", "--kick-corner", "nocorner"]) != 0
    assert "nocorner" in capsys.readouterr().err


# COUPLED LOOPS

def node(**changes):
    values = dict(capacitance=0.5e-12, conductance=20e-6, line_pole=1e12, path_pole=1e13, integrator=50.0)
    values.update(changes)
    return cmfb.Node(**values)


def test_one_node_without_poles_is_a_parallel_tank():
    # s C + G + K/s = 0 gives s = (-G +- sqrt(G^2 - 4 K C)) / 2C
    alone = node(conductance=2e-6)
    [first, second] = cmfb.modes([alone], [[0.0]])[:2]
    expected = np.roots([0.5e-12, 2e-6, 50.0])
    assert first.rate == pytest.approx(expected[np.argmax(expected.imag)], rel=1e-6)
    natural, decay = math.sqrt(50.0 / 0.5e-12), 2e-6 / (2 * 0.5e-12)
    assert first.frequency == pytest.approx(math.sqrt(natural**2 - decay**2) / (2 * math.pi), rel=1e-6)
    assert first.decay == pytest.approx(2e-6 / (2 * 0.5e-12), rel=1e-6)
    assert first.quality == pytest.approx(math.sqrt(50.0 * 0.5e-12) / 2e-6, rel=1e-3)
    assert second.decay > first.decay


def test_two_nodes_coupled_split_into_an_even_and_an_odd_pattern():
    # equal nodes drawing g from each other: (1, 1) sees G + g and (1, -1) sees G - g
    # K is large enough that both patterns ring, so each decays at its conductance over 2C
    g = 8e-6
    found = cmfb.modes([node(integrator=500.0), node(integrator=500.0)], [[0, g], [g, 0]])
    least = found[0]
    assert least.decay == pytest.approx((20e-6 - g) / (2 * 0.5e-12), rel=1e-4)
    assert least.pattern[0] * least.pattern[1] < 0
    even = [mode for mode in found if mode.pattern[0] * mode.pattern[1] > 0]
    assert min(mode.decay for mode in even) == pytest.approx((20e-6 + g) / (2 * 0.5e-12), rel=1e-4)


def test_coupling_past_the_own_conductance_grows():
    found = cmfb.modes([node(), node()], [[0, 21e-6], [21e-6, 0]])
    assert found[0].decay < 0
    assert found[0].quality == math.inf


def test_line_pole_takes_damping_from_the_tank():
    fast = cmfb.modes([node(conductance=5e-6)], [[0.0]])[0]
    slow = cmfb.modes([node(conductance=5e-6, line_pole=3e6)], [[0.0]])[0]
    assert slow.decay < fast.decay


@pytest.mark.parametrize("order", [1, -1])
def test_node_order_changes_no_rate(order):
    nodes = [node(), node(capacitance=0.8e-12, integrator=80.0)][::order]
    coupling = np.array([[1e-6, 6e-6], [4e-6, 0.0]])
    if order == -1:
        coupling = coupling[::-1, ::-1]
    found = cmfb.modes(nodes, coupling)
    reference = cmfb.modes([node(), node(capacitance=0.8e-12, integrator=80.0)], [[1e-6, 6e-6], [4e-6, 0.0]])
    # the roots of the far line and path poles are left out, as their size costs them digits
    assert [mode.rate for mode in found[:4]] == pytest.approx([mode.rate for mode in reference[:4]], rel=1e-6)
    assert found[0].decay <= found[1].decay


@pytest.mark.parametrize("coupling", [[[0, 1e-6]], [[0, -1e-6], [1e-6, 0]], [[0, math.nan], [1e-6, 0]]])
def test_garbled_coupling_fails(coupling):
    with pytest.raises(LoopError):
        cmfb.modes([node(), node()], coupling)


@pytest.mark.parametrize("name, value", [("capacitance", 0), ("conductance", -1e-6), ("integrator", math.nan),
                                         ("line_pole", "1e7"), ("path_pole", True)])
def test_garbled_node_fails(name, value):
    with pytest.raises(LoopError):
        node(**{name: value})


def test_no_node_fails():
    with pytest.raises(LoopError):
        cmfb.modes([], [])


# TOPOLOGY AND ASSEMBLY

def generated():
    from lavgyro import kit

    return (kit.ROOT / "cells" / "lpf5.spice").read_text()


def test_topology_of_the_generated_filter():
    shape = cmfb.topology(generated(), "lpf5")
    assert list(shape.nets) == [1, 2, 3, 4, 5]
    assert shape.nets[3] == ("xf.n3p", "xf.n3n")
    assert shape.nets[5] == ("outp", "outn")
    cells = {cell: (source, drain) for cell, source, drain in shape.cells}
    assert len(cells) == 11
    assert cells["xin"] == (None, 1)
    assert cells["xs"] == (1, 1)
    assert cells["x21"] == (2, 1)
    assert cells["x54"] == (5, 4)
    assert cells["xl"] == (5, 5)
    assert shape.amplifiers[4] == "xcm4"


def test_topology_refuses_a_cell_on_an_unsensed_node():
    text = generated().replace("X23 n2p n2n n3p n3n", "X23 n2p n2n n9p n9n")
    with pytest.raises(LoopError, match="drives n9p, which no CMFB amplifier senses"):
        cmfb.topology(text, "lpf5")


def test_topology_refuses_a_cell_that_senses_an_unknown_net():
    text = generated().replace("X23 n2p n2n n3p n3n", "X23 n9p n9n n3p n3n")
    with pytest.raises(LoopError, match="senses n9p, which is neither a node nor the input"):
        cmfb.topology(text, "lpf5")


def test_topology_refuses_a_missing_block():
    with pytest.raises(LoopError, match="no subcircuit"):
        cmfb.topology(generated(), "nokit_filter")


def test_topology_refuses_a_gap_in_the_nodes():
    text = generated().replace("vcmfb5", "vcmfb7")
    with pytest.raises(LoopError):
        cmfb.topology(text, "lpf5")


def values(shape, **changes):
    base = dict(gc=10e-6, cin=40e-15, cout=70e-15, ctlgm=20e-6, ctlcap=150e-15, loadgm=80e-6, loadcap=800e-15,
                pathg=50e-6, pathc=30e-15, gain=0.3, lineg=50e-6, lineown=80e-15, otag=0.4e-6, ampcap=50e-15)
    base.update(changes)
    found = {}
    for column in shape.columns:
        owner, figure = column.rsplit("_", 1)
        found[column] = np.array([base[figure]])
    return found


def test_assembled_node_by_hand():
    shape = cmfb.topology(generated(), "lpf5")
    nodes, gc = cmfb.assemble(values(shape), shape)
    middle = nodes[2]  # two cells out, two in
    assert middle.capacitance == pytest.approx(2 * (2 * 70e-15 + 2 * 40e-15 + 50e-15))
    assert middle.conductance == pytest.approx(0.3 * 2 * 2 * 20e-6)
    assert middle.line_pole == pytest.approx(50e-6 / (2 * math.pi * (4 * 150e-15 + 80e-15)))
    assert middle.path_pole == pytest.approx(50e-6 / 30e-15 / (2 * math.pi))
    assert middle.integrator == pytest.approx(2 * 0.4e-6 * 80e-6 / 800e-15)
    first = nodes[0]  # three cells out (xin, xs, x21), two in (xs, x12)
    assert first.capacitance == pytest.approx(2 * (3 * 70e-15 + 2 * 40e-15 + 50e-15))
    expected = np.zeros((5, 5))
    for k in range(4):
        expected[k, k + 1] = expected[k + 1, k] = 10e-6
    expected[0, 0] = expected[4, 4] = 10e-6
    assert gc == pytest.approx(expected)


def test_assembly_refuses_a_missing_figure():
    shape = cmfb.topology(generated(), "lpf5")
    found = values(shape)
    del found["x23_gc"]
    with pytest.raises(KeyError):
        cmfb.assemble(found, shape)


# KICKED RUN

def kicked(rates, patterns, weights, stop=4.5e-6, step=2e-9):
    time = np.arange(0, stop + step / 2, step)
    after = np.clip(time - cmfb.KICK_AT, 0, None)
    traces = np.full((time.size, len(patterns[0])), 0.72)
    for rate, pattern, weight in zip(rates, patterns, weights):
        shape = np.real(weight * np.exp(rate * after))[:, np.newaxis] * np.asarray(pattern)[np.newaxis, :]
        traces += np.where((time >= cmfb.KICK_AT)[:, np.newaxis], shape, 0.0)
    return time, traces


def test_fit_finds_the_slowest_of_two_decays():
    time, traces = kicked([-1.0e6, -3.0e6], [(1, 0.3, 0.1), (-0.2, 1, 0.5)], [0.01, 0.03])
    rate, pattern = cmfb.fit_slowest(time, traces)
    assert rate.real == pytest.approx(-1.0e6, rel=0.01)
    assert pattern == pytest.approx((1, 0.3, 0.1), abs=0.01)


def test_fit_finds_a_ring_and_its_signs():
    rate = -0.4e6 + 2j * math.pi * 1.7e6
    time, traces = kicked([rate, -4e6], [(0.31, -0.81, 1.0), (1, 1, 1)], [0.02, 0.01])
    found, pattern = cmfb.fit_slowest(time, traces)
    assert found.real == pytest.approx(-0.4e6, rel=0.02)
    assert abs(found.imag) == pytest.approx(2 * math.pi * 1.7e6, rel=0.01)
    assert np.sign(pattern[0]) == -np.sign(pattern[1]) == np.sign(pattern[2])


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "no_rest", "lengths"])
def test_garbled_kicked_run_fails(damage):
    time, traces = kicked([-1e6], [(1, 0.5)], [0.01])
    if damage == "nan":
        traces[100, 0] = math.nan
    elif damage == "short":
        time, traces = time[time < 3e-6], traces[time < 3e-6]
    elif damage == "backwards":
        time = time.copy()
        time[50] = time[49]
    elif damage == "no_rest":
        time, traces = time[time >= cmfb.KICK_AT], traces[time >= cmfb.KICK_AT]
    else:
        traces = traces[:-1]
    with pytest.raises(LoopError):
        cmfb.fit_slowest(time, traces)


def mode(decay=1e6, pattern=(1.0, 0.3, 0.1)):
    return cmfb.Mode(complex(-decay, 0), pattern)


@pytest.mark.parametrize("ratio, agrees", [(0.69, False), (0.71, True), (1.29, True), (1.31, False),
                                           (0.5, False), (2.0, False)])
def test_decay_ratio_at_the_tolerance(ratio, agrees):
    assert cmfb.agreement(mode(), complex(-ratio * 1e6, 0), (1.0, 0.3, 0.1))[2] is agrees


def test_pattern_of_the_wrong_sign_disagrees():
    _, match, agree = cmfb.agreement(mode(), complex(-1e6, 0), (1.0, -0.3, 0.1))
    assert not agree


@pytest.mark.parametrize("order", [1, -1])
def test_pattern_match_is_symmetric(order):
    one, two = (1.0, 0.3, 0.1), (1.0, 0.5, 0.2)
    first, second = (one, two)[::order]
    _, match, _ = cmfb.agreement(mode(pattern=first), complex(-1e6, 0), second)
    assert match == pytest.approx(float(np.dot(one, two) / np.linalg.norm(one) / np.linalg.norm(two)))


def test_different_shape_below_the_match_disagrees():
    # same signs, but most of the run's mode sits where the model has little
    _, match, agree = cmfb.agreement(mode(), complex(-1e6, 0), (0.2, 0.3, 1.0))
    assert match < cmfb.PATTERN_MATCH and not agree


@pytest.mark.parametrize("pattern", [(0.0, 0.0, 0.0), (1.0, math.nan, 0.1), (1.0, 0.3)])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(LoopError):
        cmfb.agreement(mode(), complex(-1e6, 0), pattern)


def test_mode_without_decay_has_nothing_to_compare():
    with pytest.raises(LoopError):
        cmfb.agreement(mode(decay=0.0), complex(-1e6, 0), (1.0, 0.3, 0.1))


# AC ADMITTANCE

def test_admittance_from_the_injection_runs_by_hand():
    frequency = np.array([1e5, 1e6, 1e7])
    admittance = np.array([[[30e-6 + 1j * f * 1e-12, -5e-6], [-4e-6, 20e-6 + 2j * f * 1e-12]] for f in frequency])
    impedance = np.linalg.inv(admittance)
    columns = [{"frequency": frequency, "cm1_re": impedance[:, 0, k].real, "cm1_im": impedance[:, 0, k].imag,
                "cm2_re": impedance[:, 1, k].real, "cm2_im": impedance[:, 1, k].imag} for k in range(2)]
    found_frequency, found = cmfb.measured_admittance(columns, 2)
    assert found == pytest.approx(admittance, rel=1e-9)
    assert found_frequency == pytest.approx(frequency)


def test_injection_runs_on_different_frequencies_fail():
    frequency = np.array([1e5, 1e6])
    column = {"frequency": frequency, "cm1_re": np.ones(2), "cm1_im": np.zeros(2)}
    other = dict(column, frequency=frequency * 2)
    with pytest.raises(LoopError):
        cmfb.measured_admittance([column, other], 1)


def test_modelled_admittance_adds_the_coupling():
    alone = node()
    found = cmfb.modelled_admittance([alone, alone], [[1e-6, 2e-6], [3e-6, 0]], [1e6])
    assert found[0, 0, 1] == pytest.approx(2e-6)
    assert found[0, 1, 1] == pytest.approx(alone.admittance(2j * math.pi * 1e6))
    assert found[0, 0, 0] == pytest.approx(alone.admittance(2j * math.pi * 1e6) + 1e-6)


def test_coupling_margin_of_two_nodes_by_hand():
    # the odd pattern of two equal nodes stops decaying where m g reaches G
    margin = cmfb.coupling_margin([node(), node()], [[0, 8e-6], [8e-6, 0]])
    assert margin == pytest.approx(20e-6 / 8e-6, rel=1e-4)


@pytest.mark.parametrize("coupling, expected", [([[0, 1e-9], [1e-9, 0]], 64.0), ([[0, 0], [0, 0]], 64.0)])
def test_coupling_margin_ends_at_its_largest_factor(coupling, expected):
    assert cmfb.coupling_margin([node(), node()], coupling) == expected


def test_coupling_margin_is_zero_where_a_node_grows_alone():
    # a loop gain of 100 against two poles at 5 MHz rings up without any coupling
    steep = node(conductance=2e-3, line_pole=5e6, path_pole=5e6)
    assert cmfb.modes([steep], [[0]])[0].decay < 0
    assert cmfb.coupling_margin([steep, node()], [[0, 1e-6], [1e-6, 0]]) == 0.0


def corner_entry(coupling):
    nodes = [node(), node()]
    frequency = np.array([1e6])
    matrix = cmfb.modelled_admittance(nodes, [[0, coupling], [coupling, 0]], frequency)
    return cmfb.Corner(nodes, np.array([[0, coupling], [coupling, 0]]), cmfb.modes(nodes, [[0, coupling], [coupling, 0]]),
                       frequency, matrix)


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_least_damped_corner_in_either_order(order):
    found = dict(list({"tt": corner_entry(2e-6), "slow_hot": corner_entry(12e-6)}.items())[::order])
    least = found["slow_hot"].modes[0]
    kicked = (1, complex(-least.decay, 2 * math.pi * least.frequency), least.pattern)
    text, agree = cmfb.coupled_report(found, kicked, kick_corner="slow_hot")
    assert agree
    assert text.splitlines()[-3].startswith(f"least damped: {least.decay / 1e6:.3f} 1/us at slow_hot")


# COUPLED LOOPS OF THE FILTER AS BUILT

@pytest.mark.ngspice
def test_coupled_modes_of_the_filter_decay_and_agree_with_a_kicked_run(tmp_path):
    from lavgyro import kit

    found, kicked = cmfb.coupled(kit.ROOT / "cells" / "lpf5.spice", tmp_path)
    text, agree = cmfb.coupled_report(found, kicked)
    assert agree, text
    for corner, entry in found.items():
        assert len(entry.modes) >= 5 and entry.modes[0].decay > 0.3e6, (corner, text)
        assert cmfb.coupling_margin(entry.nodes, entry.coupling) > 1.5, (corner, text)
