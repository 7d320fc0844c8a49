import dataclasses
import math

import pytest

from lavgyro import design, model, spec

LPF5 = spec.load()
UNIT = LPF5.gm / (2 * math.pi * LPF5.fc)


def prediction(c_in, c_out):
    """A cell whose nets carry c_in and c_out in all, with no wiring beside them."""
    return model.Prediction(corner="tt", vb=0.13, ib=2.6e-6, rb=50e3, gm=4e-6, ro=30e6, gain_db=40, phase=0, lead=0,
                            lag=0, noise=0, c_in=c_in, c_out=c_out, c_shift=0, g_in=0, points={}, edges={},
                            wiring_in=0.0, wiring_out=0.0)


def test_fill_by_hand():
    # node 1 holds three outputs and two inputs, each net half of the pair's figure
    found = design.check_fill(LPF5, prediction(c_in=40e-15, c_out=60e-15))
    c1 = 2 * math.sin(math.pi / 10) * UNIT
    assert found[1] == pytest.approx((3 * 30e-15 + 2 * 20e-15) / c1, rel=1e-9)
    assert found[3] == pytest.approx((2 * 30e-15 + 2 * 20e-15) / (2 * UNIT), rel=1e-9)


def test_order_just_inside_and_just_past_the_fill():
    # node 1 of order 8 holds 2 sin(pi/16) units and order 9 holds 2 sin(pi/18); cells of 160 fF sit between
    cells = 160e-15
    assert cells <= 2 / 3 * 2 * math.sin(math.pi / 16) * UNIT
    assert cells > 2 / 3 * 2 * math.sin(math.pi / 18) * UNIT
    cell = prediction(c_in=0.0, c_out=2 * cells / 3)
    design.check_fill(dataclasses.replace(LPF5, order=8), cell)
    with pytest.raises(design.DesignError, match="order 9 .* fill node 1 .* so orders up to 8 fit"):
        design.check_fill(dataclasses.replace(LPF5, order=9), cell)


def test_fc_bound_of_the_fill_by_hand():
    # the fill grows with fc, so the highest fc is fc times two thirds over the fill
    cell = prediction(c_in=0.0, c_out=2 * 300e-15 / 3)
    fill = 300e-15 / (2 * math.sin(math.pi / 10) * UNIT)
    with pytest.raises(design.DesignError) as refused:
        design.check_fill(LPF5, cell)
    assert f"fc up to {LPF5.fc * 2 / 3 / fill / 1e3:.4g} kHz" in str(refused.value)
