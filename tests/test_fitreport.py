import dataclasses
import math

import numpy as np
import pytest

from lavgyro import fitreport
from lavgyro import transconductor as tc
from lavgyro.devices import EarlyFit, FitError, QuadSweep, fit_square_law, grid
from lavgyro.kit import KitError, corner

SQUARE = {
    "sg13_lv_nmos": dict(w=0.5e-6, l=2e-6, vsb=0.15, vds=0.5),
    "sg13_lv_pmos": dict(w=2e-6, l=2e-6, vsb=0.0, vds=0.5),
}
WINDOW = (1e-6, 8e-6)
LENGTHS = fitreport.LENGTHS
VGS = np.arange(241) * 0.005
VB = tuple(np.round(np.arange(0.04, 0.3001, 0.005), 6))


def square_law(k_prime, vt, w, l):
    overdrive = VGS - vt
    return np.where(overdrive > 0, k_prime / 2 * w / l * overdrive**2, 1e-12 * np.exp(np.minimum(overdrive, 0) / 0.04))


def synthetic(corners=("tt", "slow_hot")):
    """A complete set of fits over the grid, from square laws whose K' falls with temperature."""
    corners = [corner(name) for name in corners]
    points = grid(corners)
    sweeps, square, early, quad = {}, {}, {}, {}
    for device, sweep in SQUARE.items():
        sweeps[device], square[device], early[device] = {}, {}, {}
        for point in points:
            k_prime = (300e-6 if device.endswith("nmos") else 77e-6) * (300 / (point.temp + 273)) ** 1.5
            id = square_law(k_prime, 0.25, sweep["w"], sweep["l"])
            sweeps[device][point.name] = (VGS, id)
            fit = fit_square_law(VGS, id, w=sweep["w"], l=sweep["l"], id_min=WINDOW[0], id_max=WINDOW[1])
            square[device][point.name] = dataclasses.replace(fit, corner=point)
            va = tuple(5.0 * (l / 2e-6) ** 0.2 * (1 + point.temp / 1000) for l in LENGTHS)
            early[device][point.name] = EarlyFit(device, point, LENGTHS, va, 2e-6, 0.5)
    for point in points:
        k = square["sg13_lv_nmos"][point.name].k_prime * 0.2
        gm = tuple(k / 2 * vb * (1.05 - 0.2 * vb) for vb in VB)
        quad[point.name] = QuadSweep(point, k, VB, gm, tuple(0.2 - 0.2 * vb for vb in VB))
    return fitreport.Fits(corners=corners, points=points, square_sweeps=SQUARE, window=WINDOW,
                          quad_size=(0.4e-6, 2e-6, 2), sweeps=sweeps, square=square, early=early, quad=quad)


# INPUTS

def test_tuned_vb_by_hand():
    # a typical capacitor leaves the unit at its tt value, so VB = 2 g0 / K
    assert fitreport.tuned_vb(60e-6, corner("tt")) == pytest.approx(2 * 4e-6 / 60e-6)
    side = tc.unit_side(4e-6 / (2 * math.pi * 1e6))
    area, edge = tc.CAP_AREA * side**2, tc.CAP_EDGE * 4 * side
    ratio = (1.1 * area + edge) / (area + edge)
    assert fitreport.tuned_vb(60e-6, corner("slow_hot")) == pytest.approx(2 * 4e-6 / 60e-6 * ratio)


def test_quad_size_from_record(tmp_path):
    assert fitreport.quad_size() == pytest.approx((0.95e-6, 4e-6, 2))
    record = tmp_path / "sizing.toml"
    record.write_text("[device.tail]\nw_um = 16.0\nl_um = 1.0\nng = 4\n")
    with pytest.raises(KitError, match="no quad"):
        fitreport.quad_size(record)


def test_measure_needs_both_devices(tmp_path):
    with pytest.raises(KitError, match="sg13_lv_pmos"):
        fitreport.measure([corner("tt")], {"sg13_lv_nmos": SQUARE["sg13_lv_nmos"]}, id_min=1e-6, id_max=8e-6,
                          workdir=tmp_path)
    assert not any(tmp_path.iterdir())


