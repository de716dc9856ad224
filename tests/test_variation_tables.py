import json
import re
import shutil

import numpy as np
import pytest
from numpy.testing import assert_allclose

from cornersigma import csm, variation
from test_csm_parse import VDD, dc_current, dc_sweep, fake_csm, input_capacitance, ramp_samples, write_traces

CORNER = {"name": "tt_025C_1v80", "vdd": VDD}
MODEL = {"cell": "inv_8", "state": "A", "pin": "A", "side": {}, "nodes": []}
KEY = ("inv_8", "A", ())

# Three Vi rows for Co + CM and five Vo rows (both ends of the Vo axis and three between) for CM
# and Ci + CM, all unevenly spaced
UNEVEN = {"method": "gear", "max_step": None, "vi_rows": [0.0, 0.3, 1.0], "vo_rows": [0.1, 0.45, 0.8]}
VO = csm.vo_axis(VDD)
VI_ROWS = np.array([0.0, 0.3, 1.0]) * VDD
VO_ROWS = np.concatenate([[VO[0]], np.array([0.1, 0.45, 0.8]) * VDD, [VO[-1]]])


def stub_kit(corner, cell, kit_name, pin, side):
    return {"cell": "fake", "subckt": "fake", "pin": pin, "side": dict(side), "corner": corner["name"],
            "process": "tt", "vdd": corner["vdd"], "temp": 25, "models": "models.lib",
            "netlist": "cells.spice", "ports": ["in", "vgnd", "vpwr", "out"]}


def uneven_part():
    # The kit is not needed for the meta and the control lines, so its wiring is stubbed
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(csm, "common_context", stub_kit)
        return variation.model_part(CORNER, {}, "fake", MODEL, "b0_", UNEVEN)


# Fake cell with curved capacitances, each scaled by its own terms in X

def output_part(vi, vo):
    return 7e-15 + 0.5e-15 * vo + 0.2e-15 * vo ** 2 + 0.0 * vi


def miller_part(vi, vo):
    return 3e-15 + 0.3e-15 * vi - 0.2e-15 * vo + 0.25e-15 * vi ** 2 + 0.15e-15 * vo ** 2


def input_part(vi):
    return 11e-15 + 0.6e-15 * vi + 0.1e-15 * vi ** 2


FIRST = {"co": np.array([0.02, 0.0, -0.01, 0.0]), "cm": np.array([0.0, -0.03, 0.0, 0.01]),
         "ci": np.array([0.02, 0.0, 0.0, 0.04])}
SECOND = {"co": np.array([0.0, 0.005, 0.0, 0.0]), "cm": np.array([0.008, 0.0, 0.0, 0.0]),
          "ci": np.array([0.0, 0.0, 0.01, 0.0])}


def scale(name, x):
    return 1 + FIRST[name] @ x + SECOND[name] @ np.square(x)


def finish(folder, parts):
    (folder / "meta.json").write_text(json.dumps({"parts": parts}) + "\n")
    (folder / "rc").write_text("0\n")
    return folder


def write_sample(folder, meta, x):
    folder.mkdir(parents=True)
    sweep = dc_sweep()
    for k, vi in enumerate(meta["vi"]):
        write_traces(folder / f"{meta['prefix']}dc_{k:03d}.txt", sweep, dc_current(vi, sweep, 0.0))
    co, cm, ci = scale("co", x), scale("cm", x), scale("ci", x)
    for row in meta["vo_rows"]:
        time, vo, slope = ramp_samples(row)
        vi = row["fixed"]
        capacitance = co * output_part(vi, vo) + cm * miller_part(vi, vo)
        write_traces(folder / row["file"], time, dc_current(vi, vo, 0.0) + capacitance * slope)
    for row in meta["vi_rows"]:
        time, vi, slope = ramp_samples(row)
        vo = row["fixed"]
        miller = cm * miller_part(vi, vo)
        write_traces(folder / row["file"], time, dc_current(vi, vo, 0.0) - miller * slope,
                     (ci * input_part(vi) + miller) * slope)
    return finish(folder, [meta])


def by_hand(rows, values, points):
    """Linear between rows and held at the end rows past them, along the first axis of values."""
    result = []
    for point in points:
        if point <= rows[0]:
            result.append(values[0])
        elif point >= rows[-1]:
            result.append(values[-1])
        else:
            k = int(np.searchsorted(rows, point, side="right")) - 1
            weight = (point - rows[k]) / (rows[k + 1] - rows[k])
            result.append((1 - weight) * values[k] + weight * values[k + 1])
    return np.array(result)


@pytest.fixture(scope="module")
def uneven(tmp_path_factory):
    _, meta = uneven_part()
    root = tmp_path_factory.mktemp("uneven")
    x = variation.draws(10, "fit")
    folders = [write_sample(root / f"sample_{k:02d}", meta, xs) for k, xs in enumerate(x)]
    return x, folders, meta


