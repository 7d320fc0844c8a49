import math
import subprocess

import numpy as np
import pytest

from lavgyro import design, model
from lavgyro import transconductor as tc
from lavgyro.devices import SquareLawFit
from lavgyro.kit import ROOT, KitError, corner
from lavgyro.spice import bench_figures

TT = corner("tt")
FIT = SquareLawFit(k_prime=300e-6, vt=0.236, rms=0, id_min=1e-6, id_max=8e-6, points=10)
SIZES = {"quad": (0.4e-6, 2e-6, 2)}  # the model takes only the quad's size from the sizing
OMEGA = 2 * math.pi * tc.FC
RUN_LOG = ROOT / "build/signoff/xquad.sim.cell/spec/cell/tt/run.log"


def point(**values):
    base = dict(vgs=0.5, ids=1e-6, gm=20e-6, gds=0.5e-6, gmb=4e-6, sid=2e-25, sfl=1e-19, cgg=6e-15, cgs=5e-15,
                cdd=0.1e-15, cdg=2e-15, cds=2e-15, css=4e-15, cjd=0.1e-15, cjs=0.2e-15, cgsol=0.2e-15,
                cgdol=0.2e-15, vdss=0.2)
    base.update(values)
    return model.OpPoint(**base)


def sweep(scale=1.0):
    vgs = np.linspace(0.2, 0.8, 61)
    table = {"v-sweep": vgs, "ids": scale * 1e-6 * np.exp((vgs - 0.5) / 0.05)}
    for name in model.QUANTITIES[1:]:
        table[name] = vgs * 2
    return table


def square_sweep(k, vt=0.25):
    vgs = np.linspace(vt + 0.01, 1.2, 941)
    table = {"v-sweep": vgs, "ids": k / 2 * (vgs - vt) ** 2}
    for name in model.QUANTITIES[1:]:
        table[name] = np.ones_like(vgs)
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


def test_current_at_a_vgs_by_hand():
    # 1 uA at 0.5 V and e-fold per 50 mV, so 12.5 mV up is exp(0.25) uA
    assert model.current_at(sweep(), 0.5125) == pytest.approx(1e-6 * math.exp(0.25))
    assert model.current_at(sweep(), 0.8) == pytest.approx(1e-6 * math.exp(6))
    with pytest.raises(model.ModelError, match="outside the sweep"):
        model.current_at(sweep(), 0.8001)
    with pytest.raises(model.ModelError, match="outside the sweep"):
        model.current_at(sweep(), 0.1999)
    table = sweep()
    table["ids"] = table["ids"].copy()
    table["ids"][30] = float("nan")
    with pytest.raises(model.ModelError, match="NaN"):
        model.current_at(table, 0.7)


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


# TAIL REFERENCE AND TAIL NODE

def test_reference_current_by_hand():
    # square law: VGS - VT = sqrt(2 I / K) on the narrow replica and a quarter of that on the wide one,
    # so 225 mV apart at I = (K / 2) (0.225 / 0.75)^2
    found = model.reference_current(square_sweep(100e-6), square_sweep(1600e-6), 0.225)
    assert found == pytest.approx(50e-6 * 0.3**2, rel=1e-4)


def test_reference_current_at_the_ends_of_the_sweep():
    # the replicas share currents from 16 * 50 uA/V2 * 0.01^2 to 50 uA/V2 * 0.95^2, where they lie
    # 0.75 * 0.04 = 30 mV and 0.75 * 0.95 = 712 mV apart
    one, wide = square_sweep(100e-6), square_sweep(1600e-6)
    model.reference_current(one, wide, 0.031)
    model.reference_current(one, wide, 0.711)
    for vov0 in (0.029, 0.713):
        with pytest.raises(model.ModelError, match="do not differ"):
            model.reference_current(one, wide, vov0)


def test_reference_current_with_the_replicas_swapped_fails():
    with pytest.raises(model.ModelError, match="do not differ"):
        model.reference_current(square_sweep(1600e-6), square_sweep(100e-6), 0.225)