# WORST CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_largest_departure_either_order(order):
    fits = synthetic().square["sg13_lv_nmos"]
    pair = [("tt@27", dataclasses.replace(fits["tt@27"], peak=0.012)),
            ("slow_hot@125", dataclasses.replace(fits["slow_hot@125"], peak=0.018))][::order]
    assert fitreport.largest_departure(dict(pair)) == "slow_hot@125"


@pytest.mark.parametrize("order", [1, -1])
def test_least_early_either_order(order):
    low = EarlyFit("sg13_lv_nmos", None, LENGTHS, (4.0, 4.4, 5.0, 5.8), 2e-6, 0.5)
    high = EarlyFit("sg13_lv_nmos", None, LENGTHS, (3.9, 4.5, 5.1, 5.9), 2e-6, 0.5)
    pair = [("tt@-40", low), ("tt@125", high)][::order]
    assert fitreport.least_early(dict(pair), 2e-6) == "tt@-40"
    assert fitreport.least_early(dict(pair), 1e-6) == "tt@125"


@pytest.mark.parametrize("order", [1, -1])
def test_furthest_ratio_either_order(order):
    above = QuadSweep(None, 60e-6, (0.1, 0.2), (3.24e-6, 6.0e-6), (0.2, 0.2))  # ratio 1.08 at 0.1 V
    below = QuadSweep(None, 60e-6, (0.1, 0.2), (2.73e-6, 6.0e-6), (0.2, 0.2))  # ratio 0.91 at 0.1 V
    pair = [("hot", above), ("cold", below)][::order]
    assert fitreport.furthest_ratio(dict(pair), 0.1) == "cold"
    with pytest.raises(FitError, match="no corners"):
        fitreport.furthest_ratio({}, 0.1)


# TEXT

def test_report_holds_every_point():
    text = fitreport.report(synthetic())
    for name in ("tt", "slow_hot"):
        for temp in ("-40", "27", "125"):
            rows = [line for line in text.splitlines() if line.split()[:2] in ([name, temp], [name, temp + "*"])]
            assert len(rows) == 5  # two square-law tables, two Early tables, the quad
    starts = [line.split()[:2] for line in text.splitlines()]
    assert ["slow_hot", "125*"] in starts and ["tt", "27*"] in starts and ["tt", "125*"] not in starts
    assert "ratio 0.13 V" in text


def test_report_refuses_a_fit_without_its_worst_error():
    fits = synthetic()
    fits.square["sg13_lv_pmos"]["tt@27"] = dataclasses.replace(fits.square["sg13_lv_pmos"]["tt@27"], peak=None)
    with pytest.raises(FitError, match="tt@27 carries no worst error"):
        fitreport.report(fits)


def test_summary_at_own_temperature():
    fits = synthetic()
    text = fitreport.summary(fits)
    assert text.splitlines()[0] == ".. generated by lavgyro fit; run it again, do not edit"
    cells = [line.strip().removeprefix("* - ").removeprefix("- ") for line in text.splitlines() if "- " in line]
    row = cells[cells.index("slow_hot"):][:12]
    nmos = fits.square["sg13_lv_nmos"]["slow_hot@125"]
    vb = fitreport.tuned_vb(nmos.k_prime * 0.2, corner("slow_hot"))
    assert row[1] == f"{nmos.k_prime * 1e6:.1f}"
    assert row[3] == f"{fits.early['sg13_lv_nmos']['slow_hot@125'].at(2e-6):.2f}"
    assert row[9:11] == [f"{vb:.3f}", f"{1.05 - 0.2 * vb:.3f}"]


def test_summary_fails_past_the_swept_vb():
    fits = synthetic()
    name = "tt@27"
    sweep = fits.quad[name]
    fits.quad[name] = dataclasses.replace(sweep, k=sweep.k / 3)  # tuned VB near 0.4 V
    with pytest.raises(FitError, match="outside the swept"):
        fitreport.summary(fits)


# FILES

def test_write_report_figures_and_summary(tmp_path):
    fits = synthetic()
    written = fitreport.write(fits, tmp_path / "fit", doc=tmp_path / "device_fit.rst")
    assert [path.name for path in written] == ["report.rst", "tt.png", "slow_hot.png", "device_fit.rst"]
    assert (tmp_path / "fit" / "tt.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert fitreport.write(fits, tmp_path / "again")[-1].name == "slow_hot.png"
