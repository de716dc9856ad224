import json
import time
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import corners as corners_module
from . import csm, grids, kcl, liberty, nodes, pending, pincap, spice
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


def pincap_side(cell, pin):
    """The first sensitizing side state of an input, from the cell's function, so that a pin whose
    arcs a build leaves out still gets its capacitance."""
    inputs = [p["name"] for p in cell["pins"] if p["direction"] == "input"]
    for output in [p for p in cell["pins"] if p["direction"] == "output"]:
        for arc in arcs_module.derive_arcs(output["function"], inputs, output["name"]):
            if arc.related_pin == pin:
                return arc.side_states[0]
    raise KeyError(f"{cell['name']}: input {pin} switches no output")


def load_arcs(path=BUILD / "arcs.json"):
    return {entry["cell"].split("__")[-1]: entry for entry in json.loads(Path(path).read_text())}


# corners

def do_corners(cells, kit_grids_only=False, pins=None):
    """corners.json and arcs.json for the cells. pins maps a cell to the related pins whose arcs are
    built, where a build leaves the others out; every arc of a pin is kept, so its default group
    still sees every side state."""
    data = corners_module.build(cells, BUILD / "corners.json", kit_grids_only=kit_grids_only)
    reference = data["corners"][0]["header"]
    results = arcs_module.write_arcs(cells, data["kit"], reference, BUILD / "arcs.json")
    if pins:
        unknown = [cell for cell in pins if cell not in cells]
        if unknown:
            raise KeyError(f"related pins named for {', '.join(unknown)}, which the build does not hold")
        entries = json.loads((BUILD / "arcs.json").read_text())
        for entry, result in zip(entries, results):
            keep = pins.get(entry["cell"].split("__")[-1])
            if keep is None:
                continue
            missing = [pin for pin in keep if pin not in result.inputs]
            if missing:
                raise KeyError(f"{entry['cell']} has no input {', '.join(missing)}")
            entry["arcs"] = [arc for arc in entry["arcs"] if arc["related_pin"] in keep]
            entry["left_out"] = sorted(set(result.inputs) - set(keep))
        (BUILD / "arcs.json").write_text(json.dumps(entries, indent=1) + "\n")
    return data


# nodes

def do_nodes(workers=None, most=None):
    """Measure the swing of every internal node per arc-state, output edge and corner, and write each
    arc-state's node set into arcs.json. most caps a set, for comparison builds only."""
    data = corners_module.load(BUILD / "corners.json")
    entries = json.loads((BUILD / "arcs.json").read_text())
    vdd = {corner["name"]: corner["vdd"] for corner in data["corners"]}
    jobs = []
    for entry in entries:
        cell_name = entry["cell"].split("__")[-1]
        for arc in entry["arcs"]:
            arc["nodes"] = [{} for _ in arc["side_states"]]
            arc["node_sets"] = [{"states": [], "limit": nodes.LIMIT} for _ in arc["side_states"]]
            for index, side in enumerate(arc["side_states"]):
                state = {"pin": arc["related_pin"], "side": side}
                for corner in data["corners"]:
                    cell = corner["cells"][cell_name]
                    for input_name, output_edge in arc["output_edges"].items():
                        folder = nodes.stage(corner, cell, data["kit"], state, input_name == "rise",
                                             output_edge == "rise", RUNS)
                        if folder is not None:
                            jobs.append((arc, index, corner, output_edge, folder))
    spice.run_all([job[-1] for job in jobs], workers=workers)
    for arc, index, corner, output_edge, folder in jobs:
        arc["nodes"][index].setdefault(corner["name"], {})[output_edge] = {"swings": nodes.parse(folder),
                                                                           "run": str(folder)}

    # One set per arc-state, over both edges and every corner
    for entry in entries:
        netlist = nodes.internal_nodes(data["kit"], entry["cell"])
        if not netlist:
            continue
        for arc in entry["arcs"]:
            for index, measured in enumerate(arc["nodes"]):
                swings = {name: {edge: run["swings"] for edge, run in by_edge.items()}
                          for name, by_edge in measured.items()}
                states, left_out = nodes.node_set(swings, vdd, netlist, arc["output_edges"].values(), most=most)
                arc["node_sets"][index] = {"states": states, "limit": nodes.LIMIT}
                if left_out:
                    arc["node_sets"][index]["left_out"] = left_out
                side = state_name(arc["related_pin"], arc["side_states"][index])
                for name, by_edge in measured.items():
                    for output_edge, run in by_edge.items():
                        over = [node for node in nodes.over_limit(run["swings"], vdd[name]) if node not in states]
                        by_edge[output_edge] = {"states": states, "over": over, **run}
                        print(f"{name} {side} output {output_edge}: " + ", ".join(
                            f"{node} {swing / vdd[name]:.2f} VDD" for node, swing in run["swings"].items()))
                print(f"{entry['cell'].split('__')[-1]} {side}: states {states or 'none'}"
                      + (f", left out by the cap {left_out}" if left_out else ""))
    (BUILD / "arcs.json").write_text(json.dumps(entries, indent=1) + "\n")
    return jobs


