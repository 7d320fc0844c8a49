import math
import subprocess
from pathlib import Path

import pytest

from lavgyro import transconductor as tc
from lavgyro.devices import FitError, SquareLawFit, resistance
from lavgyro.kit import ROOT, Corner, KitError, corners

CORNERS = corners()

# fitted K' (A/V2 per square) and VT of sg13_lv_nmos at W 0.5 um, L 2 um, vsb 0.15 V
FITS = {
    "tt": (300.6e-6, 0.236), "slow_hot": (165.6e-6, 0.203), "slow_cold": (426.7e-6, 0.337),
    "fast_cold": (463.5e-6, 0.235), "fast_hot": (177.6e-6, 0.101), "sf_cold": (435.4e-6, 0.311),
    "fs_cold": (453.7e-6, 0.260),
}
# one rppd segment 0.5 um wide at 20 um and 30 um, ohms
SHIFT = {
    "tt": (10296, 15374), "slow_hot": (11528, 17228), "slow_cold": (11214, 16746),
    "fast_cold": (9202, 13728), "fast_hot": (9455, 14119), "sf_cold": (10208, 15237),
    "fs_cold": (10208, 15237),
}


def fits(**changes):
    table = {name: SquareLawFit(k_prime=k, vt=vt, rms=0, id_min=1e-6, id_max=8e-6, points=10)
             for name, (k, vt) in FITS.items()}
    table.update(changes)
    return table


def shift():
    return {name: ((20e-6, short), (30e-6, long)) for name, (short, long) in SHIFT.items()}


# EQUATIONS BY HAND

def test_input_range_by_hand():
    # ISS 2 uA, K 60 uA/V2, VB 0.136 V: sqrt(4/60 - 0.75 * 0.136^2) - 0.068
    assert tc.input_range(2e-6, 60e-6, 0.136) == pytest.approx(0.16177, abs=1e-5)


def test_input_range_takes_half_the_tail():
    k, vb = 60e-6, 0.136
    tail = tc.tail_current(k, vb)
    sizing = tc.size(fits(), shift(), CORNERS)
    point = next(point for point in sizing.points if point.name == "tt")
    assert point.input_range == pytest.approx(tc.input_range(point.tail / 2, point.k, point.vb))
    assert point.input_range < tc.input_range(point.tail, point.k, point.vb)
    assert tail == pytest.approx(2 * k * 0.18**2 + 4 * 4e-6 * 0.18 + 2 * 4e-6 * vb)


def test_input_range_just_past_its_end():
    # the root closes at VB^2 = 8 ISS / (3 K)
    iss, k = 2e-6, 60e-6
    edge = math.sqrt(8 * iss / (3 * k))
    assert tc.input_range(iss, k, edge * 0.999) < 0
    with pytest.raises(tc.RangeError, match="no input range"):
        tc.input_range(iss, k, edge * 1.001)


@pytest.mark.parametrize("iss, k, vb", [(0, 60e-6, 0.1), (2e-6, -1, 0.1), (2e-6, 60e-6, 0)])
def test_input_range_refuses_non_positive(iss, k, vb):
    with pytest.raises(tc.RangeError, match="positive"):
        tc.input_range(iss, k, vb)


def test_law_coefficients_by_hand():
    # (0.225 / 0.75)^2 = 0.09, so nk = 4 * 0.18^2 / 0.09 = 1.44
    nk, ic, nv = tc.law_coefficients()
    assert nk == pytest.approx(1.44)
    assert ic == pytest.approx(4 * 4 * 0.18)
    assert nv == pytest.approx(8.0)


def test_unit_capacitor_by_hand():
    # 4 uA/V over 2 pi 1 MHz is 0.6366 pF, and a 20.5 um square gives 630.4 + 3.3 fF
    side = tc.unit_side(4e-6 / (2 * math.pi * 1e6))
    assert side == pytest.approx(20.5e-6)
    assert tc.unit_capacitance(side) == pytest.approx(633.66e-15, rel=1e-4)


def test_phase_lead_by_hand():
    # 2 pi 1 MHz * 50 kohm * 10 fF * 0.15 / 0.1
    assert tc.phase_lead(50e3, 10e-15, 0.1, v3=0.15) == pytest.approx(4.712e-3, rel=1e-3)


def test_vb_ceiling_by_hand():
    # 0.74 - 0.2 - 0.1 - 4 * 34.3 mV at 125 C
    assert tc.vb_ceiling(0.2, 125) == pytest.approx(0.74 - 0.2 - 0.1 - 0.13722, abs=1e-4)


# RANGE

