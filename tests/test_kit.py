import pytest

from lavgyro import kit
from lavgyro.kit import KitError, threshold_mismatch


def test_threshold_mismatch_of_the_installed_kit():
    # sg13g2_moslv_mismatch.lib sets sg13g2_lv_nmos_delvto_mm = 0.0039 (V um), that is 3.9 mV um
    assert threshold_mismatch() == pytest.approx(3.9e-9)


def fake_kit(tmp_path, monkeypatch, library=None):
    root = tmp_path / kit.KIT
    (root / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    if library is not None:
        (root / "libs.tech" / "ngspice" / "models").mkdir()
        (root / kit.MISMATCH).write_text(library)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_threshold_mismatch_reads_the_line_it_names(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n"
                                    ".param sg13g2_lv_nmos_delvto_mm  = 0.0050\n")
    assert threshold_mismatch() == pytest.approx(5.0e-9)


def test_threshold_mismatch_without_the_library_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="sg13g2_moslv_mismatch.lib"):
        threshold_mismatch()


@pytest.mark.parametrize("library, words", [
    (".param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "sets no sg13g2_lv_nmos_delvto_mm"),
    (".param sg13g2_lv_nmos_delvto_mm = 3.9m{\n", "is not a number"),
    (".param sg13g2_lv_nmos_delvto_mm = 0\n", "is not positive"),
    (".param sg13g2_lv_nmos_delvto_mm = -0.0039\n", "is not positive"),
])
def test_threshold_mismatch_garbled_fails(tmp_path, monkeypatch, library, words):
    fake_kit(tmp_path, monkeypatch, library)
    with pytest.raises(KitError, match=words):
        threshold_mismatch()


def test_threshold_mismatch_of_another_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        threshold_mismatch(kit="nokit")