def state_nodes(arc, index, corner_name, output_edge):
    """The state nodes of one side state at a corner and output edge, in netlist order. A build with
    node sets gives every corner and edge the arc-state's one set."""
    chosen = arc.get("nodes")
    if chosen is None:
        raise KeyError(f"arcs.json has no node choice for {arc['related_pin']}: run the nodes step")
    by_corner = chosen[index]
    if not by_corner:
        return []
    if output_edge not in by_corner.get(corner_name, {}):
        raise KeyError(f"arcs.json has no node swings for {arc['related_pin']} at {corner_name}, "
                       f"output {output_edge}: run the nodes step")
    if "node_sets" in arc:
        return list(arc["node_sets"][index]["states"])

    # Builds from before node sets chose per corner and edge, and their tables follow that choice
    choice = by_corner[corner_name][output_edge]
    return sorted(choice["states"], key=list(choice["swings"]).index)


# render

def do_render():
    """One deck per (corner, cell, arc-state, node set), one input-charge deck per input and one deck a
    cell that matches its input pins to capacitors by a driver's delay (cornersigma/pincap.py)."""
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    manifest = []
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            states = arc_states(all_arcs[cell_name])
            models = {}
            for arc in all_arcs[cell_name]["arcs"]:
                for index, side in enumerate(arc["side_states"]):
                    state = state_name(arc["related_pin"], side)
                    for output_edge in arc["output_edges"].values():
                        chosen = tuple(state_nodes(arc, index, corner["name"], output_edge))
                        models.setdefault((state, chosen), side)
            for (state, chosen), side in models.items():
                if chosen:
                    text, meta = csm.render_csm_nodes(corner, cell, data["kit"], states[state]["pin"], side, chosen)
                else:
                    text, meta = csm.render_csm(corner, cell, data["kit"], states[state]["pin"], side)
                folder = csm.stage(text, meta, RUNS)
                manifest.append({"corner": corner["name"], "cell": cell_name, "state": state, "nodes": list(chosen),
                                 "purpose": "csm_nodes" if chosen else "csm", "folder": str(folder)})
            sides = {}
            for pin in [p["name"] for p in cell["pins"] if p["direction"] == "input"]:
                side = sides[pin] = pincap_side(cell, pin)
                slew = csm.pincap_slew(cell["grids"])
                text, meta = csm.render_pincap(corner, cell, data["kit"], pin, side,
                                               corner["header_fields"]["driver_waveform"], slew)
                folder = csm.stage(text, meta, RUNS)
                manifest.append({"corner": corner["name"], "cell": cell_name, "state": pin,
                                 "purpose": "pincap", "folder": str(folder)})
            text, meta = pincap.render(corner, cell, data["kit"], sides)
            folder = csm.stage(text, meta, RUNS)
            manifest.append({"corner": corner["name"], "cell": cell_name, "state": "inputs",
                             "purpose": "pincap_delay", "folder": str(folder)})
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def do_run(workers=None, manifest_path=BUILD / "manifest.json"):
    manifest = json.loads(Path(manifest_path).read_text())
    spice.run_all([entry["folder"] for entry in manifest], workers=workers)


