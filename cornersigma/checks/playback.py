import hashlib
import json
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from .. import build, corners as corners_module, csm, kcl, spice
from ..edges import settle_time
from ..waveform import input_edge, pwl_text
from . import holdout
from ..reports import write_rows
from ..limits import arc_bound

REPORTS = build.BUILD / "reports"
MODEL_FILE = "model.sp"
SUBCKT = "cornersigma_csm"

# Two solutions of one model must agree this closely (percent, ps)
SOLVER_BOUND = (1.0, 0.2)

# table2d interpolates bilinearly, where the solver uses the bicubic spline through the same
# table. The export samples that spline this many times finer in each axis, so both
# simulators see one model.
REFINE = 4

STEP = 0.1e-12
UNPLAYED_ROW = "brief:check:playback_nodes"
_FILE = re.compile(r'file="([^"]+)"')
_SHA = re.compile(r"^\* table (\S+) sha256 ([0-9a-f]{64})$", re.M)


class PlaybackError(RuntimeError):
    pass


# Export

def refined_axis(axis, refine):
    axis = np.asarray(axis, dtype=float)
    if refine < 1:
        raise PlaybackError(f"refinement {refine} must be a whole number of at least 1")
    steps = np.linspace(0.0, 1.0, refine + 1)[:-1]
    inner = (axis[:-1, None] + steps[None, :] * np.diff(axis)[:, None]).ravel()
    return np.append(inner, axis[-1])


def model_tables(tables, refine=REFINE):
    """The exported tables as (Vi axis, Vo axis, values[Vi, Vo]): the output current in A and the
    capacitances Co, CM and Ci in fF."""
    vi, vo = np.asarray(tables["vi"], dtype=float), np.asarray(tables["vo"], dtype=float)
    for name in ("current", "cocm", "cm"):
        if np.shape(tables[name]) != (vi.size, vo.size):
            raise PlaybackError(f"table {name} has shape {np.shape(tables[name])}, expected {(vi.size, vo.size)}")
    if np.shape(tables["ci"]) != (vi.size,):
        raise PlaybackError(f"table ci has shape {np.shape(tables['ci'])}, expected {(vi.size,)}")
    fine_vi, fine_vo = refined_axis(vi, refine), refined_axis(vo, refine)

    def sample(values):
        spline = RectBivariateSpline(vi, vo, np.asarray(values, dtype=float), kx=3, ky=3, s=0)
        return spline(fine_vi, fine_vo)

    cocm, cm = sample(tables["cocm"]), sample(tables["cm"])
    ci = np.interp(fine_vi, vi, np.asarray(tables["ci"], dtype=float))
    ends = np.array([vo[0], vo[-1]])
    return {
        "current": (fine_vi, fine_vo, sample(tables["current"])),
        "co": (fine_vi, fine_vo, (cocm - cm) * 1e15),
        "cm": (fine_vi, fine_vo, cm * 1e15),
        "ci": (fine_vi, ends, np.repeat(ci[:, None] * 1e15, 2, axis=1)),
    }


def table_text(title, x, y, values):
    """A table2d file: sizes, the x row, the y row, then one line of x values for each y."""
    values = np.asarray(values)
    if values.shape != (len(x), len(y)) or not np.all(np.isfinite(values)):
        raise PlaybackError(f"{title}: table of shape {values.shape} for axes of {len(x)} and {len(y)} points, "
                            "or a value that is not finite")
    lines = [f"* {title}", str(len(x)), str(len(y)),
             " ".join(f"{v:.9e}" for v in x), " ".join(f"{v:.9e}" for v in y)]
    lines += [" ".join(f"{v:.9e}" for v in values[:, k]) for k in range(len(y))]
    return "\n".join(lines) + "\n"