# Row layout of a sample deck

def test_sample_deck_ramps_each_axis_at_the_other_axis_rows():
    context, meta = uneven_part()
    deck = variation.render_deck(CORNER, "fake", [context], "sample", "fit")
    ramps = re.findall(r"^alter @vb0_(in|out)\[pwl\] = \[ 0 (\S+) 1 \S+ \]\n"
                       r"alter @vb0_(in|out)\[pwl\] = \[ (.+) \]\ntran .+\nwrdata (\S+) (.+)$", deck, re.M)
    assert len(ramps) == 8

    # Co + CM rows: Vo ramps over the whole Vo axis at the three Vi rows
    margin = min(csm.RAMP_MARGIN * VDD, csm.RAMP_MARGIN_MAX)
    vi = csm.vi_axis(VDD)
    vo_ramps = [ramp for ramp in ramps if ramp[0] == "in"]
    assert [float(ramp[1]) for ramp in vo_ramps] == pytest.approx(VI_ROWS, abs=1e-6)
    for k, (_, _, ramped, pwl, file, traces) in enumerate(vo_ramps):
        levels = [float(value) for value in pwl.split()[1::2]]
        assert ramped == "out" and file == f"b0_vo_{k:03d}.txt" and traces == "i(vb0_mo)"
        assert levels == pytest.approx([VO[0] - margin, VO[-1] + margin, VO[0] - margin], abs=1e-5)

    # CM and Ci + CM rows: Vi ramps over the whole Vi axis at the five Vo rows
    vi_ramps = [ramp for ramp in ramps if ramp[0] == "out"]
    assert [float(ramp[1]) for ramp in vi_ramps] == pytest.approx(VO_ROWS, abs=1e-6)
    for k, (_, _, ramped, pwl, file, traces) in enumerate(vi_ramps):
        levels = [float(value) for value in pwl.split()[1::2]]
        assert ramped == "in" and file == f"b0_vi_{k:03d}.txt" and traces == "i(vb0_mo) i(vb0_mi)"
        assert levels == pytest.approx([vi[0] - margin, vi[-1] + margin, vi[0] - margin], abs=1e-5)

    assert [row["fixed"] for row in meta["vo_rows"]] == pytest.approx(VI_ROWS)
    assert [row["fixed"] for row in meta["vi_rows"]] == pytest.approx(VO_ROWS)
    assert "selftest" not in deck


def test_sample_tables_keep_each_row_set_on_its_own_axis(uneven):
    x, folders, meta = uneven
    tables = variation.sample_tables(folders[0], KEY)
    vi, vo = tables["vi"], tables["vo"]
    assert_allclose(tables["rows_vi"], VI_ROWS)
    assert_allclose(tables["rows_vo"], VO_ROWS)
    co, cm, ci = scale("co", x[0]), scale("cm", x[0]), scale("ci", x[0])
    cocm = co * output_part(VI_ROWS[:, None], vo) + cm * miller_part(VI_ROWS[:, None], vo)
    assert_allclose(tables["cocm"], cocm, rtol=1e-3)
    assert_allclose(tables["cm"], cm * miller_part(vi[:, None], VO_ROWS), rtol=1e-3)
    assert_allclose(tables["cicm"], ci * input_part(vi[:, None]) + cm * miller_part(vi[:, None], VO_ROWS), rtol=1e-3)
    assert_allclose(tables["ci"], ci * input_part(vi), rtol=1e-3)


def test_fit_puts_each_row_set_on_its_own_axis(uneven):
    x, folders, meta = uneven
    vi, vo = np.asarray(meta["vi"]), np.asarray(meta["vo"])

    # The nominal grid has points below and above the end rows, between rows and in the last interval
    for rows, axis in ((VI_ROWS, vi), (VO_ROWS, vo)):
        between = (axis > rows[0]) & (axis < rows[-1]) & ~np.isin(axis, rows)
        assert np.any(between & (axis < rows[1])) and np.any(between & (axis > rows[-2]))
    assert vi[0] < VI_ROWS[0] and vi[-1] > VI_ROWS[-1]

    table = np.zeros((vi.size, vo.size))
    nominal = {"vi": vi, "vo": vo, "current": table, "cocm": table, "cm": table, "cicm": table,
               "ci": np.zeros(vi.size)}
    samples = [variation.sample_tables(folder, KEY) for folder in folders]
    fitted, summary = variation.fit_model(x, samples, nominal)

    co_rows, cm_at_vi = output_part(VI_ROWS[:, None], vo), miller_part(VI_ROWS[:, None], vo)
    cm_at_vo = miller_part(vi[:, None], VO_ROWS)
    for order, terms in (("first", FIRST), ("second", SECOND)):
        for j in range(len(variation.PARAMETERS)):
            cocm = by_hand(VI_ROWS, terms["co"][j] * co_rows + terms["cm"][j] * cm_at_vi, vi)
            cm = by_hand(VO_ROWS, (terms["cm"][j] * cm_at_vo).T, vo).T
            ci = terms["ci"][j] * input_part(vi)
            for name, expected in (("cocm", cocm), ("cm", cm), ("cicm", cm + ci[:, None]), ("ci", ci)):
                assert_allclose(fitted[f"{name}_{order}"][j], expected, rtol=1e-3, atol=1e-21,
                                err_msg=f"{name}_{order} {variation.PARAMETERS[j]}")
    assert_allclose(fitted["current_first"], 0.0, atol=1e-15)
    assert summary["cocm"]["residual_of_first"] < 1e-6


