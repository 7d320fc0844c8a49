import dataclasses
import functools
import math
import re

import numpy as np
import pytest

from lavgyro import filter, model, network, prewarp, spec
from lavgyro.kit import ROOT

LPF5 = spec.load()
PAPER = spec.load(ROOT / "specs" / "gyrator_paper.toml")
_, LADDER, _, _ = filter.network(LPF5)
_, PAPER_LADDER, _, _ = filter.network(PAPER)


def test_rows_come_from_the_specification():
    rows = prewarp.rows()
    assert (rows.ripple_max, rows.stopband_min) == (0.3, 27.0)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "stopband"\nmin = 27\n')
    with pytest.raises(prewarp.PrewarpError, match="no passband"):
        prewarp.rows(path)


def test_ideal_cell_needs_no_warp():
    found = prewarp.solve(LADDER, network.Cell(gm=LPF5.gm), LPF5.fc)
    assert found.scale == pytest.approx(1.0, abs=1e-9)
    assert found.corner_before == pytest.approx(1e6, rel=1e-9) and found.feasible


def test_warp_restores_the_corner():
    cell = network.Cell(gm=LPF5.gm, ro=40 / LPF5.gm)
    found = prewarp.solve(LADDER, cell, LPF5.fc)
    assert found.corner_before < 1e6
    assert found.corner_after == pytest.approx(1e6, rel=1e-6)
    assert found.scale < 1


def test_paper_comparison():
    # the paper's simulated corner and factor, printed beside the tool's for comparison only
    found = prewarp.solve(PAPER_LADDER, network.Cell(gm=PAPER.gm, ro=PAPER.ro), PAPER.fc)
    print(f"corner with Ro 28 Mohm: tool {found.corner_before / 1e3:.1f} kHz, paper {PAPER.paper['corner_khz']} kHz")
    print(f"pre-warp factor: tool {1 / found.scale:.4f}, paper {PAPER.paper['factor']}")
    assert 190e3 < found.corner_before < 200e3
    assert found.feasible


def test_ro_just_past_the_feasible_point():
    least = prewarp.least_gain(LADDER, LPF5.gm, LPF5.fc)
    above = prewarp.solve(LADDER, network.Cell(gm=LPF5.gm, ro=least * 1.01 / LPF5.gm), LPF5.fc)
    below = prewarp.solve(LADDER, network.Cell(gm=LPF5.gm, ro=least * 0.99 / LPF5.gm), LPF5.fc)
    assert above.feasible
    assert not below.feasible and below.shortfall["stopband"] > 0
    assert 10 < least < 40


def test_reach_just_past_and_just_inside():
    least = prewarp.least_reach(PAPER_LADDER, PAPER.gm, PAPER.fc)
    prewarp.solve(PAPER_LADDER, network.Cell(gm=PAPER.gm, ro=least * 1.01 / PAPER.gm), PAPER.fc)
    with pytest.raises((prewarp.PrewarpError, network.NetworkError)):
        prewarp.solve(PAPER_LADDER, network.Cell(gm=PAPER.gm, ro=least * 0.99 / PAPER.gm), PAPER.fc)


def test_parasitics_beyond_a_capacitor_fail():
    cell = network.Cell(gm=LPF5.gm, c_out=200e-15)
    with pytest.raises(prewarp.FillError, match="node 1: the cells' own 600 fF fill 152.5 % of the node's 393 fF"):
        prewarp.placed(LADDER, cell, 1.0)


def test_bad_fc_fails():
    with pytest.raises(prewarp.PrewarpError, match="fc = -1.0 must be positive"):
        prewarp.solve(LADDER, network.Cell(gm=LPF5.gm), -1.0)
    with pytest.raises(prewarp.PrewarpError, match="fc = nan must be positive"):
        prewarp.solve_corners(LADDER, {"tt": (network.Cell(gm=LPF5.gm), 1.0)}, math.nan)


# EVERY CORNER

OMEGA = 2 * math.pi * LPF5.fc
LIMITS = prewarp.rows()