def test_margins_pick_the_nearest_end_in_both_orders():
    found, worst = tc.margins({"a": 0.05, "b": 0.28}, 0.03, 0.30)
    assert worst == "b" and found["b"] == pytest.approx(0.02)
    found, worst = tc.margins({"a": 0.28, "b": 0.05}, 0.03, 0.30)
    assert worst == "a"
    found, worst = tc.margins({"a": 0.04, "b": 0.20}, 0.03, 0.30)
    assert worst == "a" and found["a"] == pytest.approx(0.01)


def test_margins_just_past_each_end():
    found, worst = tc.margins({"low": 0.0299, "mid": 0.1}, 0.03, 0.30)
    assert worst == "low" and found["low"] < 0
    found, worst = tc.margins({"high": 0.3001, "mid": 0.1}, 0.03, 0.30)
    assert worst == "high" and found["high"] < 0
    found, _ = tc.margins({"low": 0.0301, "high": 0.2999}, 0.03, 0.30)
    assert min(found.values()) > 0


def test_margins_refuse_a_falling_range():
    with pytest.raises(tc.RangeError, match="does not rise"):
        tc.margins({"a": 0.1}, 0.3, 0.03)
    with pytest.raises(tc.RangeError, match="no corner"):
        tc.margins({}, 0.03, 0.3)


# SIZING

def test_size_puts_tt_at_its_target():
    sizing = tc.size(fits(), shift(), CORNERS)
    vb = {point.name: point.vb for point in sizing.points}
    assert sizing.quad_w == pytest.approx(0.4e-6)
    assert vb["tt"] == pytest.approx(tc.VB_TT, rel=0.01)
    assert max(vb, key=vb.get) == "slow_hot" and min(vb, key=vb.get) == "fast_cold"
    assert sizing.vb_min < vb["fast_cold"] and vb["slow_hot"] < sizing.vb_max


def test_size_keeps_rb_within_its_limit():
    sizing = tc.size(fits(), shift(), CORNERS)
    tt = next(point for point in sizing.points if point.name == "tt")
    # one more grid step on each of the four segments would pass the limit
    assert tt.rb <= tc.RB_MAX
    assert tt.rb + tc.SHIFT_SEGMENTS * (SHIFT["tt"][1] - SHIFT["tt"][0]) / 10e-6 * tc.SHIFT_STEP > tc.RB_MAX


def test_size_refuses_a_corner_outside_the_range():
    # slow_hot's K cut by 15 % needs a VB above the headroom ceiling
    slow = SquareLawFit(k_prime=0.85 * 165.6e-6, vt=0.203, rms=0, id_min=1e-6, id_max=8e-6, points=10)
    with pytest.raises(tc.RangeError, match="slow_hot"):
        tc.size(fits(slow_hot=slow), shift(), CORNERS)


def test_size_needs_every_corner():
    table = fits()
    del table["fast_hot"]
    with pytest.raises(KitError, match="fast_hot"):
        tc.size(table, shift(), CORNERS)


def test_nokit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        tc.fit_inputs(CORNERS, tmp_path, kit="nokit")


def test_garbled_resistor_sweep_fails():
    with pytest.raises(FitError, match="does not rise"):
        resistance([0.05, 0.1, 0.15], [3e-6, 2e-6, 1e-6])
    with pytest.raises(FitError, match="NaN"):
        resistance([0.05, 0.1, 0.15], [1e-6, float("nan"), 3e-6])


def test_resistance_by_hand():
    assert resistance([0.05, 0.1, 0.15], [1e-6, 2e-6, 3e-6]) == pytest.approx(50e3)


# WINDOW

def window(gm=4e-6, fc=1e6, **changes):
    return tc.window(fits(**changes), shift(), CORNERS, gm=gm, fc=fc)


def test_window_low_end_by_hand():
    # two 0.15 um fingers less half the 10 nm grid, at K' 300.6 uA/V2 and VB 0.133 V over 2 um
    found = window()
    assert found.gm_low.value == pytest.approx(300.6e-6 * 0.133 * 0.295e-6 / 4e-6, rel=1e-9)
    assert "least quad finger" in found.gm_low.reason


def test_window_phase_end_by_hand():
    # fc (COX W L + 5 fF) RB 2 pi v3 at fast_cold must stay below VB PHASE_MAX, VB = 0.133 Cwcs/Ctt K'tt/K'fc
    found = window()
    rb = tc.shift_resistance(shift(), "fast_cold", tc.shift_length(shift()))
    vb = 0.133 * 0.9 * 300.6e-6 / 463.5e-6
    cg = tc.COX * 0.4e-6 * 2e-6 + 5e-15
    assert found.fc_high.value == pytest.approx(vb * 0.015 / (2 * math.pi * rb * 0.18 * cg), rel=1e-3)
    assert "phase budget" in found.fc_high.reason and "fast_cold" in found.fc_high.reason


