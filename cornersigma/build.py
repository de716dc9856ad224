import json
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import corners as corners_module
from . import csm, grids, kcl, liberty, pending, spice
from .waveform import input_edge

BUILD = Path("build")
RUNS = BUILD / "runs"
EDGE_START = csm.EDGE_START


def state_name(related_pin, side_state):
    return "_".join([related_pin] + [f"{pin}{value}" for pin, value in side_state.items()])


def arc_states(cell_arcs):
    """Every (related_pin, side state) that some arc of the cell switches through."""
    states = {}
    for arc in cell_arcs["arcs"]:
        for side, when in zip(arc["side_states"], arc["whens"]):
            name = state_name(arc["related_pin"], side)
            states.setdefault(name, {"pin": arc["related_pin"], "side": side, "when": when, "arcs": []})
            states[name]["arcs"].append(arc["timing_sense"])
    return states


def load_arcs(path=BUILD / "arcs.json"):
    return {entry["cell"].split("__")[-1]: entry for entry in json.loads(Path(path).read_text())}


# corners

def do_corners(cells, kit_grids_only=False):
    data = corners_module.build(cells, BUILD / "corners.json", kit_grids_only=kit_grids_only)
    reference = data["corners"][0]["header"]
    arcs_module.write_arcs(cells, data["kit"], reference, BUILD / "arcs.json")
    return data


# render

def do_render():
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    manifest = []
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            states = arc_states(all_arcs[cell_name])
            for state, info in states.items():
                text, meta = csm.render_csm(corner, cell, data["kit"], info["pin"], info["side"])
                folder = csm.stage(text, meta, RUNS)
                manifest.append({"corner": corner["name"], "cell": cell_name, "state": state,
                                 "purpose": "csm", "folder": str(folder)})
            for pin in [p["name"] for p in cell["pins"] if p["direction"] == "input"]:
                side = next(info["side"] for info in states.values() if info["pin"] == pin)
                slew = csm.pincap_slew(cell["grids"])
                text, meta = csm.render_pincap(corner, cell, data["kit"], pin, side,
                                               corner["header_fields"]["driver_waveform"], slew)
                folder = csm.stage(text, meta, RUNS)
                manifest.append({"corner": corner["name"], "cell": cell_name, "state": pin,
                                 "purpose": "pincap", "folder": str(folder)})
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def do_run(workers=None, manifest_path=BUILD / "manifest.json"):
    manifest = json.loads(Path(manifest_path).read_text())
    spice.run_all([entry["folder"] for entry in manifest], workers=workers)


# tables

def table_path(corner, cell, state):
    return BUILD / "tables" / corner / cell / f"{state}.npz"


def do_tables():
    manifest = json.loads((BUILD / "manifest.json").read_text())
    report = []
    for entry in manifest:
        if not spice.is_done(entry["folder"]):
            raise spice.SpiceError(f"{entry['folder']}: run has not finished")
        if entry["purpose"] == "csm":
            tables = csm.parse_csm(entry["folder"])
            path = table_path(entry["corner"], entry["cell"], entry["state"])
            path.parent.mkdir(parents=True, exist_ok=True)
            np.savez(path, **tables)
        else:
            result = csm.parse_pincap(entry["folder"])
            path = BUILD / "tables" / entry["corner"] / entry["cell"] / f"pincap_{entry['state']}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({k: v for k, v in result.items() if not k.endswith("_trace")}) + "\n")
        report.append(str(path))
    return report


# solve and write

def grid_points(grid):
    slews, loads = np.meshgrid(grid["index_1"], grid["index_2"], indexing="ij")
    return slews.ravel(), loads.ravel()


def solve_points(model, corner, slews, loads, input_rising, output_rising, step=kcl.STEP, what="arc", peaks=None):
    """Delay and transition (ns) of the model at (slew ns, load pF) points."""
    fields = corner["header_fields"]
    vdd = corner["vdd"]
    edges = [input_edge(fields["driver_waveform"], s, vdd, input_rising, EDGE_START) for s in slews]
    ramp = kcl.Ramp(np.array([e[0] for e in edges]), np.array([e[1] for e in edges]))
    start = np.where(output_rising, 0.0, vdd) * np.ones(len(slews))
    time, vi, vo = kcl.solve(model, ramp, np.asarray(loads) * 1e-12, vdd, output_rising, start, step=step, what=what)
    delay, transition = kcl.measure(time, vi, vo, vdd, fields["thresholds"], input_rising, output_rising,
                                    fields["slew_derate"])
    if peaks is not None:
        peaks["low"] = min(peaks.get("low", np.inf), float(vo.min()) / vdd)
        peaks["high"] = max(peaks.get("high", -np.inf), float(vo.max()) / vdd)
        peaks["axis"] = [float(model.vo[0]) / vdd, float(model.vo[-1]) / vdd]
    return delay * 1e9, transition * 1e9


def cell_nldm(corner, cell_name, cell, cell_arcs):
    grid = cell["grids"]["cell_rise"]
    slews, loads = grid_points(grid)
    shape = (len(grid["index_1"]), len(grid["index_2"]))
    results = []
    for arc in cell_arcs["arcs"]:
        by_state = {}
        for side, when in zip(arc["side_states"], arc["whens"]):
            state = state_name(arc["related_pin"], side)
            tables = dict(np.load(table_path(corner["name"], cell_name, state)))
            model = kcl.CsmModel.from_tables(tables)
            entry = {}
            peaks = {}
            for input_edge_name, output_edge in arc["output_edges"].items():
                delay, transition = solve_points(
                    model, corner, slews, loads, input_edge_name == "rise", output_edge == "rise",
                    what=f"{cell_name} {state} {corner['name']} input {input_edge_name}", peaks=peaks)
                entry[f"cell_{output_edge}"] = delay.reshape(shape).tolist()
                entry[f"{output_edge}_transition"] = transition.reshape(shape).tolist()
            by_state[when] = entry
            print(f"{corner['name']} {cell_name} {state}: output from {peaks['low']:.3f} to {peaks['high']:.3f} VDD "
                  f"on an axis of {peaks['axis'][0]:.3f} to {peaks['axis'][1]:.3f} VDD")
        results.append({"arc": arc, "by_state": by_state})
    return grid, results


