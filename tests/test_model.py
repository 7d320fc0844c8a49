import math
import subprocess

import numpy as np
import pytest

from lavgyro import design, model
from lavgyro.devices import SquareLawFit
from lavgyro.kit import ROOT, KitError, corner

TT = corner("tt")
FIT = SquareLawFit(k_prime=300e-6, vt=0.236, rms=0, id_min=1e-6, id_max=8e-6, points=10)
SIZES = {"quad": (0.4e-6, 2e-6, 2)}  # the model takes only the quad's size from the sizing


def point(**values):
    base = dict(vgs=0.5, ids=1e-6, gm=20e-6, gds=0.5e-6, gmb=4e-6, sid=2e-25, sfl=1e-19, cgg=6e-15, cgs=5e-15,
                cdd=0.1e-15, cjd=0.1e-15, cjs=0.2e-15, cgsol=0.2e-15, cgdol=0.2e-15, vdss=0.2)
    base.update(values)
    return model.OpPoint(**base)


def sweep(scale=1.0):
    vgs = np.linspace(0.2, 0.8, 61)
    table = {"v-sweep": vgs, "ids": scale * 1e-6 * np.exp((vgs - 0.5) / 0.05)}
    for name in model.QUANTITIES[1:]:
        table[name] = vgs * 2
    return table


# OPERATING POINT

def test_interpolates_in_log_current():
    found = model.at_current(sweep(), 1e-6)
    assert found.vgs == pytest.approx(0.5, abs=1e-9)
    assert found.gm == pytest.approx(1.0, abs=1e-9)
    assert model.at_current(sweep(), math.exp(0.05 / 0.05) * 1e-6).vgs == pytest.approx(0.55, abs=1e-9)


def test_current_past_the_sweep_fails():
    table = sweep()
    top = table["ids"].max()
    assert model.at_current(table, top * 0.999).vgs < 0.8
    with pytest.raises(model.ModelError, match="outside the sweep"):
        model.at_current(table, top * 1.001)


def test_garbled_sweep_fails():
    table = sweep()
    table["ids"] = table["ids"].copy()
    table["ids"][10] = float("nan")
    with pytest.raises(model.ModelError, match="NaN"):
        model.at_current(table, 1e-6)
    table = sweep()
    table["ids"] = table["ids"][::-1].copy()
    with pytest.raises(model.ModelError, match="does not rise"):
        model.at_current(table, 1e-6)


def test_wrong_kit_fails(tmp_path):
    bias = model.Bias("sg13_lv_nmos", 1e-6, 1e-6, 1, 1e-6, 0.5, 0.0)
    with pytest.raises(KitError, match="nokit"):
        model.operating_points({"m1": bias}, TT, workdir=tmp_path, kit="nokit")


@pytest.mark.ngspice
def test_saturation_just_past_its_edge(tmp_path):
    # a device that needs about 0.12 V is refused at its own VDSAT and kept 30 mV above it
    bias = model.Bias("sg13_lv_nmos", 32e-6, 4e-6, 4, 3e-6, 0.4, 0.5)
    vdss = model.operating_points({"ncas": bias}, TT, workdir=tmp_path)["ncas"].vdss
    edge = vdss + model.SATURATION_MARGIN
    model.operating_points({"ncas": model.Bias(**{**bias.__dict__, "vds": edge + 0.03})}, TT, workdir=tmp_path)
    with pytest.raises(model.ModelError, match="outside saturation"):
        model.operating_points({"ncas": model.Bias(**{**bias.__dict__, "vds": edge - 0.03})}, TT, workdir=tmp_path)


# SQUARE LAW

def test_quad_overdrive_by_hand():
    # K 60 uA/V2, VB 0.13 V, tail 7.8 uA: a = (0.13 + sqrt(2 * 7.8 / 60 - 0.13^2)) / 2
    a = model.quad_overdrive(60e-6, 0.13, 7.8e-6)
    assert a == pytest.approx((0.13 + math.sqrt(0.26 - 0.0169)) / 2)
    assert 60e-6 * (a**2 + (a - 0.13) ** 2) == pytest.approx(7.8e-6)
    with pytest.raises(model.ModelError, match="cannot hold"):
        model.quad_overdrive(60e-6, 0.13, 0.4e-6)


# PREDICTION BY HAND

def points():
    return {
        "m1": point(gm=18e-6, gds=0.6e-6, sid=2e-25, sfl=1e-19),
        "m3": point(gm=10e-6, gds=0.25e-6, sid=1e-25, sfl=2e-20, cgg=5e-15),
        "ncas": point(gm=90e-6, gmb=10e-6, gds=3e-6, cgs=400e-15),
        "pcas": point(gm=120e-6, gmb=0, gds=0.6e-6),
        "load": point(gm=140e-6, gds=1.2e-6, sid=3e-24, sfl=5e-20),
        "sinkcas": point(),
        "sink": point(sid=6e-25, sfl=8e-21),
    }


def test_output_resistance_by_hand():
    found = model.predict(FIT, 0.13, 50e3, TT, points(), 10e-15, sizes=SIZES)
    quad = 1 / 0.85e-6
    r_n = 1 / 3e-6 + (1 + 100e-6 / 3e-6) * quad
    r_p = 1 / 0.6e-6 + (1 + 120e-6 / 0.6e-6) / 1.2e-6
    assert found.ro == pytest.approx(r_n * r_p / (r_n + r_p))
    assert found.gm == pytest.approx(300e-6 * 0.2 / 2 * 0.13)