def test_window_tail_end_by_hand():
    # slow_hot: headroom 0.74 - VT - v3 - VB, tail per gm 4 v3^2 / VB' + 4 v3 + 2 VB' with VB' = VB / 1.1
    found = window()
    vb = 0.133 * 1.1 * 300.6e-6 / 165.6e-6
    headroom = 0.74 - 0.203 - 0.18 - vb
    per_gm = 2 * (2 * 1.1 / vb) * 0.18**2 + 4 * 1.1 * 0.18 + 2 * 1.1 * vb
    assert found.gm_high.value == pytest.approx(headroom**2 * 165.6e-6 * 16 / (2 * per_gm), rel=1e-9)
    assert "tail sink's headroom at slow_hot" in found.gm_high.reason


def test_window_picks_the_lower_high_end_in_both_orders():
    # a slow_hot with more K lifts the tail's end above the phase budget's, and the phase budget then sets it
    tail_first = window()
    assert "tail sink" in tail_first.gm_high.reason
    loose = SquareLawFit(k_prime=3 * 165.6e-6, vt=0.203, rms=0, id_min=1e-6, id_max=8e-6, points=10)
    phase_first = window(slow_hot=loose)
    assert phase_first.gm_high.reason != tail_first.gm_high.reason
    assert phase_first.gm_high.value > tail_first.gm_high.value


@pytest.mark.parametrize("gm, fc, words", [
    (2.9e-6, 1e6, "gm 2.9 uA/V lies below the window"),
    (5.9e-6, 1e6, "gm 5.9 uA/V lies above the window"),
    (4e-6, 2.1e6, "lies above the window"),
    (4e-6, 70e3, "above the window 2.95 to 3.72 uA.V that xquad can size at fc 70 kHz, set at this end by the largest cap_cmim"),
    (4e-6, 10e6, "fc 10 MHz lies above the window"),
])
def test_window_just_past_each_end(gm, fc, words):
    with pytest.raises(tc.WindowError, match=words):
        window(gm, fc).check()


@pytest.mark.parametrize("gm, fc", [(3.0e-6, 1e6), (5.6e-6, 1e6), (4e-6, 1.9e6), (4e-6, 80e3)])
def test_window_just_inside_each_end_sizes(gm, fc):
    window(gm, fc).check()
    tc.size(fits(), shift(), CORNERS, gm=gm, fc=fc)


def test_size_agrees_with_the_phase_end():
    edge = window().fc_high.value
    tc.size(fits(), shift(), CORNERS, fc=edge * 0.99)
    with pytest.raises(tc.RangeError, match="fast_cold"):
        tc.size(fits(), shift(), CORNERS, fc=edge * 1.01)


@pytest.mark.parametrize("gm, fc", [(0.0, 1e6), (-4e-6, 1e6), (4e-6, float("nan")), (4e-6, float("inf"))])
def test_window_refuses_garbled_input(gm, fc):
    with pytest.raises(tc.WindowError, match="must be a positive number"):
        window(gm, fc)


def test_size_refuses_a_quad_below_the_least_finger():
    with pytest.raises(tc.WindowError, match="least 0.15 um"):
        tc.size(fits(), shift(), CORNERS, gm=2.0e-6)


# FILES

def test_files_say_they_are_generated():
    texts = tc.files(tc.size(fits(), shift(), CORNERS))
    assert sorted(path.as_posix() for path in texts) == [
        "design/vb_range.spice", "design/xquad_bench.spice", "design/xquad_sizing.toml"]
    for text in texts.values():
        assert "generated by lavgyro design" in text.splitlines()[0]


@pytest.mark.ngspice
def test_sizing_rebuilds_the_committed_files(tmp_path):
    nmos, shift_r = tc.fit_inputs(CORNERS, tmp_path)
    for path, text in tc.files(tc.size(nmos, shift_r, CORNERS)).items():
        assert text == (ROOT / path).read_text(), path


# SECOND SIMULATION

@pytest.mark.ngspice
def test_prediction_against_the_cell_bench(tmp_path):
    # the tool's VB and unit capacitor at tt against the tuned cell bench on the schematic
    tt = [corner for corner in CORNERS if corner.name == "tt"]
    nmos, shift_r = tc.fit_inputs(tt, tmp_path)
    predicted = tc.size(nmos, shift_r, tt).points[0]
    result = subprocess.run(["signoff", "sim", "signoff/xquad.toml", "cell", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    line = next(line for line in result.stdout.splitlines() if line.startswith("cell tt:"))
    figures = dict(item.split("=") for item in line.split(":", 1)[1].replace(" ", "").split(","))
    assert float(figures["cu_ff"]) == pytest.approx(predicted.cu * 1e15, rel=0.005)
    assert float(figures["vb_v"]) == pytest.approx(predicted.vb, rel=0.10)
