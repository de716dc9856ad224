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


def probe_row(corner, output, first_order, monte_carlo, error, quadratic):
    return {"corner": corner, "output": output, "delay_ps": 80.0, "first_order_sigma_ps": first_order,
            "monte_carlo_sigma": monte_carlo, "monte_carlo_sigma_error": error, "monte_carlo_mean_shift": 0.0,
            "quadratic_ps": quadratic, "worst_rest_ps": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_probe_findings_name_each_edge_past_its_standard_error(order):
    rows = [probe_row("ff_100C_1v20", "rise", 2.53, 3.64, 0.49, [1.6, 0.2, -0.1, 0.0]),
            probe_row("tt_025C_1v20", "rise", 8.72, 8.76, 0.01, [0.05, -0.3, 0.1, 0.0]),
            probe_row("tt_025C_1v80", "fall", 2.23, 2.24, 0.02, [0.0, 0.0, 0.01, 0.0]),
            probe_row("ss_125C_1v60", "rise", 2.0, 1.97, 0.004, [0.0, -0.02, 0.0, 0.0])][::order]
    text = reports.probe_findings({"rows": rows})
    assert "ff_100C_1v20 rise (+1.110 ps, standard error 0.490 ps)" in text
    assert "tt_025C_1v20 rise (+0.040 ps" in text and "ss_125C_1v60 rise (-0.030 ps" in text
    assert "tt_025C_1v80 fall" not in text
    assert "ff_100C_1v20 rise (+43.9%, with a quadratic term of +1.60 ps in Lint)" in text
    assert "ss_125C_1v60 rise (-1.5%, with a quadratic term of -0.02 ps in Wint)" in text
    assert "tt_025C_1v20 rise (+0.5%" not in text
    assert "30.5% low at ff_100C_1v20" in text and "0.5% low at tt_025C_1v20" in text


def test_probe_findings_when_every_edge_agrees():
    rows = [probe_row("ff_100C_1v20", "rise", 3.0, 3.15, 0.2, [0.1, 0.0, 0.0, 0.0]),
            probe_row("tt_025C_1v20", "rise", 3.0, 2.9, 0.15, [0.1, 0.0, 0.0, 0.0])]
    text = reports.probe_findings({"rows": rows}, {("inv_8", "ff_100C_1v20", "A", "rise")})
    assert "agree within the Monte Carlo's standard error" in text
    assert "4.8% low at ff_100C_1v20" in text and "3.4% high at tt_025C_1v20" in text
    assert "inv_8 A rise at ff_100C_1v20" in text


def test_probe_findings_of_a_garbled_record_fail():
    with pytest.raises(KeyError):
        reports.probe_findings({"rows": [{"corner": "tt_025C_1v80", "output": "rise"}]})


@pytest.mark.parametrize("factor, departs", [(0.99, False), (1.01, True)])
def test_probe_departure_just_inside_and_past_the_standard_error(factor, departs):
    row = probe_row("ss_125C_1v60", "fall", 2.0, 2.0 + factor * 0.1, 0.1, [0.0, 0.0, 0.0, 0.0])
    text = reports.probe_findings({"rows": [row]})
    assert ("ss_125C_1v60 fall (" in text) is departs
