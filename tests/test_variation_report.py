import copy
import json

import pytest

from cornersigma import variation, variation_report
from cornersigma.reports import ReportError

TT, FF = "tt_025C_1v80", "ff_100C_1v20"
INV = {"cell": "inv_8", "state": "A", "nodes": []}
NAND = {"cell": "o21ai_2", "state": "A2_A10_B11", "nodes": ["n1"]}


def setting_record():
    row = {"corner": TT, **INV, "output": "rise", "figure": "delay", "worst_ps": 0.011, "worst_ratio": 0.11,
           "worst_parameter": "tox", "worst_point": [0.01, 0.0005], "reference_ps": 0.187, "pass": True}
    return {"date": "2026-12-01", "commit": "set0001", "stats": ["inv_8", f"o21ai_2:A2_A10_B11@{TT}"],
            "candidate": "sample", "reference": "reference",
            "settings": {name: variation.SETTINGS[name] for name in ("sample", "reference")},
            "seconds": {"sample": [12.0], "reference": [100.0]}, "rows": [row]}


def cost_record():
    return {"date": "2026-12-02", "commit": "cost002", "rows": [
        {"corner": TT, **INV, "core": 3, "points": 216, "load_s": 9.0, "sample_s": 12.0, "reference_s": 100.0,
         "direct_s": 80.0},
        {"corner": TT, **NAND, "core": 4, "points": 156, "load_s": 8.0, "sample_s": 16.0, "reference_s": 130.0,
         "direct_s": 60.0}]}


def sensitivity_row(model, output):
    parameters = [{"parameter": name, "model_ps": 1.25, "direct_ps": 1.0, "ratio": 1.25, "pass": False}
                  for name in variation.PARAMETERS]
    return {"corner": TT, **model, "input": "fall", "output": output, "slew": 0.28, "load": 0.037,
            "listed": False, "parameters": parameters}


def sensitivity_record():
    return {"date": "2026-12-04", "commit": "fit0003", "percent": 7.0, "picoseconds": 0.3,
            "rows": [sensitivity_row(INV, "rise"), sensitivity_row(NAND, "fall")]}


def fit_record(inv_samples=20, nand_samples=20):
    tables = {"current": {"first": [4e-5, 1e-4, 3e-5, 8e-5], "second": [1e-6] * 4, "residual": 1e-6,
                          "residual_of_first": 0.024, "second_of_first": 0.046}}
    return {"date": "2026-12-03", "commit": "fit0003", "seed": 1221, "models": [
        {"corner": TT, **INV, "samples": inv_samples, "tables": tables},
        {"corner": TT, **NAND, "samples": nand_samples, "tables": tables}]}


def direct_record():
    entries = []
    for corner in (TT, FF):
        for index, x in enumerate(variation.unit_shifts()):
            entries.append({"purpose": "direct", "corner": corner, "sample": index, "role": "sample",
                            "x": [float(v) for v in x], "folder": f"build/runs/{corner}{index}"})
    return entries


MAKEFILE = "STATS ?= inv_8@tt_025C_1v80\nSAMPLES ?= 30\n"


@pytest.fixture
def records(tmp_path, monkeypatch):
    reports, fits = tmp_path / "reports", tmp_path / "variation"
    reports.mkdir()
    fits.mkdir()
    monkeypatch.setattr(variation_report, "REPORTS", reports)
    monkeypatch.setattr(variation, "VARIATION", fits)
    monkeypatch.setattr(variation_report, "MAKEFILE", tmp_path / "Makefile")
    monkeypatch.setattr(variation_report, "central_sensitivities", lambda rows: None)
    return {"setting": (reports / "setting.json", setting_record()),
            "cost": (reports / "variation_cost.json", cost_record()),
            "sensitivity": (reports / "sensitivity.json", sensitivity_record()),
            "fit": (fits / "fit_summary.json", fit_record()),
            "direct": (fits / "direct.json", direct_record()),
            "makefile": (tmp_path / "Makefile", MAKEFILE)}


def write(records, **changed):
    for name, (path, record) in records.items():
        record = changed.get(name, record)
        path.write_text(record if isinstance(record, str) else json.dumps(record))


def run(records, tmp_path, **changed):
    write(records, **changed)
    out = tmp_path / "variation.md"
    variation_report.report(out)
    return out.read_text()


