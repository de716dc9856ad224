import numpy as np
import pytest
from numpy.testing import assert_allclose

from cornersigma import csm, spice, variation


def test_antithetic_pairs_from_a_fixed_seed_per_purpose():
    fit = variation.draws(50, "fit")
    assert fit.shape == (50, 4)
    assert_allclose(fit[0::2], -fit[1::2])
    assert_allclose(variation.draws(50, "fit"), fit)
    assert not np.allclose(variation.draws(50, "monte_carlo"), fit)
    with pytest.raises(variation.VariationError):
        variation.draws(49, "fit")


def test_fit_returns_the_slope_exactly_from_antithetic_pairs():
    x = variation.draws(50, "fit")
    slope = np.array([0.195, -0.7, 1.3, 0.05])
    curve = np.array([0.035, 0.2, -0.4, 0.0])
    values = 3.0 + x @ slope + (x ** 2) @ curve
    constant, first, second, residual = variation.fit(x, values[:, None])
    assert_allclose(first[:, 0], slope, rtol=0, atol=1e-12)
    assert_allclose(second[:, 0], curve, rtol=0, atol=1e-12)
    assert constant[0] == pytest.approx(3.0)
    assert residual[0] < 1e-12


def test_a_fifth_parameter_that_is_not_fitted_shows_in_the_residual():
    x = variation.draws(50, "fit")
    fifth = np.random.Generator(np.random.PCG64(5)).standard_normal(50)
    values = 1.0 + 0.5 * x[:, 0] + 0.3 * fifth
    _, first, _, residual = variation.fit(x, values[:, None])
    assert residual[0] > 0.2
    assert first[0, 0] == pytest.approx(0.5, abs=0.15)


def test_too_few_samples_for_the_terms_fail():
    with pytest.raises(variation.VariationError):
        variation.fit(variation.draws(8, "fit"), np.zeros((8, 1)))


def test_rows_onto_the_full_axis_off_the_rows_and_in_the_last_interval():
    # Rows at 0, 1 and 3 of a table whose corners all differ; linear between rows, flat past the ends
    rows = np.array([0.0, 1.0, 3.0])
    table = np.array([[1.0, 2.0, 4.0], [10.0, 30.0, 70.0]])
    points = np.array([-1.0, 0.5, 2.5, 3.0, 4.0])
    along_second = variation._onto(table, rows, 1, points)
    assert_allclose(along_second, [[1.0, 1.5, 3.5, 4.0, 4.0], [10.0, 20.0, 60.0, 70.0, 70.0]])
    along_first = variation._onto(table.T, rows, 0, points)
    assert_allclose(along_first, along_second.T)


def test_central_differences_of_unit_shifts():
    x = variation.unit_shifts()
    slope = np.array([0.5, -2.0, 3.0, 0.25])
    samples = [{name: np.full(3, 7.0 + xs @ slope + 0.4 * (xs @ xs)) for name in ("current", "ci")} |
               {"cocm": np.full((2, 3), xs @ slope), "cm": np.full((3, 2), xs @ slope),
                "cicm": np.full((3, 2), xs @ slope), "rows_vi": np.array([0.0, 1.0]),
                "rows_vo": np.array([0.0, 1.0])} for xs in x]
    nominal = {"current": np.zeros(3), "ci": np.zeros(3), "cocm": np.zeros((3, 3)), "cm": np.zeros((3, 3)),
               "cicm": np.zeros((3, 3)), "vi": np.array([0.0, 0.5, 1.0]), "vo": np.array([0.0, 0.5, 1.0])}
    fitted = variation.central_model(x, samples, nominal)
    assert_allclose(fitted["current_first"][:, 0], slope)
    assert_allclose(fitted["cocm_first"][:, 1, 2], slope)
    with pytest.raises(variation.VariationError):
        variation.central_model(x[::-1], samples, nominal)


def test_a_sensitivity_just_past_its_bound_fails():
    # 0.1 ps below 2 ps of reference, 5% above
    assert variation.sensitivity_miss(1.0 + 0.099, 1.0) <= 1
    assert variation.sensitivity_miss(1.0 + 0.101, 1.0) > 1
    assert variation.sensitivity_miss(-4.0 - 0.199, -4.0) <= 1
    assert variation.sensitivity_miss(-4.0 - 0.201, -4.0) > 1


