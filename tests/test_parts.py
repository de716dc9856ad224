import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from numpy.testing import assert_allclose
from scipy.linalg import expm

from cornersigma import build, csm, kcl

from test_states import CORNER

CASES = Path(__file__).parent / "cases" / "parts"
VDD = 1.8


def as_parts(entries):
    return [{"axes": list(p["axes"]), "terminals": csm.part_terminals(list(p["axes"])),
             "currents": np.asarray(p["currents"], dtype=float),
             "capacitances": np.asarray(p["capacitances"], dtype=float)} for p in entries]


def both_models(axes, cap_axes, parts, vdd=VDD):
    """PartModel on the part tables, and StateModel on their sums."""
    axes, cap_axes = [np.asarray(a) for a in axes], [np.asarray(a) for a in cap_axes]
    currents, capacitances = csm.summed_tables(parts, axes, cap_axes)
    state = kcl.StateModel(axes, currents, cap_axes, capacitances[..., :len(axes) - 1, :], vdd)
    part = kcl.PartModel(axes, cap_axes, [(p["axes"], p["currents"], p["capacitances"]) for p in parts], vdd)
    return part, state


# Made-up tables with the part layout of o21ai_2 A1 (tests/cases/parts/make_a1_case.py)

@pytest.fixture(scope="module")
def a1_case():
    case = json.loads((CASES / "a1_parts.json").read_text())
    assert [p["axes"] for p in case["parts"]] == [[1, 2], [3], [1], [0, 2], [0, 3], [1, 3]]
    return case


def a1_models(case):
    return both_models(case["axes"], case["cap_axes"], as_parts(case["parts"]))