def refuses(records, tmp_path, match, **changed):
    write(records, **changed)
    out = tmp_path / "variation.md"
    with pytest.raises(ReportError, match=match):
        variation_report.report(out)
    assert not out.exists()


# Figures from the records

def test_report_holds_the_records_figures(records, tmp_path):
    text = run(records, tmp_path)
    for name in ("set0001", "cost002", "fit0003", "2026-12-01", "2026-12-02", "2026-12-03", "2026-12-04"):
        assert name in text
    assert "N = 20 samples for every model" in text
    assert "16 direct decks of the direct manifest (8 at tt_025C_1v80, 8 at ff_100C_1v20)" in text
    assert "The bound is 7% or 0.3 ps" in text
    assert "seed 1221 for the fit" in text
    assert "| tt_025C_1v80 | inv_8 A | 20 | current |" in text
    assert "| 20 | 240 / 720 |" in text


def test_no_figure_comes_from_the_generator(records, tmp_path):
    text = run(records, tmp_path)
    for fixed in ("50 samples", "50 sample", "two cores", "eight direct decks", "CI fits inv_8 alone"):
        assert fixed not in text
    assert "CI fits `inv_8@tt_025C_1v80` with 30 samples a corner" in text
    assert "30 sample decks and 8 direct decks" in text
    # 38 decks of 12 s
    assert "about 8 minutes of deck time" in text


def test_ci_follows_the_makefile(records, tmp_path):
    text = run(records, tmp_path, makefile="STATS ?= o21ai_2:A2_A10_B11@tt_025C_1v80\nSAMPLES ?= 100\n")
    assert "CI fits `o21ai_2:A2_A10_B11@tt_025C_1v80` with 100 samples a corner" in text
    # 108 decks of 16 s
    assert "about 29 minutes of deck time" in text


def test_ci_without_one_timed_model_a_corner_gives_no_time(records, tmp_path):
    for stats in ("inv_8", "inv_8 o21ai_2@tt_025C_1v80", "inv_8@ff_100C_1v20"):
        text = run(records, tmp_path, makefile=f"STATS ?= {stats}\nSAMPLES ?= 30\n")
        assert f"CI fits `{stats}`" in text
        assert "no CI time is estimated" in text
        assert "deck time in all" not in text


@pytest.mark.parametrize("makefile", ["SAMPLES ?= 30\n", "STATS ?= inv_8\n", "STATS ?=\nSAMPLES ?= 30\n",
                                      "STATS ?= inv_8\nSAMPLES ?= many\n"])
def test_unreadable_makefile_drops_the_ci_figures(records, tmp_path, makefile):
    text = run(records, tmp_path, makefile=makefile)
    assert "CI fits" not in text
    assert "gives no figure for the CI fit" in text


@pytest.mark.parametrize("inv_samples, nand_samples", [(20, 24), (24, 20)])
def test_unequal_samples_are_named_per_model(records, tmp_path, inv_samples, nand_samples):
    text = run(records, tmp_path, fit=fit_record(inv_samples, nand_samples))
    assert (f"N differs between the models: {inv_samples} for inv_8 A at tt_025C_1v80, {nand_samples} for "
            "o21ai_2 A2_A10_B11@n1 at tt_025C_1v80") in text
    assert f"| {inv_samples} | {inv_samples * 12} / 720 |" in text
    assert f"| {nand_samples} | {nand_samples * 16} / 540 |" in text


def test_sample_deck_just_past_twice_the_load(records, tmp_path):
    cost = cost_record()
    cost["rows"][1]["sample_s"] = 16.0
    assert "The plan asks" not in run(records, tmp_path, cost=cost)
    cost["rows"][1]["sample_s"] = 16.1
    text = run(records, tmp_path, cost=cost)
    assert "o21ai_2 A2_A10_B11 at tt_025C_1v80 takes 2.01 times, and its 20 samples cost 0.6 times" in text
    assert "nominal group planes, and no coarser" in text


