import math
import subprocess
from pathlib import Path

import pytest

from lavgyro import transconductor as tc
from lavgyro.devices import FitError, SquareLawFit, resistance
from lavgyro.kit import ROOT, Corner, KitError, corners
from lavgyro.spice import bench_figures

CORNERS = corners()

# fitted K' (A/V2 per square) and VT of sg13_lv_nmos at W 1 um, L 4 um, vsb 0.15 V
FITS = {
    "tt": (311.4e-6, 0.224), "slow_hot": (169.1e-6, 0.183), "slow_cold": (456.7e-6, 0.313),
    "fast_cold": (492.9e-6, 0.232), "fast_hot": (180.5e-6, 0.102), "sf_cold": (465.7e-6, 0.293),
    "fs_cold": (482.5e-6, 0.251),
}
A_VT = 3.9e-9  # V m, the kit's sg13_lv_nmos
UT_HOT = 8.617333e-5 * 398.15  # V at 125 C
# one rppd segment 0.5 um wide at 20 um and 30 um, ohms
SHIFT = {
    "tt": (10296, 15374), "slow_hot": (11528, 17228), "slow_cold": (11214, 16746),
    "fast_cold": (9202, 13728), "fast_hot": (9455, 14119), "sf_cold": (10208, 15237),
    "fs_cold": (10208, 15237),
}


def fit(k, vt):
    return SquareLawFit(k_prime=k, vt=vt, rms=0, id_min=1e-6, id_max=8e-6, points=10)


def fits(**changes):
    table = {name: fit(k, vt) for name, (k, vt) in FITS.items()}
    table.update({name: fit(*value) for name, value in changes.items()})
    return table


def size(**keywords):
    return tc.size(fits(**keywords.pop("fits", {})), shift(), CORNERS, a_vt=A_VT, **keywords)


def shift():
    return {name: ((20e-6, short), (30e-6, long)) for name, (short, long) in SHIFT.items()}


# EQUATIONS BY HAND

def test_input_range_by_hand():
    # ISS 2 uA, K 60 uA/V2, VB 0.136 V: sqrt(4/60 - 0.75 * 0.136^2) - 0.068
    assert tc.input_range(2e-6, 60e-6, 0.136) == pytest.approx(0.16177, abs=1e-5)


def test_input_range_takes_half_the_tail():
    k, vb = 60e-6, 0.136
    tail = tc.tail_current(k, vb)
    point = size().point("tt")
    assert point.input_range == pytest.approx(tc.input_range(point.tail / 2, point.k, point.vb))
    assert point.input_range < tc.input_range(point.tail, point.k, point.vb)
    assert tail == pytest.approx(2 * k * 0.2**2 + 4 * 4e-6 * 0.2 + 2 * 4e-6 * vb)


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
    # (0.225 / 0.75)^2 = 0.09, so nk = 4 * 0.2^2 / 0.09 = 1.778
    nk, ic, nv = tc.law_coefficients()
    assert nk == pytest.approx(1.7778, rel=1e-4)
    assert ic == pytest.approx(4 * 4 * 0.2)
    assert nv == pytest.approx(8.0)


def test_unit_capacitor_by_hand():
    # 4 uA/V over 2 pi 1 MHz is 0.6366 pF, and a 20.5 um square gives 630.4 + 3.3 fF
    side = tc.unit_side(4e-6 / (2 * math.pi * 1e6))
    assert side == pytest.approx(20.5e-6)
    assert tc.unit_capacitance(side) == pytest.approx(633.66e-15, rel=1e-4)


def test_phase_lead_by_hand():
    # 2 pi 1 MHz * 50 kohm * 10 fF * 0.15 / 0.1
    assert tc.phase_lead(50e3, 10e-15, 0.1, v3=0.15) == pytest.approx(4.712e-3, rel=1e-3)


def test_vb_ceiling_takes_the_lower_of_tail_and_chain_in_both_orders():
    # tail: (0.72 - VT - 0.1 - 2 UT) / 1.5, chain: (0.72 - 0.36) / 1.5
    tail = (0.72 - 0.2 - 0.1 - 2 * UT_HOT) / 1.5
    assert tc.vb_ceiling(0.2, 125, 0.5) == pytest.approx(tail, abs=1e-6)
    assert tail < 0.36 / 1.5
    assert tc.vb_ceiling(0.05, 125, 0.5) == pytest.approx(0.36 / 1.5, abs=1e-6)
    assert (0.72 - 0.05 - 0.1 - 2 * UT_HOT) / 1.5 > 0.36 / 1.5


def test_offset_floor_by_hand():
    # ten sigma of the difference of two 0.93/4 um devices at 3.9 mV um
    assert tc.offset_floor(A_VT, 0.93e-6) == pytest.approx(10 * 3.9e-3 * math.sqrt(2) / math.sqrt(0.93 * 4), rel=1e-9)


