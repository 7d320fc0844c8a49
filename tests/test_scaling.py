import math

import pytest
import sympy

from lavgyro import prototype, scaling
from lavgyro.scaling import ScalingError

SZ = 250e3  # ohm, 1/(4 uA/V)
SF = 2 * math.pi * 1e6


# FACTORS

def test_factors():
    assert scaling.impedance_factor(4e-6) == pytest.approx(250e3)
    assert scaling.frequency_factor(1e6) == pytest.approx(6.283185e6, rel=1e-7)


# ELEMENTS BY HAND

def test_resistance_takes_sz():
    assert scaling.resistance(1, SZ, SF) == pytest.approx(250e3)
    assert scaling.resistance(2, SZ, SF) == pytest.approx(500e3)


def test_inductance():
    # 1.618 * 250e3 / 6.2832e6 = 64.38 mH
    assert scaling.inductance(1.618, SZ, SF) == pytest.approx(64.38e-3, rel=1e-4)


def test_capacitance():
    # 2 / (250e3 * 6.2832e6) = 1.2732 pF
    assert scaling.capacitance(2, SZ, SF) == pytest.approx(1.2732e-12, rel=1e-4)


def test_swap_moves_the_inductor():
    assert scaling.inductance(1.618, SF, SZ) / scaling.inductance(1.618, SZ, SF) == pytest.approx((SF / SZ) ** 2)
    assert scaling.capacitance(2, SF, SZ) == pytest.approx(scaling.capacitance(2, SZ, SF))


def test_scale_fifth_order():
    scaled = scaling.scale(prototype.ladder(5), SZ, SF)
    assert [item.unit for item in scaled] == ["F", "H", "F", "H", "F"]
    assert [item.element.name for item in scaled] == ["C1", "L2", "C3", "L4", "C5"]
    assert scaled[0].value == pytest.approx(0.618034 / (SZ * SF), rel=1e-6)
    assert scaled[1].value == pytest.approx(1.618034 * SZ / SF, rel=1e-6)


# BAD FACTORS

@pytest.mark.parametrize("sz, sf, which", [
    (0, SF, "sz"), (-SZ, SF, "sz"), (math.nan, SF, "sz"), (math.inf, SF, "sz"),
    (SZ, 0, "sf"), (SZ, -SF, "sf"), (SZ, math.inf, "sf"), (SZ, math.nan, "sf"),
])
def test_bad_factors_fail(sz, sf, which):
    elements = prototype.ladder(3)
    with pytest.raises(ScalingError, match=which):
        scaling.scale(elements, sz, sf)
    with pytest.raises(ScalingError, match=which):
        scaling.inductance(1, sz, sf)


@pytest.mark.parametrize("value", [0, -4e-6, math.nan, math.inf])
def test_bad_specification_fails(value):
    with pytest.raises(ScalingError, match="gm"):
        scaling.impedance_factor(value)
    with pytest.raises(ScalingError, match="fc"):
        scaling.frequency_factor(value)


def test_unknown_kind_fails():
    stray = prototype.Element(name="R1", kind="R", g=sympy.Integer(1), position=1)
    with pytest.raises(ScalingError, match="R1"):
        scaling.scale([stray], SZ, SF)
