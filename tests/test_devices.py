from pathlib import Path

import numpy as np
import pytest

from lavgyro import devices, spice
from lavgyro import transconductor as tc
from lavgyro.devices import (
    COLUMNS, EarlyFit, FitError, QuadSweep, SquareLawFit, early_corners, early_voltage, fit_corners,
    fit_square_law, format_table, grid, quad_corners, sweep, worst,
)
from lavgyro.kit import Corner, KitError, corner, corners
from lavgyro.spice import SpiceError, read_table

CASES = Path(__file__).resolve().parent / "cases"
W, L = 0.5e-6, 2e-6
ID_MIN, ID_MAX = 1e-6, 8e-6
VGS = np.arange(241) * 0.005
VDS = np.arange(241) * 0.005
LENGTHS = (1e-6, 2e-6, 4e-6, 8e-6)
EARLY = dict(w_over_l=0.2, current=2e-6, vds=0.5)
QUAD = dict(tail=tc.tail_current, w=0.4e-6, l=2e-6, ng=2, vcm=0.74)


def square_law(vgs, k_prime=300e-6, vt=0.25):
    # exponential tail below VT keeps the current positive and rising
    overdrive = vgs - vt
    tail = 1e-12 * np.exp(np.minimum(overdrive, 0) / 0.04)
    return np.where(overdrive > 0, k_prime / 2 * (W / L) * overdrive**2, tail)


def two_point(vgs, id, low=ID_MIN, high=ID_MAX):
    """K' and VT by hand from the sqrt(id) slope between two currents."""
    v_low, v_high = np.interp([low, high], id, vgs)
    slope = (np.sqrt(high) - np.sqrt(low)) / (v_high - v_low)
    return 2 * slope**2 * L / W, v_low - np.sqrt(low) / slope


def fit(vgs, id, id_min=ID_MIN, id_max=ID_MAX):
    return fit_square_law(vgs, id, w=W, l=L, id_min=id_min, id_max=id_max)


@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    return sweep("sg13_lv_nmos", W, L, corner("tt"), vsb=0.15, vds=0.5, workdir=tmp_path_factory.mktemp("tt"))


# FIT

def test_fit_recovers_square_law():
    id = square_law(VGS)
    result = fit(VGS, id)
    assert result.k_prime == pytest.approx(300e-6, rel=1e-9)
    assert result.vt == pytest.approx(0.25, abs=1e-9)
    assert result.rms < 1e-9
    assert result.points == np.count_nonzero((id >= ID_MIN) & (id <= ID_MAX))


def test_fit_needs_four_points():
    id = square_law(VGS)
    k = np.flatnonzero(id > ID_MIN)[0]
    assert fit(VGS, id, id[k], id[k + 3]).points == 4
    with pytest.raises(FitError, match="3 points"):
        fit(VGS, id, id[k], id[k + 2])


def test_fit_window_beyond_sweep():
    id = square_law(VGS)
    with pytest.raises(FitError, match="short of the window"):
        fit(VGS, id, ID_MIN, id[-1] * 1.001)
    with pytest.raises(FitError, match="short of the window"):
        fit(VGS, id, id[0] * 0.999, ID_MAX)


def test_fit_worst_error_by_hand():
    vgs = VGS[VGS > 0.3]
    id = square_law(vgs) * (1 + 0.02 * (vgs - 0.6))
    result = fit(vgs, id)
    inside = (id >= ID_MIN) & (id <= ID_MAX)
    slope, intercept = np.polyfit(vgs[inside], np.sqrt(id[inside]), 1)
    error = np.abs(slope * vgs[inside] + intercept - np.sqrt(id[inside])) / np.sqrt(id[inside])
    assert result.peak == pytest.approx(error.max(), rel=1e-9)
    assert result.rms < result.peak


def test_fit_refuses_bad_sweeps():
    id = square_law(VGS)
    k = np.flatnonzero(id > 3e-6)[0]

    bumped = id.copy()
    bumped[k] = id[k + 1] * 1.01
    with pytest.raises(FitError, match="not monotonic"):
        fit(VGS, bumped)
    with pytest.raises(FitError, match="non-positive"):
        fit(VGS, np.where(VGS < 0.1, 0.0, id))
    with pytest.raises(FitError, match="NaN"):
        fit(VGS, np.where(VGS == VGS[k], np.nan, id))
    with pytest.raises(FitError, match="negative"):
        fit(VGS, id[::-1])


# TEMPERATURE GRID

