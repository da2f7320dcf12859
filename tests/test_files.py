import pytest

from cestune import files


def test_a_written_file_replaces_the_old_one(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("old")
    files.write_text(path, "new")
    assert path.read_text() == "new"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["sizing.json"]


def test_a_failed_write_leaves_the_old_file_and_no_partial(tmp_path):
    path = tmp_path / "lna.gds"
    path.write_text("old")
    with pytest.raises(RuntimeError):
        with files.replacing(path) as temporary:
            temporary.write_text("half")
            raise RuntimeError("writer failed")
    assert path.read_text() == "old"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["lna.gds"]