# tables

def table_path(corner, cell, state, state_nodes=()):
    name = state + "".join(f"@{node}" for node in state_nodes)
    return BUILD / "tables" / corner / cell / f"{name}.npz"


def load_model(corner_name, cell_name, state, state_nodes=(), assembled=False):
    """The solver's model of an arc-state. A node model sums its part tables (PartModel), or with
    assembled reads the summed tables (StateModel), which only models of one or two nodes hold."""
    tables = dict(np.load(table_path(corner_name, cell_name, state, state_nodes)))
    if not state_nodes:
        return kcl.CsmModel.from_tables(tables)
    if assembled:
        if "currents" not in tables:
            raise kcl.SolverError(f"{cell_name} {state} {corner_name}: the tables of {len(state_nodes)} nodes "
                                  f"hold no summed tables")
        return kcl.StateModel.from_tables(tables)
    if "parts" not in tables:
        raise kcl.SolverError(f"{cell_name} {state} {corner_name}: the tables hold no part tables, so they "
                              f"come from an older parse: run the tables step again")
    return kcl.PartModel.from_tables(tables)


def do_tables():
    manifest = json.loads((BUILD / "manifest.json").read_text())
    report = []
    for entry in manifest:
        if not spice.is_done(entry["folder"]):
            raise spice.SpiceError(f"{entry['folder']}: run has not finished")
        if entry["purpose"] in ("csm", "csm_nodes"):
            if entry["purpose"] == "csm":
                tables = csm.parse_csm(entry["folder"])
            else:
                tables = csm.parse_csm_nodes(entry["folder"])
            path = table_path(entry["corner"], entry["cell"], entry["state"], entry.get("nodes", ()))
            path.parent.mkdir(parents=True, exist_ok=True)
            np.savez(path, **tables)
        elif entry["purpose"] == "pincap_delay":
            result = pincap.parse(entry["folder"])
            path = pincap_path(entry["corner"], entry["cell"])
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result) + "\n")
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


def solve_edges(model, corner, slews, loads, edges, step=kcl.STEP, what="arc", peaks=None):
    """Delay and transition (ns) of the model at (slew ns, load pF) points for each (input rising,
    output rising) edge. The points of every edge are solved together, because the solve's cost is
    mostly per step and the step count is set by the slowest point."""
    fields = corner["header_fields"]
    vdd = corner["vdd"]
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    count = slews.size
    inputs = [input_edge(fields["driver_waveform"], s, vdd, input_rising, EDGE_START)
              for input_rising, _ in edges for s in slews]
    ramp = kcl.Ramp(np.array([e[0] for e in inputs]), np.array([e[1] for e in inputs]))
    output_rising = np.repeat([rising for _, rising in edges], count)
    all_loads = np.tile(loads, len(edges)) * 1e-12
    start = np.where(output_rising, 0.0, vdd)
    if isinstance(model, (kcl.StateModel, kcl.PartModel)):
        # Internal nodes start from the middle of the supply; Newton finds their DC values
        guess = np.column_stack([start] + [np.full(start.size, 0.5 * vdd)] * (model.states - 1))
        time, vi, states = kcl.solve_states(model, ramp, all_loads, vdd, output_rising, guess, step=step, what=what)
        vo = states[:, :, 0]
    else:
        time, vi, vo = kcl.solve(model, ramp, all_loads, vdd, output_rising, start, step=step, what=what)
    results = []
    for k, (input_rising, rising) in enumerate(edges):
        columns = slice(k * count, (k + 1) * count)
        delay, transition = kcl.measure(time, vi[:, columns], vo[:, columns], vdd, fields["thresholds"],
                                        input_rising, rising, fields["slew_derate"])
        results.append((delay * 1e9, transition * 1e9))
    if peaks is not None:
        peaks["low"] = min(peaks.get("low", np.inf), float(vo.min()) / vdd)
        peaks["high"] = max(peaks.get("high", -np.inf), float(vo.max()) / vdd)
        axis = model.vo if isinstance(model, kcl.CsmModel) else model.axes[1]
        peaks["axis"] = [float(axis[0]) / vdd, float(axis[-1]) / vdd]
    return results


