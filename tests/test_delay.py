import math
import os
import subprocess
import sys

import numpy as np
import pytest

from lavgyro import delay
from lavgyro.cli import main
from lavgyro.delay import DelayError, Section
from lavgyro.kit import ROOT

# the group-delay paper, section II
PAPER_EQUATION_9 = -0.5  # S_b at omega^2 = b, as printed
PAPER_FIGURES = [(1.4, 1.0), (1.0, 1.0), (0.2, 1.0)]  # a and b of Figs. 2, 3 and 5

CONVENTIONAL = Section(g0=1.0, g1=1.4, g2=0.0, g3=1.0, g4=1.0, c1=1.0, c2=1.0)
LOSSY = Section(g0=1.0, g1=0.7, g2=0.7, g3=0.714, g4=0.714, c1=1.0, c2=1.0)
UNEQUAL = Section(g0=0.8, g1=0.7, g2=1.4, g3=0.9, g4=0.5, c1=1.0, c2=2.0)  # G1/C1 = G2/C2
SWAPPED = Section(g0=0.8, g1=1.4, g2=0.7, g3=0.5, g4=0.9, c1=2.0, c2=1.0)
SKEWED = Section(g0=1.0, g1=1.12, g2=0.28, g3=0.714, g4=0.714, c1=1.0, c2=1.0)  # G1/C1 = 4 G2/C2
MIRRORED = Section(g0=1.0, g1=0.28, g2=1.12, g3=0.714, g4=0.714, c1=1.0, c2=1.0)


def at_pole(section):
    return math.sqrt(delay.coefficients(section)[1])


def loop_share(section):
    return section.g3 * section.g4 / (section.g1 * section.g2 + section.g3 * section.g4)


def error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("lavgyro: error: ")
    return lines[0]


# DELAY

@pytest.mark.parametrize("a, b", PAPER_FIGURES)
@pytest.mark.parametrize("omega", [0.1, 0.7, 1.0, 1.3, 6.0])
def test_delay_is_the_phase_slope(a, b, omega):
    def phase(w):
        return -np.angle(-w**2 + 1j * a * w + b)
    step = 1e-6
    assert delay.delay(a, b, omega) == pytest.approx(-(phase(omega + step) - phase(omega - step)) / (2 * step),
                                                    rel=1e-6)


def test_extracted_equation_3_lost_a():
    # as extracted, equation 3 has no a in its numerator, so it is right only at a = 1
    def extracted(a, b, omega):
        return (b + omega**2) / (a**2 * omega**2 + (b - omega**2) ** 2)
    assert delay.delay(1.4, 1.0, 1.0) == pytest.approx(1.4 * extracted(1.4, 1.0, 1.0))
    assert delay.delay(1.4, 1.0, 1.0) == pytest.approx(1 / 0.7)
    assert extracted(1.4, 1.0, 1.0) != pytest.approx(delay.delay(1.4, 1.0, 1.0), rel=0.1)
    assert extracted(1.0, 1.0, 0.3) == pytest.approx(delay.delay(1.0, 1.0, 0.3))


# COEFFICIENT SENSITIVITIES

@pytest.mark.parametrize("a, b", PAPER_FIGURES + [(2 * math.pi * 2.3e6 / 0.68, (2 * math.pi * 2.3e6) ** 2)])
def test_at_the_pole(a, b):
    omega = math.sqrt(b)
    s_a, s_b = delay.coefficient_sensitivities(a, b, omega)
    moved_a, moved_b = delay.perturbed_coefficient_sensitivities(a, b, omega)
    assert s_a == pytest.approx(-1, abs=1e-6)
    assert moved_a == pytest.approx(-1, abs=1e-6)
    assert s_b == pytest.approx(0.5, abs=1e-6)
    assert moved_b == pytest.approx(0.5, abs=1e-6)


def test_equation_9_has_the_wrong_sign():
    # equation 7 as printed gives +1/2 at omega^2 = b, as perturbation does, and equation 9 prints -1/2
    a, b, omega = 1.4, 1.0, 1.0
    equation_7 = b / (b + omega**2) - 2 * b * (b - omega**2) / ((b - omega**2) ** 2 + a**2 * omega**2)
    _, moved_b = delay.perturbed_coefficient_sensitivities(a, b, omega)
    assert equation_7 == pytest.approx(0.5)
    assert moved_b == pytest.approx(-PAPER_EQUATION_9, abs=1e-6)
    assert moved_b - PAPER_EQUATION_9 == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("a, b", PAPER_FIGURES)
@pytest.mark.parametrize("omega", [0.05, 0.5, 0.9, 1.1, 2.0, 20.0])
def test_closed_forms_match_perturbation(a, b, omega):
    closed = delay.coefficient_sensitivities(a, b, omega)
    assert delay.perturbed_coefficient_sensitivities(a, b, omega) == pytest.approx(closed, abs=1e-6)


# THE SECTION OF FIG. 1

