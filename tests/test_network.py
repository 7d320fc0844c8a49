import dataclasses
import math
import os
import shutil
import subprocess
import sys

import pytest
import sympy

from lavgyro import filter, network, prototype, spec
from lavgyro.gyrator import Cell as GyratorCell
from lavgyro.gyrator import Network
from lavgyro.kit import ROOT

LPF5 = spec.load()
_, LADDER, _, _ = filter.network(LPF5)
IDEAL = network.Cell(gm=LPF5.gm)

# lpf5 cell at tt in network terms, with gm*ro 247, 19.1 nS per differential input, and 8.0 mrad of
# lead and 28.7 mrad of lag at 1 MHz
OMEGA = 2 * math.pi * 1e6
LPF5_TT = network.Cell(gm=4e-6, ro=247 / 4e-6, g_in=9.55e-9, c_out=36.8e-15, c_in=26.1e-15,
                       zero=OMEGA / math.tan(0.008), pole=OMEGA / math.tan(0.0287))

# A reversed phase moves the corner by 7 %, the ripple by 0.066 dB and the stop-band by 1 dB, while
# ngspice meets the nodal analysis to 1 ppm and 1e-8 dB. The corner's limit is set by the log
# interpolation between points 0.12 % apart.
CORNER_MATCH = 1e-5
SHAPE_MATCH = 1e-4  # dB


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
    # the predicted shift lies within 1 % of an ngspice AC of the same network with ideal VCCS
    base = network.simulated_corner(*network.simulate(LADDER, IDEAL, LPF5.fc, workdir=tmp_path / "ideal"))
    cell = dataclasses.replace(IDEAL, ro=product / LPF5.gm)
    simulated = network.simulated_corner(*network.simulate(LADDER, cell, LPF5.fc, workdir=tmp_path / "real")) - base
    predicted = network.corner(LADDER, cell) - network.corner(LADDER, IDEAL)
    assert simulated < 0 and predicted < 0
    assert predicted == pytest.approx(simulated, rel=0.01)


@pytest.mark.ngspice
def test_lpf5_tt_point_against_ngspice(tmp_path):
    frequency, magnitude = network.simulate(LADDER, LPF5_TT, LPF5.fc, workdir=tmp_path)
    simulated = network.simulated_corner(frequency, magnitude)
    assert network.corner(LADDER, LPF5_TT) == pytest.approx(simulated, rel=CORNER_MATCH)
    ripple, stopband = network.shape(LADDER, LPF5_TT, LPF5.fc)
    simulated_ripple, simulated_stopband = network.simulated_shape(frequency, magnitude, LPF5.fc)
    assert ripple == pytest.approx(simulated_ripple, abs=SHAPE_MATCH)
    assert stopband == pytest.approx(simulated_stopband, abs=SHAPE_MATCH)


@pytest.mark.ngspice
def test_reversed_phase_is_caught(tmp_path):
    # The specifications and test settings are copied as well. The package finds the specifications
    # beside itself, and the settings put their own folder first on the path.
    shutil.copytree(ROOT / "lavgyro", tmp_path / "lavgyro", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    (tmp_path / "tests").mkdir()
    shutil.copyfile(ROOT / "tests" / "test_network.py", tmp_path / "tests" / "test_network.py")
    shutil.copyfile(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    with open(ROOT / "tests" / "faults" / "reverse_phase.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)

    paths = [str(tmp_path)] + [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(paths)}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "run"),
                           "tests/test_network.py::test_lpf5_tt_point_against_ngspice"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "FAILED tests/test_network.py::test_lpf5_tt_point_against_ngspice - assert" in done.stdout


@pytest.mark.ngspice
def test_input_conductance_on_the_wrong_node_shows(tmp_path):
    # every input's conductance on node 1 instead of the node that drives it
    deck = network.network_deck(LADDER, LPF5_TT, LPF5.fc)
    _, inputs = network.loads(LADDER)
    moved = [dict(node, input_resistance=None) for node in deck.context["node_list"]]
    moved[0]["input_resistance"] = f"{1 / (sum(inputs.values()) * LPF5_TT.g_in):.15g}"
    deck = dataclasses.replace(deck, context={**deck.context, "node_list": moved})
    frequency, magnitude = network.run_network_deck(deck, tmp_path)
    simulated = network.simulated_corner(frequency, magnitude)
    assert abs(simulated / network.corner(LADDER, LPF5_TT) - 1) > 10 * CORNER_MATCH
    simulated_ripple, _ = network.simulated_shape(frequency, magnitude, LPF5.fc)
    ripple, _ = network.shape(LADDER, LPF5_TT, LPF5.fc)
    assert abs(simulated_ripple - ripple) > 10 * SHAPE_MATCH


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
    with pytest.raises(network.NetworkError, match="not finite"):
        network.simulated_corner([1.0, 2.0, 3.0], [1.0, float("nan"), 0.5])


# SIMULATED SHAPE

def synthetic(steps=100, edge=0.5, far=2.0, levels=None, stopband=30.0):
    """A sweep in the simulation's layout: DC to edge*fc in equal steps, then the far point."""
    frequency = [1e6 * edge * index / steps for index in range(steps + 1)] + [1e6 * far]
    level = [0.0] * (steps + 1)
    for index, value in (levels or {}).items():
        level[index] = value
    magnitude = [0.5 * 10 ** (value / 20) for value in level + [-stopband]]
    return frequency, magnitude


@pytest.mark.parametrize("peak, dip", [(0.1, -0.2), (0.2, -0.1), (-0.2, 0.1)])
def test_simulated_shape_takes_the_largest_deviation(peak, dip):
    ripple, stopband = network.simulated_shape(*synthetic(levels={30: peak, 70: dip}), 1e6)
    assert ripple == pytest.approx(0.2, abs=1e-12)
    assert stopband == pytest.approx(30.0, abs=1e-12)


def test_simulated_band_steps_at_the_limit():
    network.simulated_shape(*synthetic(steps=network.BAND_STEPS), 1e6)
    with pytest.raises(network.NetworkError, match="a step of"):
        network.simulated_shape(*synthetic(steps=network.BAND_STEPS - 1), 1e6)


@pytest.mark.parametrize("sweep, message", [
    (synthetic(edge=0.5 * (1 - 2 * network.MATCH)), "does not reach fc/2"),
    (([0.0, 1e6, 2e6], [0.5, 0.35, 0.02]), "does not reach fc/2"),
    (synthetic(far=2.0 * (1 + 2 * network.MATCH)), "no point at 2 fc"),
    (synthetic(far=1.9), "no point at 2 fc"),
    ((synthetic()[0][1:], synthetic()[1][1:]), "no point at DC"),
    ((synthetic()[0], [float("nan")] * 102), "not finite"),
    ((synthetic()[0], synthetic()[1][:-1]), "equal length"),
    ((synthetic()[0][::-1], synthetic()[1]), "rise"),
    ((synthetic()[0], [-value for value in synthetic()[1]]), "positive"),
    ((["DC", "fc"], [1.0, 0.5]), "not a pair of number columns"),
])
def test_garbled_simulated_shape_fails(sweep, message):
    with pytest.raises(network.NetworkError, match=message):
        network.simulated_shape(*sweep, 1e6)
