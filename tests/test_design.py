import dataclasses
import math
import re
import tomllib

import pytest

from lavgyro import design, filter, kit, model, network, nodecap, prewarp, spec, transconductor

LPF5 = spec.load()
UNIT = LPF5.gm / (2 * math.pi * LPF5.fc)


def prediction(c_in, c_out):
    """A cell whose nets carry c_in and c_out in all, with no wiring beside them."""
    return model.Prediction(corner="tt", vb=0.13, ib=2.6e-6, rb=50e3, gm=4e-6, ro=30e6, gain_db=40, phase=0, lead=0,
                            lag=0, noise=0, c_in=c_in, c_out=c_out, c_shift=0, g_in=0, points={}, edges={},
                            wiring_in=0.0, wiring_out=0.0)


def test_fill_by_hand():
    # node 1 holds three outputs and two inputs, each net half of the pair's figure
    found = design.check_fill(LPF5, prediction(c_in=40e-15, c_out=60e-15))
    c1 = 2 * math.sin(math.pi / 10) * UNIT
    assert found[1] == pytest.approx((3 * 30e-15 + 2 * 20e-15) / c1, rel=1e-9)
    assert found[3] == pytest.approx((2 * 30e-15 + 2 * 20e-15) / (2 * UNIT), rel=1e-9)


def test_order_just_inside_and_just_past_the_fill():
    # node 1 of order 8 holds 2 sin(pi/16) units and order 9 holds 2 sin(pi/18); cells of 160 fF sit between
    cells = 160e-15
    assert cells <= 2 / 3 * 2 * math.sin(math.pi / 16) * UNIT
    assert cells > 2 / 3 * 2 * math.sin(math.pi / 18) * UNIT
    cell = prediction(c_in=0.0, c_out=2 * cells / 3)
    design.check_fill(dataclasses.replace(LPF5, order=8), cell)
    with pytest.raises(design.DesignError, match="order 9 .* fill node 1 .* so orders up to 8 fit"):
        design.check_fill(dataclasses.replace(LPF5, order=9), cell)


def test_fc_bound_of_the_fill_by_hand():
    # the fill grows with fc, so the highest fc is fc times two thirds over the fill
    cell = prediction(c_in=0.0, c_out=2 * 300e-15 / 3)
    fill = 300e-15 / (2 * math.sin(math.pi / 10) * UNIT)
    with pytest.raises(design.DesignError) as refused:
        design.check_fill(LPF5, cell)
    assert f"fc up to {LPF5.fc * 2 / 3 / fill / 1e3:.4g} kHz" in str(refused.value)


def test_extracted_block_fills_node_1_past_two_thirds():
    # The committed measurement of the extracted block. Its estimate is 245.5991 fF on node 1 (three outputs
    # and two inputs, each net half of the pair's figure) and 201.9184 fF on nodes 2 to 5 (two of each), so
    # one output pair carries 2 x 43.6807 fF and one input pair 201.9184 fF less that. Node 1 then holds
    # 245.5991 + 103.7276 fF of the 2 sin(pi/10) units of C1, 89 %.
    c_out = 2 * (245.5991 - 201.9184) * 1e-15
    c_in = 201.9184e-15 - c_out
    cell = prediction(c_in=c_in, c_out=c_out)
    _, ladder, _, _ = filter.network(LPF5)
    found = nodecap.read(kit.ROOT / "design" / "lpf5_node_capacitance.toml", LPF5)
    measured = nodecap.checked_estimate(found, prewarp.parasitics(ladder, filter.network_cell(cell, LPF5.fc)))
    fill = (245.5991 + 103.7276) * 1e-15 / (2 * math.sin(math.pi / 10) * UNIT)
    assert fill == pytest.approx(0.888, abs=0.001)
    with pytest.raises(design.DesignError, match=f"measured difference 349 fF fill node 1 to {fill:.0%}"):
        design.check_fill(LPF5, cell, measured)
    assert max(design.fill(LPF5, filter.network_cell(cell, LPF5.fc)).values()) <= 2 / 3


# EXTRACTED CELL ON THE PLACED CAPACITORS

# cin_ff and cout_ff of the cell bench on the extracted xquad, from signoff run signoff/xquad.toml on
# the commit of the common-mode mend (doc/xquad.rst gives the table)
EXTRACTED = {
    "tt": (114.057, 89.5522), "slow_hot": (114.169, 108.394), "slow_cold": (112.282, 93.1507),
    "fast_cold": (117.224, 88.1371), "fast_hot": (118.283, 104.751), "sf_cold": (113.53, 92.6974),
    "fs_cold": (115.923, 94.4198),
}


def mim_shares(placed, extracted):
    """Share of each node pair's capacitance that is MIM, at each corner, from the placed floating
    capacitors and the cells' capacitance on each net."""
    chosen = spec.load(spec.DEFAULT)
    _, ladder, _, _ = filter.network(chosen)
    outputs, inputs = network.loads(ladder)
    shares = {}
    for corner, (c_in, c_out) in extracted.items():
        scale = transconductor.CAP_CORNERS.get(kit.corner(corner).cap, 1.0)
        for node in ladder.capacitors:
            mim = scale * placed[node]
            cells = (outputs[node] * c_out + inputs[node] * c_in) * 1e-15 / 2
            shares[corner, node] = mim / (mim + cells)
    return shares


def placed_capacitors():
    text = (kit.ROOT / "design" / "lpf5_capacitors.spice").read_text()
    return {int(node): float(value) for node, value in re.findall(r"c(\d+)=(\S+)", text)}


def test_extracted_cell_leaves_a_third_of_every_node_as_mim():
    shares = mim_shares(placed_capacitors(), EXTRACTED)
    worst = min(shares, key=shares.get)
    assert worst == ("fast_hot", 1)
    assert shares[worst] > 1 / 3


