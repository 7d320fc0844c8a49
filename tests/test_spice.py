import pytest

from lavgyro.spice import SpiceError, bench_figures
from lavgyro.kit import ROOT

CASES = ROOT / "tests" / "cases"


def test_reads_every_echoed_figure():
    found = bench_figures(CASES / "xquad_cell_tt_run.txt")
    assert found["vb_v"] == pytest.approx(0.103346)
    assert found["gain_db"] == pytest.approx(42.8216)
    assert "cmfb_cap_ff" in found


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="No such file"):
        bench_figures(tmp_path / "run.log")


@pytest.mark.parametrize("text, words", [
    ("gain_db = 4x.2\n", "unparsed figure 'gain_db = 4x.2'"),
    ("gain_db = nan\n", "gain_db is nan"),
    ("Circuit: bench\nNo. of Data Rows : 1\n", "holds no figure"),
])
def test_garbled_log_fails(tmp_path, text, words):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SpiceError, match=words):
        bench_figures(log)
