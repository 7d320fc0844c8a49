import math
import re

import numpy as np
import pytest
import sympy

from lavgyro import prototype
from lavgyro.prototype import PrototypeError

# the gyrator filter paper, section IV, equation 13
PAPER_DENOMINATOR = (1, 3.2360680, 5.2360680, 5.2350680, 3.2360680, 1)
FIFTH_ORDER = (1, 3.2360680, 5.2360680, 5.2360680, 3.2360680, 1)


def numeric(values):
    return np.array([float(value) for value in values])


def ladder_response(order, omega):
    """V_out/V_source of the terminated ladder from its chain matrices."""
    chain = np.array([[1, 1], [0, 1]], dtype=complex)  # Rs = 1
    for element in prototype.ladder(order):
        admittance = 1j * omega * float(element.g)
        if element.kind == "C":
            step = np.array([[1, 0], [admittance, 1]])
        else:
            step = np.array([[1, admittance], [0, 1]])
        chain = chain @ step
    return 1 / (chain[0, 0] + chain[0, 1])  # RL = 1


# ELEMENT VALUES

@pytest.mark.parametrize("order", range(1, 10))
def test_g_values_closed_form(order):
    values = numeric(prototype.g_values(order))
    expected = [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    assert values == pytest.approx(expected, abs=1e-12)


def test_fifth_order_g_values():
    assert numeric(prototype.g_values(5)) == pytest.approx([0.618034, 1.618034, 2, 1.618034, 0.618034], abs=1e-6)


# DENOMINATOR

@pytest.mark.parametrize("order", range(1, 10))
def test_denominator_against_poles(order):
    k = np.arange(1, order + 1)
    poles = np.exp(1j * np.pi * (2 * k + order - 1) / (2 * order))
    assert numeric(prototype.denominator(order)) == pytest.approx(np.poly(poles).real, abs=1e-12)


@pytest.mark.parametrize("order", [2, 3, 5, 8])
def test_ladder_has_the_denominator(order):
    coefficients = numeric(prototype.denominator(order))
    for omega in (0.0, 0.3, 1.0, 2.7):
        expected = 0.5 / np.polyval(coefficients, 1j * omega)
        assert ladder_response(order, omega) == pytest.approx(expected, rel=1e-12)


def test_fifth_order_denominator():
    coefficients = prototype.denominator(5)
    assert numeric(coefficients) == pytest.approx(FIFTH_ORDER, abs=1e-7)
    assert sympy.simplify(coefficients[1] - (1 + sympy.sqrt(5))) == 0
    assert sympy.simplify(coefficients[2] - (3 + sympy.sqrt(5))) == 0


def test_paper_s2_coefficient_disagrees():
    recomputed = float(prototype.denominator(5)[3])
    printed = PAPER_DENOMINATOR[3]
    print(f"s^2 coefficient: paper {printed:.7f}, recomputed {recomputed:.7f}")
    assert recomputed - printed == pytest.approx(1e-3, abs=1e-6)


# LADDER

def test_ladder_alternates():
    elements = prototype.ladder(5)
    assert [element.name for element in elements] == ["C1", "L2", "C3", "L4", "C5"]
    assert [element.kind for element in elements] == ["C", "L", "C", "L", "C"]
    assert [element.position for element in elements] == [1, 2, 3, 4, 5]
    assert elements[2].g == 2


@pytest.mark.parametrize("order", [0, -1, 2.5, True, "5"])
def test_bad_order_fails(order):
    with pytest.raises(PrototypeError, match=re.escape(repr(order))):
        prototype.g_values(order)
    with pytest.raises(PrototypeError):
        prototype.denominator(order)
    with pytest.raises(PrototypeError):
        prototype.ladder(order)