def test_garbled_replica_sweep_fails():
    wide = square_sweep(1600e-6)
    wide["ids"][400] = float("nan")
    with pytest.raises(model.ModelError, match="NaN"):
        model.reference_current(square_sweep(100e-6), wide, 0.225)


def test_tail_span_ends_under_the_quad():
    # below the drains at 0.55 V while VB is small, below M3's gate at 0.72 - 1.5 VB above VB = 0.113 V
    assert model.tail_span(0.05, 0.5, "tt") == pytest.approx((0.01, 0.54))
    assert model.tail_span(0.2, 0.5, "tt") == pytest.approx((0.01, 0.41))
    # the span closes at 0.72 - 1.5 VB = 0.02 V, VB = 0.4667 V
    assert model.tail_span(0.466, 0.5, "tt")[1] == pytest.approx(0.011)
    with pytest.raises(model.ModelError, match="at VB 0.4675 V the quad leaves no room"):
        model.tail_span(0.4675, 0.5, "tt")


def test_crossing_picks_the_rows_around_the_turn():
    rows = [(0.1, -3e-6), (0.2, -1e-6), (0.3, 2e-6), (0.4, 5e-6)]
    assert model.crossing(rows, "tt") == (rows[1], rows[2])
    assert model.crossing(rows[1:], "tt") == (rows[1], rows[2])
    # a row exactly at the crossing closes the bracket
    rows = [(0.1, -1e-6), (0.2, 0.0), (0.3, 1e-6)]
    assert model.crossing(rows, "tt") == (rows[0], rows[1])


@pytest.mark.parametrize("excess", [(-3e-6, -2e-6, -1e-9), (1e-9, 2e-6, 3e-6), (2e-6, -1e-6, -3e-6), (-1e-6,), ()])
def test_no_crossing_fails(excess):
    rows = [(0.1 * (index + 1), value) for index, value in enumerate(excess)]
    with pytest.raises(model.ModelError, match="tail"):
        model.crossing(rows, "tt")


# BIAS OF EVERY DEVICE

FIXED_SIZES = {"quad": (0.4e-6, 2e-6, 2), "tail": (16e-6, 1e-6, 4), "ncas": (32e-6, 4e-6, 4),
               "pcas": (64e-6, 2e-6, 8), "load": (84e-6, 2e-6, 14), "ctl": (12e-6, 2e-6, 2),
               "ctlcas": (4e-6, 0.5e-6, 1), "sinkcas": (16e-6, 4e-6, 2), "sink": (24e-6, 4e-6, 2)}
QUAD = model.Quad(tail=8e-6, i1=3e-6, i3=1e-6, tail_v=0.15)


def test_biases_from_a_given_quad_by_hand():
    found = model.biases(QUAD, 0.13, 2.6e-6, TT, FIXED_SIZES, 0.5)
    assert (found["m1"].current, found["m3"].current, found["ncas"].current) == (3e-6, 1e-6, 4e-6)
    assert found["m1"].vsb == found["m3"].vsb == 0.15
    assert found["m1"].vds == pytest.approx(0.55 - 0.15)
    # a quarter of each load's current hangs on vcmfb, whatever the widths
    assert found["load"].current == pytest.approx(0.75 * 6.6e-6)
    assert found["ctl"].current == pytest.approx(0.25 * 6.6e-6)
    assert found["pcas"].vds == pytest.approx(1.2 - 0.17 - 0.72)
    assert found["sinkcas"].vds == pytest.approx(0.72 - 0.065 - 0.13 - 0.19)


def test_vb_past_the_shift_sinks_headroom_fails():
    # the chain's end sits at VCM - shift - VB, so the sink's cascode has 0.72 - 1.5 VB - 0.19 V across it
    model.biases(QUAD, 0.35, 0.35 / 50e3, TT, FIXED_SIZES, 0.5)
    with pytest.raises(model.ModelError, match="at VB 0.36 V sinkcas would have -10 mV across it"):
        model.biases(QUAD, 0.36, 0.36 / 50e3, TT, FIXED_SIZES, 0.5)


