import pytest

from elkora import files


class CaseError(ValueError):
    pass


def test_missing_unreadable_and_binary_files_are_refused_in_the_callers_kind(tmp_path):
    with pytest.raises(CaseError, match="absent.toml: no such case file"):
        files.text(tmp_path / "absent.toml", CaseError, "case file")
    with pytest.raises(CaseError, match="cannot be read"):
        files.text(tmp_path, CaseError, "case file")
    (tmp_path / "binary.toml").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(CaseError, match="binary.toml: not text"):
        files.text(tmp_path / "binary.toml", CaseError, "case file")


def test_toml_is_read_and_garbled_toml_refused(tmp_path):
    (tmp_path / "good.toml").write_text('name = "tt"\n')
    assert files.toml(tmp_path / "good.toml", CaseError, "case file") == {"name": "tt"}
    (tmp_path / "bad.toml").write_text("name = = 1\n")
    with pytest.raises(CaseError, match="bad.toml: not valid TOML"):
        files.toml(tmp_path / "bad.toml", CaseError, "case file")