def solve_points(model, corner, slews, loads, input_rising, output_rising, step=kcl.STEP, what="arc", peaks=None):
    """Delay and transition (ns) of the model at (slew ns, load pF) points."""
    return solve_edges(model, corner, slews, loads, [(input_rising, output_rising)], step, what, peaks)[0]


def nldm_jobs(corner, cell_name, cell, cell_arcs):
    """One solve job per arc-state and node set of a cell at a corner, holding the output edges that
    share that node set (both, once every edge has one node set)."""
    jobs = []
    for arc_index, arc in enumerate(cell_arcs["arcs"]):
        for index, side in enumerate(arc["side_states"]):
            state = state_name(arc["related_pin"], side)
            by_nodes = {}
            for input_edge_name, output_edge in arc["output_edges"].items():
                nodes = state_nodes(arc, index, corner["name"], output_edge)
                by_nodes.setdefault(tuple(nodes), []).append((input_edge_name, output_edge))
            for nodes, edges in by_nodes.items():
                jobs.append({"corner": corner, "cell_name": cell_name, "grid": cell["grids"]["cell_rise"],
                             "arc": arc_index, "side": index, "state": state, "nodes": list(nodes), "edges": edges})
    return jobs


def solve_job(job):
    """Delay and transition tables (ns) of each output edge of one nldm_jobs entry, and the output's
    extremes over them."""
    corner, grid = job["corner"], job["grid"]
    slews, loads = grid_points(grid)
    shape = (len(grid["index_1"]), len(grid["index_2"]))
    start = time.process_time()
    model = load_model(corner["name"], job["cell_name"], job["state"], tuple(job["nodes"]))
    peaks = {}
    edges = [(input_name == "rise", output_edge == "rise") for input_name, output_edge in job["edges"]]
    inputs = " and ".join(input_name for input_name, _ in job["edges"])
    solved = solve_edges(model, corner, slews, loads, edges,
                         what=f"{job['cell_name']} {job['state']} {corner['name']} input {inputs}", peaks=peaks)
    print(f"solve: {corner['name']} {job['cell_name']} {job['state']} input {inputs}, "
          f"{len(job['nodes'])} node(s), {slews.size} points: {time.process_time() - start:.1f} s CPU", flush=True)
    tables = {output_edge: (delay.reshape(shape).tolist(), transition.reshape(shape).tolist())
              for (_, output_edge), (delay, transition) in zip(job["edges"], solved)}
    return tables, peaks


def cell_nldm(corner, cell_name, cell, cell_arcs, jobs, solved):
    """Timing tables of every arc of a cell from its nldm_jobs and their solve_job results."""
    grid = cell["grids"]["cell_rise"]
    results = [{"arc": arc, "by_state": {}} for arc in cell_arcs["arcs"]]
    peaks = {}
    for job, (tables, job_peaks) in zip(jobs, solved):
        arc = cell_arcs["arcs"][job["arc"]]
        entry = results[job["arc"]]["by_state"].setdefault(arc["whens"][job["side"]], {})
        for output_edge, (delay, transition) in tables.items():
            entry[f"cell_{output_edge}"] = delay
            entry[f"{output_edge}_transition"] = transition
        key = (job["arc"], job["side"])
        both = peaks.setdefault(key, {"low": np.inf, "high": -np.inf})
        both["low"], both["high"] = min(both["low"], job_peaks["low"]), max(both["high"], job_peaks["high"])
        both["axis"] = job_peaks["axis"]
    for (arc_index, side), both in peaks.items():
        arc = cell_arcs["arcs"][arc_index]
        print(f"{corner['name']} {cell_name} {state_name(arc['related_pin'], arc['side_states'][side])}: output "
              f"from {both['low']:.3f} to {both['high']:.3f} VDD on an axis of {both['axis'][0]:.3f} to "
              f"{both['axis'][1]:.3f} VDD")
    return grid, results


