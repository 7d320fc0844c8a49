import importlib.util
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("xquad_hd3", ROOT / "benches" / "xquad_hd3.py")
hd3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hd3)

TABLE = """Fourier analysis for idiff:
  No. Harmonics: 10, THD: 0.5 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase
-------- ---------       ---------       -----           ---------       -----------
 0       0               1e-16           0               0               0
 1       100000          {h1}            0               1               0
 2       200000          1e-17           0               1e-11           0
 3       300000          {h3}            180             0.005           180
"""


def run(folder):
    return subprocess.run(["python3", str(ROOT / "benches" / "xquad_hd3.py"), str(folder)],
                          capture_output=True, text=True)


# HAND CALCULATION

def test_ratio_in_dbc():
    assert hd3.hd3_dbc(TABLE.format(h1="1e-6", h3="5e-9")) == pytest.approx(-46.0206, abs=1e-3)


def test_sign_of_magnitude_is_ignored():
    assert hd3.hd3_dbc(TABLE.format(h1="-1e-6", h3="5e-9")) == pytest.approx(-46.0206, abs=1e-3)


def test_just_past_the_row():
    # -46 dBc is the row's limit; these sit 0.01 dB either side of it
    assert hd3.hd3_dbc(TABLE.format(h1="1e-6", h3=f"{10 ** (-45.99 / 20) * 1e-6:.9e}")) > -46
    assert hd3.hd3_dbc(TABLE.format(h1="1e-6", h3=f"{10 ** (-46.01 / 20) * 1e-6:.9e}")) < -46


def test_fundamental_and_third_not_swapped():
    assert hd3.hd3_dbc(TABLE.format(h1="5e-9", h3="1e-6")) > 0


def test_bench_table():
    assert hd3.hd3_dbc((CASES / "hd3_fourier_tt.txt").read_text()) == pytest.approx(-51.6, abs=0.1)


# BAD INPUT

@pytest.mark.parametrize("text, message", [
    ("", "no fourier table"),
    ("Fourier analysis for idiff:\n no table here\n", "no header"),
    (TABLE.format(h1="1e-6", h3="five"), "unparsed"),
    (TABLE.format(h1="1e-6", h3="nan"), "not a number"),
    (TABLE.format(h1="0", h3="5e-9"), "fundamental is zero"),
    (TABLE.format(h1="1e-6", h3="0"), "exactly zero"),
    (TABLE.format(h1="1e-6", h3="5e-9").replace(" 3       300000", " 4       400000"), "harmonic 3 is missing"),
    (TABLE.format(h1="1e-6", h3="5e-9") + "garbage after the table\n", "unparsed"),
])
def test_bad_table_fails(text, message):
    with pytest.raises(hd3.FourierError, match=message):
        hd3.hd3_dbc(text)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "hd3_dbc" not in result.stdout


def test_script_prints_the_figure(tmp_path):
    (tmp_path / "hd3_fourier.txt").write_text(TABLE.format(h1="1e-6", h3="5e-9"))
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "hd3_dbc = -46.02"


# SECOND SIMULATION

@pytest.mark.ngspice
def test_known_cubic(tmp_path):
    # ngspice's ^ goes wrong on a negative base, so the cube is written out
    # i = g(v + c v^3) driven at amplitude A has H3/H1 = (c A^2/4) / (1 + 3 c A^2/4)
    amplitude, cubic = 0.1, -2.0
    expected = 20 * math.log10(abs(cubic) * amplitude ** 2 / 4 / (1 + 3 * cubic * amplitude ** 2 / 4))
    deck = f"""* cubic transconductor
V1 v 0 sin(0 {amplitude} 100k)
B1 0 o i=4e-6*(v(v)+({cubic})*v(v)*v(v)*v(v))
Vo o 0 0
.control
tran 20n 40u
let idiff = i(vo)
fourier 100k idiff > hd3_fourier.txt
.endc
.end
"""
    (tmp_path / "cubic.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True, check=True, env=env)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(expected, abs=0.05)
