import importlib.util
import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "lpf5_post.py"
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"

spec = importlib.util.spec_from_file_location("lpf5_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

ROWS = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
CELLS = post.CELLS
VB_MIN, VB_MAX = 0.028, 0.240


NODES = 5
PRINTED = ["hd3_dbc", "fundamental_mv", "fundamental_step_db", "compression_db",
           *(f"cm{node}_swing_mvpp" for node in range(1, 6)), "cm_swing_mvpp", "cm_swing_growth_pct", "settled",
           "cm3_kick_mvpp", *(f"cm{node}_ring_mvpp" for node in range(1, 6)), "cm_ring_ratio",
           "vb_v", "vb_margin_mv", *(f"cm{node}_overshoot_pct" for node in range(1, 6)), "cm_overshoot_pct", "rows_met"]
SWINGS = (1.29, 0.45, 0.40, 0.41, 0.40)  # mVpp, the slow_hot corner's tone
LATE = (0.10, 0.30, 0.40, 0.30, 0.12)  # mVpp, 2 to 4 us after the kick


def tone_text(hd3_dbc=-50.0, gain=0.462, swings=SWINGS, growth=0.0, step_db=0.0, periods=4, count=200,
              step=None, names=None):
    """A linearized tone waveform: every period holds its own fundamental and swing, so the last period's
    figures are exact, the fundamental moves by step_db and every swing grows by growth from one period to
    the next. Each node's common mode is a cosine at twice the tone, whose peaks fall on samples."""
    step = post.TONE_PERIOD / count if step is None else step
    names = names or ["time", "vin", "vout", *(f"cm{node}" for node in range(1, NODES + 1))]
    rows = [" " + " ".join(names)]
    total = round(periods * post.TONE_PERIOD / step)
    for index in range(total + 1):
        time = index * step
        period = min(int(time / post.TONE_PERIOD + 1e-9), periods - 1)
        back = periods - 1 - period
        amplitude = 0.1 * gain * 10 ** (-step_db * back / 20)
        phase = 2 * math.pi * time / post.TONE_PERIOD
        vin = 0.1 * math.sin(phase)
        vout = amplitude * (math.sin(phase) + 10 ** (hd3_dbc / 20) * math.sin(3 * phase - 0.4))
        cms = [0.72 + swing / 2000 * (1 + growth) ** -back * math.cos(2 * phase) for swing in swings]
        rows.append(" ".join(f"{value:.12e}" for value in (time, vin, vout, *cms)))
    return "\n".join(rows) + "\n"


def kick_text(first=30.0, late=LATE, drift=2e3, step=10e-9, stop=4.5e-6, shape=None):
    """A kick waveform on a uniform step, in mVpp terms: node 3 rings with `first` mVpp from the kick to 1 us after
    it and each node with its `late` mVpp from 2 to 4 us after, as cosines of 2 MHz, so every window
    holds whole cycles, on a straight drift of `drift` V/s. shape(node, time after the kick) replaces the ring."""
    rows = [" time " + " ".join(f"cm{node}" for node in range(1, NODES + 1))]
    for index in range(round(stop / step) + 1):
        time = index * step
        after = time - post.KICK_AT
        values = []
        for node in range(1, NODES + 1):
            if after < 0:
                ring = 0.0
            elif shape is not None:
                ring = shape(node, after)
            else:
                swing = late[node - 1] if after >= 1.5e-6 else (first if node == 3 else 5.0)
                ring = swing / 2000 * math.cos(2 * math.pi * 2e6 * after)
            values.append(0.72 + drift * time + ring)
        rows.append(" ".join(f"{value:.12e}" for value in (time, *values)))
    return "\n".join(rows) + "\n"


def folder(path, run="lpf5_run_met.txt", vb="lpf5_vb_met.txt", cm="lpf5_cm_hand.txt", tone=None, kick=None):
    """A run folder holding the named cases under the names the deck writes."""
    for case, name in ((run, post.LOG), (vb, post.VB), (cm, post.CM)):
        if case is not None:
            shutil.copy(CASES / case, path / name)
    for text, name in ((tone, post.TONE), (kick, post.KICK)):
        if text is not False:
            (path / name).write_text(text if text is not None else (tone_text() if name == post.TONE else kick_text()))
    return path


def printed(path, limits=LIMITS):
    return dict(post.report(path, limits))


def run(path, *more, env=None):
    return subprocess.run(["python3", str(SCRIPT), str(path), *map(str, more)], capture_output=True, text=True, env=env)


def with_figure(path, name, value):
    log = path / post.LOG
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def vb_text(values):
    return "".join(f"{name} {value}\n" for name, value in [("vb_min", VB_MIN), ("vb_max", VB_MAX), *values])


# RUN THAT MEETS EVERY ROW

def test_every_row_met(tmp_path):
    figures = printed(folder(tmp_path))
    assert figures["rows_met"] == "1" and figures["settled"] == "1"
    assert float(figures["hd3_dbc"]) == pytest.approx(-50.0, abs=0.005)
    assert float(figures["vb_margin_mv"]) == pytest.approx(1000 * (0.101723 - VB_MIN), abs=0.01)
    assert figures["vb_v"] == "0.1017"


def test_script_prints_every_figure(tmp_path):
    result = run(folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == PRINTED


def test_script_reads_the_signoff_folder(tmp_path):
    # signoff starts the post in the project's root with the run folder in SIGNOFF_DIR
    folder(tmp_path)
    result = subprocess.run(["python3", "benches/lpf5_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "rows_met = 1" in result.stdout


def test_post_and_deck_agree_on_tone_and_kick():
    deck = (ROOT / "benches" / "lpf5_filter.sp").read_text()
    assert "sin(0 {tone} 100k)" in deck and post.TONE_PERIOD == pytest.approx(1 / 100e3)
    assert deck.count("pulse(0 {kick} 0.5u ") == 2 and post.KICK_AT == pytest.approx(0.5e-6)
    assert "tran 20n 40u" in deck and "linearize vin vout" in deck and "linearize cm1" not in deck


# JUST PAST EACH LIMIT

@pytest.mark.parametrize("row, figure, bound, offset, met", [
    ("fc", "fc_mhz", "min", -0.001, 0),
    ("fc", "fc_mhz", "min", 0.001, 1),
    ("fc", "fc_mhz", "max", 0.001, 0),
    ("fc", "fc_mhz", "max", -0.001, 1),
    ("stopband", "atten_2fc_db", "min", -0.01, 0),
    ("stopband", "atten_2fc_db", "min", 0.01, 1),
    ("passband", "ripple_db", "max", 0.01, 0),
    ("passband", "ripple_db", "max", -0.01, 1),
])
def test_deck_figure_at_limit(tmp_path, row, figure, bound, offset, met):
    folder(tmp_path)
    with_figure(tmp_path, figure, f"{ROWS[row][bound] + offset:.4f}")
    assert printed(tmp_path)["rows_met"] == str(met)


@pytest.mark.parametrize("offset, met", [(0.01, 0), (-0.01, 1)])
def test_hd3_at_limit(tmp_path, offset, met):
    folder(tmp_path, tone=tone_text(hd3_dbc=ROWS["hd3"]["max"] + offset))
    figures = printed(tmp_path)
    assert float(figures["hd3_dbc"]) == pytest.approx(ROWS["hd3"]["max"] + offset, abs=0.005)
    assert figures["rows_met"] == str(met)


@pytest.mark.parametrize("margin_mv, met", [(-0.01, 0), (0.01, 1)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_vb_range_at_limit(tmp_path, end, margin_mv, met):
    assert ROWS["vb_range"]["min"] == 0
    edge = VB_MIN + margin_mv / 1000 if end == "low" else VB_MAX - margin_mv / 1000
    folder(tmp_path)
    (tmp_path / post.VB).write_text(vb_text([(cell, 0.13) for cell in CELLS[:-1]] + [(CELLS[-1], f"{edge:.6f}")]))
    figures = printed(tmp_path)
    assert float(figures["vb_margin_mv"]) == pytest.approx(margin_mv, abs=1e-6)
    assert figures["rows_met"] == str(met)


# LEAST VB MARGIN AND LARGEST OVERSHOOT

@pytest.mark.parametrize("low_cell, high_cell", [("x21", "x45"), ("x45", "x21")])
def test_least_vb_margin_over_eleven_cells(low_cell, high_cell):
    # 12 mV above the bottom against 7 mV below the top: the top end is nearer
    values = {cell: 0.13 for cell in CELLS} | {low_cell: VB_MIN + 0.012, high_cell: VB_MAX - 0.007}
    margin, vb, cell = post.vb_margin(vb_text(values.items()))
    assert cell == high_cell
    assert margin == pytest.approx(7.0)
    assert vb == pytest.approx(VB_MAX - 0.007)


@pytest.mark.parametrize("order", [(0.004, 0.001), (0.001, 0.004)])
def test_largest_overshoot_over_five_nodes(order):
    first, last = order
    rows = [" time v(vcm) cm1 cm2 cm3 cm4 cm5"]
    for time, vcm, peak in ((0, 0.72, 0), (1e-6, 0.72, 0), (1.1e-6, 0.73, 1), (2e-6, 0.73, 0)):
        level = 0.72 if vcm == 0.72 else 0.73
        values = [level + peak * first, level, level, level, level + peak * last]
        rows.append(" ".join(f"{value:.8e}" for value in (time, vcm, *values)))
    shoots = post.cm_overshoots("\n".join(rows) + "\n")
    assert shoots == pytest.approx([100 * first / 0.01, 0, 0, 0, 100 * last / 0.01])
    assert max(shoots) == pytest.approx(40)


def test_overshoot_by_hand():
    # cm1 peaks 2.5 mV past a 10 mV change, cm2 rises without passing its end, cm3 falls by 10 mV and
    # dips 1 mV past it, cm4 peaks 2.5 mV past a 5 mV change, cm5 0.1 mV past 10 mV
    shoots = post.cm_overshoots((CASES / "lpf5_cm_hand.txt").read_text())
    assert shoots == pytest.approx([25.0, 0.0, 10.0, 50.0, 1.0], abs=1e-9)


def test_overshoot_printed_per_node(tmp_path):
    figures = printed(folder(tmp_path))
    assert [figures[f"cm{node}_overshoot_pct"] for node in range(1, 6)] == ["25.00", "0.00", "10.00", "50.00", "1.00"]
    assert figures["cm_overshoot_pct"] == "50.00"


# SETTLED TONE

def tone_figures(path, **tone):
    return printed(folder(path, tone=tone_text(**tone)))


def test_tone_figures_by_hand(tmp_path):
    # gain 0.462 against 0.480590 small-signal: 20 log10(0.480590 / 0.462) = 0.3428 dB
    figures = tone_figures(tmp_path, gain=0.462)
    assert float(figures["fundamental_mv"]) == pytest.approx(46.2, abs=1e-4)
    assert float(figures["compression_db"]) == pytest.approx(20 * math.log10(0.480590 / 0.462), abs=1e-4)
    assert [float(figures[f"cm{node}_swing_mvpp"]) for node in range(1, 6)] == pytest.approx(SWINGS, abs=1e-4)
    assert float(figures["cm_swing_mvpp"]) == pytest.approx(1.29, abs=1e-4)
    assert figures["settled"] == "1"


def test_compression_reads_the_last_period(tmp_path):
    # the last period sits 0.04 dB below the one before, so its own gain sets compression
    figures = tone_figures(tmp_path, gain=0.4, step_db=-0.04)
    assert float(figures["compression_db"]) == pytest.approx(20 * math.log10(0.480590 / 0.4), abs=1e-4)
    assert float(figures["fundamental_step_db"]) == pytest.approx(-0.04, abs=1e-4)


@pytest.mark.parametrize("order", [(0.35, 4.5), (4.5, 0.35)])
def test_largest_swing_over_five_nodes(tmp_path, order):
    swings = (order[0], 0.3, 0.3, 0.3, order[1])
    figures = tone_figures(tmp_path, swings=swings)
    assert float(figures["cm_swing_mvpp"]) == pytest.approx(4.5, abs=1e-4)


@pytest.mark.parametrize("step_db, met", [(0.051, 0), (0.049, 1), (-0.051, 0), (-0.049, 1)])
def test_fundamental_step_at_limit(tmp_path, step_db, met):
    figures = tone_figures(tmp_path, step_db=step_db)
    assert figures["settled"] == str(met)
    assert figures["rows_met"] == str(met)


@pytest.mark.parametrize("growth, met", [(0.0052, 0), (0.0048, 1), (-0.2, 1)])
def test_swing_growth_at_limit(tmp_path, growth, met):
    # 10 mVpp on every node, so the 1 uV floor is a hundredth of a percent
    figures = tone_figures(tmp_path, swings=(10.0,) * 5, growth=growth)
    assert figures["settled"] == str(met)
    assert float(figures["cm_swing_growth_pct"]) == pytest.approx(100 * growth, abs=2e-3)


@pytest.mark.parametrize("extra, met", [(1.01e-6, 0), (0.99e-6, 1)])
def test_swing_floor_at_limit(extra, met):
    swing = 0.01
    periods = {"previous": {"fundamental_v": 0.046, "swing_mvpp": [swing] * 5},
               "last": {"fundamental_v": 0.046, "swing_mvpp": [swing] * 4 + [swing * 1.005 + 1000 * extra]}}
    assert post.settled(periods) == met


@pytest.mark.parametrize("grower", [1, 5])
def test_one_growing_node_is_not_settled(grower):
    before = [1.29, 0.45, 0.40, 0.41, 0.40]
    after = list(before)
    after[grower - 1] *= 1.022
    periods = {"previous": {"fundamental_v": 0.046, "swing_mvpp": before},
               "last": {"fundamental_v": 0.046, "swing_mvpp": after}}
    assert post.settled(periods) == 0


def test_slowly_growing_sinusoid_is_not_settled(tmp_path):
    # the mode that grows at rest: 2.2 % a period, with two periods within 1 mV of each other at 20 mVpp
    figures = tone_figures(tmp_path, swings=(5.0, 15.0, 20.0, 15.0, 5.0), growth=0.022)
    assert float(figures["cm_swing_mvpp"]) - 20.0 / 1.022 < 1.0
    assert figures["settled"] == "0"
    assert figures["rows_met"] == "0"
    assert figures["hd3_dbc"] == "-50.00" and "vb_margin_mv" in figures


def test_unsettled_run_still_prints_every_figure(tmp_path):
    result = run(folder(tmp_path, tone=tone_text(step_db=0.2)))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["settled"] == "0" and lines["rows_met"] == "0"
    assert list(lines) == PRINTED


@pytest.mark.parametrize("edit, message", [
    (dict(periods=1), "less than two tone periods"),
    (dict(step=10e-6 / 200.5, periods=3), "does not divide the tone period"),
    (dict(names=["time", "vin", "vout", "cm1", "cm2", "cm3", "cm4", "cmx"]), "tone waveform lacks cm5"),
    (dict(names=["time", "vin", "vout", "cm1", "cm2", "cm3", "cm4", "cm4"]), "names a column twice"),
])
def test_bad_tone_fails(tmp_path, edit, message):
    result = run(folder(tmp_path, tone=tone_text(**edit)))
    assert result.returncode == 1
    assert message in result.stderr
    assert "rows_met" not in result.stdout


def test_tone_off_a_uniform_step_fails():
    rows = tone_text().splitlines()
    time, *rest = rows[100].split()
    rows[100] = " ".join([f"{float(time) + 2e-9:.12e}", *rest])
    with pytest.raises(post.PostError, match="not on a uniform time step"):
        post.tone("\n".join(rows) + "\n")


def test_tone_with_nan_fails():
    rows = tone_text().splitlines()
    rows[300] = rows[300].rsplit(" ", 1)[0] + " nan"
    with pytest.raises(post.PostError, match="not finite"):
        post.tone("\n".join(rows) + "\n")


@pytest.mark.parametrize("node", [1, 5])
def test_tone_with_a_still_node_fails(node):
    swings = [0.4] * 5
    swings[node - 1] = 0.0
    with pytest.raises(post.PostError, match=f"node {node}'s common mode does not move"):
        post.tone(tone_text(swings=swings))


def test_tone_without_third_harmonic_fails():
    with pytest.raises(post.PostError, match="no third harmonic"):
        post.tone(tone_text(hd3_dbc=-400.0))


@pytest.mark.parametrize("value", ["0", "-0.48"])
def test_non_positive_small_signal_gain_fails(tmp_path, value):
    folder(tmp_path)
    with_figure(tmp_path, "gain_100k", value)
    with pytest.raises(post.PostError, match="small-signal gain at 100 kHz is not positive"):
        printed(tmp_path)


def test_tone_without_output_fails():
    rows = tone_text().splitlines()
    flat = [rows[0]] + [" ".join(row.split()[:2] + ["0"] + row.split()[3:]) for row in rows[1:]]
    with pytest.raises(post.PostError, match="no fundamental"):
        post.tone("\n".join(flat) + "\n")


def test_missing_small_signal_gain_fails(tmp_path):
    folder(tmp_path)
    log = tmp_path / post.LOG
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("gain_100k")))
    result = run(tmp_path)
    assert result.returncode == 1 and "no gain_100k" in result.stderr


# KICK AT REST

def test_ring_by_hand():
    # 0.40 mVpp at node 3 late against 30 mVpp first, on a drift of 2 mV/us that must not count
    ratio, late, first = post.ring(kick_text())
    assert first == pytest.approx(30.0, rel=2e-3)
    assert late == pytest.approx(LATE, rel=2e-3)
    assert ratio == pytest.approx(0.40 / 30.0, rel=3e-3)


@pytest.mark.parametrize("order", [(0.9, 2.1), (2.1, 0.9)])
def test_largest_ring_over_five_nodes(order):
    late = (order[0], 0.3, 0.3, 0.3, order[1])
    ratio, _, _ = post.ring(kick_text(first=30.0, late=late))
    assert ratio == pytest.approx(2.1 / 30.0, rel=3e-3)


@pytest.mark.parametrize("late, above", [(1.53, True), (1.47, False)])
def test_ring_just_past_its_limit(late, above):
    # the row's limit is 0.05: 1.53 mVpp over 30 mVpp is 0.051 and 1.47 is 0.049
    limit = ROWS["cm_ring"]["max"]
    ratio, _, _ = post.ring(kick_text(first=30.0, late=(0.1, 0.1, late, 0.1, 0.1)))
    assert (ratio > limit) == above


@pytest.mark.parametrize("q", [49, 2.0])
def test_damped_ring_of_known_q(q):
    # a ring of exp(-t / tau) cos(w t), tau = 2 Q / w: the late window starts 2 us in, so ratio = exp(-2 us / tau)
    omega = 2 * math.pi * 2e6
    tau = 2 * q / omega
    shape = lambda node, after: (0.015 if node == 3 else 0.005) * math.exp(-after / tau) * math.cos(omega * after)
    ratio, _, _ = post.ring(kick_text(shape=shape, drift=0))
    assert ratio == pytest.approx(math.exp(-2e-6 / tau), rel=0.03)


def test_growing_ring_reads_above_one():
    shape = lambda node, after: 0.01 * math.exp(after / 20e-6) * math.cos(2 * math.pi * 1.67e6 * after)
    ratio, _, _ = post.ring(kick_text(shape=shape))
    assert ratio > 1


def test_dense_steps_at_the_kick_do_not_pull_the_line():
    # two cycles of 2 MHz on a drift of 5 mV/us, again with 200 more points in the first 20 ns
    signal = lambda time: 0.72 + 5e3 * time + 0.01 * math.cos(2 * math.pi * 2e6 * time)
    even = [index * 10e-9 for index in range(101)]
    dense = sorted(set(even) | {index * 0.1e-9 for index in range(200)})
    expected = post.detrended_swing(even, [signal(time) for time in even])
    assert expected == pytest.approx(0.02, rel=2e-3)
    assert post.detrended_swing(dense, [signal(time) for time in dense]) == pytest.approx(expected, rel=5e-3)


def test_spike_on_the_simulator_points_counts():
    # a 1 ns spike of 20 mV at the kick, which only the simulator's own points hold
    rows = kick_text().splitlines()
    index = next(number for number, row in enumerate(rows[1:], start=1) if float(row.split()[0]) >= post.KICK_AT)
    words = rows[index].split()
    spike = [f"{post.KICK_AT + 1e-9:.12e}", *(f"{float(word) + 0.02:.12e}" for word in words[1:])]
    rows.insert(index + 1, " ".join(spike))
    _, _, first = post.ring("\n".join(rows) + "\n")
    assert first == pytest.approx(30.0 / 2 + 20.0 + 15.0, rel=5e-3)


@pytest.mark.parametrize("text, message", [
    (kick_text(stop=4.0e-6), "does not span"),
    (kick_text().replace(" cm3 ", " cmx ", 1), "kick waveform lacks cm3"),
    (kick_text().replace("1.000000000000e-08 ", "0.000000000000e+00 ", 1), "does not run forward"),
    (kick_text(shape=lambda node, after: 0.4e-6 * math.cos(1e7 * after) if node == 3 else 0.001), "node 3 moves less"),
    ("", "empty"),
])
def test_bad_kick_fails(text, message):
    with pytest.raises(post.PostError, match=message):
        post.ring(text)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("cases, message", [
    ({"run": "lpf5_run_no_fc.txt"}, "no fc_mhz"),
    ({"vb": "lpf5_vb_garbled.txt"}, "x32 is not a number"),
    ({"cm": "lpf5_cm_garbled.txt"}, "columns"),
    ({"run": None}, "cannot read"),
    ({"tone": False}, "cannot read"),
    ({"kick": False}, "cannot read"),
    ({"vb": None}, "cannot read"),
    ({"cm": None}, "cannot read"),
])
def test_bad_input_fails(tmp_path, cases, message):
    result = run(folder(tmp_path, **cases))
    assert result.returncode == 1
    assert message in result.stderr
    assert "rows_met" not in result.stdout


def test_missing_limits_file_fails(tmp_path):
    result = run(folder(tmp_path), tmp_path / "nothing.toml")
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "nothing.toml" in result.stderr
    assert "rows_met" not in result.stdout


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name = "stopband"', 'name = "stop"'), "no row stopband"),
    (lambda text: text.replace("max = 0.3\n", ""), "row passband .* has no min or max"),
    (lambda text: text.replace("max = -40", 'max = "-40"'), "row hd3 .* not a number"),
    (lambda text: text.replace('figure = "filter.fc_mhz"', 'figure = "fc_mhz"'), "row fc .* names no figure"),
    (lambda text: text + "[[spec\n", "limits"),
])
def test_bad_limits_fail(tmp_path, edit, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(edit(LIMITS.read_text()))
    with pytest.raises(post.PostError, match=message):
        post.report(folder(tmp_path), limits)


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("inf", "not finite"), ("1.0.2", "not a number")])
def test_bad_figure_fails(tmp_path, value, message):
    folder(tmp_path)
    with_figure(tmp_path, "atten_2fc_db", value)
    with pytest.raises(post.PostError, match=f"atten_2fc_db is {message}"):
        printed(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    folder(tmp_path)
    with open(tmp_path / post.LOG, "a") as log:
        log.write("ripple_db = 0.5\n")
    with pytest.raises(post.PostError, match="more than once"):
        printed(tmp_path)


@pytest.mark.parametrize("text, message", [
    (vb_text([(cell, 0.13) for cell in CELLS[:-1]]), "lacks xl"),
    (vb_text([(cell, 0.13) for cell in CELLS]) + "x12 0.13\n", "x12 appears twice"),
    (vb_text([(cell, 0.13) for cell in CELLS]) + "x99 0.13\n", "unknown name"),
    (vb_text([(cell, 0.13) for cell in CELLS]).replace("x12 0.13", "x12 0.13 0.14"), "unparsed"),
    (vb_text([(cell, 0.13) for cell in CELLS]).replace("vb_max 0.24", "vb_max 0.02"), "range is empty"),
])
def test_bad_vb_file_fails(text, message):
    with pytest.raises(post.PostError, match=message):
        post.vb_margin(text)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:1], "too few"),
    (lambda rows: [rows[0].replace("cm4", "cmx"), *rows[1:]], "lacks cm4"),
    (lambda rows: [rows[0], *(row.replace("7.30000000e-01 ", "7.20000000e-01 ", 1) for row in rows[1:])], "vcm does not step"),
    (lambda rows: [*rows[:4], rows[4].rsplit(" ", 2)[0] + " nan", *rows[5:]], "not finite"),
])
def test_bad_waveform_fails(edit, message):
    rows = (CASES / "lpf5_cm_hand.txt").read_text().splitlines()
    with pytest.raises(post.PostError, match=message):
        post.cm_overshoots("\n".join(edit(rows)) + "\n")