def pincap_path(corner_name, cell_name):
    return BUILD / "tables" / corner_name / cell_name / "pincap_delay.json"


def receiver_tables(cell, pin, results):
    """The delay tables of the pin's arc at the side state of its capacitance deck, or None where the
    build leaves the pin's arcs out."""
    side = pincap_side(cell, pin)
    for result in results:
        arc = result["arc"]
        if arc["related_pin"] == pin and side in arc["side_states"]:
            return result["by_state"][arc["whens"][arc["side_states"].index(side)]]
    return None


def input_pins(corner_name, cell_name, cell, results, grid):
    """Input pins with rise_capacitance and fall_capacitance (pF) balanced between a driver's delay into
    the pins and the delay through them (cornersigma/pincap.py), and capacitance as their mean."""
    measured = json.loads(pincap_path(corner_name, cell_name).read_text())
    pins, chosen = [], {}
    for pin in cell["pins"]:
        if pin["direction"] != "input":
            continue
        if pin["name"] not in measured["pins"]:
            raise KeyError(f"{corner_name} {cell_name}: no capacitance deck of pin {pin['name']}")
        tables = receiver_tables(cell, pin["name"], results)
        if tables is None:
            print(f"{corner_name} {cell_name} {pin['name']}: the build leaves its arcs out, so its capacitance "
                  f"balances the driver's crossings only")
        values = {}
        for edge in ("rise", "fall"):
            conditions = measured["pins"][pin["name"]][edge]
            ladder = measured["ladder"][edge]
            try:
                found = pincap.choose(conditions, measured["ladder"]["caps"], ladder["times"],
                                      ladder["transitions"], measured["input"][edge],
                                      None if tables is None else pincap.table_delay(grid, tables, conditions),
                                      grid["index_1"])
            except csm.TableError as exc:
                raise csm.TableError(f"{corner_name} {cell_name} {pin['name']} {edge}: {exc}") from None
            values[edge] = found["capacitance"] * 1e12
            chosen.setdefault(pin["name"], {})[edge] = found
        rise, fall = values["rise"], values["fall"]
        pins.append({**pin, "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": 0.5 * (rise + fall)})
    choice_path(corner_name, cell_name).write_text(json.dumps(chosen, indent=1) + "\n")
    return pins


def choice_path(corner_name, cell_name):
    return BUILD / "nldm" / corner_name / f"{cell_name}_pins.json"


def output_pins(cell, cell_name, corner_name, results, grid, skipped_arcs, sigma=None):
    """Output pins with their timing groups, leaving out the arcs of every related pin that
    signoff/pending lists for this cell and corner; sigma maps an arc's index to its sigma tables."""
    sigma = sigma or {}
    outputs = []
    for pin in [p for p in cell["pins"] if p["direction"] == "output"]:
        groups = []
        for index, result in enumerate(results):
            if result["arc"]["output"] != pin["name"]:
                continue
            if (cell_name, corner_name, result["arc"]["related_pin"]) in skipped_arcs:
                print(f"{corner_name} {cell_name}: arcs of {result['arc']['related_pin']} left out, "
                      f"as signoff/pending lists them")
                continue
            groups += liberty.timing_groups(result["arc"], result["by_state"], grid, sigma.get(index))
        outputs.append({**pin, "timing": groups})
    return outputs