def test_setting_decks_column(records, tmp_path, monkeypatch):
    text = run(records, tmp_path)
    assert "model from the +1 and -1 decks" not in text
    assert "are not in this build" in text
    found = {(TT, "inv_8", "A", "rise"): [0.5, 0.25, 0.125, 2.0]}
    monkeypatch.setattr(variation_report, "central_sensitivities", lambda rows: found)
    text = run(records, tmp_path)
    assert "model from the +1 and -1 decks (ps)" in text
    assert "| NO | +0.500 |" in text
    assert "| NO |  |" in text


# Refusals

@pytest.mark.parametrize("first, second", [("fit0003", "fit0004"), ("fit0004", "fit0003")])
def test_sensitivity_and_fit_of_different_commits(records, tmp_path, first, second):
    sensitivity, fit = sensitivity_record(), fit_record()
    sensitivity["commit"], fit["commit"] = first, second
    refuses(records, tmp_path, f"sensitivity.json is of commit {first} and fit_summary.json of {second}",
            sensitivity=sensitivity, fit=fit)


@pytest.mark.parametrize("name", ["setting", "cost", "sensitivity", "fit", "direct"])
def test_missing_record(records, tmp_path, name):
    write(records)
    records[name][0].unlink()
    with pytest.raises(ReportError, match="missing"):
        variation_report.report(tmp_path / "variation.md")
    assert not (tmp_path / "variation.md").exists()


def lacking(name, record, key):
    record = copy.deepcopy(record)
    target = {"fit": lambda r: r["models"][1], "cost": lambda r: r["rows"][0],
              "direct": lambda r: r[3]}.get(name, lambda r: r)(record)
    del target[key]
    return record


@pytest.mark.parametrize("name, record, key", [
    ("sensitivity", sensitivity_record(), "commit"),
    ("sensitivity", sensitivity_record(), "date"),
    ("sensitivity", sensitivity_record(), "percent"),
    ("fit", fit_record(), "samples"),
    ("fit", fit_record(), "nodes"),
    ("cost", cost_record(), "sample_s"),
    ("setting", setting_record(), "settings"),
    ("direct", direct_record(), "corner"),
])
def test_record_lacking_a_key(records, tmp_path, name, record, key):
    refuses(records, tmp_path, f"no '{key}'", **{name: lacking(name, record, key)})


@pytest.mark.parametrize("name", ["setting", "cost", "sensitivity", "fit", "direct"])
def test_garbled_record(records, tmp_path, name):
    refuses(records, tmp_path, "not JSON", **{name: '{"commit": "fit0003", "rows": ['})


def test_record_of_the_wrong_shape(records, tmp_path):
    refuses(records, tmp_path, "holds an array where the report reads an object", fit=[fit_record()])
    refuses(records, tmp_path, "holds an object where the report reads an array", direct={"entries": direct_record()})


@pytest.mark.parametrize("samples", [0, "20", 20.0, True, None])
def test_garbled_sample_count(records, tmp_path, samples):
    refuses(records, tmp_path, "samples", fit=fit_record(nand_samples=samples))


def test_commit_that_names_nothing(records, tmp_path):
    sensitivity, fit = sensitivity_record(), fit_record()
    sensitivity["commit"] = fit["commit"] = ""
    refuses(records, tmp_path, "names no commit", sensitivity=sensitivity, fit=fit)


def test_sensitivity_without_rows(records, tmp_path):
    refuses(records, tmp_path, "holds no arc-state edge", sensitivity={**sensitivity_record(), "rows": []})


def test_empty_or_foreign_direct_manifest(records, tmp_path):
    refuses(records, tmp_path, "lists no direct deck", direct=[])
    entries = direct_record()
    entries[5]["purpose"] = "fit"
    refuses(records, tmp_path, "is not a direct deck", direct=entries)


def test_model_the_fit_lacks(records, tmp_path):
    other = {"corner": FF, **INV}
    cost = cost_record()
    cost["rows"].append({**cost["rows"][0], **other})
    refuses(records, tmp_path, "variation_cost.json holds inv_8 A at ff_100C_1v20, which fit_summary.json has not",
            cost=cost)
    sensitivity = sensitivity_record()
    sensitivity["rows"].append({**sensitivity_row(INV, "fall"), **other})
    refuses(records, tmp_path, "sensitivity.json holds inv_8 A at ff_100C_1v20, which fit_summary.json has not",
            sensitivity=sensitivity)
    refuses(records, tmp_path, "holds no fitted model", fit={**fit_record(), "models": []})