def test_tail_below_ground_fails():
    model.biases(model.Quad(8e-6, 3e-6, 1e-6, 0.001), 0.13, 2.6e-6, TT, FIXED_SIZES, 0.5)
    with pytest.raises(model.ModelError, match="tail would sit at -0.001 V"):
        model.biases(model.Quad(8e-6, 3e-6, 1e-6, -0.001), 0.13, 2.6e-6, TT, FIXED_SIZES, 0.5)


def test_tail_and_supply_of_a_prediction():
    bias = model.biases(QUAD, 0.13, 2.6e-6, TT, FIXED_SIZES, 0.5)
    found = prediction(0.13, biases=bias)
    assert found.tail == pytest.approx(8e-6)
    assert found.tail_v == 0.15
    assert found.supply == pytest.approx(2 * (4e-6 + 2.6e-6))


# SMALL SIGNAL BY HAND

def points():
    return {
        "m1": point(gm=18e-6, gds=0.6e-6, sid=2e-25, sfl=1e-19, cdg=9e-15),
        "m3": point(gm=10e-6, gds=0.25e-6, sid=1e-25, sfl=2e-20, cgg=5e-15, cdg=7e-15),
        "ncas": point(gm=90e-6, gmb=10e-6, gds=3e-6, css=170e-15, cds=100e-15),
        "pcas": point(gm=120e-6, gmb=0, gds=0.6e-6, css=300e-15, cds=180e-15),
        "load": point(gm=140e-6, gds=1.2e-6, sid=3e-24, sfl=5e-20, cjd=15e-15, cgdol=30e-15),
        "ctlcas": point(gm=20e-6, gmb=0, gds=0.2e-6),
        "ctl": point(gm=18e-6, gds=0.15e-6, sid=4e-25, sfl=1e-20),
        "sinkcas": point(gm=45e-6, gmb=5e-6, gds=1.2e-6, css=140e-15, cds=80e-15),
        "sink": point(gds=1.4e-6, sid=6e-25, sfl=8e-21),
    }


def predict(found=None, c_shift=12e-15, gate_segments=2):
    return model.predict(FIT, 0.13, 50e3, TT, found or points(), c_shift, sizes=SIZES, gate_segments=gate_segments,
                         segments=4)


def cascode_by_nodes(cascode, below_g, below_c):
    """Drain admittance over omega and the source-to-drain current gain at fc, from the two node equations
    of a cascode whose gate and bulk are held."""
    s = 1j * OMEGA
    gms = cascode.gm + cascode.gmb
    y_source = below_g + s * (below_c + cascode.css + cascode.cjs + cascode.cgsol)
    # drain driven by 1 V: the source node takes what the channel passes, gds (vd - vs) - gms vs
    vs = cascode.gds / (y_source + cascode.gds + gms)
    drain = cascode.gds * (1 - vs) - gms * vs + s * ((cascode.cdd + cascode.cjd + cascode.cgdol) + cascode.cds * vs)
    # 1 A drawn from the source node with the drain held
    vs = -1 / (y_source + cascode.gds + gms)
    gain = -(cascode.gds + gms) * vs + s * cascode.cds * vs
    return drain.imag / OMEGA, gain


def test_output_resistance_by_hand():
    found = predict()
    r_n = 1 / 3e-6 + (1 + 100e-6 / 3e-6) / 0.85e-6
    r_main = 1 / 0.6e-6 + (1 + 120e-6 / 0.6e-6) / 1.2e-6
    r_controlled = 1 / 0.2e-6 + (1 + 20e-6 / 0.2e-6) / 0.15e-6
    assert found.ro == pytest.approx(1 / (1 / r_n + 1 / r_main + 1 / r_controlled))
    assert found.gm == pytest.approx(300e-6 * 0.2 / 2 * 0.13)


