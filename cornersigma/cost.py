import datetime
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import build, corners as corners_module, csm, kcl, spice
from .edges import edge_context
from .reports import commit, table
from .timing import time_deck

CORNER = "tt_025C_1v80"

# One arc-state of each model kind: single-node, one state node, two state nodes
CASES = [("inv_8", "A"), ("o21ai_2", "A2_A10_B11"), ("o21ai_2", "A1_A20_B11")]


class CostError(RuntimeError):
    pass


def kind(nodes):
    count = len(nodes)
    return "single-node" if count == 0 else "one node" if count == 1 else f"{count} nodes" if count > 2 else "two nodes"


def manifest_entry(manifest, cell, state, corner=CORNER):
    found = [entry for entry in manifest if entry["corner"] == corner and entry["cell"] == cell
             and entry["state"] == state and entry["purpose"] in ("csm", "csm_nodes")]
    if len(found) != 1:
        raise CostError(f"{len(found)} model decks of {cell} {state} at {corner} in the manifest")
    return found[0]


def deck_text(entry):
    deck = Path(entry["folder"]) / "deck.sp"
    if not deck.is_file():
        raise CostError(f"{deck}: deck missing")
    return deck.read_text()


def direct_decks(corner, cell, kit_name, state, grid):
    """One deck per input edge with a transistor-level transient at every table point."""
    slews, loads = build.grid_points(grid)
    points = [(float(s), float(l), "grid") for s, l in zip(slews, loads)]
    texts = []
    for input_rising in (True, False):
        context = edge_context(corner, cell, kit_name, state, input_rising, not input_rising, points, "direct")
        texts.append(spice.render("edge.sp.j2", **context))
    return texts, len(points)


def solve_both(corner, cell_name, state, nodes, grid, edges, assembled=False):
    """CPU seconds of the lib step's solve of every table point on the given (input, output) edge
    names, and its tables."""
    started = time.process_time()
    model = build.load_model(corner["name"], cell_name, state, tuple(nodes), assembled=assembled)
    slews, loads = build.grid_points(grid)
    solved = build.solve_edges(model, corner, slews, loads,
                               [(input_edge == "rise", output_edge == "rise") for input_edge, output_edge in edges])
    return time.process_time() - started, solved


def state_job(corner, cell_name, cell, cell_arcs, state):
    """The lib step's solve job of one arc-state, with both of its edges."""
    found = [job for job in build.nldm_jobs(corner, cell_name, cell, cell_arcs) if job["state"] == state]
    if len(found) != 1 or len(found[0]["edges"]) != 2:
        raise CostError(f"{cell_name} {state}: {len(found)} solve jobs, expected one with both edges")
    return found[0]


def largest_difference(one, other):
    """Largest difference (ps) in delay and in transition between two solves of the same points."""
    delay = max(float(np.max(np.abs(a[0] - b[0]))) for a, b in zip(one, other))
    transition = max(float(np.max(np.abs(a[1] - b[1]))) for a, b in zip(one, other))
    return delay * 1e3, transition * 1e3


