import subprocess

from trawlib import reporting


def _git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_commit_is_dirty_for_sources_but_not_for_reports(tmp_path, monkeypatch):
    _git(tmp_path, "init", "-q")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports/a.md").write_text("one\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    _git(tmp_path, "add", "-A")
    _git(tmp_path, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "start")
    monkeypatch.chdir(tmp_path)
    clean = reporting.commit()
    assert not clean.endswith("-dirty")
    (tmp_path / "reports/a.md").write_text("two\n")
    assert reporting.commit() == clean
    (tmp_path / "code.py").write_text("x = 2\n")
    assert reporting.commit() == clean + "-dirty"


def test_commit_outside_a_work_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert reporting.commit().startswith("unknown")
