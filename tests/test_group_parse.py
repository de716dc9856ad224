import json
import shutil

import numpy as np
import pytest
from numpy.testing import assert_allclose

from cornersigma import corners, csm, spice

VDD = 1.8
SAMPLE = 0.02
CELL = {"name": "sky130_fd_sc_hd__o21ai_2",
        "pins": [{"name": n, "direction": "input"} for n in ("A1", "A2", "B1")] + [{"name": "Y", "direction": "output"}]}
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": VDD, "temp": 25}
SMALL_GRID = {"dc_vi": [-0.75, 0.0, 0.35, 0.5, 1.0, 1.75], "x_step": 1 / 4,
              "cap_vi": [-0.75, 0.3, 1.0, 1.75], "cap_vo": [0.4, 0.8], "cap_x": [-0.25, 0.25, 0.75, 1.25]}


# A made-up cell whose every part is smooth in its own axes, with terms that couple the axes of a
# part, so that a swapped axis, a dropped factor or a wrong broadcast moves the tables

def part_model(part, seed):
    rng = np.random.default_rng(seed)
    axes = part["axes"]
    traced = [a for a in axes if a != 0] + ([0] if 0 in axes else [])
    return {"axes": axes, "traced": traced,
            "offset": rng.uniform(-1e-5, 1e-5, len(traced)),
            "slope": rng.uniform(-1e-3, 1e-3, (len(traced), len(axes))),
            "cross": rng.uniform(-2e-4, 2e-4, len(traced)),
            "capacitance": rng.uniform(1e-15, 5e-15, (len(traced), len(axes))) * rng.choice([-1, 1], (len(traced), len(axes))),
            "bend": rng.uniform(-0.2, 0.2, len(axes))}


def part_currents(model, voltages):
    """DC currents into the traced terminals at voltages (..., every axis of the cell)."""
    own = voltages[..., model["axes"]]
    return model["offset"] + own @ model["slope"].T + model["cross"] * np.prod(own, axis=-1)[..., None]


def part_capacitances(model, voltages):
    """dq_n/dV_m for n in the traced terminals and m in the part's axes."""
    scale = 1 + voltages[..., model["axes"]] @ model["bend"]
    return model["capacitance"] * scale[..., None, None]


def write_traces(path, sweep, traces):
    columns = []
    for trace in traces.T:
        columns += [sweep, trace]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def dc_voltages(row, total):
    """Voltages of a DC row's points, inner sweep first as ngspice writes them, and the inner sweep."""
    sweeps = [csm.sweep_points(s) for s in row["sweeps"]]
    grids = np.meshgrid(*sweeps[::-1], indexing="ij")
    voltages = np.zeros(grids[0].shape + (total,))
    for a, value in row["at"].items():
        voltages[..., int(a)] = value
    for position, axis in enumerate(row["swept"]):
        voltages[..., axis] = grids[len(sweeps) - 1 - position]
    return voltages.reshape(-1, total), voltages.reshape(-1, total)[:, row["swept"][0]]


def ramp_voltages(row, total):
    count = 2 * int(np.ceil((row["high"] - row["low"]) / SAMPLE))
    time = np.linspace(0.0, row["stop"], count + 1)
    voltages = np.zeros((time.size, total))
    for a, value in row["at"].items():
        voltages[:, int(a)] = value
    voltages[:, row["ramped"]] = np.where(time <= row["half"], row["low"] + row["slope"] * time,
                                          row["high"] - row["slope"] * (time - row["half"]))
    return time, voltages, row["slope"] * np.sign(row["half"] - time)


def whole_currents(models, voltages, ramped=None, slope=None, states=3):
    """The whole cell's traces (output and nodes, then the input) as the sum of its parts."""
    total = np.zeros(voltages.shape[:-1] + (states + 1,))
    for model in models:
        values = part_currents(model, voltages)
        if ramped is not None and ramped in model["axes"]:
            values = values + part_capacitances(model, voltages)[..., model["axes"].index(ramped)] * slope[:, None]
        for n, axis in enumerate(model["traced"]):
            total[..., axis - 1 if axis else states] += values[..., n]
    return total


def render(patch):
    patch.setitem(csm.NODE_GRIDS, 2, SMALL_GRID)
    return csm.render_csm_nodes(CORNER, CELL, "sky130hd", "A1", {"A2": 0, "B1": 1}, ["a_112_297#", "a_29_47#"])


def fake_run(folder, meta, skip_part=None):
    total = len(meta["axes"])
    models = [part_model(part, 1000 + k) for k, part in enumerate(meta["parts"])]
    folder.mkdir(parents=True, exist_ok=True)
    for row in meta["dc_rows"]:
        voltages, sweep = dc_voltages(row, total)
        write_traces(folder / row["file"], sweep, part_currents(models[row["part"]], voltages))
    for row in meta["ramp_rows"]:
        model = models[row["part"]]
        time, voltages, slope = ramp_voltages(row, total)
        values = part_currents(model, voltages)
        values += part_capacitances(model, voltages)[..., model["axes"].index(row["ramped"])] * slope[:, None]
        write_traces(folder / row["file"], time, values)
    whole = [m for k, m in enumerate(models) if k != skip_part]
    for row in meta["self_dc"]:
        voltages, sweep = dc_voltages(row, total)
        write_traces(folder / row["file"], sweep, whole_currents(whole, voltages)[:, :total - 1])
    for row in meta["self_ramps"]:
        time, voltages, slope = ramp_voltages(row, total)
        write_traces(folder / row["file"], time, whole_currents(whole, voltages, row["ramped"], slope))
    (folder / "meta.json").write_text(json.dumps(meta) + "\n")
    return models