def phased_cell(phase, gain=100.0, c_out=20e-15, c_in=15e-15):
    """Cell of the network with gm*ro = gain and a phase at fc from a zero (lead) or a pole (lag)."""
    zero = OMEGA / math.tan(phase) if phase > 0 else math.inf
    pole = OMEGA / math.tan(-phase) if phase < 0 else math.inf
    return network.Cell(gm=LPF5.gm, ro=gain / LPF5.gm, c_out=c_out, c_in=c_in, zero=zero, pole=pole)


TWO = {"tt": prewarp.Corner(phased_cell(-0.040), 1.0), "fast": prewarp.Corner(phased_cell(0.010, gain=150), 0.92)}


@functools.cache
def two_corners(ripple_max=LIMITS.ripple_max, stopband_min=LIMITS.stopband_min, reverse=False):
    corners = dict(reversed(TWO.items())) if reverse else TWO
    limits = dataclasses.replace(LIMITS, ripple_max=ripple_max, stopband_min=stopband_min)
    return prewarp.solve_corners(LADDER, corners, LPF5.fc, limits=limits)


def normalised(ripple, stopband, peak):
    return min((LIMITS.ripple_max - ripple) / prewarp.RIPPLE_RESERVE,
               (stopband - LIMITS.stopband_min) / prewarp.STOPBAND_RESERVE,
               (LIMITS.ripple_max - peak) / prewarp.RIPPLE_RESERVE)


def test_rows_read_the_fc_tolerance():
    assert LIMITS.fc_tolerance == pytest.approx(0.02)


@pytest.mark.parametrize("text, message", [
    ('name = "passband"\nmax = 0.3\n[[spec]]\nname = "stopband"\nmin = 27\n', "no fc"),
    ('name = "passband"\nmax = 0.3\n[[spec]]\nname = "stopband"\nmin = 27\n[[spec]]\nname = "fc"\nmin = 1.02\n'
     'max = 0.98\n', "the fc row runs from 1.02 to 0.98"),
])
def test_garbled_fc_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\n" + text)
    with pytest.raises(prewarp.PrewarpError, match=message):
        prewarp.rows(path)


def test_corner_order_changes_nothing():
    given, reverse = two_corners(), two_corners(reverse=True)
    assert [row.corner for row in given.rows] == ["tt", "fast"]
    assert [row.corner for row in reverse.rows] == ["fast", "tt"]
    assert given.capacitors == pytest.approx(reverse.capacitors, rel=1e-12)
    assert given.multipliers == reverse.multipliers
    assert given.ripple_margin == reverse.ripple_margin
    assert given.stopband_margin == reverse.stopband_margin


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_is_named_at_its_corner(reverse):
    found = two_corners(reverse=reverse)
    worst_ripple = max(found.rows, key=lambda row: row.ripple)
    assert found.ripple_margin.corner == worst_ripple.corner
    assert found.ripple_margin.value == pytest.approx(LIMITS.ripple_max - worst_ripple.ripple)
    assert found.stopband_margin.corner == "fast"
    assert found.stopband_margin.value == pytest.approx(
        min(row.stopband for row in found.rows) - LIMITS.stopband_min)
    assert found.feasible and found.score > 1


def test_maximin_beats_pre_warping_at_tt_alone():
    alone = prewarp.solve(LADDER, TWO["tt"].cell, LPF5.fc)
    shapes = []
    for name, item in TWO.items():
        capacitors = {node: value * item.mim for node, value in alone.capacitors.items()}
        factor = prewarp.tune(LADDER, item.cell, LPF5.fc, capacitors, name)
        shapes.append(prewarp.shape(LADDER, dataclasses.replace(item.cell, gm=item.cell.gm * factor), LPF5.fc,
                                    capacitors))
    before = min(normalised(*shape) for shape in shapes)
    after = two_corners()
    assert after.score >= before
    assert after.score == pytest.approx(min(normalised(row.ripple, row.stopband, row.peak) for row in after.rows))
    print(f"least normalised margin: tt alone {before:.3f}, maximin {after.score:.3f}")