def test_grid_covers_every_corner_and_temperature():
    signoff = corners()
    points = grid(signoff)
    assert len(points) == 21
    assert [point.name for point in points[:3]] == ["tt@-40", "tt@27", "tt@125"]
    slow_hot = next(point for point in points if point.name == "slow_hot@125")
    assert slow_hot == Corner("slow_hot@125", "ss", 1.08, 125.0, "wcs", "wcs")
    assert all(any(point.name == f"{corner.name}@{corner.temp:g}" for point in points) for corner in signoff)


def test_grid_keeps_a_corner_temperature_off_the_grid():
    warm = Corner(name="warm", process="tt", vdd=1.2, temp=85)
    assert [point.temp for point in grid([warm])] == [-40, 27, 85, 125]


# EARLY VOLTAGE

def linear_drain(vds, va=5.0, i0=2e-6 / 1.1):
    return i0 * (1 + vds / va)


def test_early_voltage_by_hand():
    # id = I0 (1 + vds/V0) gives ID/gds = V0 + vds at the bias
    id = linear_drain(VDS)
    assert early_voltage(VDS, id, np.full_like(VDS, 0.3), at=0.5, current=2e-6) == pytest.approx(5.5, rel=0.01)
    id = 1e-6 * np.exp(VDS / 8.0)
    assert early_voltage(VDS, id, np.full_like(VDS, 0.3), at=0.4, current=id[80]) == pytest.approx(8.0, rel=0.01)


def test_early_voltage_just_outside_saturation():
    id = linear_drain(VDS, i0=1.0)
    vdsat = np.full_like(VDS, 0.301)
    early_voltage(VDS, id, vdsat, at=0.355, current=linear_drain(0.355, i0=1.0))
    with pytest.raises(FitError, match="outside saturation"):
        early_voltage(VDS, id, vdsat, at=0.35, current=linear_drain(0.35, i0=1.0))


def test_early_voltage_refuses_bad_bias():
    id = linear_drain(VDS)
    vdsat = np.full_like(VDS, 0.3)
    with pytest.raises(FitError, match="not the set"):
        early_voltage(VDS, id, vdsat, at=0.5, current=2.03e-6)
    with pytest.raises(FitError, match="reach"):
        early_voltage(VDS, id, vdsat, at=VDS[-1] - 0.015, current=linear_drain(VDS[-1] - 0.015))
    with pytest.raises(FitError, match="not positive"):
        early_voltage(VDS, id[::-1], vdsat, at=0.5, current=id[::-1][100])
    with pytest.raises(FitError, match="NaN"):
        early_voltage(VDS, np.where(VDS == 0.6, np.nan, id), vdsat, at=0.5, current=2e-6)


def test_early_fit_at_swept_lengths():
    fit = EarlyFit("sg13_lv_nmos", None, LENGTHS, (4.0, 5.0, 6.0, 7.0), 2e-6, 0.5)
    assert fit.at(2e-6) == pytest.approx(5.0)
    assert fit.at(np.sqrt(2) * 1e-6) == pytest.approx(np.sqrt(20))
    assert fit.at(8.07e-6) == pytest.approx(7.0)
    assert fit.at(0.991e-6) == pytest.approx(4.0)
    with pytest.raises(FitError, match="L = 8.09 um"):
        fit.at(8.09e-6)
    with pytest.raises(FitError, match="L = 0.989 um"):
        fit.at(0.989e-6)


def test_early_fit_refuses_bad_lengths():
    with pytest.raises(FitError, match="do not rise"):
        EarlyFit("sg13_lv_nmos", None, (2e-6, 1e-6), (5.0, 4.0), 2e-6, 0.5)
    with pytest.raises(FitError, match="two or more"):
        EarlyFit("sg13_lv_nmos", None, (2e-6,), (5.0,), 2e-6, 0.5)
    with pytest.raises(FitError, match="not all positive"):
        EarlyFit("sg13_lv_nmos", None, (1e-6, 2e-6), (5.0, -1.0), 2e-6, 0.5)


def replay(monkeypatch, case):
    """run_decks replaced by a read of a captured output, one copy per deck."""
    def run(decks, workdir, jobs=2, kit="ihp-sg13g2"):
        return [read_table(CASES / case, deck.columns, deck.rows) for deck in decks]
    monkeypatch.setattr(devices, "run_decks", run)