@pytest.mark.parametrize("gate_segments", [0, 2, 3])
def test_noise_by_hand(gate_segments):
    found = predict(gate_segments=gate_segments)
    f = model.NOISE_FREQUENCY
    kt4 = 4 * model.BOLTZMANN * 300.15
    rb, ra = 50e3, 50e3 * gate_segments / 4
    node = (2e-25 + 1e-19 / f) + (1e-25 + 2e-20 / f) + (3e-24 + 5e-20 / f) + (4e-25 + 1e-20 / f)
    node += 10e-6**2 * kt4 * rb
    node += (18e-6 - 10e-6) ** 2 * kt4 * ra
    node += (18e-6 * ra - 10e-6 * (ra + rb)) ** 2 * (6e-25 + 8e-21 / f)
    # referred through (gm1 - gm3) / 2 = 4 uA/V
    assert found.noise == pytest.approx(math.sqrt(node / (2 * 4e-6**2)))


def test_elmore_by_hand():
    # two 1 kohm segments of 2 fF: 1 fF at each end of each, so nodes of 1, 2 + load, 1 + load fF
    assert model.elmore(2, 1e3, 2e-15, {1: 10e-15, 2: 3e-15}) == pytest.approx([0, 16e-12, 20e-12])
    assert model.elmore(2, 1e3, 2e-15, {1: 3e-15, 2: 10e-15}) == pytest.approx([0, 16e-12, 27e-12])
    # a load on the driven node delays nothing
    assert model.elmore(2, 1e3, 2e-15, {0: 50e-15, 2: 10e-15}) == pytest.approx([0, 13e-12, 24e-12])


def test_lead_by_hand():
    # with no gds in the sink's cascode, the chain's end carries the M3 gate and that cascode's drain alone
    found = points()
    found["sinkcas"] = point(gm=45e-6, gmb=5e-6, gds=0.0, css=140e-15, cds=80e-15)
    lead = predict(found, c_shift=18e-15).lead
    r, c = 50e3 / 4, 18e-15 / 6
    tap, end = 6.4e-15, 5.4e-15 + 0.4e-15
    # six segments with the M1 gate on node 2: the tap sees 10 segment capacitances through its two
    # resistors, the end 18
    delay_tap = r * (10 * c + 2 * end + 2 * tap)
    delay_end = r * (18 * c + 6 * end + 2 * tap)
    ahead = 10e-6 * delay_end - 18e-6 * delay_tap + (7e-15 + 0.2e-15) - (9e-15 + 0.2e-15)
    assert lead == pytest.approx(math.atan(OMEGA * ahead / 8e-6))


def test_lead_from_the_two_delays_in_both_orders():
    # more of the chain's load at its end delays M3 and leads; the same load at the tap delays M1 and lags
    heavy_end, heavy_tap = points(), points()
    heavy_end["m3"] = point(gm=10e-6, gds=0.25e-6, cgg=25e-15, cdg=7e-15)
    heavy_tap["m1"] = point(gm=18e-6, gds=0.6e-6, cgg=26e-15, cdg=9e-15)
    assert predict(heavy_end).lead > predict().lead > predict(heavy_tap).lead


def test_drain_pole_by_hand():
    found = predict()
    quad_c = 0.1e-15 + 0.2e-15 + 0.1e-15 + 0.2e-15
    source = quad_c + 170e-15 + 0.2e-15 + 0.2e-15
    lag = math.atan(OMEGA * 100e-15 / 103e-6) + math.atan(OMEGA * source / (0.85e-6 + 3e-6 + 100e-6))
    assert found.lag == pytest.approx(lag)
    assert found.phase == pytest.approx(found.lead - found.lag)
    _, gain = cascode_by_nodes(points()["ncas"], 0.85e-6, quad_c)
    assert found.lag == pytest.approx(-math.atan2(gain.imag, gain.real), rel=1e-3)


def test_more_drain_capacitance_lags_more():
    heavier = points()
    heavier["ncas"] = point(gm=90e-6, gmb=10e-6, gds=3e-6, css=340e-15, cds=100e-15)
    assert predict(heavier).lag > predict().lag > 0