@pytest.fixture(scope="module")
def group_run(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        deck, meta = render(patch)
    folder = tmp_path_factory.mktemp("groups") / "run"
    return folder, meta, fake_run(folder, meta), deck


@pytest.fixture
def copied(group_run, tmp_path):
    return shutil.copytree(group_run[0], tmp_path / "run"), json.loads(json.dumps(group_run[1]))


def test_summed_tables_match_the_parts(group_run):
    folder, meta, models, _ = group_run
    tables = csm.parse_csm_nodes(folder)
    axes = [tables[f"axis_{k}"] for k in range(4)]
    cap_axes = [tables[f"cap_axis_{k}"] for k in range(4)]

    # Every entry against the sum of the parts worked out on the table's own grid
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1)
    expected = whole_currents(models, grid)[..., :3]
    assert_allclose(tables["currents"], expected, rtol=1e-9, atol=1e-18)

    cap_grid = np.stack(np.meshgrid(*cap_axes, indexing="ij"), axis=-1)
    matrix = np.zeros(cap_grid.shape[:-1] + (4, 4))
    for model in models:
        values = part_capacitances(model, cap_grid)
        for n, axis in enumerate(model["traced"]):
            for m, column in enumerate(model["axes"]):
                matrix[..., axis - 1 if axis else 3, column] += values[..., n, m]
    assert_allclose(tables["capacitances"], matrix[..., :3, :], rtol=1e-9, atol=1e-30)
    assert_allclose(tables["input_capacitances"], matrix[..., 3, :], rtol=1e-9, atol=1e-30)
    assert tables["selftest_current"] < 1e-9 and tables["selftest_capacitance"] < 1e-9


def test_groups_and_parts_are_recorded(group_run):
    _, meta, _, deck = group_run
    assert [p["axes"] for p in meta["parts"]] == [[1, 2], [3], [1], [0, 2], [0, 3], [1, 3]]
    assert all(not g["flagged"] for g in meta["groups"])
    assert deck.count(".subckt part") == 6


@pytest.mark.parametrize("which", ["current", "capacitance"])
@pytest.mark.parametrize("factor, passes", [(0.98, True), (1.02, False)])
def test_self_test_bound(copied, which, factor, passes):
    folder, meta = copied
    # Written out, not read from csm, so that a changed bound fails here
    bound = 2e-6 if which == "current" else 0.025
    row = meta["self_dc"][1] if which == "current" else meta["self_ramps"][2]
    data = np.loadtxt(folder / row["file"])

    # The change goes where the row is smallest, so the row's peak, which scales the bound, stays
    if which == "current":
        peak = np.max(np.abs(data[:, 1::2]))
        trace = int(np.argmin(np.max(np.abs(data[:, 1::2]), axis=0)))
        data[:, 2 * trace + 1] += factor * bound * peak
    else:
        # The up leg moves by 2 x factor x bound x the largest capacitance x the slope, so the
        # capacitance read at every point of that trace moves by factor x bound x the largest
        whole = csm._ramp_capacitances(folder, row, np.asarray(meta["cap_axes"][row["ramped"]]), 4)
        trace = int(np.argmin(np.max(np.abs(whole), axis=0)))
        up = data[:, 0] <= row["half"]
        data[up, 2 * trace + 1] += 2 * factor * bound * np.max(np.abs(whole)) * row["slope"]
    np.savetxt(folder / row["file"], data, fmt="%.15e")
    if passes:
        tables = csm.parse_csm_nodes(folder)
        assert tables[f"selftest_{which}"] == pytest.approx(factor * bound, rel=0.05)
    else:
        with pytest.raises(csm.TableError, match=f"summed {which}s? miss the whole cell"):
            csm.parse_csm_nodes(folder)


@pytest.mark.parametrize("part", range(6))
def test_a_sum_that_leaves_one_part_out_fails(tmp_path, part):
    with pytest.MonkeyPatch.context() as patch:
        _, meta = render(patch)
    fake_run(tmp_path / "run", meta)
    meta["parts"][part]["axes"] = []
    meta["dc_rows"] = [row for row in meta["dc_rows"] if row["part"] != part]
    meta["ramp_rows"] = [row for row in meta["ramp_rows"] if row["part"] != part]
    (tmp_path / "run" / "meta.json").write_text(json.dumps(meta) + "\n")
    with pytest.raises(csm.TableError, match="miss the whole cell"):
        csm.parse_csm_nodes(tmp_path / "run")


@pytest.mark.parametrize("change", ["part dc missing", "part ramp missing", "self row missing", "dc cut",
                                    "ramp cut", "dc row dropped from meta"])
def test_missing_or_truncated_output_fails(copied, change):
    folder, meta = copied
    if change == "part dc missing":
        (folder / meta["dc_rows"][3]["file"]).unlink()
    elif change == "part ramp missing":
        (folder / meta["ramp_rows"][7]["file"]).unlink()
    elif change == "self row missing":
        (folder / meta["self_ramps"][0]["file"]).unlink()
    elif change == "dc cut":
        path = folder / meta["dc_rows"][0]["file"]
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:-5]))
    elif change == "ramp cut":
        path = folder / meta["ramp_rows"][0]["file"]
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:int(0.9 * len(lines))]))
    else:
        meta["dc_rows"].pop(4)
        (folder / "meta.json").write_text(json.dumps(meta) + "\n")
    with pytest.raises((csm.TableError, spice.SpiceError)):
        csm.parse_csm_nodes(folder)