@pytest.mark.parametrize("order", [1, -1])
def test_setting_comparison_names_the_worst_parameter_and_point(order):
    reference = np.array([[1.0, 1.0], [2.0, 2.0], [3.0, 3.0], [4.0, 4.0]])
    candidate = reference.copy()
    candidate[1, 1] += 0.08 * order
    candidate[3, 0] += 0.3 * order
    row = {"corner": "tt", "cell": "inv_8", "state": "A", "output": "rise", "points": [(0.1, 0.01), (0.2, 0.02)]}
    rows = variation.compare_settings([{**row, "delay": candidate.tolist(), "transition": reference.tolist()}],
                                      [{**row, "delay": reference.tolist(), "transition": candidate.tolist()}])
    assert [r["figure"] for r in rows] == ["delay", "transition"]
    assert rows[0]["worst_parameter"] == "tox" and rows[0]["worst_point"] == [0.1, 0.01]
    assert rows[0]["worst_ps"] == pytest.approx(0.3)
    assert not rows[0]["pass"] and not rows[1]["pass"]


LISTING = """m.xb0_1.x1.msky130_fd_pr__pfet_01v8_hvt:
    model              = xb0_1.x1:phighvt_model.40
          l               1.5e-07
          w                 1e-06
m.xb0_1.x0.msky130_fd_pr__nfet_01v8:
    model              = xb0_1.x0:nshort_model.40
          l               1.5e-07
          w               6.5e-07
"""


def test_listing_keeps_whole_model_names_and_drawn_sizes():
    instances = variation.parse_listing(LISTING)
    assert instances["m.xb0_1.x0.msky130_fd_pr__nfet_01v8"] == {"model": "xb0_1.x0:nshort_model.40",
                                                                "l": 1.5e-07, "w": 6.5e-07}
    assert len(instances) == 2


@pytest.mark.parametrize("broken", [
    LISTING.replace("    model              = xb0_1.x1:phighvt_model.40\n", ""),
    LISTING.replace("6.5e-07", "six"),
    LISTING.replace("xb0_1.x0:nshort_model.40", "xb0_1.x1:phighvt_model.40"),
    "",
])
def test_a_garbled_listing_fails(broken):
    with pytest.raises(variation.VariationError):
        variation.parse_listing(broken)


def test_values_must_hold_every_varied_parameter():
    text = "\n".join(f"@m1[{name}] = {k + 1}.0e-09" for k, name in enumerate(variation.CHANGED))
    assert variation.parse_values(text, ["m1"])["m1"]["toxp"] == pytest.approx(7e-9)
    with pytest.raises(variation.VariationError, match="toxp"):
        variation.parse_values(text.replace("[toxp]", "[xl]"), ["m1"])


def part(block=""):
    vdd = 1.8
    vi, vo = csm.vi_axis(vdd), csm.vo_axis(vdd)
    return {"kind": "csm", "cell": "inv_8", "label": "A", "p": block, "side": {}, "vdd": vdd,
            "ports": ["in", "vgnd", "vgnd", "vpwr", "vpwr", "out"], "subckt": "sky130_fd_sc_hd__inv_8",
            "dc_vi": [0.0], "dc_vo": csm.dc_sweep(vdd), "max_step": None,
            "vo_rows": [csm.ramp_row(0.9, vo, vdd, csm.RAMP_RATE, "vo_000.txt")],
            "vi_rows": [csm.ramp_row(0.9, vi, vdd, csm.RAMP_RATE, "vi_000.txt")],
            "models": "models.lib", "netlist": "cells.spice", "process": "tt", "temp": 25}


def test_a_changed_shift_renders_a_new_run_and_the_same_shift_the_same_run():
    instances = variation.parse_listing(LISTING)
    values = {i["model"]: {name: 1e-8 for name in variation.CHANGED} for i in instances.values()}
    corner = {"name": "tt_025C_1v80", "vdd": 1.8}

    def key(x):
        lines = variation.altermod_lines(instances, values, x, 0.05)
        text = variation.render_deck(corner, "sky130hd", [part("b0_")], "sample", "fit", notes=[variation.x_note(x)],
                                     altermod=lines)
        return spice.run_key(text)

    assert key([1.0, 0.0, 0.0, 0.0]) == key([1.0, 0.0, 0.0, 0.0])
    assert key([1.0, 0.0, 0.0, 0.0]) != key([1.0, 0.0, 0.0, 1e-6])


