import dataclasses
import math
import re

import pytest

from lavgyro import design, filter, kit, model, network, spec, transconductor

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


# EXTRACTED CELL ON THE PLACED CAPACITORS

# cin_ff and cout_ff of the cell bench on the extracted xquad, from signoff run signoff/xquad.toml on
# the commit of the common-mode mend (doc/xquad.rst gives the table)
EXTRACTED = {
    "tt": (114.057, 89.5522), "slow_hot": (114.169, 108.394), "slow_cold": (112.282, 93.1507),
    "fast_cold": (117.224, 88.1371), "fast_hot": (118.283, 104.751), "sf_cold": (113.53, 92.6974),
    "fs_cold": (115.923, 94.4198),
}


def mim_shares(placed, extracted):
    """Share of each node pair's capacitance that is MIM, at each corner, from the placed floating
    capacitors and the cells' capacitance on each net."""
    chosen = spec.load(spec.DEFAULT)
    _, ladder, _, _ = filter.network(chosen)
    outputs, inputs = network.loads(ladder)
    shares = {}
    for corner, (c_in, c_out) in extracted.items():
        scale = transconductor.CAP_CORNERS.get(kit.corner(corner).cap, 1.0)
        for node in ladder.capacitors:
            mim = scale * placed[node]
            cells = (outputs[node] * c_out + inputs[node] * c_in) * 1e-15 / 2
            shares[corner, node] = mim / (mim + cells)
    return shares


def placed_capacitors():
    text = (kit.ROOT / "design" / "lpf5_capacitors.spice").read_text()
    return {int(node): float(value) for node, value in re.findall(r"c(\d+)=(\S+)", text)}


def test_extracted_cell_leaves_a_third_of_every_node_as_mim():
    shares = mim_shares(placed_capacitors(), EXTRACTED)
    worst = min(shares, key=shares.get)
    assert worst == ("fast_hot", 1)
    assert shares[worst] > 1 / 3


def test_mim_share_takes_the_least_in_both_orders():
    placed = placed_capacitors()
    low = {"tt": (114.057, 86.0909), "slow_hot": (400.0, 300.0)}
    high = {"slow_hot": (400.0, 300.0), "tt": (114.057, 86.0909)}
    for extracted in (low, high):
        shares = mim_shares(placed, extracted)
        assert min(shares, key=shares.get) == ("slow_hot", 1)
        assert shares["slow_hot", 1] < 1 / 3
