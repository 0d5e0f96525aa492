"""The release gate refuses, in one line and changing nothing, while a figure is open or a
check row fails."""
from vufemtoamp import release
from vufemtoamp.spec import open as open_list


def _repo(tmp_path):
    (tmp_path / "src" / "vufemtoamp").mkdir(parents=True)
    (tmp_path / "pyproject.toml").write_text('[project]\nversion = "0.1.0"\n')
    (tmp_path / "src" / "vufemtoamp" / "__init__.py").write_text('__version__ = "0.1.0"\n')
    return tmp_path


def test_refused_while_the_open_list_holds_a_row(tmp_path, monkeypatch, capsys):
    repo = _repo(tmp_path)
    item = open_list.OpenFigure("x", "a figure", "<= 1", "2", "cmd", "tests/t.py::t")
    monkeypatch.setattr(open_list, "load", lambda: [item])
    assert release.main(["--repo", str(repo)]) == 1
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "not yet met" in err and "x" in err
    assert '"0.1.0"' in (repo / "pyproject.toml").read_text()


def test_refused_while_a_check_row_fails(tmp_path, monkeypatch, capsys):
    repo = _repo(tmp_path)
    monkeypatch.setattr(open_list, "load", lambda: [])
    empty = tmp_path / "results"
    empty.mkdir()
    assert release.main(["--repo", str(repo), "--results", str(empty)]) == 1
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "check rows FAIL" in err
    assert '"0.1.0"' in (repo / "pyproject.toml").read_text()


def test_version_bump():
    assert release.bump("0.1.0", "minor") == "0.2.0"
    assert release.bump("0.1.9", "patch") == "0.1.10"
    assert release.bump("1.4.2", "major") == "2.0.0"
