import subprocess

import pytest

from cornersigma import reports


def git(where, *arguments):
    return subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost", *arguments], cwd=where,
                          check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_names_an_existing_commit(repo):
    name = reports.commit(repo)
    assert not name.endswith("-dirty")
    assert git(repo, "rev-parse", "--verify", name + "^{commit}") == git(repo, "rev-parse", "HEAD")


def test_changed_or_untracked_file_marks_dirty(repo):
    clean = reports.commit(repo)
    (repo / "a.txt").write_text("two\n")
    assert reports.commit(repo) == clean + "-dirty"
    git(repo, "checkout", "-q", "a.txt")
    (repo / "b.txt").write_text("new\n")
    assert reports.commit(repo) == clean + "-dirty"


def test_no_commit_refuses(tmp_path):
    with pytest.raises(reports.ReportError, match="rev-parse"):
        reports.commit(tmp_path)
    git(tmp_path, "init", "-q")
    with pytest.raises(reports.ReportError, match="rev-parse"):
        reports.commit(tmp_path)


def test_no_git_refuses(repo, monkeypatch):
    monkeypatch.setenv("PATH", str(repo))
    with pytest.raises(reports.ReportError, match="git could not run"):
        reports.commit(repo)