def test_noise_by_hand():
    found = model.predict(FIT, 0.13, 50e3, TT, points(), 10e-15, sizes=SIZES)
    f = model.NOISE_FREQUENCY
    kt4 = 4 * model.BOLTZMANN * 300.15
    node = (2e-25 + 1e-19 / f) + (1e-25 + 2e-20 / f) + (3e-24 + 5e-20 / f) + 1e-10 * (kt4 * 50e3 + 2.5e9 * (6e-25 + 8e-21 / f))
    gm = 300e-6 * 0.2 / 2 * 0.13
    assert found.noise == pytest.approx(math.sqrt(node / (2 * gm**2)))


def test_phase_signs():
    # the zero leads and the drain pole lags; more drain capacitance lags more
    found = model.predict(FIT, 0.13, 50e3, TT, points(), 10e-15, sizes=SIZES)
    assert found.lead > 0 and found.lag > 0 and found.phase == pytest.approx(found.lead - found.lag)
    heavier = points()
    heavier["ncas"] = point(gm=90e-6, gmb=10e-6, gds=3e-6, cgs=800e-15)
    assert model.predict(FIT, 0.13, 50e3, TT, heavier, 10e-15, sizes=SIZES).lag > found.lag


# AGAINST THE CELL BENCH

@pytest.fixture(scope="module")
def bench():
    result = subprocess.run(["signoff", "sim", "signoff/xquad.toml", "cell", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    line = next(line for line in result.stdout.splitlines() if line.startswith("cell tt:"))
    return {key: float(value) for key, value in
            (item.split("=") for item in line.split(":", 1)[1].replace(" ", "").split(","))}


@pytest.fixture(scope="module")
def predicted(bench):
    _, found = design.model_predictions(["tt"], bench["vb_v"])
    return found["tt"]


@pytest.mark.ngspice
def test_gm_against_the_bench(bench, predicted):
    assert predicted.gm == pytest.approx(bench["gm_ua_v"] * 1e-6, rel=0.05)


@pytest.mark.ngspice
def test_output_resistance_against_the_bench(bench, predicted):
    simulated = 10 ** (bench["gain_db"] / 20) / (bench["gm_ua_v"] * 1e-6)
    assert predicted.ro == pytest.approx(simulated, rel=0.25)


@pytest.mark.ngspice
def test_phase_at_fc_against_the_bench(bench, predicted):
    assert predicted.phase * 1e3 == pytest.approx(bench["gm_phase_mrad"], rel=0.3)


@pytest.mark.ngspice
def test_noise_against_the_bench(bench, predicted):
    assert predicted.noise * 1e9 == pytest.approx(bench["noise_nv_rthz"], rel=0.25)


@pytest.mark.ngspice
def test_capacitance_against_the_bench(bench, predicted):
    assert predicted.c_in * 1e15 == pytest.approx(bench["cin_ff"], rel=0.3)
    assert predicted.c_out * 1e15 == pytest.approx(bench["cout_ff"], rel=0.3)


# BAD POINTS IN THE DESIGNER'S TERMS

FIXED_SIZES = {"quad": (0.4e-6, 2e-6, 2), "tail": (16e-6, 1e-6, 4), "ncas": (32e-6, 4e-6, 4),
               "pcas": (64e-6, 2e-6, 8), "load": (96e-6, 2e-6, 16), "sinkcas": (16e-6, 4e-6, 2),
               "sink": (24e-6, 4e-6, 2)}


def test_vb_past_the_shift_sinks_headroom_fails():
    # the shift sink's cascode sits between VCM - VB and DS: 0.74 - VB - 0.22 crosses zero at VB = 0.52 V
    model.biases(FIT, 0.51, 0.51 / 50e3, TT, FIXED_SIZES)
    with pytest.raises(model.ModelError, match="at VB 0.53 V sinkcas would have -10 mV across it"):
        model.biases(FIT, 0.53, 0.53 / 50e3, TT, FIXED_SIZES)


@pytest.mark.parametrize("change, words", [
    (dict(current=0.0), "m1 at tt would carry 0 uA"),
    (dict(vds=-0.01), "m1 at tt would have -10 mV across it"),
    (dict(w=0.0), "is not a device size"),
])
def test_unphysical_bias_is_named_in_plain_terms(change, words, tmp_path):
    bias = model.Bias(**{**model.Bias("sg13_lv_nmos", 1e-6, 1e-6, 1, 1e-6, 0.5, 0.0).__dict__, **change})
    with pytest.raises(model.ModelError, match=words) as raised:
        model.operating_points({"m1": bias}, TT, workdir=tmp_path)
    assert "Bias(" not in str(raised.value)


class Stated:
    vb_min, vb_max = 0.038, 0.300


@pytest.mark.parametrize("vb, noted", [(0.0379, True), (0.0381, False), (0.2999, False), (0.3001, True)])
def test_note_outside_the_stated_range(vb, noted):
    found = model.Prediction(corner="tt", vb=vb, ib=1e-6, rb=50e3, gm=4e-6, ro=30e6, gain_db=40, phase=0, lead=0,
                             lag=0, noise=0, c_in=0, c_out=0, c_shift=0, g_in=0, points={}, edges={})
    note = model.outside_range(found, Stated)
    assert (note is not None) == noted
    if noted:
        assert "0.038 to 0.300 V" in note