def test_mim_share_takes_the_least_in_both_orders():
    placed = placed_capacitors()
    low = {"tt": (114.057, 86.0909), "slow_hot": (400.0, 300.0)}
    high = {"slow_hot": (400.0, 300.0), "tt": (114.057, 86.0909)}
    for extracted in (low, high):
        shares = mim_shares(placed, extracted)
        assert min(shares, key=shares.get) == ("slow_hot", 1)
        assert shares["slow_hot", 1] < 1 / 3


# PREDICTED TUNING

BLOCK = ("XMIT itune itune vss vss sg13_lv_nmos w=240u l=4u ng=20\n"
         "XMSA sa vtune vss vss sg13_lv_nmos w=24u l=4u ng=2\n")


def test_mirror_ratio_by_hand():
    assert design.mirror_ratio(BLOCK) == 10
    assert design.mirror_ratio(BLOCK.replace("w=24u", "w=30u")) == 8


@pytest.mark.parametrize("text, says", [
    (BLOCK.replace("XMSA", "XMSC"), "no device XMSA"),
    (BLOCK.replace("XMIT", "XMIX"), "no device XMIT"),
    (BLOCK.replace("w=24u", "w=24e-6"), "no device XMSA"),
    (BLOCK.replace("w=24u l=4u", "w=24u l=2u"), "differ in length"),
    ("", "no device XMIT"),
])
def test_mirror_ratio_refuses_a_garbled_block(text, says):
    with pytest.raises(design.DesignError, match=says):
        design.mirror_ratio(text)


def test_itune_file_by_hand():
    predictions = {"tt": prediction(0.0, 0.0), "slow_hot": dataclasses.replace(prediction(0.0, 0.0), ib=3.9e-6)}
    rows = [type("Row", (), dict(corner="slow_hot", tuning=0.9))(), type("Row", (), dict(corner="tt", tuning=1.1))()]
    text = design.itune_file(LPF5, predictions, type("Warp", (), dict(rows=rows))(), 10)
    assert text.startswith("# generated by lavgyro design")
    table = tomllib.loads(text)
    assert table["itune_ua"] == {"tt": pytest.approx(28.6), "slow_hot": pytest.approx(35.1)}


# THE PLACED SET, TUNED AS DRAWN

@pytest.mark.parametrize("text, says", [
    (None, "no such capacitors file"),
    ("folder", "is a folder, not a capacitors file"),
    ("* placed\n.param c1=196.6f c2=7.8e-13\n", "c1 = '196.6f' is not a number"),
    ("* placed\n.param c1=1.966e-13 cap2=7.8e-13\n", "'cap2=7.8e-13' is not a node capacitor"),
    ("* placed\n.param c1=1.966e-13 c2=7.847e-13 c3=1.2245e-12 c4=7.847e-13\n", "places c1, c2, c3, c4, not c1 to c5"),
    ("* placed, no values\n", "no .param line of node capacitors"),
])
def test_drawn_refuses_a_missing_or_garbled_capacitors_file_before_the_fits(text, says, tmp_path, monkeypatch):
    def no_fit(*args, **kwargs):
        raise AssertionError("the capacitors file is read before the fits")

    monkeypatch.setattr(design, "sized", no_fit)
    path = tmp_path / "placed.spice"
    if text == "folder":
        path.mkdir()
    elif text is not None:
        path.write_text(text)
    with pytest.raises(design.DesignError, match=re.escape(says)):
        design.drawn(LPF5, path)


def drawn_row(corner, ripple, stopband):
    return filter.CornerRow(corner=corner, gain=100.0, phase=0.0, before=0.9e6, after=0.95e6, ripple=ripple,
                            stopband=stopband, peak=0.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_drawn_table_by_hand_with_a_row_just_past_each_limit(reverse):
    limits = prewarp.rows()
    cells = {"tt": dataclasses.replace(prediction(100e-15, 50e-15), vb=0.1, ib=2.0e-6),
             "hot": dataclasses.replace(prediction(100e-15, 50e-15), corner="hot", vb=0.2, ib=4.0e-6)}
    rows = [drawn_row("tt", limits.ripple_max + 0.001, limits.stopband_min + 0.01),
            drawn_row("hot", limits.ripple_max - 0.001, limits.stopband_min - 0.01)]
    if reverse:
        rows.reverse()
    found = design.Drawn(spec=LPF5, capacitors={node: 100e-15 * node for node in range(1, 6)}, predictions=cells,
                         rows=tuple(rows), tuning={"tt": 1.05, "hot": 0.95},
                         cells={node: 300e-15 for node in range(1, 6)})
    lines = {line.split()[0]: line.split() for line in design.drawn_table(found).splitlines() if line.split()}
    # tuning, VB = 0.1 V x 1.05 and IB = 2 uA x 1.05 at tt; 0.2 V x 0.95 and 4 uA x 0.95 at hot
    assert lines["tt"][1:4] == ["1.0500", "0.1050", "2.100"]
    assert lines["hot"][1:4] == ["0.9500", "0.1900", "3.800"]
    assert lines["tt"][-2:] == ["missed:", "passband"]
    assert lines["hot"][-2:] == ["missed:", "stopband"]
    # node 1: 100 fF placed and 300 fF of cells, 400 fF in all against 2 sin(pi/10) units of 636.6 fF
    # (393.47 fF), 75 % cells
    assert lines["C1"][1:] == ["393.5", "100.0", "300.0", "400.0", f"{400e-15 / (2 * math.sin(math.pi / 10) * UNIT):.4f}",
                               "75.0"]
    assert lines["C1"][5] == "1.0166"