def test_committed_case_is_what_its_script_writes(a1_case):
    spec = importlib.util.spec_from_file_location("make_a1_case", CASES / "make_a1_case.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert json.loads(json.dumps(script.case())) == a1_case


def test_a1_case_has_every_entry_different(a1_case):
    values = np.concatenate([np.ravel(p[key]) for p in a1_case["parts"] for key in ("currents", "capacitances")])
    assert np.unique(values).size == values.size


@pytest.mark.parametrize("held", [None, 0.0, VDD], ids=["moving", "held low", "held high"])
def test_part_model_matches_the_assembled_model_off_the_grid(a1_case, held):
    part, state = a1_models(a1_case)
    rng = np.random.default_rng(7)
    voltages = rng.uniform(part.low, part.high, (60, 4))
    cases = [voltages]
    if held is not None:
        part.hold_input([held])
        state.hold_input([held])
        voltages[::2, 0] = held
        cases.append(np.column_stack([np.full(len(voltages), held), voltages[:, 1:]]))
    for points in cases:
        for name in ("currents", "conductances", "capacitances"):
            expected = getattr(state, name)(points)
            assert_allclose(getattr(part, name)(points), expected, rtol=0, atol=1e-12 * np.abs(expected).max())
    currents, conductances = part.currents_and_conductances(voltages)
    assert_allclose(currents, part.currents(voltages), rtol=1e-12, atol=0)
    assert_allclose(conductances, part.conductances(voltages), rtol=0, atol=0)


@pytest.mark.parametrize("rising", [True, False], ids=["input rise", "input fall"])
def test_part_model_solves_as_the_assembled_model(a1_case, rising):
    part, state = a1_models(a1_case)
    slews, loads = np.array([0.02, 0.1]), np.array([0.002, 0.004])
    expected = build.solve_points(state, CORNER, slews, loads, rising, not rising, step=1e-12)
    found = build.solve_points(part, CORNER, slews, loads, rising, not rising, step=1e-12)
    assert np.all(expected[0] > 0.02) and np.all(expected[1] > 0.02)
    assert_allclose(found[0], expected[0], rtol=0, atol=1e-9)
    assert_allclose(found[1], expected[1], rtol=0, atol=1e-9)


# A three-node RC ladder: the input drives x1 through G0 and couples into it through CI, and x1, x2,
# x3 and the output follow in a chain, each with a small leak and a capacitance to ground and a
# coupling to the next. Axes are (Vi, Vo, x1, x2, x3).

LADDER = {"series": [1.0e-3, 0.8e-3, 1.2e-3, 0.9e-3], "leak": [2e-7, 1e-7, 3e-7, 1.5e-7],
          "ground": [2.0e-15, 3.5e-15, 1.5e-15, 1.0e-15], "coupling": [0.3e-15, 0.6e-15, 0.4e-15],
          "input": 0.5e-15, "load": 2e-15}
CHAIN = [0, 2, 3, 4, 1]


def linear_part(own, conductance, capacitance, axes, cap_axes):
    """Tables of a linear part from its conductance and capacitance matrices over its own axes."""
    terminals = csm.part_terminals(own)
    order = [own.index(a) for a in terminals]
    nodes = [a for a in terminals if a]
    grid = np.stack(np.meshgrid(*[axes[a] for a in own], indexing="ij"), axis=-1)
    currents = grid @ np.asarray(conductance)[order][:len(nodes)].T
    capacitances = np.broadcast_to(np.asarray(capacitance)[order], tuple(cap_axes[a].size for a in own)
                                   + (len(terminals), len(own)))
    return {"axes": own, "terminals": terminals, "currents": currents, "capacitances": capacitances.copy()}


def ladder():
    """Part tables of the ladder, and its conductance and capacitance matrices (states, axes)."""
    axes = [np.linspace(-0.5, 2.3, 5)] * 5
    cap_axes = [np.linspace(-0.5, 2.3, 4)] * 5
    pairs = np.array([[1.0, -1.0], [-1.0, 1.0]])
    blocks = []
    for k, (left, right) in enumerate(zip(CHAIN[:-1], CHAIN[1:])):
        coupling = LADDER["coupling"][k - 1] if k else LADDER["input"]
        blocks.append((sorted([left, right]), LADDER["series"][k] * pairs, coupling * pairs))
        blocks.append(([right], [[LADDER["leak"][k]]], [[LADDER["ground"][k]]]))
    conductance, capacitance = np.zeros((4, 5)), np.zeros((4, 5))
    for own, g, c in blocks:
        for i, a in enumerate(own):
            if a:
                conductance[a - 1, own] += np.asarray(g)[i]
                capacitance[a - 1, own] += np.asarray(c)[i]
    parts = [linear_part(own, g, c, axes, cap_axes) for own, g, c in blocks]
    return axes, cap_axes, parts, conductance, capacitance


class LadderSolution:
    """Exact states of the ladder under a piecewise-linear input from rest at 0 V: the matrix
    exponential of (S, Vi, 1) over each segment of the input."""

    def __init__(self, conductance, capacitance, load, times, values):
        states = conductance.shape[0]
        self.mass = capacitance[:, 1:] + np.diag([load] + [0.0] * (states - 1))
        self.times = np.asarray(times, dtype=float)
        rates = np.append(np.diff(values) / np.diff(self.times), 0.0)
        self.systems = []
        for rate in rates:
            system = np.zeros((states + 2, states + 2))
            system[:states, :states] = -np.linalg.solve(self.mass, conductance[:, 1:])
            system[:states, states] = -np.linalg.solve(self.mass, conductance[:, 0])
            system[:states, states + 1] = -np.linalg.solve(self.mass, capacitance[:, 0]) * rate
            system[states, states + 1] = rate
            self.systems.append(system)
        self.starts = [np.array([0.0] * states + [values[0], 1.0])]
        for k in range(len(self.times) - 1):
            self.starts.append(expm(self.systems[k] * (self.times[k + 1] - self.times[k])) @ self.starts[-1])

    def segment(self, t):
        return int(np.searchsorted(self.times, t, side="right")) - 1

    def __call__(self, t):
        k = self.segment(t)
        return (expm(self.systems[k] * (t - self.times[k])) @ self.starts[k])[:-2]

    def error_bound(self, step, stop):
        """Bound on the trapezoidal rule's error (V) up to `stop`, with the corners of the input on
        steps. In y = M^(1/2) S the system is symmetric and decays, so the local error of each step,
        at most h^3/12 times the largest third derivative of y over the step, is carried on without
        growth. Back in volts the sum takes a factor |M^(-1/2)|."""
        values, vectors = np.linalg.eigh(self.mass)
        root = vectors @ np.diag(np.sqrt(values)) @ vectors.T
        total = 0.0
        for k, begin in enumerate(self.times):
            end = min(self.times[k + 1] if k + 1 < len(self.times) else np.inf, stop)
            count = int(round((end - begin) / step))
            if count <= 0:
                continue
            advance = expm(self.systems[k] * step)
            cube = np.linalg.matrix_power(self.systems[k], 3)
            state = self.starts[k]
            sizes = []
            for _ in range(count + 1):
                sizes.append(np.linalg.norm(root @ (cube @ state)[:-2]))
                state = advance @ state
            total += step ** 3 / 12 * np.sum(np.maximum(sizes[:-1], sizes[1:]))
        return total / np.sqrt(values.min())


def test_three_node_ladder_against_the_matrix_exponential():
    axes, cap_axes, parts, conductance, capacitance = ladder()
    model = kcl.PartModel(axes, cap_axes, [(p["axes"], p["currents"], p["capacitances"]) for p in parts], VDD)
    step = 0.2e-12
    times, values = np.array([0.0, 25 * step, 125 * step]), np.array([0.0, 0.0, VDD])
    time, vi, states = kcl.solve_states(model, kcl.Ramp([times], [values]), np.array([LADDER["load"]]), VDD, True,
                                        np.zeros((1, 4)), step=step)
    exact = LadderSolution(conductance, capacitance, LADDER["load"], times, values)
    miss = max(np.max(np.abs(states[k, 0] - exact(t))) for k, t in enumerate(time))

    bound = exact.error_bound(step, time[-1])
    assert bound < 2e-4 * VDD
    assert miss <= bound
    assert np.abs(states[-1, 0, 0] - VDD) < 0.01 * VDD


# Parts on their own

FOUR_AXES = [np.linspace(-0.5, 2.3, 8), np.linspace(-0.45, 2.25, 7), np.linspace(-0.45, 2.25, 9),
             np.linspace(-0.45, 2.25, 6)]
FOUR_CAP_AXES = [np.array([-0.5, 0.4, 1.4, 2.3]), np.array([-0.45, -0.054, 0.054, 0.9, 1.746, 1.854, 2.25]),
                 np.array([-0.45, 0.6, 1.2, 2.25]), np.array([-0.45, 0.3, 0.9, 1.5, 2.25])]


def tabled(own, current, capacitance):
    """Tables of a part from functions of the voltages of its own axes (..., axes): current gives
    (..., state terminals) and capacitance (..., terminals, axes)."""
    grid = np.stack(np.meshgrid(*[FOUR_AXES[a] for a in own], indexing="ij"), axis=-1)
    cap_grid = np.stack(np.meshgrid(*[FOUR_CAP_AXES[a] for a in own], indexing="ij"), axis=-1)
    return {"axes": own, "terminals": csm.part_terminals(own), "currents": current(grid),
            "capacitances": capacitance(cap_grid)}


def stack_current(v):
    """An nfet gated by the input between x1 and x2, as a smooth square law, and a weaker path from
    x2 that depends on all three voltages: currents out of x1 and x2."""
    square = lambda u: (0.1 * np.logaddexp(0.0, u / 0.1)) ** 2
    flow = 2e-4 * (square(v[..., 0] - 0.4 - v[..., 2]) - square(v[..., 0] - 0.4 - v[..., 1]))
    return np.stack([flow, -flow + 3e-5 * np.tanh(v[..., 2] * v[..., 1] - 0.5 * v[..., 0])], axis=-1)


def stack_capacitance(v):
    base = np.array([[2.0, -0.4, -0.3], [-0.2, 1.5, -0.35], [0.9, -0.15, -0.25]]) * 1e-15
    return base * (1 + 0.05 * np.tanh(v @ np.array([0.3, 0.5, 0.7]) - 1.0))[..., None, None]


def output_leak():
    return tabled([1], lambda v: 1e-6 * (v[..., :1] - 0.9), lambda v: np.full(v.shape[:-1] + (1, 1), 3e-15))


def node_model(parts):
    return kcl.PartModel(FOUR_AXES, FOUR_CAP_AXES, [(p["axes"], p["currents"], p["capacitances"]) for p in parts], VDD)


def test_volume_part_against_finite_differences_of_its_spline():
    volume = tabled([0, 2, 3], stack_current, stack_capacitance)
    model = node_model([volume, output_leak()])
    spline = kcl.grid_spline([FOUR_AXES[a] for a in (0, 2, 3)], volume["currents"])
    rng = np.random.default_rng(11)
    voltages = rng.uniform(model.low, model.high, (40, 4))
    own = voltages[:, [0, 2, 3]]
    currents, conductances = model.currents_and_conductances(voltages)
    assert_allclose(currents[:, 1:], spline(own), rtol=0, atol=1e-12 * np.abs(volume["currents"]).max())

    # Central differences of the cubic spline at 1e-5 V. The truncation error, below h^2 |I'''| / 6
    # with |I'''| at most 1.3e-3 A/V^3 on these tables, is 2e-14 A/V, and rounding adds about
    # 1e-16 |I| / h, 1e-14 A/V. Both are far inside 1e-6 of the largest conductance (9e-4 A/V).
    h = 1e-5
    for position, axis in enumerate((2, 3)):
        step = np.zeros(3)
        step[position + 1] = h
        slope = (spline(own + step) - spline(own - step)) / (2 * h)
        assert_allclose(conductances[:, 1:, axis - 1], slope, rtol=0, atol=1e-6 * np.abs(slope).max())
    assert np.abs(conductances[:, 1:, 1:]).max() > 1e-5
    assert np.all(conductances[:, 1:, 0] == 0) and np.all(conductances[:, 0, 1:] == 0)


def test_input_and_x2_part_adds_into_the_x2_equation_alone():
    base = [tabled([1, 2], lambda v: np.stack([1e-4 * (v[..., 0] - v[..., 1]), 1e-4 * (v[..., 1] - v[..., 0])], -1),
                   lambda v: np.broadcast_to([[2e-15, -0.5e-15], [-0.5e-15, 1.5e-15]], v.shape[:-1] + (2, 2)).copy()),
            tabled([1, 3], lambda v: np.stack([2e-4 * np.tanh(v[..., 0] - v[..., 1]), 1e-5 * v[..., 1] ** 2], -1),
                   lambda v: np.broadcast_to([[1e-15, -0.2e-15], [-0.3e-15, 2.5e-15]], v.shape[:-1] + (2, 2)).copy())]
    added = tabled([0, 3], lambda v: 5e-5 * np.sin(v[..., :1] + 2 * v[..., 1:]),
                   lambda v: (np.array([[-0.4, 1.8], [1.1, -0.6]]) * 1e-15 * (1 + 0.1 * v[..., :1, None])))
    without, with_part = node_model(base), node_model(base + [added])
    rng = np.random.default_rng(5)
    voltages = rng.uniform(without.low, without.high, (30, 4))
    own = voltages[:, [0, 3]]

    current = kcl.grid_spline([FOUR_AXES[0], FOUR_AXES[3]], added["currents"])
    change = with_part.currents(voltages) - without.currents(voltages)
    expected = np.zeros_like(change)
    expected[:, 2] = current(own)[:, 0]
    assert_allclose(change, expected, rtol=0, atol=1e-12 * np.abs(expected).max())

    change = with_part.conductances(voltages) - without.conductances(voltages)
    expected = np.zeros_like(change)
    expected[:, 2, 2] = current(own, nu=(0, 1))[:, 0]
    assert_allclose(change, expected, rtol=0, atol=1e-12 * np.abs(expected).max())

    fine, values = kcl.split_resample(FOUR_CAP_AXES[3], added["capacitances"], 1, VDD)
    capacitance = kcl.grid_spline([FOUR_CAP_AXES[0], fine], values, [3, 1])
    change = with_part.capacitances(voltages) - without.capacitances(voltages)
    expected = np.zeros_like(change)
    expected[:, 2, [0, 3]] = capacitance(own)[:, 0, :]
    assert_allclose(change, expected, rtol=0, atol=1e-12 * np.abs(expected).max())
    assert np.abs(expected[:, 2, [0, 3]]).min() > 1e-17


# A made-up three-node cell measured part by part, with axes (Vi, Vo, x1, x2, x3)

THREE_AXES = [np.array([0.0, 0.45, 0.9, 1.35, 1.8])] * 5
THREE_CAP_AXES = [np.array([0.0, 0.6, 1.2, 1.8])] + [np.array([0.0, 0.9, 1.8])] * 4
THREE_PARTS = [[1, 2], [2, 3], [0, 3], [3, 4], [0, 4], [1], [4], [0, 2, 3]]
SAMPLE = 0.02


def made_up(own, seed):
    """Currents linear in each axis of a part with a product across them, and capacitances linear in
    its voltages, so that the parser's interpolation along each row is exact."""
    rng = np.random.default_rng(seed)
    terminals = csm.part_terminals(own)
    return {"axes": own, "terminals": terminals, "offset": rng.uniform(-1e-5, 1e-5, len(terminals)),
            "slope": rng.uniform(-1e-3, 1e-3, (len(terminals), len(own))),
            "cross": rng.uniform(-2e-4, 2e-4, len(terminals)),
            "capacitance": rng.uniform(1e-15, 5e-15, (len(terminals), len(own))) * rng.choice([-1, 1], (len(terminals),
                                                                                                      len(own))),
            "bend": rng.uniform(-0.2, 0.2, len(own))}


def made_up_currents(part, voltages):
    own = voltages[..., part["axes"]]
    return part["offset"] + own @ part["slope"].T + part["cross"] * np.prod(own, axis=-1)[..., None]


def made_up_capacitances(part, voltages):
    return part["capacitance"] * (1 + voltages[..., part["axes"]] @ part["bend"])[..., None, None]


def write_traces(path, sweep, traces):
    np.savetxt(path, np.column_stack([column for trace in traces.T for column in (sweep, trace)]), fmt="%.15e")


def dc_points(row, total):
    """Voltages of a DC row's points in the order ngspice writes them, and its inner sweep."""
    sweeps = [csm.sweep_points(s) for s in row["sweeps"]]
    grids = np.meshgrid(*sweeps[::-1], indexing="ij")
    voltages = np.zeros(grids[0].shape + (total,))
    for axis, value in row["at"].items():
        voltages[..., int(axis)] = value
    for position, axis in enumerate(row["swept"]):
        voltages[..., axis] = grids[len(sweeps) - 1 - position]
    return voltages.reshape(-1, total), voltages.reshape(-1, total)[:, row["swept"][0]]


def ramp_points(row, total):
    time = np.linspace(0.0, row["stop"], 2 * int(np.ceil((row["high"] - row["low"]) / SAMPLE)) + 1)
    voltages = np.zeros((time.size, total))
    for axis, value in row["at"].items():
        voltages[:, int(axis)] = value
    voltages[:, row["ramped"]] = np.where(time <= row["half"], row["low"] + row["slope"] * time,
                                          row["high"] - row["slope"] * (time - row["half"]))
    return time, voltages, row["slope"] * np.sign(row["half"] - time)


def ramp_currents(part, voltages, ramped, slope):
    values = made_up_currents(part, voltages)
    if ramped in part["axes"]:
        values = values + made_up_capacitances(part, voltages)[..., part["axes"].index(ramped)] * slope[:, None]
    return values


def whole_currents(parts, voltages, ramped=None, slope=None):
    total = voltages.shape[-1]
    whole = np.zeros(voltages.shape[:-1] + (total,))
    for part in parts:
        values = made_up_currents(part, voltages) if ramped is None else ramp_currents(part, voltages, ramped, slope)
        for n, terminal in enumerate(part["terminals"]):
            whole[..., terminal - 1 if terminal else total - 1] += values[..., n]
    return whole


def three_node_meta():
    parts, dc_rows, ramp_rows = [], [], []
    for index, own in enumerate(THREE_PARTS):
        prefix = f"p{index}_"
        traces = csm._meters(prefix, own)
        parts.append({"name": f"part{index}", "axes": own, "devices": [], "flagged": len(own) >= 3})
        rows = csm._dc_rows(prefix, own, THREE_AXES, VDD, traces, f"dc_p{index}")
        dc_rows += [{**row, "part": index} for row in rows]
        rows = csm._ramp_rows(prefix, own, THREE_AXES, THREE_CAP_AXES, VDD, traces, f"ramp_p{index}")
        ramp_rows += [{**row, "part": index} for row in rows]
    self_dc, self_ramps = csm.selftest_rows(3, THREE_AXES, THREE_CAP_AXES, VDD)
    return json.loads(json.dumps({
        "purpose": "csm_nodes", "vdd": VDD, "nodes": ["n1", "n2", "n3"], "prefix": "",
        "axes": [a.tolist() for a in THREE_AXES], "cap_axes": [a.tolist() for a in THREE_CAP_AXES], "groups": [],
        "parts": parts, "dc_rows": dc_rows, "ramp_rows": ramp_rows, "self_dc": self_dc, "self_ramps": self_ramps}))


@pytest.fixture(scope="module")
def three_node_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("three") / "run"
    folder.mkdir()
    meta = three_node_meta()
    parts = [made_up(own, 300 + k) for k, own in enumerate(THREE_PARTS)]
    for row in meta["dc_rows"]:
        voltages, sweep = dc_points(row, 5)
        write_traces(folder / row["file"], sweep, made_up_currents(parts[row["part"]], voltages))
    for row in meta["ramp_rows"]:
        time, voltages, slope = ramp_points(row, 5)
        write_traces(folder / row["file"], time, ramp_currents(parts[row["part"]], voltages, row["ramped"], slope))
    for row in meta["self_dc"]:
        voltages, sweep = dc_points(row, 5)
        write_traces(folder / row["file"], sweep, whole_currents(parts, voltages)[:, :4])
    for row in meta["self_ramps"]:
        time, voltages, slope = ramp_points(row, 5)
        write_traces(folder / row["file"], time, whole_currents(parts, voltages, row["ramped"], slope))
    (folder / "meta.json").write_text(json.dumps(meta) + "\n")
    return folder, meta, parts


def test_three_node_parse_keeps_part_tables_alone(three_node_run):
    folder, meta, parts = three_node_run
    tables = csm.parse_csm_nodes(folder)
    assert not {"currents", "capacitances", "input_capacitances"} & set(tables)
    assert int(tables["parts"]) == len(THREE_PARTS)
    for index, part in enumerate(parts):
        own = part["axes"]
        assert tables[f"part_{index}_axes"].tolist() == own
        grid = np.zeros(tuple(THREE_AXES[a].size for a in own) + (5,))
        grid[..., own] = np.stack(np.meshgrid(*[THREE_AXES[a] for a in own], indexing="ij"), axis=-1)
        states = len([a for a in own if a])
        assert_allclose(tables[f"part_{index}_currents"], made_up_currents(part, grid)[..., :states], rtol=1e-9,
                        atol=1e-18)
        cap_grid = np.zeros(tuple(THREE_CAP_AXES[a].size for a in own) + (5,))
        cap_grid[..., own] = np.stack(np.meshgrid(*[THREE_CAP_AXES[a] for a in own], indexing="ij"), axis=-1)
        assert_allclose(tables[f"part_{index}_capacitances"], made_up_capacitances(part, cap_grid), rtol=1e-9,
                        atol=1e-30)
    assert tables["selftest_current"] < 1e-9 and tables["selftest_capacitance"] < 1e-9
    model = kcl.PartModel.from_tables(tables)
    assert model.states == 4 and model.capacitances(np.full((1, 5), 0.7)).shape == (1, 4, 5)


@pytest.mark.parametrize("left_out", range(len(THREE_PARTS)))
def test_a_three_node_sum_that_leaves_one_part_out_fails(three_node_run, left_out):
    folder, meta, _ = three_node_run
    meta = json.loads(json.dumps(meta))
    meta["parts"][left_out]["axes"] = []
    meta["dc_rows"] = [row for row in meta["dc_rows"] if row["part"] != left_out]
    meta["ramp_rows"] = [row for row in meta["ramp_rows"] if row["part"] != left_out]
    with pytest.raises(csm.TableError, match="miss the whole cell"):
        csm.parse_csm_nodes(folder, meta)


def moved_run(folder, meta, tmp_path, moves):
    """A copy of the run with whole-cell rows moved: (kind, row, fraction of the bound) each, placed
    on the row's smallest trace so that the row's scale stays."""
    copy = tmp_path / "run"
    copy.mkdir()
    for path in folder.iterdir():
        (copy / path.name).write_bytes(path.read_bytes())
    for kind, index, fraction in moves:
        row = meta["self_dc" if kind == "current" else "self_ramps"][index]
        data = np.loadtxt(copy / row["file"])
        if kind == "current":
            trace = int(np.argmin(np.max(np.abs(data[:, 1::2]), axis=0)))
            data[:, 2 * trace + 1] += fraction * csm.SELFTEST_CURRENT * np.max(np.abs(data[:, 1::2]))
        else:
            whole = csm._ramp_capacitances(copy, row, THREE_CAP_AXES[row["ramped"]], 5)
            trace = int(np.argmin(np.max(np.abs(whole), axis=0)))
            up = data[:, 0] <= row["half"]
            data[up, 2 * trace + 1] += 2 * fraction * csm.SELFTEST_CAPACITANCE * np.max(np.abs(whole)) * row["slope"]
        np.savetxt(copy / row["file"], data, fmt="%.15e")
    return copy


@pytest.mark.parametrize("kind", ["current", "capacitance"])
@pytest.mark.parametrize("fraction, passes", [(0.98, True), (1.02, False)])
def test_three_node_self_test_bound(three_node_run, tmp_path, kind, fraction, passes):
    folder, meta, _ = three_node_run
    copy = moved_run(folder, meta, tmp_path, [(kind, 1, fraction)])
    if passes:
        assert csm.parse_csm_nodes(copy)[f"selftest_{kind}"] == pytest.approx(fraction * (
            csm.SELFTEST_CURRENT if kind == "current" else csm.SELFTEST_CAPACITANCE), rel=0.02)
    else:
        with pytest.raises(csm.TableError, match=f"summed {kind}s? miss the whole cell"):
            csm.parse_csm_nodes(copy)


@pytest.mark.parametrize("kind", ["current", "capacitance"])
@pytest.mark.parametrize("order", [(0.3, 0.8), (0.8, 0.3)], ids=["larger last", "larger first"])
def test_three_node_self_test_keeps_the_worst_row(three_node_run, tmp_path, kind, order):
    folder, meta, _ = three_node_run
    rows = [0, len(meta["self_dc" if kind == "current" else "self_ramps"]) - 1]
    copy = moved_run(folder, meta, tmp_path, [(kind, row, fraction) for row, fraction in zip(rows, order)])
    bound = csm.SELFTEST_CURRENT if kind == "current" else csm.SELFTEST_CAPACITANCE
    assert csm.parse_csm_nodes(copy)[f"selftest_{kind}"] == pytest.approx(0.8 * bound, rel=0.02)


def garble(meta, change):
    meta = json.loads(json.dumps(meta))
    if change == "ramp row dropped":
        meta["ramp_rows"].pop(9)
    elif change == "ramp row twice":
        meta["ramp_rows"].append(dict(meta["ramp_rows"][9]))
    elif change == "held off the grid":
        row = next(row for row in meta["ramp_rows"] if row["at"])
        axis = next(iter(row["at"]))
        row["at"][axis] += 2e-9
    elif change == "axes not rising":
        meta["parts"][7]["axes"] = [0, 3, 2]
    elif change == "row of no part":
        meta["ramp_rows"][0]["part"] = len(meta["parts"])
    elif change == "row off its part's axes":
        meta["ramp_rows"][0]["ramped"] = 4
    return meta


@pytest.mark.parametrize("change, message", [
    ("ramp row dropped", "measured by no ramp row or by more than one"),
    ("ramp row twice", "measured by no ramp row or by more than one"),
    ("held off the grid", "is no table point"),
    ("axes not rising", "not rising axes of the model"),
    ("row of no part", "names part 8 of 8"),
    ("row off its part's axes", "but its part has axes"),
])
def test_garbled_three_node_meta_fails(three_node_run, change, message):
    folder, meta, _ = three_node_run
    with pytest.raises(csm.TableError, match=message):
        csm.parse_csm_nodes(folder, garble(meta, change))


def test_held_value_within_a_nanovolt_is_its_table_point(three_node_run):
    folder, meta, _ = three_node_run
    meta = json.loads(json.dumps(meta))
    for row in meta["ramp_rows"]:
        for axis in row["at"]:
            row["at"][axis] += 5e-10
    assert csm.parse_csm_nodes(folder, meta)["selftest_current"] < 1e-9


# Tables that do not make a model

def a1_tables(case):
    tables = {f"axis_{k}": np.asarray(a) for k, a in enumerate(case["axes"])}
    tables.update({f"cap_axis_{k}": np.asarray(a) for k, a in enumerate(case["cap_axes"])})
    tables.update(vdd=np.float64(case["vdd"]), parts=np.int64(len(case["parts"])))
    for index, part in enumerate(case["parts"]):
        tables[f"part_{index}_axes"] = np.asarray(part["axes"])
        tables[f"part_{index}_currents"] = np.asarray(part["currents"])
        tables[f"part_{index}_capacitances"] = np.asarray(part["capacitances"])
    return tables


@pytest.mark.parametrize("change, message", [
    ("table missing", "hold no part_4_currents"),
    ("count short", "more part tables than their count"),
    ("count long", "hold no part_6_axes"),
    ("current shape", "current table of shape"),
    ("capacitance shape", "capacitance table of shape"),
    ("axes not rising", "not rising axes"),
    ("axis past the model", "not rising axes"),
    ("node of no part", r"states \[3\] are touched by no part"),
])
def test_tables_that_do_not_fit_fail(a1_case, change, message):
    tables = a1_tables(a1_case)
    if change == "table missing":
        del tables["part_4_currents"]
    elif change == "count short":
        tables["parts"] = np.int64(5)
    elif change == "count long":
        tables["parts"] = np.int64(7)
    elif change == "current shape":
        tables["part_0_currents"] = tables["part_0_currents"][:, :-1]
    elif change == "capacitance shape":
        tables["part_3_capacitances"] = tables["part_3_capacitances"][..., :1, :]
    elif change == "axes not rising":
        tables["part_0_axes"] = np.array([2, 1])
    elif change == "axis past the model":
        tables["part_1_axes"] = np.array([4])
    else:
        for index in (1, 4, 5):
            tables[f"part_{index}_axes"] = np.array([], dtype=int)
            tables[f"part_{index}_currents"] = np.zeros((0,))
            tables[f"part_{index}_capacitances"] = np.zeros((0, 0))
    with pytest.raises(kcl.SolverError, match=message):
        kcl.PartModel.from_tables(tables)


def test_load_model_picks_the_part_path_unless_asked(a1_case, tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    path = build.table_path("tt_025C_1v80", "o21ai_2", "A1_A20_B11", ("a_112_297#", "a_29_47#"))
    path.parent.mkdir(parents=True)
    tables = a1_tables(a1_case)
    axes, cap_axes = [tables[f"axis_{k}"] for k in range(4)], [tables[f"cap_axis_{k}"] for k in range(4)]
    currents, capacitances = csm.summed_tables(as_parts(a1_case["parts"]), axes, cap_axes)
    np.savez(path, **tables, currents=currents, capacitances=capacitances[..., :3, :])
    key = ("tt_025C_1v80", "o21ai_2", "A1_A20_B11", ("a_112_297#", "a_29_47#"))
    assert isinstance(build.load_model(*key), kcl.PartModel)
    assert isinstance(build.load_model(*key, assembled=True), kcl.StateModel)

    # Older tables without parts, and part tables without sums, fail on the path that needs them
    np.savez(path, **{k: v for k, v in tables.items() if not k.startswith("part")}, currents=currents,
             capacitances=capacitances[..., :3, :])
    with pytest.raises(kcl.SolverError, match="no part tables"):
        build.load_model(*key, assembled=False)
    np.savez(path, **tables)
    with pytest.raises(kcl.SolverError, match="no summed tables"):
        build.load_model(*key, assembled=True)