def test_cascoded_resistance_by_hand():
    cascode = point(gm=100e-6, gmb=20e-6, gds=1e-6, css=0, cds=0)
    # 1 Mohm of its own, and 2 Mohm below it raised by 1 + 120 uS x 1 Mohm
    assert model.cascoded(cascode, 0.5e-6) == pytest.approx(1e6 + 121 * 2e6)
    assert model.cascoded(cascode, 1e-6) == pytest.approx(1e6 + 121 * 1e6)


def test_drain_capacitance_by_hand():
    cascode = points()["pcas"]
    # the source node: the load's 1.2 uS and 45.1 fF, the cascode's own 120.6 uS and 300.4 fF
    g, c = 1.2e-6 + 0.6e-6 + 120e-6, 45.1e-15 + 300e-15 + 0.2e-15 + 0.2e-15
    follow = 0.6e-6 * ((120e-6 + 0.6e-6) * c + 180e-15 * g) / g**2
    assert model.drain_capacitance(cascode, 1.2e-6, 45.1e-15) == pytest.approx(0.4e-15 + follow)
    by_nodes, _ = cascode_by_nodes(cascode, 1.2e-6, 45.1e-15)
    assert model.drain_capacitance(cascode, 1.2e-6, 45.1e-15) == pytest.approx(by_nodes, rel=1e-3)
    # without gds the drain does not move its source
    held = point(gm=120e-6, gmb=0, gds=0.0, css=300e-15, cds=180e-15)
    assert model.drain_capacitance(held, 1.2e-6, 45.1e-15) == pytest.approx(0.4e-15)


def test_node_capacitance_by_hand():
    found = predict()
    items = points()
    outputs = [cascode_by_nodes(items["ncas"], 0.85e-6, 0.6e-15)[0],
               cascode_by_nodes(items["pcas"], 1.2e-6, 45e-15)[0],
               cascode_by_nodes(items["ctlcas"], 0.15e-6, 0.3e-15)[0]]
    assert found.c_out == pytest.approx(sum(outputs), rel=1e-3)
    shifted = 5.4e-15 + cascode_by_nodes(items["sinkcas"], 1.4e-6, 0.3e-15)[0]
    assert found.c_in == pytest.approx(6.4e-15 + shifted + 12e-15, rel=1e-3)


# AGAINST THE CELL BENCH

@pytest.fixture(scope="module")
def bench():
    subprocess.run(["signoff", "sim", "signoff/xquad.toml", "cell", "--schematic", "--corner", "tt"],
                   cwd=ROOT, capture_output=True, text=True, check=True)
    return bench_figures(RUN_LOG)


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


@pytest.mark.ngspice
def test_tail_node_against_the_bench(bench, predicted):
    assert predicted.tail_v == pytest.approx(bench["tail_v"], abs=0.01)


@pytest.mark.ngspice
def test_supply_against_the_bench(bench, predicted):
    assert predicted.supply * 1e6 == pytest.approx(bench["idd_ua"], rel=0.05)


# BAD POINTS IN THE DESIGNER'S TERMS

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


def prediction(vb, **values):
    return model.Prediction(corner="tt", vb=vb, ib=1e-6, rb=50e3, gm=4e-6, ro=30e6, gain_db=40, phase=0, lead=0,
                            lag=0, noise=0, c_in=0, c_out=0, c_shift=0, g_in=0, points={}, edges={}, **values)


@pytest.mark.parametrize("vb, noted", [(0.0379, True), (0.0381, False), (0.2999, False), (0.3001, True)])
def test_note_outside_the_stated_range(vb, noted):
    note = model.outside_range(prediction(vb), Stated)
    assert (note is not None) == noted
    if noted:
        assert "0.038 to 0.300 V" in note


@pytest.mark.ngspice
def test_common_mode_control_against_the_bench(bench, predicted):
    # vcmfb reaches each output through one controlled load, and its line holds the gates of both
    controlled = predicted.points["ctl"]
    assert controlled.gm * 1e6 == pytest.approx(bench["cmfb_gm_ua_v"], rel=0.1)
    assert 2 * controlled.gate * 1e15 == pytest.approx(bench["cmfb_cap_ff"], rel=0.15)
