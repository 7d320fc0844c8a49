import dataclasses
import math

import pytest
import sympy

from lavgyro import filter, network, prototype, spec
from lavgyro.gyrator import Cell as GyratorCell
from lavgyro.gyrator import Network
from lavgyro.kit import ROOT

LPF5 = spec.load()
_, LADDER, _, _ = filter.network(LPF5)
IDEAL = network.Cell(gm=LPF5.gm)


# IDEAL NETWORK

def test_ideal_network_has_the_butterworth_corner_and_shape():
    assert network.corner(LADDER, IDEAL) == pytest.approx(1e6, rel=1e-9)
    assert network.response(LADDER, IDEAL, [0.0]).dc == pytest.approx(0.5, rel=1e-12)
    ripple, stopband = network.shape(LADDER, IDEAL, 1e6)
    assert ripple < 0.01
    assert stopband == pytest.approx(10 * math.log10(1 + 2**10), abs=1e-6)


def test_symbolic_transfer_is_half_over_the_butterworth_denominator():
    transfer = network.transfer(5)
    s = next(iter(transfer.free_symbols))
    expected = sympy.Rational(1, 2) / sum(c * s ** (5 - k) for k, c in enumerate(prototype.denominator(5)))
    assert sympy.simplify(transfer - expected) == 0


def test_infinite_ro_gives_no_shift():
    assert network.corner(LADDER, dataclasses.replace(IDEAL, ro=math.inf)) == pytest.approx(1e6, rel=1e-9)


def test_lower_ro_gives_a_lower_corner_in_both_orders():
    high = network.corner(LADDER, dataclasses.replace(IDEAL, ro=100 / LPF5.gm))
    low = network.corner(LADDER, dataclasses.replace(IDEAL, ro=20 / LPF5.gm))
    assert low < high < 1e6


# SECOND SIMULATION

@pytest.mark.ngspice
@pytest.mark.parametrize("product", [200, 50, 20])
def test_corner_shift_against_ngspice(tmp_path, product):
    # the same network with ideal VCCS in ngspice; the predicted shift within 1 % of the simulated one
    base = network.simulated_corner(*network.simulate(LADDER, IDEAL, workdir=tmp_path / "ideal"))
    cell = dataclasses.replace(IDEAL, ro=product / LPF5.gm)
    simulated = network.simulated_corner(*network.simulate(LADDER, cell, workdir=tmp_path / "real")) - base
    predicted = network.corner(LADDER, cell) - network.corner(LADDER, IDEAL)
    assert simulated < 0 and predicted < 0
    assert predicted == pytest.approx(simulated, rel=0.01)


# BAD INPUT

@pytest.mark.parametrize("field, value, message", [
    ("ro", -1.0, "ro = -1.0 must be positive"),
    ("ro", 0.0, "ro = 0.0 must be positive"),
    ("ro", float("nan"), "ro = nan is not a number"),
    ("gm", 0.0, "gm = 0.0 must be positive"),
    ("c_out", -1e-15, "c_out = -1e-15 must be zero or positive"),
    ("g_in", float("inf"), "g_in = inf must be zero or positive"),
])
def test_bad_cell_fails(field, value, message):
    with pytest.raises(network.NetworkError, match=message.replace("(", r"\(")):
        network.corner(LADDER, dataclasses.replace(IDEAL, **{field: value}))


@pytest.mark.parametrize("edit, message", [
    (lambda ladder: dataclasses.replace(ladder, capacitors={1: 1e-12}), "capacitors are given on nodes"),
    (lambda ladder: dataclasses.replace(ladder, capacitors={**ladder.capacitors, 3: -1e-12}), "node 3"),
    (lambda ladder: dataclasses.replace(ladder, cells=[*ladder.cells, GyratorCell("x", 7, 1, 1)]), "outside 1..5"),
    (lambda ladder: dataclasses.replace(ladder, cells=[*ladder.cells, GyratorCell("y", 2, 1, 0)]), "sign 0"),
    (lambda ladder: "not a network", "no gm-C network"),
])
def test_garbled_network_fails(edit, message):
    with pytest.raises(network.NetworkError, match=message):
        network.response(edit(LADDER), IDEAL, [1e5])


def test_garbled_simulation_output_fails():
    with pytest.raises(network.NetworkError, match="no -3 dB corner"):
        network.simulated_corner([1.0, 2.0, 3.0], [1.0, 0.99, 0.98])
