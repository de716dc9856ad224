import csv
import json
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import build, corners as corners_module, csm, liberty, pending, spice
from ..nldm import lookup
from ..reports import write_rows
from ..edges import edge_context
from ..waveform import measure_edge
from ..limits import arc_bound

REPORTS = build.BUILD / "reports"
CLASS_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class HoldoutError(RuntimeError):
    pass


# Points

AXES = (("index_1", "slew"), ("index_2", "load"))


def point_rule(grid, sampled):
    """Entry and interval indices of each axis that the holdout simulates, crossed with each other.
    Interval i lies between entries i and i + 1."""
    rule = {"points": "sample" if sampled else "every"}
    for axis, name in AXES:
        size = len(grid[axis])
        if size < 2:
            raise HoldoutError(f"{axis} holds {size} entries, so it has no interval to simulate")
        last = size - 1
        if sampled:
            entries = sorted({0, last // 3, (2 * last) // 3, last})
            intervals = sorted({0, last - 1})
        else:
            entries, intervals = list(range(size)), list(range(last))
        rule.update({f"{name}s": size, f"{name}_entries": entries, f"{name}_intervals": intervals})
    return rule


def rule_points(grid, rule):
    slews, loads = np.asarray(grid["index_1"], dtype=float), np.asarray(grid["index_2"], dtype=float)
    points = [(slews[i], loads[j], "grid") for i in rule["slew_entries"] for j in rule["load_entries"]]
    points += [(0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1]), "between")
               for i in rule["slew_intervals"] for j in rule["load_intervals"]]
    return [(float(s), float(l), kind) for s, l, kind in points]


def holdout_points(grid):
    """Every grid entry, then the middle of every interval (the last one of each axis included)."""
    return rule_points(grid, point_rule(grid, False))


def sample_points(grid):
    """A fixed subset of holdout_points: the entries at indices 0, last // 3, 2 * last // 3 and last
    of each axis, and the middles of the first and last interval of each axis."""
    return rule_points(grid, point_rule(grid, True))


def render(corner, cell, kit_name, state, input_rising, output_rising, points):
    context = edge_context(corner, cell, kit_name, state, input_rising, output_rising, points, "holdout")
    meta = {"purpose": "holdout", "vdd": corner["vdd"], "input_rising": input_rising,
            "points": [list(p) for p in points], "edges": context["edges"]}
    return spice.render("edge.sp.j2", **context), meta


def parse(folder, corner, output_rising):
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    fields = corner["header_fields"]
    results = []
    for (slew, load, kind), edge in zip(meta["points"], meta["edges"]):
        time, traces = spice.read_wrdata(folder / edge["file"], 3)
        delay, transition = measure_edge(time, traces[:, 0], traces[:, 1], meta["vdd"], fields["thresholds"],
                                         meta["input_rising"], output_rising, fields["slew_derate"])
        results.append({"slew": slew, "load": load, "kind": kind,
                        "delay": delay * 1e9, "transition": transition * 1e9})
    return results


# Written tables

def tables_of(group, where, names=None, error=None):
    """The named tables (index_1, index_2, values) of a parsed timing group, each there exactly once."""
    tables = {}
    for name in names or liberty.TABLES:
        found = group.get_groups(name)
        if len(found) != 1:
            raise (error or HoldoutError)(f"{where} has {len(found)} {name} tables")
        tables[name] = {"index_1": found[0].get_array("index_1").ravel(),
                        "index_2": found[0].get_array("index_2").ravel(),
                        "values": found[0].get_array("values")}
    return tables


