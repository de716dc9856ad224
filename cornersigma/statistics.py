"""Hitting-time statistics of delay and slew on the fitted models"""
import json
import time as clock
from pathlib import Path

import numpy as np

from . import build, corners as corners_module, hitting, propagate, reports, variation
from .waveform import crossings

STATISTICS = build.STATISTICS


class StatisticsError(RuntimeError):
    pass


def fitted_models(summary_path=None):
    """(corner, cell, state, nodes) of every fitted model, from the fit's summary."""
    summary_path = Path(summary_path or variation.VARIATION / "fit_summary.json")
    if not summary_path.is_file():
        raise StatisticsError(f"{summary_path} missing: fit the statistics sample first")
    try:
        models = json.loads(summary_path.read_text())["models"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise StatisticsError(f"{summary_path} is not a fit summary: {exc}") from None
    if not models:
        raise StatisticsError(f"{summary_path} names no fitted model")
    try:
        return [(m["corner"], m["cell"], m["state"], tuple(m["nodes"])) for m in models]
    except (KeyError, TypeError) as exc:
        raise StatisticsError(f"{summary_path}: a model entry lacks {exc}") from None


def state_edges(cell_arcs, state):
    """(input rising, output rising) of every edge that an arc-state switches."""
    found = variation.edges_of(cell_arcs, state)
    if not found:
        raise StatisticsError(f"{cell_arcs['cell']} has no arc-state {state}")
    return found


def levels(corner, output_rising):
    """Lower slew, delay and upper slew thresholds of an output edge, in volts."""
    thresholds, vdd = corner["header_fields"]["thresholds"], corner["vdd"]
    edge = "rise" if output_rising else "fall"
    return [vdd * thresholds[f"{name}_{edge}"] / 100
            for name in ("slew_lower_threshold_pct", "output_threshold_pct", "slew_upper_threshold_pct")]


def point_statistics(window, corner, output_rising, input_time):
    """Figures of one table point from its windows (lower, delay, upper): the nominal delay, the
    hitting-time mean shift and sigma of delay (s), and the nominal transition and its sigma (s)."""
    lower, delay, upper = levels(corner, output_rising)
    derate = corner["header_fields"]["slew_derate"]
    found = hitting.crossing_statistics(*window[1], delay, output_rising)
    low_time, low_form = hitting.linear_crossing(*window[0], lower, output_rising)
    high_time, high_form = hitting.linear_crossing(*window[2], upper, output_rising)
    later, earlier = (high_form, low_form) if output_rising else (low_form, high_form)
    return {"delay": found.time - input_time, "mean_shift": found.mean - found.time,
            "sigma": found.sigma, "transition": abs(high_time - low_time) / derate,
            "slew_sigma": float(np.linalg.norm(later - earlier)) / derate}


def solve_windows(fitted, corner, slews, loads, input_rising, output_rising):
    """The nominal solve of some points and their windows at the lower, delay and upper levels, with the
    input's deterministic crossing of its threshold at each point."""
    model = propagate.first_order_model(fitted)
    time, vi, vo = propagate.solve_nominal(model, corner, slews, loads, input_rising, output_rising)
    windows = propagate.windows(model, time, vi, vo, np.asarray(loads) * 1e-12, levels(corner, output_rising),
                                output_rising)
    threshold = corner["vdd"] * corner["header_fields"]["thresholds"][
        f"input_threshold_pct_{'rise' if input_rising else 'fall'}"] / 100
    input_times = []
    for point in range(np.size(slews)):
        found = crossings(time, vi[:, point], threshold)
        if found.size != 1:
            raise StatisticsError(f"point {point}: the input crosses its threshold {found.size} times")
        input_times.append(found[0])
    return [[windows[level][point] for level in range(3)] for point in range(np.size(slews))], input_times


def table_statistics(fitted, corner, grid, input_rising, output_rising):
    """Tables (index_1 x index_2) of the nominal delay, the hitting-time mean shift and sigma of delay,
    the nominal transition and its sigma, all in seconds, and the CPU seconds they took."""
    slews, loads = build.grid_points(grid)
    started = clock.process_time()
    windows, input_times = solve_windows(fitted, corner, slews, loads, input_rising, output_rising)
    figures = [point_statistics(window, corner, output_rising, input_time)
               for window, input_time in zip(windows, input_times)]
    shape = (len(grid["index_1"]), len(grid["index_2"]))
    tables = {name: np.array([f[name] for f in figures]).reshape(shape) for name in figures[0]}
    return tables, clock.process_time() - started


def fitted_model(corner_name, cell_name, state, nodes):
    path = variation.fitted_path(corner_name, cell_name, state, nodes)
    if not path.is_file():
        raise StatisticsError(f"{path} missing: fit the statistics sample first")
    return dict(np.load(path))


def main():
    """Statistics of every fitted model and output edge, written to build/statistics/CORNER/CELL/STATE.json."""
    try:
        data = corners_module.load(build.BUILD / "corners.json")
        all_arcs = build.load_arcs()
        models = fitted_models()
        run_commit = reports.commit()
    except (StatisticsError, reports.ReportError, OSError, KeyError, ValueError) as exc:
        print(f"statistics FAIL: {exc}")
        return False
    corners = {corner["name"]: corner for corner in data["corners"]}
    ok, written = True, 0
    for corner_name, cell_name, state, nodes in models:
        try:
            corner = corners[corner_name]
            fitted = fitted_model(corner_name, cell_name, state, nodes)
            grid = corner["cells"][cell_name]["grids"]["cell_rise"]
            edges = state_edges(all_arcs[cell_name], state)
        except (StatisticsError, propagate.PropagationError, OSError, KeyError, ValueError) as exc:
            print(f"statistics FAIL: {corner_name} {cell_name} {state}: {exc}")
            ok = False
            continue
        result = {"commit": run_commit, "corner": corner_name, "cell": cell_name, "state": state,
                  "index_1": grid["index_1"], "index_2": grid["index_2"], "edges": []}
        for input_rising, output_rising in edges:
            output = "rise" if output_rising else "fall"
            try:
                tables, seconds = table_statistics(fitted, corner, grid, input_rising, output_rising)
            except (StatisticsError, propagate.PropagationError, hitting.HittingError, RuntimeError) as exc:
                print(f"statistics FAIL: {corner_name} {cell_name} {state} output {output}: {exc}")
                ok = False
                continue
            centre = tuple(size // 2 for size in tables["sigma"].shape)
            print(f"statistics {corner_name} {cell_name} {state} output {output}: {tables['sigma'].size} points in "
                  f"{seconds:.1f} s CPU; at the centre sigma {tables['sigma'][centre] * 1e12:.3f} ps, slew sigma "
                  f"{tables['slew_sigma'][centre] * 1e12:.3f} ps")
            result["edges"].append({"input": "rise" if input_rising else "fall", "output": output, "seconds": seconds,
                                    "tables": {name: value.tolist() for name, value in tables.items()}})
        path = STATISTICS / corner_name / cell_name / f"{state}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result) + "\n")
        written += 1
    print(f"statistics {'PASS' if ok and written else 'FAIL'}: {written} fitted models")
    return ok and written > 0