def measure(cores="0"):
    """Deck, solve and direct times of each case, every deck run alone on the same core."""
    data = corners_module.load(build.BUILD / "corners.json")
    corner = next(c for c in data["corners"] if c["name"] == CORNER)
    arcs = build.load_arcs()
    manifest = json.loads((build.BUILD / "manifest.json").read_text())
    results = []
    for cell_name, state_name in CASES:
        cell = corner["cells"][cell_name]
        state = build.arc_states(arcs[cell_name])[state_name]
        grid = cell["grids"]["cell_rise"]
        entry = manifest_entry(manifest, cell_name, state_name)
        load_text = spice.render("load.sp.j2", **csm.common_context(corner, cell, data["kit"], state["pin"], state["side"]))
        direct, points = direct_decks(corner, cell, data["kit"], state, grid)
        tables = dict(np.load(build.table_path(CORNER, cell_name, state_name, tuple(entry["nodes"]))))
        edges = state_job(corner, cell_name, cell, arcs[cell_name], state_name)["edges"]
        solve_s, solved = solve_both(corner, cell_name, state_name, entry["nodes"], grid, edges)
        row = {"cell": cell_name, "state": state_name, "nodes": entry["nodes"], "kind": kind(entry["nodes"]),
               "points": points,
               "load_s": time_deck(load_text, cores)["wall_s"],
               "deck_s": time_deck(deck_text(entry), cores)["wall_s"],
               "direct_s": sum(time_deck(text, cores)["wall_s"] for text in direct),
               "solve_s": round(solve_s, 1)}
        if entry["nodes"]:
            assembled_s, other = solve_both(corner, cell_name, state_name, entry["nodes"], grid, edges,
                                            assembled=True)
            row["solve_assembled_s"] = round(assembled_s, 1)
            row["difference_ps"] = largest_difference(solved, other)
            row["selftest_current"] = float(tables["selftest_current"])
            row["selftest_capacitance"] = float(tables["selftest_capacitance"])
        print(f"{cell_name} {state_name}: {row}", flush=True)
        results.append(row)
    summary = {"corner": CORNER, "cores": cores, "commit": commit(), "date": datetime.date.today().isoformat(),
               "cases": results}
    (build.BUILD / "cost.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def _both_paths(job):
    corner, cell_name, state, nodes, grid, edges = job
    part_s, part = solve_both(corner, cell_name, state, nodes, grid, edges)
    assembled_s, assembled = solve_both(corner, cell_name, state, nodes, grid, edges, assembled=True)
    delay, transition = largest_difference(part, assembled)
    return {"corner": corner["name"], "cell": cell_name, "state": state, "nodes": list(nodes), "kind": kind(nodes),
            "points": int(part[0][0].size), "part_s": round(part_s, 1), "assembled_s": round(assembled_s, 1),
            "delay_ps": delay, "transition_ps": transition}


def compare_paths(workers=None):
    """Every node model of the build solved on its parts and on its summed tables, both edges, one
    process a model."""
    data = corners_module.load(build.BUILD / "corners.json")
    arcs = build.load_arcs()
    jobs = []
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            for job in build.nldm_jobs(corner, cell_name, cell, arcs[cell_name]):
                if job["nodes"]:
                    jobs.append((corner, cell_name, job["state"], tuple(job["nodes"]), cell["grids"]["cell_rise"],
                                 job["edges"]))
    if not jobs:
        raise CostError("the build holds no node model to compare")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(_both_paths, jobs))
    for row in rows:
        print(f"{row['corner']} {row['cell']} {row['state']}: parts {row['part_s']} s, assembled "
              f"{row['assembled_s']} s, delay {row['delay_ps']:.2e} ps, transition {row['transition_ps']:.2e} ps")
    summary = {"commit": commit(), "date": datetime.date.today().isoformat(), "rows": rows}
    (build.BUILD / "solve_paths.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def report(out="reports/cost.md", source=None, paths_source=None):
    source = Path(source) if source else build.BUILD / "cost.json"
    paths_source = Path(paths_source) if paths_source else build.BUILD / "solve_paths.json"
    for path, command in ((source, "cost"), (paths_source, "compare-solves")):
        if not path.is_file():
            raise CostError(f"{path}: summary missing, run python -m cornersigma {command}")
    data = json.loads(source.read_text())
    paths = json.loads(paths_source.read_text())
    rows = []
    for case in data["cases"]:
        csm_s = case["deck_s"] + case["solve_s"]
        assembled = case.get("solve_assembled_s")
        rows.append((f"{case['cell']} {case['state']}", case["kind"], case["points"], f"{case['load_s']:.1f}",
                     f"{case['deck_s']:.1f}", f"{case['solve_s']:.1f}",
                     "" if assembled is None else f"{assembled:.1f}", f"{case['direct_s']:.1f}",
                     f"{csm_s / case['direct_s']:.2f}",
                     "" if assembled is None else f"{(case['deck_s'] + assembled) / case['direct_s']:.2f}"))
    selftests = [(f"{case['cell']} {case['state']}", f"{case['selftest_current']:.2e}",
                  f"{100 * case['selftest_capacitance']:.2f}%") for case in data["cases"] if "selftest_current" in case]
    path_rows = [(row["corner"], f"{row['cell']} {row['state']}", row["kind"], row["points"], f"{row['part_s']:.1f}",
                  f"{row['assembled_s']:.1f}", f"{row['assembled_s'] / row['part_s']:.2f}",
                  f"{row['delay_ps']:.1e}", f"{row['transition_ps']:.1e}") for row in paths["rows"]]
    worst = max(max(row["delay_ps"], row["transition_ps"]) for row in paths["rows"])
    dirty = [name for name, commit_name in (("cost", data["commit"]), ("comparison", paths["commit"]))
             if str(commit_name).endswith("-dirty")]
    text = [
        "# Cost of the current-source model",
        "",
        f"Generated by `python -m cornersigma report-cost` from the run of `python -m cornersigma cost` at commit "
        f"{data['commit']} on {data['date']}, every deck run alone on core {data['cores']} (`taskset`), and from "
        f"`python -m cornersigma compare-solves` at commit {paths['commit']} on {paths['date']}."
        + (f" The {' and '.join(dirty)} run ends in -dirty because the tree held uncommitted changes when it "
           "recorded its commit." if dirty else ""),
        "",
        f"Each row is one arc-state at {data['corner']}: the deck that only loads the models, the model deck, "
        "the lib step's solve of every table point on both edges at once (CPU time of one process), and a direct "
        "characterisation of the same points in ngspice (one transient per point and edge, one deck per input "
        "edge). A node model is solved on its part tables, each part's splines over its own axes and summed at "
        "each step, and for comparison on the summed (assembled) tables over every axis. The ratio is the CSM "
        "cost (deck plus solve) over the direct one. The solve runs in the cost process itself, which is not "
        "pinned to the decks' core.",
        "",
        table(["arc-state", "model", "points", "load only (s)", "deck (s)", "solve on parts (s)",
               "solve assembled (s)", "direct (s)", "CSM / direct", "assembled / direct"], rows),
        "",
        "Every node model of the build, solved on both paths on both edges, one process a model and several "
        "models at a time, with the largest difference between the two paths over all of its table points:",
        "",
        table(["corner", "arc-state", "model", "points", "parts (s)", "assembled (s)", "assembled / parts",
               "delay (ps)", "transition (ps)"], path_rows),
        "",
        f"The two paths agree within {worst:.1e} ps in delay and transition on every one.",
        "",
        "Largest miss of the summed group tables against the whole cell's rows in the same decks, relative to the "
        "row's peak current and to its largest capacitance:",
        "",
        table(["arc-state", "DC current", "capacitance"], selftests),
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out