def test_the_listing_and_the_sample_hold_the_same_circuit():
    corner = {"name": "tt_025C_1v80", "vdd": 1.8}
    listing = variation.render_deck(corner, "sky130hd", [part("b0_")], "listing", "fit")
    sample = variation.render_deck(corner, "sky130hd", [part("b0_")], "sample", "fit",
                                   altermod=["altermod @xb0_1.x0:nshort_model.40[vth0] = 0.6"])

    def circuit(text):
        return [line for line in text.split(".control")[0].splitlines()[1:] if not line.startswith("*")]

    assert circuit(listing) == circuit(sample)
    assert "show m : l w" in listing and "altermod" in sample
    assert sample.index("altermod") < sample.index("\ndc ")


def test_the_spread_comes_from_the_specification_file(tmp_path):
    assert variation.spread() == 0.05
    path = tmp_path / "spec.toml"
    path.write_text("[variation]\nspread_3sigma = 5\n")
    with pytest.raises(variation.VariationError):
        variation.spread(path)
    with pytest.raises(variation.VariationError):
        variation.spread(tmp_path / "missing.toml")


def test_control_variate_on_a_linear_delay_gives_the_slopes_and_the_offset():
    x = variation.draws(100, "probe")
    slopes = np.array([0.6, 0.9, 2.5, 4.1])
    result = variation.control_variate(40.0 + x @ slopes + 0.3, x, 40.0, slopes)
    assert result["sigma"] == pytest.approx(np.sqrt(slopes @ slopes), rel=1e-12)
    assert result["mean_shift"] == pytest.approx(0.3, rel=1e-12)
    assert result["sigma_error"] == pytest.approx(0.0, abs=1e-12)


def test_control_variate_sees_the_curvature_that_the_slopes_miss():
    # D = d0 + s X + a X1^2: variance |s|^2 + 2 a^2 and mean shift a, to sampling error
    x = variation.draws(100_000, "probe")
    slopes = np.array([1.0, 0.0, 0.0, 0.0])
    result = variation.control_variate(10.0 + x @ slopes + 0.5 * x[:, 0] ** 2, x, 10.0, slopes)
    assert result["sigma"] == pytest.approx(np.sqrt(1.0 + 2 * 0.25), rel=0.01)
    assert result["mean_shift"] == pytest.approx(0.5, rel=0.01)


def test_fit_from_a_stream_of_samples_equals_the_fit_from_a_list():
    x = variation.draws(20, "fit")
    rows = np.array([0.0, 1.0])
    vi, vo = np.linspace(0, 1, 3), np.linspace(0, 1, 4)
    generator = np.random.Generator(np.random.PCG64(3))
    samples = []
    for xs in x:
        noise = generator.standard_normal(6)
        samples.append({"current": np.outer(vi, vo) * (1 + xs[0]) + noise[0], "ci": vi * xs[1] + noise[1],
                        "cocm": np.outer(rows, vo) * xs[2] + noise[2], "cm": np.outer(vi, rows) * xs[3] + noise[3],
                        "cicm": np.outer(vi, rows) * xs[0] ** 2 + noise[4], "rows_vi": rows, "rows_vo": rows})
    nominal = {"current": np.zeros((3, 4)), "ci": np.zeros(3), "cocm": np.zeros((3, 4)), "cm": np.zeros((3, 4)),
               "cicm": np.zeros((3, 4)), "vi": vi, "vo": vo}
    listed, _ = variation.fit_model(x, samples, nominal)
    streamed, _ = variation.fit_model(x, lambda: (sample for sample in samples), nominal)
    for name in listed:
        assert_allclose(streamed[name], listed[name], rtol=1e-12, atol=1e-15)
    _, first, _, _ = variation.fit(x, np.array([s["current"] for s in samples]))
    assert_allclose(listed["current_first"], first)


def test_the_fit_agrees_with_numpy_least_squares_on_noisy_values():
    x = variation.draws(50, "fit")
    values = np.random.Generator(np.random.PCG64(9)).standard_normal((50, 7, 3)) + 2.0 * x[:, :1, None]
    constant, first, second, residual = variation.fit(x, values)
    design = variation.design(x)
    terms, *_ = np.linalg.lstsq(design, values.reshape(50, -1), rcond=None)
    assert_allclose(first.reshape(4, -1), terms[1:5], rtol=1e-10, atol=1e-12)
    assert_allclose(second.reshape(4, -1), terms[5:], rtol=1e-10, atol=1e-12)
    rest = values.reshape(50, -1) - design @ terms
    assert_allclose(residual.ravel(), np.sqrt(np.mean(rest ** 2, axis=0)), rtol=1e-10)