# Ci of a sample

def full_grid_sample(folder):
    fake_csm(folder, 0.0, sloped=True)
    meta = json.loads((folder / "meta.json").read_text())
    finish(folder, [{**meta, "kind": "csm", "cell": "inv_8", "state": "A"}])
    return folder, meta


def test_ci_of_a_sample_matches_the_model_parse(tmp_path):
    folder, meta = full_grid_sample(tmp_path / "run")
    tables = variation.sample_tables(folder, KEY)
    parsed = csm.parse_csm(folder, meta)
    assert_allclose(tables["ci"], parsed["ci"], rtol=1e-3, atol=0)
    assert_allclose(tables["ci"], input_capacitance(parsed["vi"], True), rtol=1e-3, atol=0)


def test_the_self_test_row_of_a_full_grid_deck_is_not_a_table_row(tmp_path):
    folder, meta = full_grid_sample(tmp_path / "run")
    tables = variation.sample_tables(folder, KEY)
    parsed = csm.parse_csm(folder, meta)
    assert_allclose(tables["rows_vi"], parsed["vi"])
    assert_allclose(tables["rows_vo"], parsed["vo"])
    assert_allclose(tables["cocm"], parsed["cocm"])

    # The reference setting's central differences put every row back on its own Vi point
    shifted = [{**tables, "cocm": tables["cocm"] * (1 + 0.01 * xs[0])} for xs in variation.unit_shifts()]
    nominal = {name: parsed[name] for name in ("vi", "vo", "current", "cocm", "cm", "cicm", "ci")}
    fitted = variation.central_model(variation.unit_shifts(), shifted, nominal)
    assert_allclose(fitted["cocm_first"][0], 0.01 * parsed["cocm"], rtol=1e-12)


# Missing and garbled sample runs

def test_rows_out_of_order_in_a_sample_fail(uneven, tmp_path):
    _, folders, meta = uneven
    folder = shutil.copytree(folders[0], tmp_path / "run")
    for key in ("vo_rows", "vi_rows"):
        swapped = json.loads(json.dumps(meta))
        swapped[key][1], swapped[key][2] = swapped[key][2], swapped[key][1]
        finish(folder, [swapped])
        with pytest.raises(variation.VariationError, match="increasing"):
            variation.sample_tables(folder, KEY)


def test_a_sample_run_without_its_meta_fails(uneven, tmp_path):
    folder = shutil.copytree(uneven[1][0], tmp_path / "run")
    (folder / "meta.json").unlink()
    with pytest.raises(variation.VariationError, match="meta.json"):
        variation.sample_tables(folder)


@pytest.mark.parametrize("rows, message", [
    ([0.0, 1.0], "2 rows"),
    ([0.0, 2.0, 1.0], "increasing"),
    ([0.0, 1.0, 1.0], "increasing"),
], ids=["short", "out of order", "repeated"])
def test_rows_that_do_not_fit_their_table_fail(rows, message):
    table = np.array([[1.0, 2.0, 4.0], [10.0, 30.0, 70.0]])
    with pytest.raises(variation.VariationError, match=message):
        variation._onto(table, np.array(rows), 1, np.array([0.5, 1.5]))


# Sample count

SMALL_VI, SMALL_VO = np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.4, 1.0, 1.2])
SLOPE = np.array([0.1005, -0.7, 1.3, 0.05])


def small_samples(x):
    rows_vi, rows_vo = np.array([0.0, 1.0]), np.array([0.0, 0.6, 1.2])
    samples = []
    for xs in x:
        value = 2.0 + xs @ SLOPE + 0.03 * xs[0] ** 2
        samples.append({"current": np.full((3, 4), value), "ci": np.full(3, value),
                        "cocm": np.full((2, 4), value), "cm": np.full((3, 3), value), "cicm": np.full((3, 3), value),
                        "rows_vi": rows_vi, "rows_vo": rows_vo})
    return samples


