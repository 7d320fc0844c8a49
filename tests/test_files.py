from pathlib import Path

import pytest

from lavgyro import files

TEXTS = {Path("design") / "a.spice": "* a\n", Path("cells") / "b.spice": "* b\n"}


def test_new_folder_appears_whole(tmp_path):
    written = files.write_all(tmp_path / "out", TEXTS)
    assert [path.read_text() for path in written] == ["* a\n", "* b\n"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_existing_folder_keeps_other_files(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "a.spice").write_text("old")
    (tmp_path / "keep.txt").write_text("kept")
    files.write_all(tmp_path, TEXTS)
    assert (tmp_path / "design" / "a.spice").read_text() == "* a\n"
    assert (tmp_path / "keep.txt").read_text() == "kept"
    assert not [path for path in tmp_path.iterdir() if path.name.startswith(".lavgyro-")]


def test_failure_while_staging_writes_nothing(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "a.spice").write_text("old")
    with pytest.raises(TypeError):
        files.write_all(tmp_path, {Path("design") / "a.spice": "* a\n", Path("cells") / "b.spice": None})
    assert (tmp_path / "design" / "a.spice").read_text() == "old"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["design"]
    with pytest.raises(TypeError):
        files.write_all(tmp_path / "new", {Path("a.spice"): "* a\n", Path("b.spice"): None})
    assert not (tmp_path / "new").exists()


@pytest.mark.parametrize("name", ["../escape.spice", "/tmp/absolute.spice"])
def test_paths_outside_the_folder_are_refused(tmp_path, name):
    with pytest.raises(files.OutputError, match="not a path below"):
        files.write_all(tmp_path / "out", {Path(name): "x"})
    assert not (tmp_path / "out").exists()


def test_output_checks(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("")
    with pytest.raises(files.OutputError, match="is a file"):
        files.output_folder(taken)
    with pytest.raises(files.OutputError, match="not a writable folder"):
        files.output_folder(taken / "below")
    with pytest.raises(files.OutputError, match="is a folder"):
        files.output_file(tmp_path)
    with pytest.raises(files.OutputError, match="does not exist"):
        files.output_file(tmp_path / "missing" / "table.rst")
    assert files.output_folder(tmp_path / "new" / "deeper") == tmp_path / "new" / "deeper"