def subckt_text(title, files):
    shas = "\n".join(f"* table {files[name]['file']} sha256 {files[name]['sha']}" for name in ("current", "co", "cm", "ci"))
    return f"""* {title}
* Exported by python -m cornersigma playback. I(Vi, Vo) is the current from the output into the
* cell, the capacitances are in fF, and each table file lies beside this one.
{shas}
.subckt {SUBCKT} in out
ai %vd(in 0) %vd(out 0) %id(out 0) csm_current
.model csm_current table2d (offset=0 gain=1 order=2 verbose=1 file="{files['current']['file']}")
aco %vd(in 0) %vd(out 0) %vd(c_o 0) csm_co
.model csm_co table2d (offset=0 gain=1 order=2 verbose=1 file="{files['co']['file']}")
acm %vd(in 0) %vd(out 0) %vd(c_m 0) csm_cm
.model csm_cm table2d (offset=0 gain=1 order=2 verbose=1 file="{files['cm']['file']}")
aci %vd(in 0) %vd(out 0) %vd(c_i 0) csm_ci
.model csm_ci table2d (offset=0 gain=1 order=2 verbose=1 file="{files['ci']['file']}")

* Rates of change, as the currents of 1 pF capacitors driven by copies of the voltages.
* ddt() in a B source gave no delay at all in a plain RC test, so it is not used.
eso so 0 out 0 1
vso so so_c 0
cso so_c 0 1p
esm sm 0 in out 1
vsm sm sm_c 0
csm sm_c 0 1p
esi si 0 in 0 1
vsi si si_c 0
csi si_c 0 1p

* C dV/dt with C in fF and dV/dt as 1 pF of current
bco out 0 i = 1e-3 * v(c_o) * i(vso)
bcm in out i = 1e-3 * v(c_m) * i(vsm)
bci in 0 i = 1e-3 * v(c_i) * i(vsi)
.ends
"""


def export_texts(tables, title, refine=REFINE):
    """Text of every exported file by name, and the sha256 of the subcircuit file."""
    texts, files = {}, {}
    for name, (x, y, values) in model_tables(tables, refine).items():
        file = f"{name}.tbl"
        texts[file] = table_text(f"{title}: {name}", x, y, values)
        files[name] = {"file": file, "sha": hashlib.sha256(texts[file].encode()).hexdigest()}
    texts[MODEL_FILE] = subckt_text(title, files)
    return texts, hashlib.sha256(texts[MODEL_FILE].encode()).hexdigest()


def write_export(folder, texts):
    for file, text in texts.items():
        path = Path(folder) / file
        if not path.exists() or path.read_text() != text:
            path.write_text(text)


def check_export(folder):
    """Every table that the subcircuit names is present and is the one it was exported with."""
    folder = Path(folder)
    model = folder / MODEL_FILE
    if not model.is_file():
        raise PlaybackError(f"{model}: exported subcircuit missing")
    text = model.read_text()
    named = _FILE.findall(text)
    recorded = dict(_SHA.findall(text))
    if not named or sorted(set(named)) != sorted(recorded):
        raise PlaybackError(f"{model}: the table files named ({', '.join(named)}) and those with a sha256 "
                            f"({', '.join(sorted(recorded))}) differ")
    for file in named:
        path = folder / file
        if not path.is_file():
            raise PlaybackError(f"{path}: table file of the exported subcircuit missing")
        if hashlib.sha256(path.read_bytes()).hexdigest() != recorded[file]:
            raise PlaybackError(f"{path}: table file differs from the one exported")


# Points and decks

