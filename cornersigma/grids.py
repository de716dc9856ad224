import tomllib
from pathlib import Path

import numpy as np

from . import kcl

ADDED = Path(__file__).with_name("grids.toml")
TARGET = 0.5
MAX_ROUNDS = 4


class GridError(RuntimeError):
    pass


def added_points(path=ADDED):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: added grid points missing; run `make refine-grid`")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise GridError(f"{path}: unreadable: {exc}") from None


def added_for(added, corner, cell, path=ADDED):
    """The points added to one cell's grid at one corner; a corner or cell the file lacks is an error."""
    if corner not in added:
        raise GridError(f"{path}: no added grid points for corner {corner}; run `make refine-grid`")
    if cell not in added[corner]:
        raise GridError(f"{path}: no added grid points for {cell} at corner {corner}; run `make refine-grid`")
    entry = added[corner][cell]
    for axis in ("index_1", "index_2"):
        if axis not in entry:
            raise GridError(f"{path}: {cell} at corner {corner} has no {axis}")
    return entry


def merged(grid, added):
    result = dict(grid)
    for axis in ("index_1", "index_2"):
        extra = [float(x) for x in added.get(axis, [])]
        low, high = grid[axis][0], grid[axis][-1]
        if any(not low < x < high for x in extra):
            raise GridError(f"added {axis} points {extra} must lie inside {low} to {high}")
        result[axis] = sorted(set(grid[axis]) | set(extra))
    return result


def _ratio(estimate, exact, percent, picoseconds):
    bound = np.maximum(percent / 100 * np.abs(exact), picoseconds * 1e-3)
    return np.abs(estimate - exact) / bound


class Evaluator:
    """Model delay and transition at (slew, load) points, solved once and remembered."""

    def __init__(self, solve):
        self.solve = solve
        self.known = {}

    def __call__(self, points):
        missing = [p for p in points if p not in self.known]
        if missing:
            values = self.solve(np.array([p[0] for p in missing]), np.array([p[1] for p in missing]))
            for k, point in enumerate(missing):
                self.known[point] = values[:, k]
        return np.array([self.known[p] for p in points])


def worst_interval(slews, loads, evaluate, percent, picoseconds):
    """Worst interpolation ratio of each slew and load interval at its third points along grid
    lines, and of each grid cell at its four inner third points."""
    fractions = (1 / 3, 2 / 3)
    inner_s = [[a + f * (b - a) for a, b in zip(slews[:-1], slews[1:])] for f in fractions]
    inner_l = [[a + f * (b - a) for a, b in zip(loads[:-1], loads[1:])] for f in fractions]
    points = [(s, l) for s in slews for l in loads]
    points += [(s, l) for row in inner_s for s in row for l in loads]
    points += [(s, l) for row in inner_l for s in slews for l in row]
    pairs = [(f, g) for f in fractions for g in fractions]
    for f, g in pairs:
        points += [(s, l) for s in inner_s[fractions.index(f)] for l in inner_l[fractions.index(g)]]
    values = np.asarray(evaluate(points), dtype=float)

    # Refuse NaN and infinity here. The builtin max in refine would quietly skip a NaN.
    broken = ~np.isfinite(values.reshape(len(points), -1)).all(axis=1)
    if broken.any():
        slew, load = points[int(np.argmax(broken))]
        raise GridError(f"model gives no finite delay or transition at slew {slew:.6g} ns, load {load:.6g} pF")

    count = len(slews) * len(loads)
    grid = values[:count].reshape(len(slews), len(loads), -1)
    offset = count
    ratios = {"index_1": np.zeros(len(slews) - 1), "index_2": np.zeros(len(loads) - 1)}
    for f in fractions:
        size = (len(slews) - 1) * len(loads)
        exact = values[offset:offset + size].reshape(len(slews) - 1, len(loads), -1)
        offset += size
        estimate = (1 - f) * grid[:-1] + f * grid[1:]
        ratios["index_1"] = np.maximum(ratios["index_1"], _ratio(estimate, exact, percent, picoseconds).max(axis=(1, 2)))
    for f in fractions:
        size = len(slews) * (len(loads) - 1)
        exact = values[offset:offset + size].reshape(len(slews), len(loads) - 1, -1)
        offset += size
        estimate = (1 - f) * grid[:, :-1] + f * grid[:, 1:]
        ratios["index_2"] = np.maximum(ratios["index_2"], _ratio(estimate, exact, percent, picoseconds).max(axis=(0, 2)))

    # Inside each cell of the grid, where both axes bend at once
    ratios["cells"] = np.zeros((len(slews) - 1, len(loads) - 1))
    for f, g in pairs:
        size = (len(slews) - 1) * (len(loads) - 1)
        exact = values[offset:offset + size].reshape(len(slews) - 1, len(loads) - 1, -1)
        offset += size
        estimate = ((1 - f) * (1 - g) * grid[:-1, :-1] + f * (1 - g) * grid[1:, :-1]
                    + (1 - f) * g * grid[:-1, 1:] + f * g * grid[1:, 1:])
        ratios["cells"] = np.maximum(ratios["cells"], _ratio(estimate, exact, percent, picoseconds).max(axis=2))
    return ratios


def refine(grid, evaluate, percent, picoseconds, target=TARGET, max_rounds=MAX_ROUNDS):
    """Halve every interval whose third points miss the target, round by round."""
    slews, loads = list(grid["index_1"]), list(grid["index_2"])
    history = []
    for _ in range(max_rounds + 1):
        ratios = worst_interval(slews, loads, evaluate, percent, picoseconds)
        history.append(float(max(ratios[name].max() for name in ratios)))
        if history[-1] <= target:
            return {"index_1": sorted(set(slews) - set(grid["index_1"])),
                    "index_2": sorted(set(loads) - set(grid["index_2"])), "history": history}
        split_slews = ratios["index_1"] > target
        split_loads = ratios["index_2"] > target
        # A cell that misses splits the axis that bends more along its edges
        for i, j in zip(*np.nonzero(ratios["cells"] > target)):
            if ratios["index_1"][i] >= ratios["index_2"][j]:
                split_slews[i] = True
            else:
                split_loads[j] = True
        slews = _split(slews, split_slews)
        loads = _split(loads, split_loads)
    raise GridError(f"grid still misses {target} of the bound after {max_rounds} rounds of added points")


def _split(values, failing):
    result = [values[0]]
    for k, fails in enumerate(failing):
        if fails:
            result.append(float(f"{0.5 * (values[k] + values[k + 1]):.6g}"))
        result.append(values[k + 1])
    return result


def write(entries, path=ADDED):
    lines = ["# Generated by `python -m cornersigma refine-grid`; rerun it rather than editing this file.",
             "# Points added to the kit's index grids so that bilinear lookup between grid points",
             "# stays within half the arc bound, judged on the model at the third points of every",
             "# interval along grid lines and inside every grid cell.",
             ""]
    for (corner, cell), entry in sorted(entries.items()):
        lines.append(f"[{corner}.{cell}]")
        lines.append("index_1 = [" + ", ".join(f"{x:.6g}" for x in entry["index_1"]) + "]")
        lines.append("index_2 = [" + ", ".join(f"{x:.6g}" for x in entry["index_2"]) + "]")
        lines.append("worst = [" + ", ".join(f"{x:.3f}" for x in entry["history"]) + "]")
        lines.append("")
    Path(path).write_text("\n".join(lines))
