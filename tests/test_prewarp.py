import dataclasses
import math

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
    # for comparison only: the paper's simulated corner and factor, printed beside the tool's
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


def test_parasitics_beyond_a_capacitor_fail():
    cell = network.Cell(gm=LPF5.gm, c_out=200e-15)
    with pytest.raises(prewarp.PrewarpError, match="node 1: the cells' own 600 fF exceed"):
        prewarp.placed(LADDER, cell, 1.0)


def test_bad_fc_fails():
    with pytest.raises(prewarp.PrewarpError, match="fc = -1.0 must be positive"):
        prewarp.solve(LADDER, network.Cell(gm=LPF5.gm), -1.0)


# THE FITTED CELL REACHES PRE-WARPING

def prediction(ro, gm=4e-6):
    return model.Prediction(corner="tt", vb=0.13, ib=2.6e-6, rb=50e3, gm=gm, ro=ro, gain_db=20 * math.log10(gm * ro),
                            phase=0.0, lead=0.0, lag=0.0, noise=4e-7, c_in=0.0, c_out=0.0, c_shift=0.0, g_in=0.0,
                            points={}, edges={})


def test_design_passes_the_fitted_ro_into_prewarping(monkeypatch):
    seen = []
    original = prewarp.solve

    def spy(network_, cell, fc, limits=None):
        seen.append(cell.ro)
        return original(network_, cell, fc, limits)

    monkeypatch.setattr(prewarp, "solve", spy)
    warp_a, _ = filter.corner_rows(LPF5, {"tt": prediction(ro=8e6)})
    warp_b, _ = filter.corner_rows(LPF5, {"tt": prediction(ro=30e6)})
    assert seen == [16e6, 60e6]  # the pair's resistance, twice that of one output
    assert warp_a.scale < warp_b.scale < 1
