"""First-order forms along the solver (cornersigma/propagate.py) on a made-up fitted inverter."""
import numpy as np
import pytest

from cornersigma import propagate, variation
from cornersigma.waveform import crossings

VDD = 1.8
THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in [("input_threshold", 50), ("output_threshold", 50),
                                  ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)]
              for edge in ("rise", "fall")}
CORNER = {"name": "case", "vdd": VDD, "temp": 25,
          "header_fields": {"driver_waveform": {"slews": [0.001, 10.0], "voltages": [0.0, 0.2, 0.8, 1.0],
                                                "times": [[0.0, 0.00033, 0.00133, 0.00167],
                                                          [0.0, 3.3333, 13.3333, 16.6667]]},
                            "thresholds": THRESHOLDS, "slew_derate": 1.0}}


def sigmoid(x):
    return 0.5 * (1 + np.tanh(x))


def fitted_inverter():
    """A smooth inverter, I = gn(Vi) Vo - gp(Vi) (VDD - Vo), with first-order terms that differ in shape:
    a stronger pull-down, a weaker pull-up, a threshold shift, and larger capacitances."""
    vi = np.linspace(-0.75 * VDD, 1.75 * VDD, 41)
    vo = np.linspace(-0.5 * VDD, 1.5 * VDD, 33)
    x, y = np.meshgrid(vi, vo, indexing="ij")
    conductance = 2e-4
    down, up = conductance * sigmoid((x - 0.85) / 0.2), conductance * sigmoid((0.95 - x) / 0.2)
    current = down * y - up * (VDD - y)
    cocm = 6e-15 + 2e-15 * sigmoid((y - 0.9) / 0.3)
    cm = 1e-15 + 0.5e-15 * sigmoid((x - y) / 0.4)
    shift = conductance * (1 - np.tanh((x - 0.85) / 0.2) ** 2) * 0.5 / 0.2 * 0.02
    current_first = np.array([0.06 * down * y, 0.04 * up * (VDD - y), -shift * y, np.zeros_like(x)])
    cocm_first = np.array([0.03 * cocm, np.zeros_like(x), 0.01 * cocm, 0.05 * cocm])
    cm_first = np.array([0.02 * cm, 0.01 * cm, np.zeros_like(x), 0.04 * cm])
    return {"vi": vi, "vo": vo, "current": current, "cocm": cocm, "cm": cm, "current_first": current_first,
            "cocm_first": cocm_first, "cm_first": cm_first}


SLEWS = np.array([0.05, 0.4])
LOADS = np.array([0.002, 0.02])


def crossing(model_tables, slew, load, input_rising, level=0.5 * VDD):
    """The nominal solve's crossing of the level, on tables moved by some X."""
    terms = {f"{name}_first": fitted_inverter()[f"{name}_first"] for name in ("current", "cocm", "cm")}
    model = propagate.FirstOrderCsm({**model_tables, **terms})
    time, _, vo = propagate.solve_nominal(model, CORNER, [slew], [load], input_rising, not input_rising)
    return crossings(time, vo[:, 0], level)[0]


def form_at_crossing(time, output, forms, point, level=0.5 * VDD):
    """Sensitivity of the crossing time from the forms: -g(t_a) / Vo'(t_a), inside the crossing's step."""
    at = crossings(time, output[:, point], level)[0]
    k = np.searchsorted(time, at) - 1
    fraction = (at - time[k]) / (time[k + 1] - time[k])
    form = forms[k, point] + fraction * (forms[k + 1, point] - forms[k, point])
    slope = (output[k + 1, point] - output[k, point]) / (time[k + 1] - time[k])
    return -form / slope


def central_differences(fitted, crossing_of, step=1e-3):
    """The crossing's central differences at X = +-step of each parameter, crossing_of(tables) giving
    the crossing time of the nominal solve on moved tables."""
    differences = []
    for j in range(4):
        shifted = []
        for h in (step, -step):
            x = np.zeros(4)
            x[j] = h
            shifted.append(crossing_of(variation.perturbed_tables(fitted, x)))
        differences.append((shifted[0] - shifted[1]) / (2 * step))
    return np.array(differences)