def input_pins(corner_name, cell_name, cell):
    pins = []
    for pin in cell["pins"]:
        if pin["direction"] != "input":
            continue
        path = BUILD / "tables" / corner_name / cell_name / f"pincap_{pin['name']}.json"
        measured = json.loads(path.read_text())
        rise, fall = measured["rise_capacitance"] * 1e12, measured["fall_capacitance"] * 1e12
        pins.append({**pin, "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": 0.5 * (rise + fall)})
    return pins


def do_lib():
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    skipped = pending.left_out(pending.read())
    written = []
    for corner in data["corners"]:
        folder = BUILD / "lib" / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        for cell_name, cell in corner["cells"].items():
            target = folder / f"{cell_name}.lib"
            grid, results = cell_nldm(corner, cell_name, cell, all_arcs[cell_name])
            (BUILD / "nldm" / corner["name"]).mkdir(parents=True, exist_ok=True)
            (BUILD / "nldm" / corner["name"] / f"{cell_name}.json").write_text(
                json.dumps({"grid": grid, "arcs": results}) + "\n")

            # A listed cell is still solved, so the checks can print its error, but not written
            if (cell["name"], corner["name"]) in skipped or (cell_name, corner["name"]) in skipped:
                target.unlink(missing_ok=True)
                print(f"{corner['name']} {cell_name}: left out, as signoff/pending lists it")
                continue
            outputs = []
            for pin in [p for p in cell["pins"] if p["direction"] == "output"]:
                groups = []
                for result in results:
                    if result["arc"]["output"] == pin["name"]:
                        groups += liberty.timing_groups(result["arc"], result["by_state"], grid)
                outputs.append({**pin, "timing": groups})
            text = liberty.header(corner) + liberty.cell(cell, input_pins(corner["name"], cell_name, cell), outputs) + "}\n"
            target.write_text(text)
            written.append(target)
    return written


def do_merge():
    data = corners_module.load(BUILD / "corners.json")
    merged = []
    for corner in data["corners"]:
        files = sorted((BUILD / "lib" / corner["name"]).glob("*.lib"))
        out = BUILD / "lib" / f"{liberty.library_name(corner)}.lib"
        liberty.merge(corner, files, out)
        merged.append(out)
    return merged


def _refine_one(job):
    corner, cell_name, cell, cell_arcs, percent, picoseconds = job
    tables, edges = [], set()
    for state in arc_states(cell_arcs):
        tables.append(dict(np.load(table_path(corner["name"], cell_name, state))))
    for arc in cell_arcs["arcs"]:
        for input_edge_name, output_edge in arc["output_edges"].items():
            edges.add((input_edge_name == "rise", output_edge == "rise"))
    solve = grids.model_solver(tables, corner, sorted(edges), solve_points)
    return grids.refine(cell["kit_grids"]["cell_rise"], grids.Evaluator(solve), percent, picoseconds)


def do_refine_grid(workers=None):
    from concurrent.futures import ProcessPoolExecutor
    from .checks.limits import arc_bound
    percent, picoseconds = arc_bound()
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    jobs = [(corner, cell_name, cell, all_arcs[cell_name], percent, picoseconds)
            for corner in data["corners"] for cell_name, cell in corner["cells"].items()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_refine_one, jobs))
    # Cells and corners outside this build keep their committed points
    entries = {}
    if grids.ADDED.is_file():
        for corner_name, cells in grids.added_points().items():
            for cell_name, entry in cells.items():
                entries[(corner_name, cell_name)] = {**entry, "history": entry.get("worst", [])}
    for job, result in zip(jobs, results):
        entries[(job[0]["name"], job[1])] = result
        print(f"{job[0]['name']} {job[1]}: added index_1 {result['index_1']} index_2 {result['index_2']}, "
              f"worst ratio by round {['%.2f' % x for x in result['history']]}")
    grids.write(entries)
    return entries


def do_time_deck():
    import datetime
    from .timing import time_deck
    data = corners_module.load(BUILD / "corners.json")
    corner = data["corners"][0]
    cell = corner["cells"]["inv_8"]
    from .reports import commit
    text, meta = csm.render_csm(corner, cell, data["kit"], "A", {})
    load_text = spice.render("load.sp.j2", **csm.common_context(corner, cell, data["kit"], "A", {}))
    result = {
        "corner": corner["name"],
        "analyses": f"{len(meta['vi'])} DC sweeps, {len(meta['vo_rows'])} Vo ramp rows and "
                    f"{len(meta['vi_rows'])} Vi ramp rows",
        "date": datetime.date.today().isoformat(),
        "commit": commit(),
        "alone": time_deck(text, copies=1),
        "pair": time_deck(text, copies=2),
        "load_only": time_deck(load_text, copies=1),
    }
    (BUILD / "deck_time.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def do_report_corners(out="reports/corners.md"):
    from .reports import corners_report
    data = corners_module.load(BUILD / "corners.json")
    timing_path = BUILD / "deck_time.json"
    timing = json.loads(timing_path.read_text()) if timing_path.exists() else None
    return corners_report(data, timing, out)