def test_m1_margin_and_tail_headroom_by_hand():
    assert tc.m1_margin(0.086, 0.102) == pytest.approx(0.086 + 0.102 - 0.17)
    assert tc.tail_headroom(0.112, 0.183, 0.224) == pytest.approx(0.72 - 0.112 - 0.183 - 0.2 - 0.224)


# GATE SHIFT

def shift_edge():
    """fast_hot VT at which one segment of shift just keeps M1 at its margin."""
    top = min(0.72 - 0.183 - 0.1 - 2 * UT_HOT, 0.36) / 1.25
    w_per_gm = 2 * 1.1 * 1.09 * 4e-6 / (169.1e-6 * top)
    vb = 2 * 0.9 * 4e-6 / (180.5e-6 * w_per_gm)
    return 0.17 + 0.01 - 0.25 * vb


def test_plan_takes_two_segments_and_puts_slow_hot_its_slack_below_the_top():
    found = tc.plan(fits(), {corner.name: corner for corner in CORNERS})
    assert found.gate_segments == 2
    assert found.vb_max == pytest.approx(min(0.72 - 0.183 - 0.1 - 2 * UT_HOT, 0.36) / 1.5, abs=1e-6)
    assert found.vb["slow_hot"] * 1.09 == pytest.approx(found.vb_max, rel=1e-9)


def test_plan_just_past_the_one_segment_edge():
    corners = {corner.name: corner for corner in CORNERS}
    edge = shift_edge()
    assert tc.plan(fits(fast_hot=(180.5e-6, edge + 0.001)), corners).gate_segments == 1
    assert tc.plan(fits(fast_hot=(180.5e-6, edge - 0.001)), corners).gate_segments == 2


def test_plan_refuses_when_no_shift_keeps_m1_saturated():
    with pytest.raises(tc.RangeError, match="no gate shift up to 4 segments keeps M1 saturated at fast_hot"):
        tc.plan(fits(fast_hot=(180.5e-6, -0.2)), {corner.name: corner for corner in CORNERS})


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

def test_size_states_the_range_of_the_shifted_cell():
    sizing = size()
    vb = {point.name: point.vb for point in sizing.points}
    assert sizing.quad_w == pytest.approx(0.95e-6) and sizing.gate_segments == 2
    assert max(vb, key=vb.get) == "slow_hot" and min(vb, key=vb.get) == "fast_cold"
    assert sizing.vb_min == pytest.approx(tc.offset_floor(A_VT, 0.95e-6))
    assert sizing.vb_min * 1.09 < vb["fast_cold"] and vb["slow_hot"] * 1.09 < sizing.vb_max
    assert sizing.point("fast_hot").shift == pytest.approx(0.5 * vb["fast_hot"])


def test_size_keeps_rb_within_its_limit():
    tt = size().point("tt")
    # one more grid step on each of the four segments would pass the limit
    assert tt.rb <= tc.RB_MAX
    assert tt.rb + tc.SHIFT_SEGMENTS * (SHIFT["tt"][1] - SHIFT["tt"][0]) / 10e-6 * tc.SHIFT_STEP > tc.RB_MAX


def test_size_just_past_the_offset_floor():
    # a coefficient of mismatch raised until ten sigma crosses fast_cold's VB
    sizing = size()
    edge = A_VT * sizing.point("fast_cold").vb / sizing.vb_min
    tc.size(fits(), shift(), CORNERS, a_vt=edge * 0.995)
    with pytest.raises(tc.RangeError, match="fast_cold: the sizing needs VB 0.062 V, outside the range 0.062"):
        tc.size(fits(), shift(), CORNERS, a_vt=edge * 1.005)


def test_size_just_past_the_phase_limit():
    # fast_cold's K raised until the zero's lead, which goes as 1/VB, crosses 100 mrad
    lead = size().point("fast_cold").phase
    size(fits={"fast_cold": (492.9e-6 * 0.1 / lead * 0.995, 0.232)})
    with pytest.raises(tc.RangeError, match="fast_cold: the gm zero leads by 100 mrad at fc 1 MHz"):
        size(fits={"fast_cold": (492.9e-6 * 0.1 / lead * 1.005, 0.232)})


def test_size_needs_every_corner():
    table = fits()
    del table["fast_hot"]
    with pytest.raises(KitError, match="fast_hot"):
        tc.size(table, shift(), CORNERS, a_vt=A_VT)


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


def hand_plan():
    """Top of the range, quad width per gm and VB at slow_hot and fast_cold, by hand."""
    top = min(0.72 - 0.183 - 0.1 - 2 * UT_HOT, 0.36) / 1.5
    w_per_gm = 2 * 1.1 * 1.09 * 4e-6 / (169.1e-6 * top)
    return top, w_per_gm, top / 1.09, 2 * 0.9 * 4e-6 / (492.9e-6 * w_per_gm)