@pytest.mark.parametrize("input_rising", [True, False])
def test_forms_are_the_derivative_of_the_solver(input_rising):
    """The delay sensitivity from the forms at the 50% crossing against central differences of the
    solver itself at X = +-1e-3 of each parameter, at two points of unequal slew and load."""
    fitted = fitted_inverter()
    model = propagate.FirstOrderCsm(fitted)
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, input_rising, not input_rising)
    steps = list(propagate.tangent(model, time, vi, vo, LOADS * 1e-12))
    assert [n for n, _ in steps] == list(range(time.size))
    forms = np.array([f for _, f in steps])
    for point, (slew, load) in enumerate(zip(SLEWS, LOADS)):
        from_forms = form_at_crossing(time, vo, forms, point)
        differences = central_differences(fitted, lambda tables: crossing(
            {name: value for name, value in tables.items() if not name.endswith("_first")}, slew, load, input_rising))
        assert np.max(np.abs(from_forms)) > 1e-13
        assert from_forms == pytest.approx(differences, rel=1e-3, abs=1e-16)


def test_forms_start_from_the_static_output():
    fitted = fitted_inverter()
    model = propagate.FirstOrderCsm(fitted)
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, True, False)
    _, first = next(propagate.tangent(model, time, vi, vo, LOADS * 1e-12))
    current = model.sensitivities("current", vi[0], vo[0])
    slope = model.nominal.current.ev(vi[0], vo[0], dy=1)
    assert first == pytest.approx(-current / slope[:, None])


def test_forms_hold_once_a_point_has_settled():
    fitted = fitted_inverter()
    model = propagate.FirstOrderCsm(fitted)
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, True, False)
    frozen = propagate._frozen_from(vo)
    assert frozen[0] < time.size - 10
    forms = {n: f.copy() for n, f in propagate.tangent(model, time, vi, vo, LOADS * 1e-12)}
    assert np.all(forms[time.size - 1][0] == forms[frozen[0]][0])


def test_windows_hold_the_forms_around_each_level():
    fitted = fitted_inverter()
    model = propagate.FirstOrderCsm(fitted)
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, False, True)
    forms = np.array([f for _, f in propagate.tangent(model, time, vi, vo, LOADS * 1e-12)])
    levels = [0.2 * VDD, 0.5 * VDD, 0.8 * VDD]
    found = propagate.windows(model, time, vi, vo, LOADS * 1e-12, levels, True)
    for i, level in enumerate(levels):
        for point in range(SLEWS.size):
            times, values, kept = found[i][point]
            assert times[0] < crossings(time, vo[:, point], level)[0] < times[-1]
            start = np.searchsorted(time, times[0])
            assert np.all(kept == forms[start:start + times.size, point])
            assert np.all(values == vo[start:start + times.size, point])
            sigma = np.sqrt(np.sum(kept ** 2, axis=1))
            assert abs(values[0] - level) > propagate.BAND * sigma[0] or start == 0
            assert times.size < time.size / 2


def test_level_the_output_never_nears_fails():
    fitted = fitted_inverter()
    model = propagate.FirstOrderCsm(fitted)
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, False, True)
    with pytest.raises(propagate.PropagationError, match="never comes near"):
        propagate.windows(model, time, vi, vo, LOADS * 1e-12, [1.2 * VDD], True)


@pytest.mark.parametrize("spoil, message", [
    (lambda f: f.pop("cm_first"), "lacks cm_first"),
    (lambda f: f.update(cocm_first=f["cocm_first"][:3]), "one parameter count"),
    (lambda f: f.update(current_first=f["current_first"][:, :-1]), "nominal grid"),
], ids=["missing_term", "three_parameters", "wrong_grid"])
def test_garbled_fit_fails(spoil, message):
    fitted = fitted_inverter()
    spoil(fitted)
    with pytest.raises(propagate.PropagationError, match=message):
        propagate.FirstOrderCsm(fitted)


def test_waveforms_that_do_not_fit_together_fail():
    model = propagate.FirstOrderCsm(fitted_inverter())
    time, vi, vo = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, True, False)
    with pytest.raises(propagate.PropagationError, match="do not fit"):
        next(propagate.tangent(model, time[:-1], vi, vo, LOADS * 1e-12))