def small_nominal():
    table = np.zeros((3, 4))
    return {"vi": SMALL_VI, "vo": SMALL_VO, "current": table, "ci": np.zeros(3), "cocm": table, "cm": table,
            "cicm": table}


def test_fifty_samples_for_fifty_rows_fit():
    x = variation.draws(50, "fit")
    fitted, summary = variation.fit_model(x, small_samples(x), small_nominal())
    assert_allclose(fitted["current_first"][:, 1, 2], SLOPE, rtol=1e-12)
    assert_allclose(fitted["cocm_first"][:, 2, 3], SLOPE, rtol=1e-12)
    assert summary["current"]["residual"] < 1e-12


@pytest.mark.parametrize("count", [49, 51])
def test_one_sample_short_or_over_fails(count):
    x = variation.draws(50, "fit")
    samples = small_samples(variation.draws(52, "fit"))[:count]
    with pytest.raises(variation.VariationError, match=f"{count} samples for 50 rows"):
        variation.fit_model(x, samples, small_nominal())
    with pytest.raises(variation.VariationError, match=f"{count} samples for 50 rows"):
        variation.fit_model(x, lambda: iter(samples), small_nominal())


def test_a_one_shot_generator_of_samples_fails():
    x = variation.draws(50, "fit")
    with pytest.raises(variation.VariationError, match="second pass"):
        variation.fit_model(x, (sample for sample in small_samples(x)), small_nominal())


def test_a_second_pass_that_sees_fewer_samples_fails():
    x = variation.draws(50, "fit")
    samples = small_samples(x)
    passes = iter([samples, samples[:-1]])
    with pytest.raises(variation.VariationError, match="49 samples for 50 rows"):
        variation.fit_model(x, lambda: iter(next(passes)), small_nominal())


def test_samples_on_other_rows_fail():
    x = variation.draws(50, "fit")
    samples = small_samples(x)
    samples[7] = {**samples[7], "rows_vo": np.array([0.0, 0.5, 1.2])}
    with pytest.raises(variation.VariationError, match="rows_vo"):
        variation.fit_model(x, samples, small_nominal())


@pytest.mark.parametrize("x", [np.zeros((12, 3)), np.full((12, 4), np.nan)], ids=["three columns", "nan"])
def test_x_that_is_not_four_finite_values_a_sample_fails(x):
    with pytest.raises(variation.VariationError, match="4 finite values"):
        variation.Fit(x)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive larger", "negative larger"])
def test_the_summary_names_the_largest_term_of_either_sign(sign):
    x = variation.draws(50, "fit")
    slopes = np.array([[sign * 3.0, -sign * 2.0, 0.5, 0.1]] * 3)
    samples = [{**sample, "current": 2.0 + xs[0] * slopes} for sample, xs in zip(small_samples(x), x)]
    _, summary = variation.fit_model(x, samples, small_nominal())
    assert summary["current"]["first"][0] == pytest.approx(3.0)


def fit_of(count=50):
    x = variation.draws(count, "fit")
    return variation.Fit(x), 1.0 + x @ SLOPE


@pytest.mark.parametrize("order", [[0, 0], [1], [0, 2]], ids=["twice", "first skipped", "one skipped"])
def test_a_sample_added_twice_or_out_of_order_fails(order):
    fitted, values = fit_of()
    with pytest.raises(variation.VariationError, match="in order"):
        for index in order:
            fitted.add(index, values[index])


def test_solving_one_sample_short_fails():
    fitted, values = fit_of()
    for index, value in enumerate(values[:-1]):
        fitted.add(index, value)
    with pytest.raises(variation.VariationError, match="49 samples for 50 rows"):
        fitted.solve()


def test_residuals_must_follow_the_solve_one_per_row():
    fitted, values = fit_of()
    with pytest.raises(variation.VariationError, match="before"):
        fitted.add_residual(0, values[0])
    for index, value in enumerate(values):
        fitted.add(index, value)
    fitted.solve()
    with pytest.raises(variation.VariationError, match="after"):
        fitted.add(50, values[0])
    for index, value in enumerate(values[:-1]):
        fitted.add_residual(index, value)
    with pytest.raises(variation.VariationError, match="49 samples for 50 rows"):
        fitted.result()
    with pytest.raises(variation.VariationError, match="in order"):
        fitted.add_residual(48, values[48])
    fitted.add_residual(49, values[49])
    with pytest.raises(variation.VariationError, match="51 samples for 50 rows"):
        fitted.add_residual(50, values[0])
    _, first, _, residual = fitted.result()
    assert_allclose(first, SLOPE, rtol=1e-12)
    assert residual < 1e-12


def test_a_sample_of_another_shape_fails():
    fitted, values = fit_of()
    fitted.add(0, np.full(3, values[0]))
    with pytest.raises(variation.VariationError, match="shape"):
        fitted.add(1, values[1])
