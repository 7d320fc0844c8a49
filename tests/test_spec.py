import random

import pytest

from lavgyro import spec as specs
from lavgyro import transconductor
from lavgyro.cli import main
from lavgyro.kit import ROOT

GOOD = """[filter]
name = "trial"
family = "butterworth"
order = 5
fc_hz = 1.0e6
gm_ua_v = 4.0
"""


def written(tmp_path, text):
    path = tmp_path / "trial.toml"
    path.write_text(text)
    return path


def test_builtin_specifications():
    lpf5 = specs.load()
    assert (lpf5.order, lpf5.fc, lpf5.gm, lpf5.cell) == (5, 1.0e6, pytest.approx(4e-6), "xquad")
    paper = specs.load(ROOT / "specs" / "gyrator_paper.toml")
    assert (paper.order, paper.fc, paper.gm, paper.cell) == (5, 200e3, pytest.approx(1.835e-6), None)
    assert paper.ro == pytest.approx(28e6) and paper.paper == {"corner_khz": 182.4, "factor": 1.096}


def test_lpf5_uses_the_sizing_unit():
    lpf5 = specs.load()
    assert lpf5.gm == pytest.approx(transconductor.G0) and lpf5.fc == pytest.approx(transconductor.FC)


@pytest.mark.parametrize("text, message", [
    ("[filter\nname = ", "not valid TOML"),
    (GOOD.replace("order = 5", "order = 5\nripple_db = 3"), "unknown key filter.ripple_db"),
    (GOOD + "[extra]\n", "unknown key extra"),
    (GOOD.replace("order = 5", "order = 0"), "filter.order = 0 lies outside 1 to 153"),
    (GOOD.replace("order = 5", "order = -2"), "filter.order = -2 lies outside 1 to 153"),
    (GOOD.replace("order = 5", "order = 154"), "filter.order = 154 lies outside 1 to 153, the orders whose response"),
    (GOOD.replace('name = "trial"', 'name = "../trial"'), "must be a letter followed by letters"),
    (GOOD.replace('name = "trial"', 'name = "lpf 5"'), "must be a letter followed by letters"),
    (GOOD.replace("order = 5", "order = 2.5"), "filter.order = 2.5 is not a whole number"),
    (GOOD.replace("order = 5", "order = true"), "filter.order = True is not a whole number"),
    (GOOD.replace("fc_hz = 1.0e6", "fc_hz = 0.0"), "filter.fc_hz = 0.0 must be positive"),
    (GOOD.replace("fc_hz = 1.0e6", "fc_hz = -1.0e6"), "filter.fc_hz = -1000000.0 must be positive"),
    (GOOD.replace("fc_hz = 1.0e6", 'fc_hz = "1 MHz"'), "filter.fc_hz = '1 MHz' is not a number"),
    (GOOD.replace("gm_ua_v = 4.0", "gm_ua_v = 0"), "filter.gm_ua_v = 0 must be positive"),
    (GOOD.replace("gm_ua_v = 4.0", "gm_ua_v = -4.0"), "filter.gm_ua_v = -4.0 must be positive"),
    (GOOD.replace("gm_ua_v = 4.0", "gm_ua_v = nan"), "filter.gm_ua_v = nan must be positive"),
    (GOOD.replace("gm_ua_v = 4.0\n", ""), "filter.gm_ua_v is missing"),
    (GOOD.replace('"butterworth"', '"chebyshev"'), "filter.family = 'chebyshev' is not one of butterworth"),
    (GOOD + 'cell = "nocell"\n', "filter.cell = 'nocell' is not one of xquad"),
    ("name = 'trial'\n", "unknown key name"),
    ("", "no [filter] table"),
    (GOOD + "ro_mohm = -28.0\n", "filter.ro_mohm = -28.0 must be positive"),
    (GOOD + 'ro_mohm = 28.0\ncell = "xquad"\n', "filter.cell and filter.ro_mohm exclude each other"),
    (GOOD + "[paper]\ncorner_khz = 182.4\nshift = 1\n", "unknown key paper.shift"),
    (GOOD + "[paper]\nfactor = 0\n", "paper.factor = 0 must be positive"),
    (GOOD + "paper = 3\n", "unknown key filter.paper"),
])
def test_bad_specification_fails(tmp_path, text, message):
    with pytest.raises(specs.SpecError, match=message.replace("[", r"\[").replace("(", r"\(")):
        specs.load(written(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no such file"):
        specs.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("edit, key", [
    (lambda text: text.replace("order = 5", "order = 0"), "filter.order"),
    (lambda text: text.replace("fc_hz = 1.0e6", "fc_hz = -1.0"), "filter.fc_hz"),
    (lambda text: text.replace("gm_ua_v = 4.0", "gm_ua_v = 0.0"), "filter.gm_ua_v"),
    (lambda text: text + "ripple_db = 3\n", "filter.ripple_db"),
    (lambda text: "[filter\n" + text, "not valid TOML"),
])
def test_design_refuses_bad_input_and_writes_nothing(tmp_path, capsys, edit, key):
    path = written(tmp_path, edit(GOOD + 'cell = "xquad"\n'))
    out = tmp_path / "out"
    assert main(["design", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("lavgyro: error: ") and key in error
    assert not out.exists()


# TEXT THAT IS NOT UTF-8

CASES = ROOT / "tests" / "cases"


def test_latin1_specification_names_file_and_byte():
    with pytest.raises(specs.SpecError, match=r"lpf5_latin1\.toml: not TOML text, because byte 44 \(0xb1\) is not UTF-8"):
        specs.load(CASES / "lpf5_latin1.toml")


def test_random_bytes_fail_in_one_line_and_write_nothing(tmp_path, capsys):
    # 400 bytes of a fixed seed, as a new user might try a file that is no text at all
    path = tmp_path / "noise.toml"
    path.write_bytes(random.Random(400).randbytes(400))
    out = tmp_path / "out"
    assert main(["design", str(path), "--out", str(out)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"lavgyro: error: {path}: not TOML text, because byte ")
    assert lines[0].endswith("is not UTF-8") and "codec" not in lines[0]
    assert not out.exists()
