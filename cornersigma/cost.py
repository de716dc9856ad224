import datetime
import json
import time
from pathlib import Path

import numpy as np

from . import build, corners as corners_module, csm, spice
from .edges import edge_context
from .reports import commit, table
from .timing import time_deck

CORNER = "tt_025C_1v80"

# One arc-state of each model kind: single-node, one state node, two state nodes
CASES = [("inv_8", "A"), ("o21ai_2", "A2_A10_B11"), ("o21ai_2", "A1_A20_B11")]
KINDS = {0: "single-node", 1: "one node", 2: "two nodes"}


class CostError(RuntimeError):
    pass


def manifest_entry(manifest, cell, state, corner=CORNER):
    found = [entry for entry in manifest if entry["corner"] == corner and entry["cell"] == cell
             and entry["state"] == state and entry["purpose"] in ("csm", "csm_nodes")]
    if len(found) != 1:
        raise CostError(f"{len(found)} model decks of {cell} {state} at {corner} in the manifest")
    return found[0]


def deck_text(build_dir, entry):
    path = Path(build_dir).parent / entry["folder"] if not Path(entry["folder"]).is_absolute() else Path(entry["folder"])
    deck = path / "deck.sp"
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


def solve_time(corner, cell_name, state, nodes, grid):
    model = build.load_model(corner["name"], cell_name, state, tuple(nodes))
    slews, loads = build.grid_points(grid)
    started = time.process_time()
    for input_rising in (True, False):
        build.solve_points(model, corner, slews, loads, input_rising, not input_rising)
    return time.process_time() - started


def measure(before_build, before_commit, cores="0"):
    """Deck and solve times of each case, every deck run alone on the same core."""
    data = corners_module.load(build.BUILD / "corners.json")
    corner = next(c for c in data["corners"] if c["name"] == CORNER)
    arcs = build.load_arcs()
    manifest = json.loads((build.BUILD / "manifest.json").read_text())
    before_manifest = json.loads((Path(before_build) / "manifest.json").read_text())
    results = []
    for cell_name, state_name in CASES:
        cell = corner["cells"][cell_name]
        state = build.arc_states(arcs[cell_name])[state_name]
        grid = cell["grids"]["cell_rise"]
        after = manifest_entry(manifest, cell_name, state_name)
        before = manifest_entry(before_manifest, cell_name, state_name)
        if after["nodes"] != before["nodes"]:
            raise CostError(f"{cell_name} {state_name}: state nodes {after['nodes']} now and {before['nodes']} before")
        load_text = spice.render("load.sp.j2", **csm.common_context(corner, cell, data["kit"], state["pin"], state["side"]))
        direct, points = direct_decks(corner, cell, data["kit"], state, grid)
        tables = dict(np.load(build.table_path(CORNER, cell_name, state_name, tuple(after["nodes"]))))
        row = {"cell": cell_name, "state": state_name, "nodes": after["nodes"], "kind": KINDS[len(after["nodes"])],
               "points": points,
               "load_s": time_deck(load_text, cores)["wall_s"],
               "before_s": time_deck(deck_text(before_build, before), cores)["wall_s"],
               "after_s": time_deck(deck_text(build.BUILD, after), cores)["wall_s"],
               "direct_s": sum(time_deck(text, cores)["wall_s"] for text in direct),
               "solve_s": round(solve_time(corner, cell_name, state_name, after["nodes"], grid), 1)}
        if after["nodes"]:
            row["selftest_current"] = float(tables["selftest_current"])
            row["selftest_capacitance"] = float(tables["selftest_capacitance"])
        print(f"{cell_name} {state_name}: {row}")
        results.append(row)
    summary = {"corner": CORNER, "cores": cores, "commit": commit(), "date": datetime.date.today().isoformat(),
               "before": str(before_build), "before_commit": before_commit, "cases": results}
    (build.BUILD / "cost.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def report(out="reports/cost.md", source=None):
    source = Path(source) if source else build.BUILD / "cost.json"
    if not source.is_file():
        raise CostError(f"{source}: cost summary missing, run python -m cornersigma cost")
    data = json.loads(source.read_text())
    rows = []
    for case in data["cases"]:
        csm_s = case["after_s"] + case["solve_s"]
        rows.append((f"{case['cell']} {case['state']}", case["kind"], case["points"], f"{case['load_s']:.1f}",
                     f"{case['before_s']:.1f}", f"{case['after_s']:.1f}", f"{case['solve_s']:.1f}",
                     f"{case['direct_s']:.1f}", f"{csm_s / case['direct_s']:.2f}",
                     f"{(case['before_s'] + case['solve_s']) / case['direct_s']:.2f}"))
    selftests = [(f"{case['cell']} {case['state']}", f"{case['selftest_current']:.2e}",
                  f"{100 * case['selftest_capacitance']:.2f}%") for case in data["cases"] if "selftest_current" in case]
    text = [
        "# Cost of the current-source model",
        "",
        f"Generated by `python -m cornersigma report-cost` from the run of `python -m cornersigma cost` at commit "
        f"{data['commit']} on {data['date']}, every deck run alone on core {data['cores']} (`taskset`). The decks "
        f"before group planes and gear ramps are those that commit {data['before_commit']} rendered, taken from "
        f"`{data['before']}`.",
        "",
        f"Each row is one arc-state at {data['corner']}: the deck that only loads the models, the model deck before and "
        "after, the lib step's solve of every table point on both edges (CPU time of one process), and a direct "
        "characterisation of the same points in ngspice (one transient per point and edge, one deck per input edge). "
        "The ratio is the CSM cost (deck plus solve) over the direct one, and the last column puts the deck before "
        "in place of the deck after, with the same solve. The solve runs in the cost process itself, which is not "
        "pinned to the decks' core."
        + (" The commit ends in -dirty because the tree held uncommitted changes when the run recorded it."
           if str(data["commit"]).endswith("-dirty") else ""),
        "",
        table(["arc-state", "model", "points", "load only (s)", "deck before (s)", "deck after (s)", "solve (s)",
               "direct (s)", "CSM / direct", "before / direct"], rows),
        "",
        "Largest miss of the summed group tables against the whole cell's rows in the same decks, relative to the "
        "row's peak current and to its largest capacitance:",
        "",
        table(["arc-state", "DC current", "capacitance"], selftests),
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out