def timing_groups_in(path, cell_name, related_pin, sense, error=None):
    """The parsed timing groups of (related_pin, sense) of a cell in a Liberty file, by `when` ("" for
    the default); error is the exception class to raise."""
    error = error or HoldoutError
    text = Path(path).read_text()
    try:
        library = parse_liberty(text)
    except Exception as exc:
        raise error(f"{path}: unreadable Liberty: {exc}") from exc
    cell = [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == cell_name]
    if len(cell) != 1:
        raise error(f"{path}: cell {cell_name} not found once")
    groups = {}
    for pin in cell[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if (str(timing.get("related_pin")).strip('"') != related_pin
                    or str(timing.get("timing_sense")).strip('"') != sense):
                continue
            when = "" if timing.get("when") is None else str(timing.get("when")).strip('"')
            if when in groups:
                raise error(f"{path}: two timing groups for {related_pin} {sense} when '{when}'")
            groups[when] = timing
    return groups


def liberty_groups(path, cell_name, related_pin, sense):
    """Every timing group of (related_pin, sense) in a written Liberty file, by `when` ("" for the default)."""
    groups = timing_groups_in(path, cell_name, related_pin, sense)
    if "" not in groups:
        raise HoldoutError(f"{path}: no default timing group for {related_pin} {sense}")
    return {when: tables_of(timing, f"{path}: {related_pin} {sense} when '{when}'") for when, timing in groups.items()}


def json_groups(path, related_pin, sense, grid):
    """The groups that the Liberty writer would write for a listed cell, from its solved tables."""
    data = json.loads(Path(path).read_text())
    for result in data["arcs"]:
        arc = result["arc"]
        if arc["related_pin"] != related_pin or arc["timing_sense"] != sense:
            continue
        by_state = result["by_state"]
        if not by_state:
            raise HoldoutError(f"{path}: arc {related_pin} {sense} has no side state")
        for when, tables in by_state.items():
            missing = [name for name in liberty.TABLES if name not in tables]
            if missing:
                raise HoldoutError(f"{path}: {related_pin} {sense} when '{when}' has no {', '.join(missing)}")
        written = {"": liberty.slowest(by_state)}
        if len(by_state) > 1:
            written.update(by_state)
        axes = {"index_1": np.asarray(grid["index_1"]), "index_2": np.asarray(grid["index_2"])}
        return {when: {name: {**axes, "values": np.asarray(tables[name])} for name in liberty.TABLES}
                for when, tables in written.items()}
    raise HoldoutError(f"{path}: no arc {related_pin} {sense}")


# Judging

def judge(rows, percent, picoseconds):
    """Errors of each row against max(percent of ngspice, picoseconds); returns rows and the worst."""
    worst = None
    for row in rows:
        error_ps = (row["table"] - row["spice"]) * 1e3
        bound_ps = max(percent / 100 * abs(row["spice"]) * 1e3, picoseconds)
        row["error_ps"] = error_ps
        row["error_pct"] = 100 * (row["table"] - row["spice"]) / abs(row["spice"]) if row["spice"] else float("inf")
        row["ratio"] = abs(error_ps) / bound_ps
        row["pass"] = row["ratio"] <= 1.0
        if worst is None or row["ratio"] > worst["ratio"]:
            worst = row
    if worst is None:
        raise HoldoutError("nothing to judge")
    return rows, worst


def judge_class(listed, passed):
    """Verdict of an arc class; a listed class that passes fails until its pending row goes."""
    if listed:
        return ("listed, now passes: remove its pending row", False) if passed else ("listed miss", True)
    return ("pass", True) if passed else ("FAIL", False)


def slowest_measured(by_state, output_edge):
    """Per point, the ngspice delay of the slowest side state and that state's transition, which is
    what the default group must hold."""
    whens = list(by_state)
    if not whens:
        raise HoldoutError("no side state was simulated")
    points = [(m["slew"], m["load"], m["kind"]) for m in by_state[whens[0]]]
    for when in whens[1:]:
        if [(m["slew"], m["load"], m["kind"]) for m in by_state[when]] != points:
            raise HoldoutError(f"side state '{when}' was simulated at other points than '{whens[0]}'")
    delay_name, transition_name = CLASS_TABLES[output_edge]
    tables = {w: {delay_name: [m["delay"] for m in by_state[w]], transition_name: [m["transition"] for m in by_state[w]]}
              for w in whens}
    picked = liberty.slowest(tables)
    return [{"slew": s, "load": l, "kind": k, "delay": float(picked[delay_name][i]),
             "transition": float(picked[transition_name][i])} for i, (s, l, k) in enumerate(points)]


def compare(measured, tables, output_edge):
    rows = []
    delay_name, transition_name = CLASS_TABLES[output_edge]
    for point in measured:
        for quantity, name in (("delay", delay_name), ("transition", transition_name)):
            table = tables[name]
            value = lookup(table["index_1"], table["index_2"], table["values"], point["slew"], point["load"])
            rows.append({"quantity": name, "slew": point["slew"], "load": point["load"], "kind": point["kind"],
                         "table": float(value), "spice": point[quantity]})
    return rows


def compare_groups(groups, by_state, output_edge):
    """Rows of every written group: a conditional group against its own side state, the default
    group against the slowest state at each point."""
    conditional = sorted(w for w in groups if w)
    if len(by_state) > 1 and conditional != sorted(by_state):
        raise HoldoutError(f"conditional groups {conditional} do not match the simulated side states "
                           f"{sorted(by_state)}")
    if len(by_state) == 1 and conditional:
        raise HoldoutError(f"conditional groups {conditional} written for an arc with one side state")
    rows = []
    for when in [""] + conditional:
        reference = slowest_measured(by_state, output_edge) if when == "" else by_state[when]
        for row in compare(reference, groups[when], output_edge):
            row["when"] = when
            rows.append(row)
    return rows


# Driver

def plan(sampled=(), cells=None):
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    jobs = []
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            if cells is not None and cell_name not in cells:
                continue
            states = build.arc_states(all_arcs[cell_name])
            grid = cell["grids"]["cell_rise"]
            rule = point_rule(grid, cell_name in sampled)
            points = rule_points(grid, rule)
            for arc in all_arcs[cell_name]["arcs"]:
                for side, when in zip(arc["side_states"], arc["whens"]):
                    state = states[build.state_name(arc["related_pin"], side)]
                    for input_name, output_edge in arc["output_edges"].items():
                        text, meta = render(corner, cell, data["kit"], state, input_name == "rise",
                                            output_edge == "rise", points)
                        folder = csm.stage(text, meta, build.RUNS)
                        jobs.append({"corner": corner, "cell_name": cell_name, "cell": cell, "arc": arc,
                                     "when": when, "output_edge": output_edge, "folder": folder, "grid": grid,
                                     "rule": rule})
    return jobs


def main(workers=None, percent=None, picoseconds=None, sampled=(), cells=None):
    if percent is None or picoseconds is None:
        percent, picoseconds = arc_bound()
    jobs = plan(sampled, cells)
    if not jobs:
        raise HoldoutError("no holdout job: the build names no arc to simulate")
    held = {job["cell_name"] for job in jobs}
    for option, names in (("--cells", cells or ()), ("--sample", sampled)):
        unknown = sorted(set(names) - held)
        if unknown:
            raise HoldoutError(f"{option} names {', '.join(unknown)}, which the build does not hold")
    spice.run_all([job["folder"] for job in jobs], workers=workers)
    rows = pending.read()
    listed = pending.left_out(rows)
    listed_arcs = pending.left_out_arcs(rows)
    REPORTS.mkdir(parents=True, exist_ok=True)

    # Simulated side states of each arc and output edge
    arcs = {}
    for job in jobs:
        corner, arc = job["corner"], job["arc"]
        key = (job["cell_name"], corner["name"], arc["related_pin"], arc["timing_sense"], job["output_edge"])
        entry = arcs.setdefault(key, {"job": job, "by_state": {}, "runs": []})
        entry["by_state"][job["when"]] = parse(job["folder"], corner, job["output_edge"] == "rise")
        entry["runs"].append(str(job["folder"]))

    # Points judged per cell and corner, for the reports
    coverage = {}
    for job in jobs:
        key = (job["cell_name"], job["corner"]["name"])
        if coverage.setdefault(key, job["rule"]) != job["rule"]:
            raise HoldoutError(f"{key[0]} at {key[1]} was simulated on two sets of points")
    coverage = [{"cell": cell_name, "corner": corner_name, **rule}
                for (cell_name, corner_name), rule in sorted(coverage.items())]

    classes = {}
    all_rows = []
    for (cell_name, corner_name, related_pin, sense, edge), entry in arcs.items():
        job = entry["job"]
        is_listed = (job["cell"]["name"], corner_name) in listed or (cell_name, corner_name) in listed
        # A listed arc is judged on its own, from the tables the writer left out
        arc_listed = (cell_name, corner_name, related_pin) in listed_arcs
        if is_listed or arc_listed:
            groups = json_groups(build.BUILD / "nldm" / corner_name / f"{cell_name}.json", related_pin, sense,
                                 job["grid"])
        else:
            groups = liberty_groups(build.BUILD / "lib" / corner_name / f"{cell_name}.lib",
                                    job["cell"]["name"], related_pin, sense)
        rows = compare_groups(groups, entry["by_state"], edge)
        for row in rows:
            row.update(cell=cell_name, corner=corner_name, arc_class=edge, related_pin=related_pin,
                       timing_sense=sense)
        # A listed arc leaves both of its output edges out, so both are judged together
        target = classes.setdefault((cell_name, corner_name, "rise and fall" if arc_listed else edge,
                                     related_pin if arc_listed else ""),
                                    {"rows": [], "listed": is_listed or arc_listed, "runs": []})
        target["rows"] += rows
        target["runs"] += entry["runs"]
        all_rows += rows

    ok = True
    summary = []
    for (cell_name, corner_name, edge, listed_pin), entry in sorted(classes.items()):
        _, worst = judge(entry["rows"], percent, picoseconds)
        verdict, good = judge_class(entry["listed"], all(row["pass"] for row in entry["rows"]))
        ok &= good
        summary.append({"cell": cell_name, "corner": corner_name, "arc_class": edge, "verdict": verdict,
                        "listed_arc": listed_pin,
                        "points": len(entry["rows"]), "worst_quantity": worst["quantity"],
                        "worst_when": worst["when"], "worst_slew": worst["slew"], "worst_load": worst["load"],
                        "worst_error_ps": worst["error_ps"], "worst_error_pct": worst["error_pct"],
                        "worst_ratio": worst["ratio"], "runs": entry["runs"]})
    if not summary:
        raise HoldoutError("no arc class was judged")

    print(f"holdout: bound {percent:g}% or {picoseconds:g} ps, whichever is larger")
    if cells is not None:
        print(f"holdout: only {', '.join(sorted(held))} judged, as --cells asks")
    if sampled:
        print(f"holdout: {', '.join(sorted(sampled))} on the fixed sample of points, other cells at every point")
    for item in summary:
        where = f" (arcs of {item['listed_arc']})" if item["listed_arc"] else ""
        print(f"  {item['cell']:8s} {item['corner']:14s} {item['arc_class']:4s}{where} {item['verdict']:5s} "
              f"worst {item['worst_quantity']} {item['worst_error_pct']:+.2f}% {item['worst_error_ps']:+.3f} ps "
              f"at {item['worst_slew']:.4g} ns, {item['worst_load']:.4g} pF ({item['points']} values)")
    write_reports(all_rows, summary, percent, picoseconds, coverage)
    print(f"holdout {'PASS' if ok else 'FAIL'}")
    return ok


def write_reports(rows, summary, percent, picoseconds, coverage):
    fields = ["cell", "corner", "arc_class", "related_pin", "timing_sense", "when", "quantity", "kind", "slew", "load",
              "table", "spice", "error_ps", "error_pct", "pass"]
    write_rows(REPORTS / "holdout.csv", fields, rows)
    import datetime
    from ..reports import commit
    grids = corners_module.load(build.BUILD / "corners.json").get("grids", "refined")
    (REPORTS / "holdout.json").write_text(json.dumps({
        "percent": percent, "picoseconds": picoseconds, "commit": commit(), "grids": grids,
        "date": datetime.date.today().isoformat(), "coverage": coverage, "classes": summary}, indent=1) + "\n")
    histograms(rows)


def histograms(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keys = sorted({(r["cell"], r["arc_class"]) for r in rows})
    for cell_name, edge in keys:
        subset = [r for r in rows if r["cell"] == cell_name and r["arc_class"] == edge]
        with open(REPORTS / f"holdout_{cell_name}_{edge}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "quantity", "kind", "slew_ns", "load_pf", "error_pct", "error_ps"])
            for r in subset:
                writer.writerow([r["corner"], r["quantity"], r["kind"], r["slew"], r["load"],
                                 f"{r['error_pct']:.4f}", f"{r['error_ps']:.4f}"])
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.5))
        for corner in sorted({r["corner"] for r in subset}):
            errors = [r for r in subset if r["corner"] == corner]
            axes[0].hist([r["error_pct"] for r in errors], bins=30, histtype="step", label=corner)
            axes[1].hist([r["error_ps"] for r in errors], bins=30, histtype="step", label=corner)
        axes[0].set_xlabel("error (%)")
        axes[1].set_xlabel("error (ps)")
        axes[0].set_ylabel("table values")
        axes[0].legend(fontsize=7)
        figure.suptitle(f"holdout, {cell_name} {edge}")
        figure.tight_layout()
        figure.savefig(REPORTS / f"holdout_{cell_name}_{edge}.png", dpi=90)
        plt.close(figure)


def report(out="reports/holdout.md"):
    from ..reports import table
    data = json.loads((REPORTS / "holdout.json").read_text())
    rows = []
    for item in data["classes"]:
        arc_class = item["arc_class"] + (f", arcs of {item['listed_arc']} (left out)" if item.get("listed_arc") else "")
        rows.append((item["cell"], item["corner"], arc_class, item["points"],
                     f"{item['worst_error_pct']:+.2f}%", f"{item['worst_error_ps']:+.2f} ps",
                     item["worst_quantity"], f"{item['worst_slew']:.4g} ns, {item['worst_load'] * 1000:.4g} fF",
                     item["verdict"]))
    grid_rows = [(cell, c, e, f"{v['grid_pct']:+.2f}%", f"{v['grid_ps']:+.2f} ps",
                  f"{v['between_pct']:+.2f}%", f"{v['between_ps']:+.2f} ps")
                 for (cell, c, e), v in sorted(_split_by_kind(data).items())]
    cells = ", ".join(sorted({item["cell"] for item in data["classes"]}))
    point_sentences, point_rows = _coverage_words(data)
    on_kit_grids = data.get("grids") == "kit"
    grid_words = ("the kit's own index grids, with none of the points of cornersigma/grids.toml "
                  "(`make merge CORNERS_FLAGS=--kit-grids`, then `make holdout`)" if on_kit_grids else
                  "the written grids, which hold the points added by `make refine-grid`")
    closing = ("This run measures the kit's grids before refinement. The written libraries use the refined "
               "grids of reports/corners.md." if on_kit_grids else
               "The added grid points (reports/corners.md) were chosen on our model at the third points of each "
               "interval, not at the middles that this check simulates.")
    text = [
        "# Holdout check" + (" on the kit's grids" if on_kit_grids else ""),
        "",
        f"Generated by `python -m cornersigma report-holdout` from the run of `make holdout` at commit "
        f"{data['commit']} on {data['date']}.",
        "",
        "The written NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) of every timing group "
        "are compared at grid entries and at the middles of grid intervals with a direct ngspice transient of the "
        f"kit's netlist ({cells}) at that corner, on {grid_words}. "
        "The transients are driven by the library's driver waveform and measured at its thresholds. A conditional "
        "group is simulated with the side inputs at its `when` state, and the default group is compared at each "
        "point with the slowest state's delay and that state's transition. Between grid points the table value "
        "is the bilinear lookup that timers use. An entry passes within "
        f"{data['percent']:g}% or {data['picoseconds']:g} ps of ngspice, whichever is larger, and an arc class "
        "(cell and output edge) passes when all its entries do. An error is the table value less the ngspice "
        "value, so a positive error means that the table is slow (a larger delay or transition than the "
        "transistors give) and a negative one that it is fast.",
        "",
        " ".join(point_sentences),
        "",
        table(["cell", "corner", "points", "slew entries", "load entries", "slew interval middles",
               "load interval middles"], point_rows),
        "",
        "Indices count from 0, and interval i lies between entries i and i + 1. Entries are crossed with "
        "entries and interval middles with interval middles.",
        "",
        table(["cell", "corner", "arc class", "values", "worst error", "in ps", "table", "at", "verdict"], rows),
        "",
        "Worst error by kind of point (largest ratio to the bound in each group):",
        "",
        table(["cell", "corner", "arc class", "grid entries", "in ps", "between entries", "in ps"], grid_rows),
        "",
        closing + " Error histograms per arc class are written by the check to "
        "build/reports/holdout_CELL_EDGE.csv and .png and are not committed.",
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out


def _indices(numbers, size):
    if len(numbers) == size:
        return f"all {size}"
    words = [str(n) for n in numbers]
    listed = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"{listed} of {size}"


def _coverage_words(data):
    """Sentences and table rows that say which points each cell was judged at, from holdout.json."""
    coverage = data.get("coverage")
    if not coverage:
        raise HoldoutError("holdout.json does not record which points were judged: run the holdout again")
    judged = {(item["cell"], item["corner"]): item for item in coverage}
    missing = sorted({(item["cell"], item["corner"]) for item in data["classes"]} - set(judged))
    if missing:
        raise HoldoutError("holdout.json records no points for " + ", ".join(f"{c} at {k}" for c, k in missing))
    words = {"every": "at every entry and every interval middle, the last interval of each axis included",
             "sample": "on the fixed sample of `--sample`, which holds the entries at the first index, a third "
                       "and two thirds of the way along (rounded down) and the last index of each axis, and the "
                       "middles of the first and last interval of each axis"}
    sentences, rows = [], []
    for cell in sorted({cell for cell, _ in judged}):
        modes = {}
        for (name, corner), item in sorted(judged.items()):
            if name != cell:
                continue
            if item["points"] not in words:
                raise HoldoutError(f"holdout.json: {cell} at {corner} was judged at unknown points '{item['points']}'")
            modes.setdefault(item["points"], []).append(corner)
            rows.append((cell, corner, item["points"],
                         _indices(item["slew_entries"], item["slews"]),
                         _indices(item["load_entries"], item["loads"]),
                         _indices(item["slew_intervals"], item["slews"] - 1),
                         _indices(item["load_intervals"], item["loads"] - 1)))
        if len(modes) == 1:
            sentences.append(f"{cell} is judged {words[next(iter(modes))]}.")
        else:
            sentences += [f"{cell} is judged {words[mode]} at {', '.join(corners)}." for mode, corners in modes.items()]
    return sentences, rows


def _split_by_kind(data):
    """Worst error at grid entries and between them per (cell, corner, arc class), leaving out the
    rows of arcs that signoff/pending lists."""
    listed = {(item["cell"], item["corner"], item["listed_arc"]) for item in data["classes"] if item.get("listed_arc")}
    with open(REPORTS / "holdout.csv", newline="") as handle:
        rows = [r for r in csv.DictReader(handle) if (r["cell"], r["corner"], r["related_pin"]) not in listed]
    result = {}
    for (cell, corner, edge) in {(r["cell"], r["corner"], r["arc_class"]) for r in rows}:
        entry = {}
        for kind in ("grid", "between"):
            subset = [r for r in rows if r["cell"] == cell and r["corner"] == corner and r["arc_class"] == edge
                      and r["kind"] == kind]
            if not subset:
                raise HoldoutError(f"holdout.csv holds no {kind} rows for {cell} {corner} {edge}")
            worst = max(subset, key=lambda r: abs(float(r["error_ps"])) / max(
                data["percent"] / 100 * abs(float(r["spice"])) * 1e3, data["picoseconds"]))
            entry[f"{kind}_pct"] = float(worst["error_pct"])
            entry[f"{kind}_ps"] = float(worst["error_ps"])
        result[(cell, corner, edge)] = entry
    return result