def test_shape_reads_the_peak_beside_the_rows():
    # a lagging cell peaks the response, and the peak is the largest level up to fc on a dense grid
    cell = phased_cell(-0.060)
    ripple, stopband, peak = prewarp.shape(LADDER, cell, LPF5.fc, LADDER.capacitors)
    assert (ripple, stopband) == pytest.approx(network.shape(LADDER, cell, LPF5.fc), rel=1e-12)
    dense = network.response(LADDER, cell, np.linspace(0, LPF5.fc, 4001), LADDER.capacitors).db()
    assert peak == pytest.approx(max(dense.max(), 0.0), abs=1e-4) and peak > 0.1
    assert prewarp.shape(LADDER, network.Cell(gm=LPF5.gm), LPF5.fc, LADDER.capacitors)[2] < 1e-9


@pytest.mark.parametrize("reverse", [False, True])
def test_peak_is_held_to_the_passband_row_and_named_at_its_corner(reverse):
    # two lagging corners of unequal phase: the one that lags more peaks more
    corners = {"tt": prewarp.Corner(phased_cell(-0.020), 1.0), "hot": prewarp.Corner(phased_cell(-0.060, gain=50), 1.1)}
    if reverse:
        corners = dict(reversed(corners.items()))
    found = prewarp.solve_corners(LADDER, corners, LPF5.fc)
    worst = max(found.rows, key=lambda row: row.peak)
    assert found.peak_margin.corner == worst.corner == "hot"
    assert found.peak_margin.value == pytest.approx(LIMITS.ripple_max - worst.peak)
    assert found.score == pytest.approx(min(normalised(row.ripple, row.stopband, row.peak) for row in found.rows))
    assert found.peak_margin.value > prewarp.RIPPLE_RESERVE


def test_symmetric_nodes_share_a_multiplier():
    found = two_corners()
    assert found.multipliers[1] == found.multipliers[5] == 1.0
    assert found.multipliers[2] == found.multipliers[4]
    totals = {node: value + found.cells[node] for node, value in found.capacitors.items()}
    assert totals[1] == pytest.approx(totals[5]) and totals[2] == pytest.approx(totals[4])
    assert found.rows[0].after == pytest.approx(LPF5.fc, rel=1e-9)


def test_ripple_just_past_and_just_inside_its_row():
    # with a low stop-band row the ripple alone sets the least margin, so moving its row moves no capacitor
    worst = max(row.ripple for row in two_corners(stopband_min=20.0).rows)
    past = two_corners(ripple_max=worst - 0.002, stopband_min=20.0)
    inside = two_corners(ripple_max=worst + 0.002, stopband_min=20.0)
    assert not past.feasible and past.shortfall["passband"] == pytest.approx(0.002, abs=1e-4)
    assert past.ripple_margin.value == pytest.approx(-0.002, abs=1e-4)
    assert inside.feasible and inside.ripple_margin.value == pytest.approx(0.002, abs=1e-4)


def test_stopband_just_past_and_just_inside_its_row():
    least = min(row.stopband for row in two_corners(ripple_max=3.0).rows)
    past = two_corners(ripple_max=3.0, stopband_min=least + 0.02)
    inside = two_corners(ripple_max=3.0, stopband_min=least - 0.02)
    assert not past.feasible and past.shortfall["stopband"] == pytest.approx(0.02, abs=1e-3)
    assert inside.feasible and inside.stopband_margin.value == pytest.approx(0.02, abs=1e-3)


def test_order_one_has_no_ratio_to_choose():
    _, single, _, _ = filter.network(dataclasses.replace(LPF5, order=1))
    corners = {"tt": prewarp.Corner(phased_cell(-0.040), 1.0), "fast": prewarp.Corner(phased_cell(0.010), 0.92)}
    found = prewarp.solve_corners(single, corners, LPF5.fc)
    assert found.multipliers == {1: 1.0} and found.evaluations == 1
    assert found.rows[0].after == pytest.approx(LPF5.fc, rel=1e-9)


# NODE FILL AND FC TOLERANCE

def filled(fraction):
    """Cell whose three outputs fill that fraction of node 1 at the ideal C1."""
    return network.Cell(gm=LPF5.gm, c_out=fraction * LADDER.capacitors[1] / 3)


def test_fill_just_inside_two_thirds_is_placed():
    capacitors = prewarp.placed(LADDER, filled(0.666), 1.0)
    assert capacitors[1] == pytest.approx(0.334 * LADDER.capacitors[1])


