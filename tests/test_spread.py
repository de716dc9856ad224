import json

import numpy as np
import pytest

from cornersigma import build, csm, variation
from cornersigma.checks import spread

SPREAD = 0.05
INSTANCES = {
    "m.x1.x0.msky130_fd_pr__nfet_01v8": {"model": "x1.x0:nshort_model.40", "l": 0.15e-6, "w": 0.65e-6},
    "m.x1.x1.msky130_fd_pr__pfet_01v8_hvt": {"model": "x1.x1:phighvt_model.40", "l": 0.15e-6, "w": 1.0e-6},
}
VALUES = {
    "x1.x0:nshort_model.40": {"lint": 1.1932e-08, "dlc": 9.87908e-09, "wint": 2.1859e-08, "dwc": 0.0,
                              "vth0": 0.5617437504271, "toxe": 4.148e-09, "toxp": 4.148e-09},
    "x1.x1:phighvt_model.40": {"lint": -1.176e-08, "dlc": -2.56e-09, "wint": 9.364e-09, "dwc": 0.0,
                               "vth0": -0.468247, "toxe": 4.23e-09, "toxp": 4.23e-09},
}


def deck(x, lines=None):
    lines = variation.altermod_lines(INSTANCES, VALUES, x, SPREAD) if lines is None else lines
    return "\n".join(["* cornersigma fit tt", "* " + variation.x_note(x), "* nominal listing listing values values",
                      ".control",
                      *lines, ".endc"]) + "\n"


def check(text, x):
    return spread.check_deck(text, INSTANCES, VALUES, SPREAD, spread.deck_notes(text)[0])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_nfet_and_pfet_pass_at_one_sigma_each_way(sign):
    x = [sign, sign, sign, sign]
    count, worst = check(deck(x), x)
    assert count == 14
    assert worst < 1


def test_one_sigma_of_lint_is_a_sixtieth_of_the_drawn_length_in_leff():
    # nfet, L = 150 nm: Leff 2.5 nm longer, so lint and dlc each fall by 1.25 nm
    lines = variation.altermod_lines(INSTANCES, VALUES, [1, 0, 0, 0], SPREAD)
    lint = next(line for line in lines if "nshort_model.40[lint]" in line)
    assert float(lint.split("=")[1]) == pytest.approx(1.1932e-08 - 1.25e-9, rel=1e-9)
    width = next(line for line in variation.altermod_lines(INSTANCES, VALUES, [0, -1, 0, 0], SPREAD)
                 if "phighvt_model.40[dwc]" in line)
    assert float(width.split("=")[1]) == pytest.approx(-0.5 * SPREAD / 3 * 1.0e-6, rel=1e-9)


def edited(text, key, change):
    out = []
    for line in text.splitlines():
        if key in line:
            name, value = line.split("=")
            line = f"{name}= {change(float(value)):.12g}"
        out.append(line)
    return "\n".join(out) + "\n"


def test_a_shift_just_past_rounding_fails():
    x = [1.0, -0.5, 0.7, -1.2]
    text = deck(x)
    close = edited(text, "nshort_model.40[vth0]", lambda v: v * (1 + 5e-10))
    check(close, x)
    far = edited(text, "nshort_model.40[vth0]", lambda v: v * (1 + 5e-9))
    with pytest.raises(spread.SpreadError, match="vth0"):
        check(far, x)


@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
@pytest.mark.parametrize("direction", [1.0, -1.0])
@pytest.mark.parametrize("key, parameter", [("nshort_model.40[vth0]", "vth0"), ("phighvt_model.40[lint]", "lint")])
def test_a_shift_just_inside_and_just_past_the_rounding_bound(key, parameter, direction, factor, passes):
    # The bound is ROUNDING times the sum of the new and nominal magnitudes, twice; a lint change
    # counts twice in Leff
    x = [1.0, -0.5, 0.7, -1.2]
    text = deck(x)
    model = key.split("[")[0]
    nominal = next(v[parameter] for name, v in VALUES.items() if name.endswith(model))
    written = next(float(line.split("=")[1]) for line in text.splitlines() if key in line)
    allowed = 2 * spread.ROUNDING * (abs(written) + abs(nominal))
    step = direction * factor * allowed / (2 if parameter == "lint" else 1)
    moved = edited(text, key, lambda v: v + step)
    if passes:
        check(moved, x)
    else:
        with pytest.raises(spread.SpreadError, match=parameter):
            check(moved, x)


