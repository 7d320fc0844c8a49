import importlib.util
import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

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


def folder(path, run="lpf5_run_met.txt", fourier="lpf5_fourier_met.txt", vb="lpf5_vb_met.txt", cm="lpf5_cm_hand.txt"):
    """A run folder holding the named cases under the names the deck writes."""
    for case, name in ((run, post.LOG), (fourier, post.FOURIER), (vb, post.VB), (cm, post.CM)):
        if case is not None:
            shutil.copy(CASES / case, path / name)
    return path


def printed(path, limits=LIMITS):
    return dict(post.report(path, limits))


def run(path, *more, env=None):
    return subprocess.run(["python3", str(SCRIPT), str(path), *map(str, more)], capture_output=True, text=True, env=env)


def with_figure(path, name, value):
    log = path / post.LOG
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def fourier_table(dbc):
    return f"""Fourier analysis for vout:
  No. Harmonics: 10, THD: 1 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           1e-10       0           0           0
 1       100000      0.05        0           1           0
 2       200000      1e-11       0           2e-10       0
 3       300000      {0.05 * 10 ** (dbc / 20):.9e}   0   0   0
"""


def vb_text(values):
    return "".join(f"{name} {value}\n" for name, value in [("vb_min", VB_MIN), ("vb_max", VB_MAX), *values])


# RUN THAT MEETS EVERY ROW

def test_every_row_met(tmp_path):
    figures = printed(folder(tmp_path))
    assert figures["rows_met"] == "1"
    assert float(figures["hd3_dbc"]) == pytest.approx(20 * math.log10(9.02082e-05 / 0.0477692), abs=0.01)
    assert float(figures["vb_margin_mv"]) == pytest.approx(1000 * (0.101723 - VB_MIN), abs=0.01)
    assert figures["vb_v"] == "0.1017"


def test_script_prints_every_figure(tmp_path):
    result = run(folder(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["hd3_dbc", "vb_v", "vb_margin_mv", *(f"cm{node}_overshoot_pct" for node in range(1, 6)),
                     "cm_overshoot_pct", "rows_met"]


def test_script_reads_the_signoff_folder(tmp_path):
    # signoff starts the post in the project's root with the run folder in SIGNOFF_DIR
    folder(tmp_path)
    result = subprocess.run(["python3", "benches/lpf5_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "rows_met = 1" in result.stdout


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
    folder(tmp_path)
    (tmp_path / post.FOURIER).write_text(fourier_table(ROWS["hd3"]["max"] + offset))
    figures = printed(tmp_path)
    assert float(figures["hd3_dbc"]) == pytest.approx(ROWS["hd3"]["max"] + offset, abs=1e-6)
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


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("cases, message", [
    ({"run": "lpf5_run_no_fc.txt"}, "no fc_mhz"),
    ({"vb": "lpf5_vb_garbled.txt"}, "x32 is not a number"),
    ({"cm": "lpf5_cm_garbled.txt"}, "columns"),
    ({"fourier": "lpf5_fourier_no_table.txt"}, "no fourier table"),
    ({"run": None}, "cannot read"),
    ({"fourier": None}, "cannot read"),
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