def test_early_corners_from_captured_sweep(tmp_path, monkeypatch):
    replay(monkeypatch, "early_sweep_nmos_tt.txt")
    fits = early_corners("sg13_lv_nmos", LENGTHS[::-1], [corner("tt")], workdir=tmp_path, **EARLY)
    fit = fits["tt"]
    assert fit.lengths == LENGTHS
    columns = ("v-sweep", *(f"id{i}" for i in range(4)), *(f"vdsat{i}" for i in range(4)))
    table = read_table(CASES / "early_sweep_nmos_tt.txt", columns, 241)
    k = 100
    assert table["v-sweep"][k] == pytest.approx(0.5)
    gds = (table["id1"][k + 1] - table["id1"][k - 1]) / 0.01
    assert fit.at(2e-6) == pytest.approx(table["id1"][k] / gds, rel=0.01)
    assert fit.va[0] < fit.va[1] < fit.va[2] < fit.va[3]


def test_early_corners_past_saturation_names_the_length(tmp_path, monkeypatch):
    replay(monkeypatch, "early_sweep_nmos_tt.txt")
    with pytest.raises(FitError, match="tt, L = 1 um: .*outside saturation"):
        early_corners("sg13_lv_nmos", LENGTHS, [corner("tt")], workdir=tmp_path, **dict(EARLY, vds=0.28))


def test_early_corners_refuse_narrow_devices(tmp_path):
    with pytest.raises(ValueError, match="narrower"):
        early_corners("sg13_lv_nmos", (0.5e-6, 1e-6), [corner("tt")], workdir=tmp_path, **EARLY)


@pytest.mark.parametrize("case, message", [("early_sweep_garbled.txt", "fields"), ("missing.txt", "no output")])
def test_early_corners_bad_output_fails(tmp_path, monkeypatch, case, message):
    replay(monkeypatch, case)
    with pytest.raises(SpiceError, match=message):
        early_corners("sg13_lv_nmos", LENGTHS, [corner("tt")], workdir=tmp_path, **EARLY)


# CROSS QUAD

def test_quad_ratio_by_hand():
    sweep = QuadSweep(corner=None, k=60e-6, vb=(0.1, 0.2), gm=(3.3e-6, 6.0e-6), vtail=(0.2, 0.15))
    assert sweep.ratio(0.1) == pytest.approx(3.3 / 3.0)
    assert sweep.ratio(0.15) == pytest.approx((1.1 + 1.0) / 2)
    with pytest.raises(FitError, match="VB = 0.201 V"):
        sweep.ratio(0.201)


def test_quad_corners_from_captured_sweep(tmp_path, monkeypatch):
    replay(monkeypatch, "quad_sweep_tt.txt")
    fits = {"tt": SquareLawFit(k_prime=300.6e-6, vt=0.236, rms=0, id_min=ID_MIN, id_max=ID_MAX, points=60)}
    sweeps = quad_corners(fits, [corner("tt")], workdir=tmp_path, **QUAD)
    assert sweeps["tt"].k == pytest.approx(300.6e-6 * 0.2)
    assert len(sweeps["tt"].vb) == 53
    assert 1.0 < sweeps["tt"].ratio(0.13) < 1.1
    with pytest.raises(KitError, match="no NMOS fit at slow_hot"):
        quad_corners(fits, [corner("tt"), corner("slow_hot")], workdir=tmp_path, **QUAD)


def test_quad_corners_missing_output_fails(tmp_path, monkeypatch):
    replay(monkeypatch, "missing.txt")
    fits = {"tt": SquareLawFit(k_prime=300.6e-6, vt=0.236, rms=0, id_min=ID_MIN, id_max=ID_MAX, points=60)}
    with pytest.raises(SpiceError, match="no output"):
        quad_corners(fits, [corner("tt")], workdir=tmp_path, **QUAD)


# OUTPUT FILES

def test_captured_sweep_fits_like_hand():
    table = read_table(CASES / "devices_sweep_tt.txt", COLUMNS, 241)
    vgs, id = table["v-sweep"], table["id"]
    k_hand, vt_hand = two_point(vgs, id)
    result = fit(vgs, id)
    assert result.k_prime == pytest.approx(k_hand, rel=0.1)
    assert result.vt == pytest.approx(vt_hand, abs=0.02)


def test_bad_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="not a number"):
        read_table(CASES / "devices_sweep_garbled.txt", COLUMNS, 241)
    with pytest.raises(SpiceError, match="240 rows, 241 expected"):
        short = tmp_path / "short.txt"
        short.write_text("\n".join((CASES / "devices_sweep_tt.txt").read_text().splitlines()[:-1]))
        read_table(short, COLUMNS, 241)
    with pytest.raises(SpiceError, match="header"):
        read_table(CASES / "devices_sweep_tt.txt", ("v-sweep", "id", "gm"), 241)
    with pytest.raises(SpiceError, match="no output"):
        read_table(tmp_path / "missing.txt", COLUMNS, 241)