def test_fill_just_past_two_thirds_is_refused():
    with pytest.raises(prewarp.FillError, match=r"^node 1: the cells' own 263 fF fill 66.8 % of the node's 393 fF"):
        prewarp.placed(LADDER, filled(0.6675), 1.0)


def test_fill_within_the_fc_tolerance_is_accepted():
    # the least scale that the fill allows leaves the uniform set's corner 1.2 % low, inside the fc row
    uniform = prewarp.solve(LADDER, filled(0.675), LPF5.fc)
    assert uniform.corner_after == pytest.approx(LPF5.fc * prewarp.FILL_MAX / 0.675, rel=1e-9)
    found = prewarp.solve_corners(LADDER, {"tt": prewarp.Corner(filled(0.675), 1.0)}, LPF5.fc)
    assert found.fill[1] <= prewarp.FILL_MAX
    assert abs(found.rows[0].after / LPF5.fc - 1) <= LIMITS.fc_tolerance


def test_fill_beyond_the_fc_tolerance_is_refused():
    with pytest.raises(prewarp.FillError) as refused:
        prewarp.solve_corners(LADDER, {"tt": prewarp.Corner(filled(0.685), 1.0)}, LPF5.fc)
    message = str(refused.value)
    assert "\n" not in message
    assert message.startswith("tt: node 1: the cells' own 270 fF fill 68.5 % of the node's 393 fF")
    assert "outside 1 MHz +-2 %" in message


def test_single_corner_solve_refuses_the_same_fill():
    with pytest.raises(prewarp.FillError, match="^the cell: node 1: .* fill 68.5 %"):
        prewarp.solve(LADDER, filled(0.685), LPF5.fc)


def test_corner_that_cannot_be_tuned_is_named():
    corners = {"tt": TWO["tt"], "slow": prewarp.Corner(phased_cell(-0.040), 2.5)}
    with pytest.raises(prewarp.PrewarpError, match="^slow: no gm between 0.5 and 2 times"):
        prewarp.solve_corners(LADDER, corners, LPF5.fc)


# GARBLED CORNERS

@pytest.mark.parametrize("corners, message", [
    ({}, "no corners to pre-warp over"),
    ({"fast": TWO["fast"]}, "no reference corner 'tt' among fast"),
    ({"tt": TWO["tt"], "fast": (TWO["fast"].cell, math.nan)}, "fast: MIM factor nan must be positive"),
    ({"tt": TWO["tt"], "fast": (TWO["fast"].cell, -0.9)}, "fast: MIM factor -0.9 must be positive"),
    ({"tt": TWO["tt"], "fast": (TWO["fast"].cell,)}, "fast: give a cell and its MIM factor"),
    ({"tt": TWO["tt"], "fast": ("cell", 1.0)}, "fast: 'cell' is not a network cell"),
    ({"tt": (dataclasses.replace(TWO["tt"].cell, ro=-1.0), 1.0)}, "tt: ro = -1.0 must be positive"),
])
def test_garbled_corners_fail(corners, message):
    with pytest.raises(prewarp.PrewarpError, match=message):
        prewarp.solve_corners(LADDER, corners, LPF5.fc)


# THE FITTED CELL REACHES PRE-WARPING

def prediction(ro, gm=4e-6):
    return model.Prediction(corner="tt", vb=0.13, ib=2.6e-6, rb=50e3, gm=gm, ro=ro, gain_db=20 * math.log10(gm * ro),
                            phase=0.0, lead=0.0, lag=0.0, noise=4e-7, c_in=0.0, c_out=0.0, c_shift=0.0, g_in=0.0,
                            points={}, edges={})