def do_lib(workers=None):
    from concurrent.futures import ProcessPoolExecutor
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    rows = pending.read()
    skipped = pending.left_out(rows)
    skipped_arcs = pending.left_out_arcs(rows)
    cells = [(corner, cell_name, cell, all_arcs[cell_name])
             for corner in data["corners"] for cell_name, cell in corner["cells"].items()]
    by_cell = [nldm_jobs(*entry) for entry in cells]

    # One job per arc-state, the models with most nodes and points first, so that the last jobs to
    # start are short ones
    jobs = [job for cell_jobs in by_cell for job in cell_jobs]
    order = sorted(range(len(jobs)), key=lambda k: (-len(jobs[k]["nodes"]), -grid_points(jobs[k]["grid"])[0].size, k))
    solved = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for k, result in zip(order, pool.map(solve_job, [jobs[k] for k in order])):
            solved[k] = result
    written = []
    first = 0
    for (corner, cell_name, cell, cell_arcs), cell_jobs in zip(cells, by_cell):
        grid, results = cell_nldm(corner, cell_name, cell, cell_arcs, cell_jobs, solved[first:first + len(cell_jobs)])
        first += len(cell_jobs)
        folder = BUILD / "lib" / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / f"{cell_name}.lib"
        (BUILD / "nldm" / corner["name"]).mkdir(parents=True, exist_ok=True)
        (BUILD / "nldm" / corner["name"] / f"{cell_name}.json").write_text(
            json.dumps({"grid": grid, "arcs": results}) + "\n")

        if write_cell(corner, cell_name, cell, grid, results, skipped, skipped_arcs):
            written.append(target)
    return written


def write_cell(corner, cell_name, cell, grid, results, skipped, skipped_arcs, sigma=None):
    """The per-cell library of one corner from its solved tables; sigma maps an arc's index in results
    to its sigma tables by side state. A listed cell is still solved, so the checks can print its
    error, but not written."""
    target = BUILD / "lib" / corner["name"] / f"{cell_name}.lib"
    if (cell["name"], corner["name"]) in skipped or (cell_name, corner["name"]) in skipped:
        target.unlink(missing_ok=True)
        print(f"{corner['name']} {cell_name}: left out, as signoff/pending lists it")
        return False
    outputs = output_pins(cell, cell_name, corner["name"], results, grid, skipped_arcs, sigma or {})
    pins = input_pins(corner["name"], cell_name, cell, results, grid)
    text = liberty.header(corner) + liberty.cell(cell, pins, outputs) + "}\n"
    target.write_text(text)
    return True


STATISTICS = BUILD / "statistics"


def arc_sigma(arc, corner_name, cell_name, listed):
    """Sigma tables (ns) of every side state of an arc, {when: {"cell_rise": ..., "rise_transition": ...}},
    from the statistics of its arc-states; None where a state has no statistics or the list names it."""
    found = {}
    for side, when in zip(arc["side_states"], arc["whens"]):
        state = state_name(arc["related_pin"], side)
        path = STATISTICS / corner_name / cell_name / f"{state}.json"
        if (cell_name, corner_name, state) in listed or not path.is_file():
            return None
        edges = {edge["output"]: edge["tables"] for edge in json.loads(path.read_text())["edges"]}
        if set(edges) != set(arc["output_edges"].values()):
            raise KeyError(f"{path}: statistics of output edges {sorted(edges)}, the arc switches "
                           f"{sorted(arc['output_edges'].values())}")
        tables = {}
        for output, figures in edges.items():
            tables[f"cell_{output}"] = np.asarray(figures["sigma"]) * 1e9
            tables[f"{output}_transition"] = np.asarray(figures["slew_sigma"]) * 1e9
        found[when] = tables
    return found