# KIT AND SIMULATOR

def test_wrong_kit_runs_nothing(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        sweep("sg13_lv_nmos", W, L, corner("tt"), vsb=0.15, vds=0.5, workdir=tmp_path, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        fit_corners("sg13_lv_nmos", W, L, [corner("tt")], vsb=0.15, vds=0.5, id_min=ID_MIN, id_max=ID_MAX,
                    workdir=tmp_path, kit="nokit")
    assert not any(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    spice.simulator.cache_clear()
    try:
        with pytest.raises(SpiceError, match="ngspice is not on PATH"):
            sweep("sg13_lv_nmos", W, L, corner("tt"), vsb=0.15, vds=0.5, workdir=tmp_path)
    finally:
        spice.simulator.cache_clear()


@pytest.mark.ngspice
def test_ngspice_error_fails_with_log(tmp_path):
    unknown = Corner(name="tt_unknown", process="xx", vdd=1.2, temp=27)
    with pytest.raises(SpiceError, match="(?s)sg13_lv_nmos_tt_unknown.*mos_xx"):
        sweep("sg13_lv_nmos", W, L, unknown, vsb=0.15, vds=0.5, workdir=tmp_path)


# REAL SWEEPS

@pytest.mark.ngspice
def test_real_sweep_fits_like_hand(tt_sweep):
    vgs, id = tt_sweep
    assert len(vgs) == 241
    k_hand, vt_hand = two_point(vgs, id)
    result = fit(vgs, id)
    assert result.k_prime == pytest.approx(k_hand, rel=0.1)
    assert result.vt == pytest.approx(vt_hand, abs=0.02)
    assert 150e-6 < result.k_prime < 600e-6


@pytest.mark.ngspice
def test_real_window_past_reach_fails(tt_sweep):
    vgs, id = tt_sweep
    with pytest.raises(FitError, match="short of the window"):
        fit(vgs, id, ID_MIN, id.max() * 1.01)


@pytest.mark.ngspice
def test_real_early_voltage_and_quad_at_tt(tmp_path):
    tt = [corner("tt")]
    early = early_corners("sg13_lv_nmos", LENGTHS, tt, workdir=tmp_path / "early", **EARLY)
    assert 2 < early["tt"].at(2e-6) < 12
    fits = fit_corners("sg13_lv_nmos", W, L, tt, vsb=0.15, vds=0.5, id_min=ID_MIN, id_max=ID_MAX,
                       workdir=tmp_path / "square")
    quad = quad_corners(fits, tt, workdir=tmp_path / "quad", **QUAD)
    assert 0.7 < quad["tt"].ratio(0.13) < 1.3


@pytest.mark.ngspice
def test_fit_corners_in_parallel(tmp_path):
    chosen = [corner("tt"), corner("slow_hot")]
    fits = fit_corners("sg13_lv_nmos", W, L, chosen, vsb=0.15, vds=0.5, id_min=ID_MIN, id_max=ID_MAX,
                       workdir=tmp_path, jobs=2)
    assert list(fits) == ["tt", "slow_hot"]
    assert fits["slow_hot"].corner.temp == 125
    assert fits["slow_hot"].k_prime < fits["tt"].k_prime
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]


# REPORT

def make_fit(name, k_prime, vt):
    return SquareLawFit(k_prime=k_prime, vt=vt, rms=0.005, id_min=ID_MIN, id_max=ID_MAX, points=20,
                        corner=Corner(name=name, process="tt", vdd=1.2, temp=27))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least(order):
    fits = dict([("tt", make_fit("tt", 300e-6, 0.24)), ("slow_hot", make_fit("slow_hot", 160e-6, 0.20))][::order])
    assert worst(fits) == "slow_hot"
    assert worst(fits, "vt") == "slow_hot"
    fits["tt"] = make_fit("tt", 300e-6, 0.10)
    assert worst(fits, "vt") == "tt"


def test_format_table():
    text = format_table({"tt": make_fit("tt", 300.6e-6, 0.2363), "slow_hot": make_fit("slow_hot", 165.6e-6, 0.2031)})
    lines = text.splitlines()
    assert lines[0].split() == ["corner", "K", "uA/V2", "VT", "V", "rms", "%"]
    assert lines[1].split() == ["tt", "300.6", "0.236", "0.50"]
    assert lines[2].split() == ["slow_hot", "165.6", "0.203", "0.50"]