def test_design_passes_the_fitted_ro_into_prewarping(monkeypatch):
    seen = []
    original = prewarp.solve_corners

    def spy(network_, corners, fc, reference="tt", limits=None):
        seen.append(corners[reference].cell.ro)
        return original(network_, corners, fc, reference, limits)

    monkeypatch.setattr(prewarp, "solve_corners", spy)
    warp_a, rows_a = filter.corner_rows(LPF5, {"tt": prediction(ro=8e6)})
    warp_b, rows_b = filter.corner_rows(LPF5, {"tt": prediction(ro=30e6)})
    assert seen == [16e6, 60e6]  # the pair's resistance, twice that of one output
    assert rows_a[0].before < rows_b[0].before < LPF5.fc
    assert rows_a[0].after == pytest.approx(LPF5.fc) and rows_b[0].after == pytest.approx(LPF5.fc)
    assert warp_a.capacitors != warp_b.capacitors


def test_corner_table_shows_the_set_the_fill_and_the_least_margins():
    predictions = {"tt": prediction(ro=30e6), "slow_hot": dataclasses.replace(prediction(ro=12e6, gm=4.4e-6),
                                                                             corner="slow_hot", lag=0.04)}
    warp, rows = filter.corner_rows(LPF5, predictions)
    text = filter.corner_table(LPF5, warp, rows)
    placed = ", ".join(f"C{node} {value * 1e15:.1f} fF" for node, value in warp.capacitors.items())
    assert text.splitlines()[0] == f"pre-warped at tt for the greatest least margin over 2 corners, placing {placed}"
    node_lines = [line for line in text.splitlines() if line.startswith("C")]
    assert [line.split()[0] for line in node_lines] == ["C1", "C2", "C3", "C4", "C5"]
    assert float(node_lines[0].split()[-1]) == pytest.approx(100 * warp.fill[1], abs=0.05)
    assert (f"least margins: ripple {warp.ripple_margin.value:.3f} dB at {warp.ripple_margin.corner}, stop-band "
            f"{warp.stopband_margin.value:.2f} dB at {warp.stopband_margin.corner}") in text
    assert filter.capacitors_file(LPF5, warp).splitlines()[1] == ".param " + " ".join(
        f"c{node}={value:.5g}" for node, value in warp.capacitors.items())


# A SET ALREADY PLACED

def _same_rows(found, expected):
    assert [row.corner for row in found] == [row.corner for row in expected]
    for row, other in zip(found, expected):
        for field in ("before", "after", "tuning", "ripple", "stopband", "peak"):
            assert getattr(row, field) == pytest.approx(getattr(other, field), rel=1e-6, abs=1e-9), (row.corner, field)


def test_tuned_rows_of_the_solved_set_give_its_rows():
    solved = two_corners()
    _same_rows(prewarp.tuned_rows(LADDER, TWO, LPF5.fc, solved.capacitors), solved.rows)


def test_tuned_rows_keep_the_measured_difference_as_the_solve_did():
    measured = {1: 30e-15, 2: 12e-15, 3: -5e-15, 4: 12e-15, 5: 40e-15}
    solved = prewarp.solve_corners(LADDER, TWO, LPF5.fc, measured=measured)
    _same_rows(prewarp.tuned_rows(LADDER, TWO, LPF5.fc, solved.capacitors, measured=measured), solved.rows)


def test_added_node_capacitance_asks_for_more_gm_at_every_corner():
    solved = two_corners()
    plain = prewarp.tuned_rows(LADDER, TWO, LPF5.fc, solved.capacitors)
    heavier = prewarp.tuned_rows(LADDER, TWO, LPF5.fc, solved.capacitors, measured={node: 50e-15 for node in range(1, 6)})
    for row, other in zip(plain, heavier):
        assert other.tuning > row.tuning * 1.02, row.corner
        assert other.after < row.after, row.corner


@pytest.mark.parametrize("change, says", [
    (lambda placed: {node: value for node, value in placed.items() if node != 3}, "must name nodes 1..5"),
    (lambda placed: placed | {3: -1e-15}, "placed capacitor -1e-15 on node 3 must be positive"),
    (lambda placed: placed | {2: math.nan}, "on node 2 must be positive and finite"),
    (lambda placed: placed | {4: "784f"}, "on node 4 must be positive"),
])
def test_tuned_rows_refuse_a_garbled_set(change, says):
    with pytest.raises(prewarp.PrewarpError, match=re.escape(says)):
        prewarp.tuned_rows(LADDER, TWO, LPF5.fc, change(dict(two_corners().capacitors)))