def test_falling_node_without_overshoot_gives_plus_zero():
    shoot = post.overshoot([0.72, 0.72, 0.73, 0.73, 0.73], [0.75, 0.75, 0.745, 0.741, 0.74])
    assert shoot == 0 and math.copysign(1, shoot) == 1


def test_node_that_does_not_move_fails():
    with pytest.raises(post.PostError, match="does not move"):
        post.overshoot([0.72, 0.72, 0.73, 0.73], [0.70, 0.70, 0.71, 0.70])


# SECOND SIMULATION

@pytest.mark.ngspice
def test_overshoot_of_a_known_second_order_step(tmp_path):
    # a series RLC driven by the step has overshoot exp(-pi zeta / sqrt(1 - zeta^2)), 16.3 % at zeta = 0.5
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    deck = f"""* second-order step
Vcm vcm 0 pulse(0.72 0.73 1u 1n 1n 1 2)
R1 vcm a {2 * zeta * 1e3}
L1 a b {1e3 / (2 * math.pi * 1e6)}
C1 b 0 {1 / (2 * math.pi * 1e6 * 1e3)}
.control
tran 1n 6u
let cm1 = v(b)
let cm2 = v(b)
let cm3 = v(vcm)
let cm4 = v(vcm)
let cm5 = v(b)
set wr_singlescale
set wr_vecnames
wrdata {post.CM} v(vcm) cm1 cm2 cm3 cm4 cm5
.endc
.end
"""
    (tmp_path / "step.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True, check=True, env=env)
    shoots = post.cm_overshoots((tmp_path / post.CM).read_text())
    assert shoots[0] == pytest.approx(expected, abs=0.2)
    assert shoots[2] == pytest.approx(0, abs=0.1)


@pytest.mark.ngspice
def test_tone_figures_against_ngspice_fourier(tmp_path):
    # a tanh stage makes a real third harmonic, and ngspice's own fourier reads the same last period
    deck = f"""* known tone
Vin vin 0 sin(0 0.1 100k)
Bout vout 0 v = 0.155*tanh(3*v(vin))
.control
tran 20n 40u
let vin = v(vin)
let vout = v(vout)
let cm1 = 0.72 + 0.0005*sin(2*pi*200k*time)
let cm2 = 0.72 + 0.0001*sin(2*pi*200k*time)
let cm3 = 0.72 + 0.0001*sin(2*pi*200k*time)
let cm4 = 0.72 + 0.0001*sin(2*pi*200k*time)
let cm5 = 0.72 + 0.0001*sin(2*pi*200k*time)
fourier 100k vout > fourier.txt
linearize vin vout cm1 cm2 cm3 cm4 cm5
set wr_singlescale
set wr_vecnames
wrdata {post.TONE} vin vout cm1 cm2 cm3 cm4 cm5
.endc
.end
"""
    (tmp_path / "tone.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, capture_output=True, check=True, env=env)
    table = {}
    for line in (tmp_path / "fourier.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            table[int(words[0])] = float(words[2])
    periods = post.tone((tmp_path / post.TONE).read_text())
    last = periods["last"]
    assert last["hd3_dbc"] == pytest.approx(20 * math.log10(table[3] / table[1]), abs=0.05)
    assert last["fundamental_v"] == pytest.approx(table[1], rel=1e-3)
    assert last["gain"] == pytest.approx(table[1] / 0.1, rel=1e-3)
    assert last["swing_mvpp"][0] == pytest.approx(1.0, rel=1e-3)
    assert post.settled(periods) == 1

    # by hand: the stage's small-signal gain is 3 x 0.155 and its fundamental a Fourier integral of tanh
    angles = [2 * math.pi * (index + 0.5) / 4000 for index in range(4000)]
    fundamental = 2 * sum(0.155 * math.tanh(0.3 * math.sin(angle)) * math.sin(angle) for angle in angles) / 4000
    assert last["fundamental_v"] == pytest.approx(fundamental, rel=1e-3)
    assert 20 * math.log10(0.465 / last["gain"]) == pytest.approx(20 * math.log10(0.465 * 0.1 / fundamental), abs=0.01)


@pytest.mark.ngspice
def test_ring_of_a_kicked_tank_of_known_q(tmp_path):
    # a parallel RLC at 1.67 MHz and Q = 10 takes 10 fC at 0.5 us on node 3, and rings as
    # V0 exp(-t / tau) (cos wd t - sin(wd t) / (wd tau)) with tau = 2 R C
    q, frequency, capacitance = 10.0, 1.67e6, 1e-12
    omega = 2 * math.pi * frequency
    inductance = 1 / (omega ** 2 * capacitance)
    resistance = q / (omega * capacitance)
    deck = f"""* kicked tank
I1 0 t pulse(0 10u 0.5u 0.1n 0.1n 0.9n 1 1)
C1 t 0 {capacitance}
L1 t 0 {inductance}
R1 t 0 {resistance}
.control
tran 10n 4.5u
let cm1 = 0.72 + 0.1*v(t)
let cm2 = 0.72 + 0.2*v(t)
let cm3 = 0.72 + v(t)
let cm4 = 0.72 + 0.2*v(t)
let cm5 = 0.72 + 0.1*v(t)
set wr_singlescale
set wr_vecnames
wrdata {post.KICK} cm1 cm2 cm3 cm4 cm5
.endc
.end
"""
    (tmp_path / "kick.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, check=True, env=env)
    ratio, late, first = post.ring((tmp_path / post.KICK).read_text())

    tau = 2 * resistance * capacitance
    damped = math.sqrt(omega ** 2 - 1 / tau ** 2)
    def swing(start, stop):
        time = np.arange(start, stop + 1e-15, 1e-9)
        value = 10e-3 * np.exp(-time / tau) * (np.cos(damped * time) - np.sin(damped * time) / (damped * tau))
        return np.ptp(value - np.polyval(np.polyfit(time, value, 1), time))
    assert first == pytest.approx(1000 * swing(0, 1e-6), rel=0.02)
    assert ratio == pytest.approx(swing(2e-6, 4e-6) / swing(0, 1e-6), rel=0.03)
    assert late[2] == pytest.approx(5 * late[1], rel=1e-6) and late.index(max(late)) == 2