def test_window_low_end_by_hand():
    # two 0.15 um fingers less half the 10 nm grid, over the width that one A/V of gm takes
    _, w_per_gm, _, _ = hand_plan()
    found = window()
    assert found.gm_low.value == pytest.approx(0.295e-6 / w_per_gm, rel=1e-9)
    assert "least quad finger" in found.gm_low.reason


def test_window_phase_end_by_hand():
    # fc 2 pi (COX W L + 5 fF) 1.5 RB v3 / VB at fast_cold must stay below PHASE_MAX, with W on its
    # 10 nm grid and VB lowered by as much
    _, w_per_gm, _, vb = hand_plan()
    found = window()
    rb = tc.shift_resistance(shift(), "fast_cold", tc.shift_length(shift()))
    width = math.ceil(4e-6 * w_per_gm / 10e-9) * 10e-9
    vb *= 4e-6 * w_per_gm / width
    cg = tc.COX * width * 4e-6 + 5e-15
    assert found.fc_high.value == pytest.approx(0.1 * vb / (2 * math.pi * 1.5 * rb * 0.2 * cg), rel=1e-9)
    assert "phase of the gm zero" in found.fc_high.reason and "fast_cold" in found.fc_high.reason


def test_window_tail_end_by_hand():
    # slow_hot: headroom 0.72 - VB / 2 - VT - 0.1 - VB, tail per gm 4 v3^2 / VB' + 4 v3 + 2 VB' with VB' = VB / 1.1
    _, _, vb, _ = hand_plan()
    found = window()
    headroom = 0.72 - vb / 2 - 0.183 - 0.1 - vb
    per_gm = 2 * (2 * 1.1 / vb) * 0.2**2 + 4 * 1.1 * 0.2 + 2 * 1.1 * vb
    assert found.gm_high.value == pytest.approx(headroom**2 * 169.1e-6 * 16 / (2 * per_gm), rel=1e-9)
    assert "tail sink's headroom at slow_hot" in found.gm_high.reason


def test_window_picks_the_lower_high_end_in_both_orders():
    # the tail's end lies below the phase's at 1 MHz, and above it at 2 MHz, where the quad that fits is narrower
    low = window()
    high = window(fc=2e6)
    assert "tail sink" in low.gm_high.reason and "phase" in high.gm_high.reason
    assert high.gm_high.value < low.gm_high.value


@pytest.mark.parametrize("gm, fc, words", [
    (1.2e-6, 1e6, "gm 1.2 uA/V lies below the window"),
    (7.2e-6, 1e6, "gm 7.2 uA/V lies above the window"),
    (4e-6, 2.1e6, "lies above the window"),
    (4e-6, 70e3, "above the window 1.25 to 3.72 uA.V that xquad can size at fc 70 kHz, set at this end by the largest cap_cmim"),
    (4e-6, 10e6, "fc 10 MHz lies above the window"),
])
def test_window_just_past_each_end(gm, fc, words):
    with pytest.raises(tc.WindowError, match=words):
        window(gm, fc).check()


@pytest.mark.parametrize("gm, fc", [(1.3e-6, 1e6), (7.0e-6, 1e6), (4e-6, 2.0e6), (4e-6, 80e3)])
def test_window_just_inside_each_end_sizes(gm, fc):
    window(gm, fc).check()
    size(gm=gm, fc=fc)


def test_size_agrees_with_the_phase_end():
    edge = window().fc_high.value
    size(fc=edge * 0.99)
    with pytest.raises(tc.RangeError, match="fast_cold"):
        size(fc=edge * 1.01)


@pytest.mark.parametrize("gm, fc", [(0.0, 1e6), (-4e-6, 1e6), (4e-6, float("nan")), (4e-6, float("inf"))])
def test_window_refuses_garbled_input(gm, fc):
    with pytest.raises(tc.WindowError, match="must be a positive number"):
        window(gm, fc)


def test_size_refuses_a_quad_below_the_least_finger():
    with pytest.raises(tc.WindowError, match="least 0.15 um"):
        size(gm=1.2e-6)


# FILES

def test_files_say_they_are_generated():
    texts = tc.files(size())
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
    nmos, shift_r = tc.fit_inputs(CORNERS, tmp_path)
    predicted = tc.size(nmos, shift_r, CORNERS).point("tt")
    subprocess.run(["signoff", "sim", "signoff/xquad.toml", "cell", "--schematic", "--corner", "tt"],
                   cwd=ROOT, capture_output=True, text=True, check=True)
    figures = bench_figures(ROOT / "build" / "signoff" / "xquad.sim.cell" / "spec" / "cell" / "tt" / "run.log")
    assert figures["cu_ff"] == pytest.approx(predicted.cu * 1e15, rel=0.005)
    assert figures["vb_v"] == pytest.approx(predicted.vb, rel=0.05)
