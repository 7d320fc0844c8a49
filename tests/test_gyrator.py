import dataclasses
import math

import pytest

from lavgyro import gyrator, prototype, scaling
from lavgyro.gyrator import Cell, GyratorError

# the gyrator filter paper, section IV: gm 1.835 uA/V, fc 200 kHz, Table 2 before frequency compensation
PAPER_GM = 1.835e-6
PAPER_FC = 200e3
PAPER_CAPACITORS = {1: 0.902e-12, 2: 2.362e-12, 3: 2.920e-12, 4: 2.362e-12, 5: 0.902e-12}

LPF5_GM = 4e-6
LPF5_FC = 1.00e6
LPF5_CAPACITORS = {1: 0.393e-12, 2: 1.030e-12, 3: 1.273e-12, 4: 1.030e-12, 5: 0.393e-12}

# node: (name, source, sign) of every cell driving it
FIFTH_ORDER_CELLS = {
    1: [("in", "in", 1), ("s", 1, -1), ("21", 2, -1)],
    2: [("12", 1, 1), ("32", 3, -1)],
    3: [("23", 2, 1), ("43", 4, -1)],
    4: [("34", 3, 1), ("54", 5, -1)],
    5: [("45", 4, 1), ("L", 5, -1)],
}


def network(gm, fc, order=5, swap=False):
    sz, sf = scaling.impedance_factor(gm), scaling.frequency_factor(fc)
    if swap:
        sz, sf = sf, sz
    return gyrator.substitute(scaling.scale(prototype.ladder(order), sz, sf), gm)


def scaled(order=5):
    return scaling.scale(prototype.ladder(order), scaling.impedance_factor(LPF5_GM), scaling.frequency_factor(LPF5_FC))


# CAPACITORS

def test_paper_capacitors():
    capacitors = network(PAPER_GM, PAPER_FC).capacitors
    assert capacitors == pytest.approx(PAPER_CAPACITORS, rel=2e-3)

    swapped = network(PAPER_GM, PAPER_FC, swap=True).capacitors
    for node in (1, 3, 5):
        assert swapped[node] == pytest.approx(capacitors[node], rel=1e-9)
    for node in (2, 4):
        assert swapped[node] == pytest.approx(12.56e-12, rel=2e-3)


def test_lpf5_capacitors():
    assert network(LPF5_GM, LPF5_FC).capacitors == pytest.approx(LPF5_CAPACITORS, rel=5e-3)


# CELLS

def test_fifth_order_cells():
    built = network(LPF5_GM, LPF5_FC)
    assert built.nodes == 5 and len(built.cells) == 11
    for node, expected in FIFTH_ORDER_CELLS.items():
        assert [(cell.name, cell.source, cell.sign) for cell in built.cells_on(node)] == expected
    assert len({cell.name for cell in built.cells}) == 11


def test_first_order_cells():
    assert gyrator.cells(1) == [Cell("in", "in", 1, 1), Cell("s", 1, 1, -1), Cell("L", 1, 1, -1)]


@pytest.mark.parametrize("order", [2, 3, 9, 10, 12])
def test_cell_count_and_names(order):
    found = gyrator.cells(order)
    assert len(found) == 2 * order + 1
    assert len({cell.name for cell in found}) == len(found)
    if order >= 10:
        assert "9-10" in {cell.name for cell in found}


def test_node_outside_the_network_fails():
    with pytest.raises(GyratorError, match="node 6"):
        network(LPF5_GM, LPF5_FC).cells_on(6)


# BAD INPUT

@pytest.mark.parametrize("gm", [0, -4e-6, math.nan, math.inf])
def test_bad_gm_fails(gm):
    with pytest.raises(GyratorError, match="gm"):
        gyrator.substitute(scaled(), gm)


def test_empty_ladder_fails():
    with pytest.raises(GyratorError, match="no scaled"):
        gyrator.substitute([], LPF5_GM)


def garbled(case):
    items = scaled()
    if case == "reversed":
        return items[::-1]
    if case == "missing L2":
        return [items[0]] + items[2:]
    if case == "two capacitors in a row":
        relabelled = dataclasses.replace(items[1].element, kind="C", name="C2")
        return [items[0], scaling.Scaled(relabelled, items[1].value)] + items[2:]
    return [items[0].element] + items[1:]  # a prototype element that was never scaled


@pytest.mark.parametrize("case", ["reversed", "missing L2", "two capacitors in a row", "not scaled"])
def test_garbled_ladder_fails(case):
    with pytest.raises(GyratorError):
        gyrator.substitute(garbled(case), LPF5_GM)