def test_the_rounding_bound_is_pinned():
    assert spread.ROUNDING == 1e-9


def test_lint_with_the_wrong_sign_fails():
    x = [1.0, 0, 0, 0]
    nominal = VALUES["x1.x1:phighvt_model.40"]["lint"]
    text = edited(deck(x), "phighvt_model.40[lint]", lambda v: 2 * nominal - v)
    with pytest.raises(spread.SpreadError, match="lint of x1.x1"):
        check(text, x)


def test_the_three_sigma_spread_taken_as_one_sigma_fails():
    x = [0.3, 0.3, 0.3, 0.3]
    lines = variation.altermod_lines(INSTANCES, VALUES, x, 3 * SPREAD)
    with pytest.raises(spread.SpreadError):
        check(deck(x, lines), x)


def test_a_deck_that_lacks_an_instance_or_a_parameter_fails():
    x = [1.0, 1.0, 1.0, 1.0]
    lines = variation.altermod_lines(INSTANCES, VALUES, x, SPREAD)
    without_instance = [line for line in lines if "x1.x1:" not in line]
    with pytest.raises(spread.SpreadError, match="no altermod line"):
        check(deck(x, without_instance), x)
    without_parameter = [line for line in lines if "[toxp]" not in line or "x1.x0:" not in line]
    with pytest.raises(spread.SpreadError, match="toxp of x1.x0"):
        check(deck(x, without_parameter), x)


def test_two_parameters_on_one_line_fail():
    x = [1.0, 1.0, 1.0, 1.0]
    lines = variation.altermod_lines(INSTANCES, VALUES, x, SPREAD)
    lint = next(k for k, line in enumerate(lines) if "x1.x0:nshort_model.40[lint]" in line)
    dlc = next(k for k, line in enumerate(lines) if "x1.x0:nshort_model.40[dlc]" in line)
    joined = lines[:lint] + [lines[lint] + " dlc = " + lines[dlc].split("=")[1].strip()] + \
        [line for k, line in enumerate(lines) if k > lint and k != dlc]
    with pytest.raises(spread.SpreadError, match="not one parameter"):
        check(deck(x, joined), x)


def test_a_model_that_the_nominal_run_did_not_list_fails():
    x = [1.0, 1.0, 1.0, 1.0]
    lines = variation.altermod_lines(INSTANCES, VALUES, x, SPREAD)
    lines.append("altermod @x1.x0:nshort_model.39[vth0] = 0.57")
    with pytest.raises(spread.SpreadError, match="did not list"):
        check(deck(x, lines), x)


def test_a_parameter_set_twice_fails():
    x = [1.0, 1.0, 1.0, 1.0]
    lines = variation.altermod_lines(INSTANCES, VALUES, x, SPREAD)
    with pytest.raises(spread.SpreadError, match="set twice"):
        check(deck(x, lines + lines[:1]), x)


@pytest.mark.parametrize("missing", ["x ", "nominal listing"])
def test_a_deck_without_its_notes_fails(missing):
    text = "\n".join(line for line in deck([1, 1, 1, 1]).splitlines() if not line.startswith(f"* {missing}"))
    with pytest.raises(spread.SpreadError):
        spread.deck_notes(text)


def test_main_fails_with_nothing_rendered(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spread, "VARIATION", tmp_path / "variation")
    assert not spread.main()
    assert "spread FAIL" in capsys.readouterr().out