@pytest.mark.parametrize("section", [CONVENTIONAL, LOSSY, UNEQUAL, SKEWED])
def test_coefficients_from_nodal_analysis(section):
    # C1 s V1 = G0 Vin - G1 V1 - G4 V2 and C2 s V2 = G3 V1 - G2 V2
    a, b = delay.coefficients(section)
    for s in (0.3j, 1j, 0.2 + 2j):
        nodes = np.array([[s * section.c1 + section.g1, section.g4], [-section.g3, s * section.c2 + section.g2]])
        second = np.linalg.solve(nodes, [section.g0, 0])[1]
        assert second == pytest.approx(section.g0 * section.g3 / (section.c1 * section.c2) / (s**2 + a * s + b))


def test_conventional_section_sums_to_three():
    sensitivities = delay.perturbed_element_sensitivities(CONVENTIONAL, at_pole(CONVENTIONAL))
    magnitudes = {name: abs(value) for name, value in sensitivities.items()}
    assert magnitudes == pytest.approx(dict(g0=0, g1=1, g2=0, g3=0.5, g4=0.5, c1=0.5, c2=0.5), abs=1e-6)
    assert delay.summed(sensitivities) == pytest.approx(3.000, abs=1e-6)


def test_lossy_example_and_equation_31():
    omega = at_pole(LOSSY)
    moved = delay.summed(delay.perturbed_element_sensitivities(LOSSY, omega))
    assert moved == pytest.approx(1.02, abs=0.005)
    assert moved == pytest.approx(2 * loop_share(LOSSY), abs=1e-6)
    assert moved <= 2

    # equation 31 as printed gives 2 - G3G4/(G1G2 + G3G4), which perturbation does not bear out
    assert delay.equation_31(LOSSY) == pytest.approx(1.49, abs=0.005)
    assert delay.equation_31(LOSSY) - moved == pytest.approx(0.47, abs=0.005)


@pytest.mark.parametrize("section", [CONVENTIONAL, LOSSY, UNEQUAL, SWAPPED, SKEWED, MIRRORED])
@pytest.mark.parametrize("ratio", [0.2, 0.8, 1.0, 1.25, 5.0])
def test_elements_closed_match_perturbation(section, ratio):
    omega = ratio * at_pole(section)
    closed = delay.element_sensitivities(section, omega)
    assert delay.perturbed_element_sensitivities(section, omega) == pytest.approx(closed, abs=1e-6)


# UNEQUAL ELEMENTS IN BOTH ORDERS

def test_swapped_integrators_swap_sensitivities():
    first = delay.perturbed_element_sensitivities(UNEQUAL, at_pole(UNEQUAL))
    second = delay.perturbed_element_sensitivities(SWAPPED, at_pole(SWAPPED))
    for one, other in (("g1", "g2"), ("g3", "g4"), ("c1", "c2")):
        assert first[one] == pytest.approx(second[other], abs=1e-6)
    assert first["c1"] == pytest.approx(0, abs=1e-6)
    assert first["g1"] == pytest.approx(-0.5 + 0.5 * (1 - loop_share(UNEQUAL)), abs=1e-6)
    assert delay.summed(first) == pytest.approx(2 * loop_share(UNEQUAL), abs=1e-6)
    assert delay.summed(second) == pytest.approx(delay.summed(first), abs=1e-6)


def test_skewed_ratio_in_both_orders():
    first = delay.perturbed_element_sensitivities(SKEWED, at_pole(SKEWED))
    second = delay.perturbed_element_sensitivities(MIRRORED, at_pole(MIRRORED))
    assert first["c1"] == pytest.approx(0.3, abs=1e-6)
    assert second["c1"] == pytest.approx(-0.3, abs=1e-6)
    assert delay.summed(first) == pytest.approx(delay.summed(second), abs=1e-6)
    assert delay.summed(first) > delay.summed(delay.perturbed_element_sensitivities(LOSSY, at_pole(LOSSY)))


@pytest.mark.parametrize("larger, smaller", [(CONVENTIONAL, LOSSY), (SKEWED, LOSSY), (CONVENTIONAL, MIRRORED)])
def test_larger_picks_the_larger_sum(larger, smaller):
    omega = at_pole(LOSSY)
    expected = delay.summed(delay.perturbed_element_sensitivities(larger, omega))
    for first, second in ((larger, smaller), (smaller, larger)):
        chosen, most = delay.larger(first, second, omega)
        assert chosen is larger
        assert most == pytest.approx(expected)


# DESIGN

@pytest.mark.parametrize("q", [math.nextafter(0.5, 1), 0.51, 0.68, 1 / math.sqrt(2), 2.0, 50.0])
@pytest.mark.parametrize("fc", [1e-3, 2.3e6, 1e9])
def test_design_meets_fc_and_q(fc, q):
    chosen = delay.design(fc=fc, q=q)
    omega = 2 * math.pi * fc
    for section in (chosen.equal, chosen.conventional):
        assert all(getattr(section, name) > 0 for name in delay.ELEMENTS if name != "g2")
        assert delay.coefficients(section) == pytest.approx((omega / q, omega**2), rel=1e-12)
        assert section.g0 * section.g3 / (section.g1 * section.g2 + section.g3 * section.g4) == pytest.approx(1)
    assert chosen.equal.g1 / chosen.equal.c1 == pytest.approx(chosen.equal.g2 / chosen.equal.c2, rel=1e-15)
    assert chosen.equal.g2 > 0
    assert chosen.conventional.g2 == 0