# A model with an internal node

def fitted_stack():
    """Two states, the output and a stack node x: the pull-down runs from the output through x and an
    always-on device to ground, the pull-up from VDD to the output. Capacitances move with the
    voltages, and the four parameters' terms differ in shape."""
    vi = np.linspace(-0.75 * VDD, 1.75 * VDD, 21)
    vo = np.linspace(-0.3 * VDD, 1.3 * VDD, 17)
    nx = np.linspace(-0.3 * VDD, 1.3 * VDD, 15)
    a, b, c = np.meshgrid(vi, vo, nx, indexing="ij")
    down, up, ground = 2e-4 * sigmoid((a - 0.85) / 0.2), 1.5e-4 * sigmoid((0.95 - a) / 0.2), 4e-4
    through = down * (b - c)
    currents = np.stack([through - up * (VDD - b), -through + ground * c], axis=-1)
    currents_first = np.array([np.stack([0.05 * through, -0.05 * through], axis=-1),
                               np.stack([0.04 * up * (VDD - b), np.zeros_like(a)], axis=-1),
                               np.stack([np.zeros_like(a), 0.03 * ground * c], axis=-1),
                               np.zeros(a.shape + (2,))])
    cap_vi, cap_vo, cap_x = np.linspace(-0.75 * VDD, 1.75 * VDD, 9), np.linspace(-0.3 * VDD, 1.3 * VDD, 9), \
        np.linspace(-0.3 * VDD, 1.3 * VDD, 9)
    p, q, r = np.meshgrid(cap_vi, cap_vo, cap_x, indexing="ij")
    output = 2e-15 + 0.5e-15 * sigmoid((q - 0.9) / 0.3)
    node = 1.5e-15 + 0.3e-15 * sigmoid((r - 0.5) / 0.3)
    coupling = -0.3e-15 * np.ones_like(p)
    capacitances = np.empty(p.shape + (2, 3))
    capacitances[..., 0, :] = np.stack([-0.5e-15 * np.ones_like(p), output, coupling], axis=-1)
    capacitances[..., 1, :] = np.stack([-0.2e-15 * np.ones_like(p), coupling, node], axis=-1)
    scale = np.array([0.03, 0.0, 0.02, 0.05])
    capacitances_first = np.array([s * capacitances for s in scale])
    capacitances_first[1, ..., 1, 2] = 0.01 * node
    fitted = {"axis_0": vi, "axis_1": vo, "axis_2": nx, "cap_axis_0": cap_vi, "cap_axis_1": cap_vo,
              "cap_axis_2": cap_x, "currents": currents, "capacitances": capacitances,
              "currents_first": currents_first, "capacitances_first": capacitances_first, "vdd": VDD}
    return fitted


@pytest.mark.parametrize("input_rising", [True, False])
def test_state_forms_are_the_derivative_of_the_solver(input_rising):
    fitted = fitted_stack()
    model = propagate.first_order_model(fitted)
    assert isinstance(model, propagate.FirstOrderStates)
    time, vi, states = propagate.solve_nominal(model, CORNER, SLEWS, LOADS, input_rising, not input_rising)
    forms = np.array([f for _, f in propagate.tangent(model, time, vi, states, LOADS * 1e-12)])
    full = np.array([f for _, f in propagate.tangent_states(model, time, vi, states, LOADS * 1e-12)])
    assert np.all(forms == full[:, :, 0, :])
    for point, (slew, load) in enumerate(zip(SLEWS, LOADS)):
        def crossing_of(tables):
            moved = propagate.FirstOrderStates({**tables, "currents_first": fitted["currents_first"],
                                                "capacitances_first": fitted["capacitances_first"]})
            t, _, s = propagate.solve_nominal(moved, CORNER, [slew], [load], input_rising, not input_rising)
            return crossings(t, s[:, 0, 0], 0.5 * VDD)[0]
        differences = central_differences(fitted, crossing_of)
        assert np.max(np.abs(differences)) > 1e-13
        from_forms = form_at_crossing(time, states[:, :, 0], forms, point)
        assert from_forms == pytest.approx(differences, rel=2e-3, abs=1e-16)