def do_lvf():
    """The per-cell libraries again from their solved tables (build/nldm), each arc with the LVF
    sigma tables of its statistics, then merged. Arcs without statistics are written as before."""
    data = corners_module.load(BUILD / "corners.json")
    rows = pending.read()
    skipped, skipped_arcs, listed = pending.left_out(rows), pending.left_out_arcs(rows), pending.listed_lvf(rows)
    written = 0
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            solved = json.loads((BUILD / "nldm" / corner["name"] / f"{cell_name}.json").read_text())
            sigma = {}
            for index, result in enumerate(solved["arcs"]):
                found = arc_sigma(result["arc"], corner["name"], cell_name, listed)
                if found is not None:
                    sigma[index] = found
                    written += 1
                    print(f"{corner['name']} {cell_name} {result['arc']['related_pin']}: LVF tables written")
            write_cell(corner, cell_name, cell, solved["grid"], solved["arcs"], skipped, skipped_arcs, sigma)
    do_merge()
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


_MODELS = {}


def _solve_chunk(job):
    """Delay and transition (ns) of one model at a chunk of points, in a worker that keeps the
    models it has loaded."""
    key, corner, slews, loads, input_rising, output_rising = job
    if key not in _MODELS:
        _MODELS[key] = load_model(*key)
    return np.array(solve_points(_MODELS[key], corner, slews, loads, input_rising, output_rising))


class _PoolSolver:
    """A function of (slews, loads) that returns delay and transition of every case, as rows, with
    each case's points solved in chunks of nearby slews and loads across a process pool (a chunk
    runs as long as its slowest point)."""

    def __init__(self, pool, corner, cases, chunk):
        self.pool, self.corner, self.cases, self.chunk = pool, corner, cases, chunk

    def __call__(self, slews, loads):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        order = np.lexsort((loads, slews))
        pieces = [order[k:k + self.chunk] for k in range(0, order.size, self.chunk)]
        jobs = [(key, self.corner, slews[piece], loads[piece], input_rising, output_rising)
                for key, input_rising, output_rising in self.cases for piece in pieces]
        results = iter(self.pool.map(_solve_chunk, jobs))
        rows = []
        for _ in self.cases:
            values = np.empty((2, slews.size))
            for piece in pieces:
                values[:, piece] = next(results)
            rows += [values[0], values[1]]
        return np.array(rows)


def refine_cases(corner, cell_name, cell_arcs):
    """(model key, input rising, output rising) of every arc-state and edge of a cell."""
    cases = []
    for arc in cell_arcs["arcs"]:
        for index, side in enumerate(arc["side_states"]):
            state = state_name(arc["related_pin"], side)
            for input_edge_name, output_edge in arc["output_edges"].items():
                key = (corner["name"], cell_name, state,
                       tuple(state_nodes(arc, index, corner["name"], output_edge)))
                cases.append((key, input_edge_name == "rise", output_edge == "rise"))
    return cases


def do_refine_grid(workers=None, chunk=24):
    """Refine every (corner, cell) of the build, one corner at a time: one thread a cell, and one
    process pool per corner that solves the chunks of every round."""
    from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
    from .limits import arc_bound
    percent, picoseconds = arc_bound()
    data = corners_module.load(BUILD / "corners.json")
    all_arcs = load_arcs()
    jobs, results = [], []
    for corner in data["corners"]:
        cells = [(corner, cell_name, cell) for cell_name, cell in corner["cells"].items()]

        # Each worker keeps every model it loads (about 100 MB for a two-node model), so the pool
        # closes after each corner and its memory goes with it
        with ProcessPoolExecutor(max_workers=workers) as pool:
            def refine_one(job):
                _, cell_name, cell = job
                solve = _PoolSolver(pool, corner, refine_cases(corner, cell_name, all_arcs[cell_name]), chunk)
                return grids.refine(cell["kit_grids"]["cell_rise"], grids.Evaluator(solve), percent, picoseconds)
            with ThreadPoolExecutor(max_workers=len(cells)) as threads:
                results += list(threads.map(refine_one, cells))
        jobs += cells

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
    probe_path = BUILD / "reports" / "corner_probe.json"
    probe = json.loads(probe_path.read_text()) if probe_path.exists() else None
    listed = pending.listed_variation(pending.read())
    return corners_report(data, timing, out, probe, listed)
