from pathlib import Path

import numpy as np
import pytest

from lavgyro import spice
from lavgyro.devices import (
    COLUMNS, FitError, SquareLawFit, fit_corners, fit_square_law, format_table, sweep, worst,
)
from lavgyro.kit import Corner, KitError, corner
from lavgyro.spice import SpiceError, read_table

CASES = Path(__file__).resolve().parent / "cases"
W, L = 0.5e-6, 2e-6
ID_MIN, ID_MAX = 1e-6, 8e-6
VGS = np.arange(241) * 0.005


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