def playback_points(grid):
    """The four corners of the table and its centre entry."""
    slews, loads = grid["index_1"], grid["index_2"]
    points = [(slews[i], loads[j], "corner") for i in (0, -1) for j in (0, -1)]
    points.append((slews[len(slews) // 2], loads[len(loads) // 2], "centre"))
    return [(float(s), float(l), kind) for s, l, kind in points]


def render(corner, cell_name, state, input_rising, output_rising, points, model_sha, step=STEP):
    vdd = corner["vdd"]
    driver = corner["header_fields"]["driver_waveform"]
    edges = []
    for k, (slew, load, _) in enumerate(points):
        times, values = input_edge(driver, slew, vdd, input_rising, csm.EDGE_START)
        edges.append({"pwl": pwl_text(times, values), "load": load * 1e-12, "step": step,
                      "stop": times[-1] + settle_time(slew, load, vdd), "file": f"edge_{k:03d}.txt"})
    finished = f"u(v(in) - {0.99 * vdd:.6g})" if input_rising else f"u({0.01 * vdd:.6g} - v(in))"
    passed = f"u(v(out) - {0.9 * vdd:.6g})" if output_rising else f"u({0.1 * vdd:.6g} - v(out))"
    text = spice.render("playback.sp.j2", cell=cell_name, state=state, corner=corner["name"],
                        input_edge="rise" if input_rising else "fall", model_file=MODEL_FILE, model_sha=model_sha,
                        temp=corner["temp"], subckt=SUBCKT, edges=edges, done=f"{finished} * {passed}")
    meta = {"purpose": "playback", "vdd": vdd, "input_rising": input_rising,
            "points": [list(p) for p in points], "edges": edges}
    return text, meta


def stage(corner, cell_name, state, tables, input_rising, output_rising, points, runs=build.RUNS, refine=REFINE):
    title = f"CSM of {cell_name} {state} at {corner['name']}"
    texts, model_sha = export_texts(tables, title, refine)
    text, meta = render(corner, cell_name, state, input_rising, output_rising, points, model_sha)
    folder = csm.stage(text, meta, runs)
    write_export(folder, texts)
    check_export(folder)
    return folder


# Judging

def compare(value, reference, percent, picoseconds):
    """Error of a value (ns) against its reference, and its ratio to max(percent, picoseconds)."""
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise PlaybackError(f"value {value} or reference {reference} is not finite")
    error_ps = (value - reference) * 1e3
    bound_ps = max(percent / 100 * abs(reference) * 1e3, picoseconds)
    error_pct = 100 * (value - reference) / abs(reference) if reference else float("inf")
    return {"error_ps": error_ps, "error_pct": error_pct, "ratio": abs(error_ps) / bound_ps}


def judge_point(point, transistor_bound, solver_bound):
    """Rows of one point: the playback against the transistor netlist and the solver against the playback."""
    rows = []
    for quantity in ("delay", "transition"):
        for against, value, reference, bound in (
                ("transistor", point["playback"][quantity], point["spice"][quantity], transistor_bound),
                ("solver", point["solver"][quantity], point["playback"][quantity], solver_bound)):
            row = {"quantity": quantity, "against": against, "value": value, "reference": reference,
                   "slew": point["slew"], "load": point["load"], "kind": point["kind"]}
            row.update(compare(value, reference, *bound))
            row["pass"] = row["ratio"] <= 1.0
            rows.append(row)
    return rows


def unplayed_listed(unplayed, keys):
    """Models that the export cannot play back pass only while signoff/pending lists them."""
    return not unplayed or UNPLAYED_ROW in keys


def worst(rows, against):
    """The row with the largest ratio to its bound among those against `against`."""
    chosen = [row for row in rows if row["against"] == against]
    if not chosen:
        raise PlaybackError(f"no playback row against the {against}")
    return max(chosen, key=lambda row: row["ratio"])


# Driver

def plan(runs=build.RUNS, refine=REFINE, unplayed=None):
    """Jobs for every arc-state and input edge of a single-node model. Those whose model has internal
    nodes are added to `unplayed` (cell, state, corner, edges and nodes), as the export has no table
    for them yet."""
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    jobs, seen = [], set()
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            states = build.arc_states(all_arcs[cell_name])
            points = playback_points(cell["grids"]["cell_rise"])
            for arc in all_arcs[cell_name]["arcs"]:
                for index, side in enumerate(arc["side_states"]):
                    state_name = build.state_name(arc["related_pin"], side)
                    for input_name, output_edge in arc["output_edges"].items():
                        key = (corner["name"], cell_name, state_name, input_name)
                        if key in seen:
                            continue
                        seen.add(key)
                        chosen = build.state_nodes(arc, index, corner["name"], output_edge)
                        if chosen:
                            if unplayed is not None:
                                unplayed.append({"cell": cell_name, "state": state_name, "corner": corner["name"],
                                                 "input_edge": input_name, "output_edge": output_edge,
                                                 "nodes": list(chosen)})
                            continue
                        tables = dict(np.load(build.table_path(corner["name"], cell_name, state_name)))
                        rising_in, rising_out = input_name == "rise", output_edge == "rise"
                        model_folder = stage(corner, cell_name, state_name, tables, rising_in, rising_out, points,
                                             runs, refine)
                        text, meta = holdout.render(corner, cell, data["kit"], states[state_name], rising_in,
                                                    rising_out, points)
                        spice_folder = csm.stage(text, meta, runs)
                        jobs.append({"corner": corner, "cell_name": cell_name, "state": state_name,
                                     "tables": tables, "input_rising": rising_in, "output_edge": output_edge,
                                     "points": points, "playback": model_folder, "spice": spice_folder})
    return jobs


def solve(job):
    model = kcl.CsmModel.from_tables(job["tables"])
    slews = [p[0] for p in job["points"]]
    loads = [p[1] for p in job["points"]]
    delay, transition = build.solve_points(model, job["corner"], slews, loads, job["input_rising"],
                                           job["output_edge"] == "rise",
                                           what=f"{job['cell_name']} {job['state']} {job['corner']['name']}")
    return [{"delay": float(d), "transition": float(t)} for d, t in zip(delay, transition)]


def measured(job):
    """Per point, the playback, transistor and solver results of one job."""
    rising_out = job["output_edge"] == "rise"
    check_export(job["playback"])
    played = holdout.parse(job["playback"], job["corner"], rising_out)
    simulated = holdout.parse(job["spice"], job["corner"], rising_out)
    solved = solve(job)
    if not len(played) == len(simulated) == len(solved) == len(job["points"]):
        raise PlaybackError(f"{job['playback']}: {len(played)} playback, {len(simulated)} transistor and "
                            f"{len(solved)} solver results for {len(job['points'])} points")
    points = []
    for (slew, load, kind), a, b, c in zip(job["points"], played, simulated, solved):
        points.append({"slew": slew, "load": load, "kind": kind, "solver": c,
                       "playback": {"delay": a["delay"], "transition": a["transition"]},
                       "spice": {"delay": b["delay"], "transition": b["transition"]}})
    return points


def judge(results, unplayed, pending_keys, transistor_bound, solver_bound=SOLVER_BOUND):
    """Rows, summary and verdict of a playback run.

    `results` holds one entry per job (cell, corner, state, input_edge, output_edge, runs and its
    measured points), `unplayed` the models left out (cell, state, corner, input_edge, output_edge,
    nodes). The run passes when it played at least one point, every arc class is within both bounds
    and signoff/pending lists the models left out."""
    listed = unplayed_listed(unplayed, pending_keys)
    left_out = [dict(model, pending=UNPLAYED_ROW if listed else None) for model in unplayed]
    rows, classes, played = [], {}, []
    for job in results:
        played.append({key: job[key] for key in ("cell", "corner", "state", "input_edge", "output_edge")})
        played[-1]["points"] = len(job["points"])
        for point in job["points"]:
            for row in judge_point(point, transistor_bound, solver_bound):
                row.update(cell=job["cell"], corner=job["corner"], state=job["state"], arc_class=job["output_edge"],
                           input_edge=job["input_edge"])
                rows.append(row)
                key = (job["cell"], job["corner"], job["output_edge"])
                entry = classes.setdefault(key, {"rows": [], "runs": set()})
                entry["rows"].append(row)
                entry["runs"].update(str(run) for run in job["runs"])

    # A job without a measured point, or a run without any, decides nothing
    ok = listed and bool(rows) and all(item["points"] for item in played)
    summary = []
    for (cell_name, corner_name, edge), entry in sorted(classes.items()):
        passed = all(row["pass"] for row in entry["rows"])
        ok &= passed
        item = {"cell": cell_name, "corner": corner_name, "arc_class": edge, "verdict": "pass" if passed else "FAIL",
                "points": len(entry["rows"]) // 4, "runs": sorted(entry["runs"])}
        for against in ("transistor", "solver"):
            row = worst(entry["rows"], against)
            item[against] = {key: row[key] for key in ("quantity", "slew", "load", "kind", "value", "reference",
                                                       "error_ps", "error_pct", "ratio")}
        summary.append(item)
    return {"rows": rows, "classes": summary, "played": played, "left_out": left_out}, ok


def main(workers=None, refine=REFINE):
    from .. import pending
    transistor_bound = arc_bound()
    unplayed = []
    jobs = plan(refine=refine, unplayed=unplayed)
    if not jobs and not unplayed:
        raise PlaybackError("no playback job: the build names no arc-state")
    spice.run_all([folder for job in jobs for folder in (job["playback"], job["spice"])], workers=workers)

    results = [{"cell": job["cell_name"], "corner": job["corner"]["name"], "state": job["state"],
                "input_edge": "rise" if job["input_rising"] else "fall", "output_edge": job["output_edge"],
                "runs": [job["playback"], job["spice"]], "points": measured(job)} for job in jobs]
    summary, ok = judge(results, unplayed, {row["key"] for row in pending.read()}, transistor_bound)

    if unplayed:
        listed = summary["left_out"][0]["pending"] is not None
        print(f"playback: {len(unplayed)} models with internal nodes not played back"
              + (f" (listed as {UNPLAYED_ROW})" if listed else f", and signoff/pending has no {UNPLAYED_ROW} row"))
        for model in unplayed:
            print(f"  {model['cell']} {model['state']} {model['corner']} input {model['input_edge']} "
                  f"output {model['output_edge']} (states {', '.join(model['nodes'])})")
    if not summary["rows"]:
        print("playback: no point was played back")
    print(f"playback: against the transistor netlist {transistor_bound[0]:g}% or {transistor_bound[1]:g} ps, "
          f"the solver against the playback {SOLVER_BOUND[0]:g}% or {SOLVER_BOUND[1]:g} ps")
    for item in summary["classes"]:
        print(f"  {item['cell']:8s} {item['corner']:14s} {item['arc_class']:4s} {item['verdict']:4s} "
              + "  ".join(f"{against} {item[against]['error_pct']:+.2f}% {item[against]['error_ps']:+.3f} ps "
                          f"({item[against]['quantity']})" for against in ("transistor", "solver")))
    write_reports(summary, ok, refine, transistor_bound)
    print(f"playback {'PASS' if ok else 'FAIL'}")
    return ok


def write_reports(summary, ok, refine, transistor_bound, folder=None):
    import datetime
    from ..reports import commit
    folder = Path(folder) if folder is not None else REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    fields = ["cell", "corner", "arc_class", "state", "input_edge", "against", "quantity", "kind", "slew", "load",
              "value", "reference", "error_ps", "error_pct", "pass"]
    write_rows(folder / "playback.csv", fields, summary["rows"])
    (folder / "playback.json").write_text(json.dumps({
        "commit": commit(), "date": datetime.date.today().isoformat(), "refine": refine, "step_ps": STEP * 1e12,
        "transistor_bound": list(transistor_bound), "solver_bound": list(SOLVER_BOUND),
        "verdict": "pass" if ok else "FAIL", "classes": summary["classes"], "played": summary["played"],
        "left_out": summary["left_out"]}, indent=1) + "\n")


REPORT_KEYS = ("commit", "date", "refine", "step_ps", "transistor_bound", "solver_bound", "verdict", "classes",
               "played", "left_out")


def report(out="reports/playback.md", source=None):
    from ..reports import table
    source = Path(source) if source is not None else REPORTS / "playback.json"
    if not source.is_file():
        raise PlaybackError(f"{source}: playback summary missing, run make playback")
    try:
        data = json.loads(source.read_text())
    except json.JSONDecodeError as exc:
        raise PlaybackError(f"{source}: unreadable playback summary: {exc}") from None
    missing = [key for key in REPORT_KEYS if not isinstance(data, dict) or key not in data]
    if missing:
        raise PlaybackError(f"{source}: playback summary without {', '.join(missing)}")
    try:
        text = _report_text(data, table)
    except (KeyError, TypeError, ValueError) as exc:
        raise PlaybackError(f"{source}: garbled playback summary ({type(exc).__name__}: {exc})") from None
    Path(out).write_text(text)
    return out


def _grouped(models, fields):
    """Models that differ only in their corner, as one row with the corners joined."""
    groups = {}
    for model in models:
        key = tuple(tuple(model[f]) if isinstance(model[f], list) else model[f] for f in fields)
        groups.setdefault(key, []).append(model)
    return [(key, members) for key, members in sorted(groups.items(), key=lambda group: str(group[0]))]


def _report_text(data, table):
    def cell(entry):
        return (f"{entry['error_pct']:+.2f}% ({entry['error_ps']:+.3f} ps), {entry['quantity']} at "
                f"{entry['slew']:.4g} ns, {entry['load'] * 1000:.4g} fF")

    rows = [(item["cell"], item["corner"], item["arc_class"], item["points"], cell(item["transistor"]),
             cell(item["solver"]), item["verdict"]) for item in data["classes"]]
    played = [(cell_name, state, input_edge, output_edge, ", ".join(sorted(m["corner"] for m in members)),
               sum(m["points"] for m in members))
              for (cell_name, state, input_edge, output_edge), members
              in _grouped(data["played"], ("cell", "state", "input_edge", "output_edge"))]
    left_out = [(cell_name, state, input_edge, output_edge, ", ".join(sorted(m["corner"] for m in members)),
                 ", ".join(f"`{node}`" for node in nodes), f"`{key}`" if key else "none, so the check fails")
                for (cell_name, state, input_edge, output_edge, nodes, key), members
                in _grouped(data["left_out"], ("cell", "state", "input_edge", "output_edge", "nodes", "pending"))]
    transistor, solver = data["transistor_bound"], data["solver_bound"]
    text = [
        "# Playback of the current-source model",
        "",
        f"Generated by `python -m cornersigma report-playback` from the run of `make playback` at commit "
        f"{data['commit']} on {data['date']}.",
        "",
        "Each arc-state's model is exported as an ngspice subcircuit: XSPICE table2d sources for the output "
        "current I(Vi, Vo) and for the capacitances, and B sources that drive C dV/dt for Co, CM and Ci. "
        + ("table2d interpolates bilinearly, so the export samples the solver's bicubic spline "
           f"{data['refine']} times finer in each axis. " if data["refine"] > 1 else
           "The export holds the table grid itself, which table2d interpolates bilinearly. ")
        + "The subcircuit is driven by the library's driver waveform "
        "at the four corners and the centre entry of the table, with a "
        f"{data['step_ps']:g} ps step limit, and its delay and output slew are compared with a transient of the "
        "kit's transistor netlist and with the Python solver on the same points.",
        "",
        "## Models played",
        "",
    ]
    header = ["cell", "arc-state", "input edge", "output edge", "corners", "points (all corners)"]
    text += [table(header, played) if played else "No model was played back, so the check fails.", ""]
    text += ["## Models left out", ""]
    if left_out:
        text += ["The export has table2d sources over Vi and Vo only, so a model that keeps internal nodes as "
                 "states is not played back. Each one is listed with the pending key that covers it, and the "
                 "check fails when signoff/pending has no such row.", "",
                 table(["cell", "arc-state", "input edge", "output edge", "corners", "state nodes", "pending key"],
                       left_out), ""]
    else:
        text += ["Every model of the build was played back.", ""]
    text += [
        "## Errors",
        "",
        f"The playback must lie within {transistor[0]:g}% or {transistor[1]:g} ps of the transistor netlist, "
        f"and the solver within {solver[0]:g}% or {solver[1]:g} ps of the playback, whichever is larger. "
        "An error is the value less its reference, so a positive error means the playback is slower than the "
        "transistors, or the solver slower than the playback. "
        "The worst error of each arc class (cell and output edge) against either reference, the one with the "
        "largest ratio to its bound, is:",
        "",
        table(["cell", "corner", "arc class", "points", "playback against transistors",
               "solver against playback", "verdict"], rows),
        "",
        f"Verdict of the run: {data['verdict']}.",
        "",
    ]
    return "\n".join(text)