def test_main_reads_a_rendered_deck_and_its_nominal_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spread, "VARIATION", tmp_path / "variation")
    (tmp_path / "variation").mkdir()
    nominal_runs(tmp_path)
    x = [0.4, -1.1, 0.2, 0.9]
    (tmp_path / "deck").mkdir()
    (tmp_path / "deck" / "deck.sp").write_text(deck(x))
    (tmp_path / "variation" / "fit.json").write_text(json.dumps([{"folder": "deck", "x": x}]))
    assert spread.main()
    (tmp_path / "deck" / "deck.sp").write_text(edited(deck(x), "phighvt_model.40[toxe]", lambda v: v * 1.01))
    assert not spread.main()
    (tmp_path / "values" / "ngspice.log").write_text("garbled\n")
    assert not spread.main()
    assert "toxe" in capsys.readouterr().out


def test_main_fails_on_a_manifest_that_lists_no_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spread, "VARIATION", tmp_path)
    (tmp_path / "fit.json").write_text("[]\n")
    assert not spread.main()
    assert "lists no deck" in capsys.readouterr().out


def nominal_runs(root):
    listing = "\n".join(f"{name}:\n    model              = {i['model']}\n          l  {i['l']:g}\n"
                        f"          w  {i['w']:g}" for name, i in INSTANCES.items())
    values = "\n".join(f"@{model}[{name}] = {value:.12e}" for model, params in VALUES.items()
                       for name, value in params.items())
    for run, text in (("listing", listing), ("values", values)):
        (root / run).mkdir()
        (root / run / "ngspice.log").write_text(text + "\n")
    return {"listing": "listing", "values": "values", "instances": INSTANCES, "model_values": VALUES}


def rendered_samples(tmp_path, monkeypatch, samples):
    """Two sample decks of a made-up single-node part rendered by the project's own render_samples."""
    vdd = 1.8
    vi, vo = csm.vi_axis(vdd), csm.vo_axis(vdd)
    block = {"kind": "csm", "cell": "inv_8", "label": "A", "p": "b0_", "side": {}, "vdd": vdd,
             "ports": ["in", "vgnd", "vgnd", "vpwr", "vpwr", "out"], "subckt": "sky130_fd_sc_hd__inv_8",
             "dc_vi": [0.0], "dc_vo": csm.dc_sweep(vdd), "max_step": None,
             "vo_rows": [csm.ramp_row(0.9, vo, vdd, csm.RAMP_RATE, "vo_000.txt")],
             "vi_rows": [csm.ramp_row(0.9, vi, vdd, csm.RAMP_RATE, "vi_000.txt")],
             "models": "models.lib", "netlist": "cells.spice", "process": "tt", "temp": 25}
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(spread, "VARIATION", tmp_path / "variation")
    monkeypatch.setattr(variation, "VARIATION", tmp_path / "variation")
    job = variation.Job("fit", {"name": "tt_025C_1v80", "vdd": vdd}, "sky130hd", [block], [{"kind": "csm"}], "gear")
    entries = variation.render_samples([job], [nominal_runs(tmp_path)], np.asarray(samples), SPREAD)
    variation.write_manifest("fit", entries)
    return entries


def test_main_checks_the_manifest_x_of_each_rendered_sample(tmp_path, monkeypatch, capsys):
    samples = [[0.4, -1.1, 0.2, 0.9], [-0.4, 1.1, -0.2, -0.9]]
    entries = rendered_samples(tmp_path, monkeypatch, samples)
    assert [entry["x"] for entry in entries] == samples
    assert spread.main()
    assert "2 decks" in capsys.readouterr().out

    # The fit and the direct sensitivities read X from the manifest, so a flipped sign there must show
    for index in range(len(entries)):
        flipped = [dict(entry) for entry in entries]
        flipped[index]["x"] = [-value for value in flipped[index]["x"]]
        variation.write_manifest("fit", flipped)
        assert not spread.main()
        assert "the manifest gives X" in capsys.readouterr().out


@pytest.mark.parametrize("x", [None, "garbled", [0.4, -1.1, 0.2]])
def test_a_missing_or_garbled_manifest_x_fails(x):
    with pytest.raises(spread.SpreadError):
        spread.same_x(x, [0.4, -1.1, 0.2, 0.9])