@pytest.mark.parametrize("q", [0.51, 0.68, 1 / 1.4, 1.0, 5.0])
def test_design_sums(q):
    chosen = delay.design(fc=2.3e6, q=q)
    equal = delay.summed(delay.perturbed_element_sensitivities(chosen.equal, chosen.omega))
    conventional = delay.summed(delay.perturbed_element_sensitivities(chosen.conventional, chosen.omega))
    assert equal == pytest.approx(2 - 1 / (2 * q**2), abs=1e-6)
    assert equal <= 2
    assert conventional == pytest.approx(3, abs=1e-6)
    assert delay.larger(chosen.equal, chosen.conventional, chosen.omega)[0] is chosen.conventional


# RANGE
# fc must be above zero and finite. Q must be above 1/2, because two equal lossy integrators alone
# reach b at Q = 1/2 and G3 G4 would have to be zero or negative there.

@pytest.mark.parametrize("q", [0.5, 0.4999999, 0.0, -0.68, math.inf, math.nan])
def test_q_past_its_range_fails(q):
    with pytest.raises(DelayError, match="Q must be"):
        delay.design(fc=2.3e6, q=q)


@pytest.mark.parametrize("fc", [0.0, -math.ulp(0.0), -2.3e6, math.inf, math.nan])
def test_fc_past_its_range_fails(fc):
    with pytest.raises(DelayError, match="fc must be"):
        delay.design(fc=fc, q=0.68)


# GARBLED INPUT

@pytest.mark.parametrize("fc, q, field", [("2.3e6", 0.68, "fc"), (None, 0.68, "fc"), (2.3e6, True, "Q"),
                                          (2.3e6, "0.68", "Q"), (2.3e6, [0.68], "Q"), (1j, 0.68, "fc")])
def test_garbled_design_fails(fc, q, field):
    with pytest.raises(DelayError, match=f"{field} must be a real number"):
        delay.design(fc=fc, q=q)


@pytest.mark.parametrize("change, message", [
    (dict(c1=0.0), "C1 and C2 must be above zero"),
    (dict(g3=-0.714), "G3 must not be negative"),
    (dict(g4=math.nan), "G4 must be finite"),
    (dict(c2="1 pF"), "C2 must be a real number"),
    (dict(g0=0.0), "G0 and G3 carry the signal"),
    (dict(g1=0.0, g2=0.0), "G1 or G2 must be above zero"),
])
def test_garbled_section_fails(change, message):
    values = dict(g0=1.0, g1=0.7, g2=0.7, g3=0.714, g4=0.714, c1=1.0, c2=1.0) | change
    with pytest.raises(DelayError, match=message):
        Section(**values)


@pytest.mark.parametrize("text", ["2.3MHz", "", "2,3e6", "0.68 0.7", "fc"])
def test_garbled_text_fails(text):
    with pytest.raises(DelayError, match="must be a plain number"):
        delay.reading(text, "--fc")


@pytest.mark.parametrize("arguments, expected", [
    (["--fc", "2.3MHz"], "--fc must be a plain number such as 2.3e6, not '2.3MHz'"),
    (["--q", "zero"], "--q must be a plain number"),
    (["--q", "0.5"], "Q must be above 1/2"),
    (["--fc", "-1"], "fc must be above 0 Hz"),
    (["--fc", "inf"], "fc must be finite"),
])
def test_garbled_command_is_one_line(tmp_path, capsys, arguments, expected):
    assert main(["delay", *arguments, "--out", str(tmp_path)]) == 1
    assert expected in error_line(capsys)
    assert not any(tmp_path.iterdir())


# COMMAND

def test_command_prints_the_paper_example(tmp_path, capsys):
    assert main(["delay", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("group delay of the second-order low-pass, fc 2.3 MHz, Q 0.68, at omega^2 = b")
    assert "S_a          -1.000000  -1.000000" in out
    assert "S_b           0.500000   0.500000" in out
    assert "sum |S|                 0.9187     0.9187                3.0000     3.0000" in out
    assert "2 - G3G4/(G1G2 + G3G4): 1.5407 beside the perturbed 0.9187" in out
    assert "G2 = 0 has the larger sum" in out
    plot = tmp_path / "sensitivity.png"
    assert f"wrote {plot}" in out
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_command_runs_without_a_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "MPLCONFIGDIR"} | {"HOME": ""}
    done = subprocess.run([sys.executable, "-m", "lavgyro", "delay", "--fc", "1e6", "--q", "0.8",
                           "--out", str(tmp_path)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "fc 1 MHz, Q 0.8" in done.stdout
    assert (tmp_path / "sensitivity.png").is_file()
