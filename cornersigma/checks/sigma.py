import datetime
import json
from pathlib import Path

import numpy as np

from .. import build, corners as corners_module, liberty, montecarlo, pending, reports, statistics, variation
from ..montecarlo import MonteCarloError
from .holdout import tables_of, timing_groups_in

REPORTS = build.BUILD / "reports"


class SigmaError(RuntimeError):
    pass


def sigma_groups(path, cell_name, related_pin, sense):
    """The ocv_sigma tables (ns) of every timing group of (related_pin, sense) in a written library, by
    `when`; a group without the four sigma tables fails."""
    found = {}
    for when, timing in timing_groups_in(path, cell_name, related_pin, sense, SigmaError).items():
        found[when] = tables_of(timing, f"{path}: {related_pin} {sense} when '{when}'", liberty.SIGMA_TABLES,
                                SigmaError)
    if not found:
        raise SigmaError(f"{path}: no timing group of {related_pin} {sense}")
    return found


def at_point(table, slew, load):
    """A table's entry at a grid point; a point off the grid fails, as the check reads entries only."""
    i = np.flatnonzero(np.isclose(table["index_1"], slew, rtol=1e-6, atol=0))
    j = np.flatnonzero(np.isclose(table["index_2"], load, rtol=1e-6, atol=0))
    if i.size != 1 or j.size != 1:
        raise SigmaError(f"({slew:g} ns, {load:g} pF) is not a grid point of the table")
    return float(table["values"][i[0], j[0]])


def model_terms(fitted, corner, points, input_rising, output_rising):
    """The fitted model's delay and transition (s) at the points, nominal and at +-1 sigma of each
    parameter, as the control variate's d0, s and q (points x parameters)."""
    slews = np.array([p[0] for p in points])
    loads = np.array([p[1] for p in points])
    count = len(variation.PARAMETERS)

    def solve(x):
        delay, transition = build.solve_points(variation.model_of(variation.perturbed_tables(fitted, x)), corner,
                                               slews, loads, input_rising, output_rising)
        return delay * 1e-9, transition * 1e-9

    nominal = solve(np.zeros(count))
    shifted = [solve(x) for x in variation.unit_shifts()]
    terms = []
    for which in range(2):
        plus = np.array([shifted[2 * j][which] for j in range(count)]).T
        minus = np.array([shifted[2 * j + 1][which] for j in range(count)]).T
        pairs = [montecarlo.model_terms(nominal[which][k], plus[k], minus[k]) for k in range(len(points))]
        terms.append((nominal[which], np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])))
    return terms


def arc_of(cell_arcs, state):
    for arc in cell_arcs["arcs"]:
        for side, when in zip(arc["side_states"], arc["whens"]):
            if build.state_name(arc["related_pin"], side) == state:
                return arc, when if len(arc["side_states"]) > 1 else ""
    raise SigmaError(f"{cell_arcs['cell']} has no arc-state {state}")


def judge_part(part, x, terms, written, stats, grid, listed):
    """Rows of one arc-state and output edge: each point's delay and slew sigma against the Monte Carlo
    estimate, and the statistics' mean delay against the Monte Carlo mean."""
    output = "rise" if part["output_rising"] else "fall"
    rows = []
    for k, (slew, load, _) in enumerate(part["points"]):
        delay = montecarlo.estimate(part["delay"][:, k] * 1e-12, x, terms[0][0][k], terms[0][1][k], terms[0][2][k])
        slew_estimate = montecarlo.estimate(part["transition"][:, k] * 1e-12, x, terms[1][0][k], terms[1][1][k],
                                            terms[1][2][k])
        i = int(np.flatnonzero(np.isclose(grid["index_1"], slew, rtol=1e-6))[0])
        j = int(np.flatnonzero(np.isclose(grid["index_2"], load, rtol=1e-6))[0])
        if written is None:
            delay_sigma, slew_sigma = stats["sigma"][i][j], stats["slew_sigma"][i][j]
        else:
            delay_sigma = at_point(written[f"ocv_sigma_cell_{output}"], slew, load) * 1e-9
            slew_sigma = at_point(written[f"ocv_sigma_{output}_transition"], slew, load) * 1e-9
        delay_verdict, delay_error = montecarlo.judge_point(delay_sigma, delay.sigma, delay.sigma_error)
        slew_verdict, slew_error = montecarlo.judge_point(slew_sigma, slew_estimate.sigma, slew_estimate.sigma_error)
        mean = stats["delay"][i][j] + stats["mean_shift"][i][j]
        mean_ok, mean_error = montecarlo.judge_mean(mean, delay.mean)
        passed = delay_verdict == "pass" and slew_verdict == "pass" and mean_ok
        rows.append({"output": output, "slew": slew, "load": load, "draws": delay.draws,
                     "sigma": delay_sigma, "monte_carlo_sigma": delay.sigma, "sigma_error": delay.sigma_error,
                     "sigma_miss": delay_error, "sigma_verdict": delay_verdict,
                     "slew_sigma": slew_sigma, "monte_carlo_slew_sigma": slew_estimate.sigma,
                     "slew_sigma_error": slew_estimate.sigma_error, "slew_sigma_miss": slew_error,
                     "slew_verdict": slew_verdict, "mean": mean, "monte_carlo_mean": delay.mean,
                     "mean_miss": mean_error, "mean_verdict": "pass" if mean_ok else "miss",
                     "first_order": float(np.linalg.norm(terms[0][1][k])),
                     "quadratic": [float(q) for q in terms[0][2][k]], "pass": passed, "listed": listed})
    return rows


def written_without_check(data, listed, judged):
    """(corner, cell, state) of every arc-state whose arc the LVF step writes with sigma tables, less
    those judged."""
    missing = []
    for corner in data["corners"]:
        for cell_name in corner["cells"]:
            solved = json.loads((build.BUILD / "nldm" / corner["name"] / f"{cell_name}.json").read_text())
            for result in solved["arcs"]:
                arc = result["arc"]
                if build.arc_sigma(arc, corner["name"], cell_name, listed) is None:
                    continue
                for side in arc["side_states"]:
                    key = (corner["name"], cell_name, build.state_name(arc["related_pin"], side))
                    if key not in judged:
                        missing.append(key)
    return missing


def histograms(rows):
    """Sigma and mean errors per arc class (cell, arc-state, output edge), CSV and PNG, not committed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fields = ["corner", "cell", "state", "output", "slew", "load", "sigma_miss", "slew_sigma_miss", "mean_miss"]
    reports.write_rows(REPORTS / "sigma_errors.csv", fields, rows)
    classes = sorted({(row["cell"], row["state"], row["output"]) for row in rows})
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.5))
    for cell_name, state, output in classes:
        chosen = [row for row in rows if (row["cell"], row["state"], row["output"]) == (cell_name, state, output)]
        for axis, key in zip(axes, ("sigma_miss", "slew_sigma_miss", "mean_miss")):
            axis.hist([row[key] * 1e12 for row in chosen], bins=15, histtype="step", label=f"{cell_name} {state} {output}")
    for axis, title in zip(axes, ("delay sigma error ps", "slew sigma error ps", "mean error ps")):
        axis.set_xlabel(title)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(REPORTS / "sigma_errors.png", dpi=90)
    plt.close(figure)


def main():
    try:
        data = corners_module.load(build.BUILD / "corners.json")
        all_arcs = build.load_arcs()
        listed = pending.listed_lvf(pending.read())
        runs = variation.read_manifest("monte_carlo")
        models = {(c, cell, state): nodes for c, cell, state, nodes in statistics.fitted_models()}
        run_commit = reports.commit()
    except (variation.VariationError, statistics.StatisticsError, pending.PendingError, reports.ReportError,
            OSError, KeyError, ValueError) as exc:
        print(f"sigma FAIL: {exc}")
        return False
    corners = {corner["name"]: corner for corner in data["corners"]}
    rows, ok = [], True
    for run in runs:
        try:
            corner = corners[run["corner"]]
            x = np.asarray(run["x"], dtype=float)
            parts = variation.draw_results(run["folder"], corner)
        except (variation.VariationError, OSError, KeyError, ValueError, RuntimeError) as exc:
            print(f"sigma FAIL: {run.get('corner')}: {exc}")
            ok = False
            continue
        library = build.BUILD / "lib" / f"{liberty.library_name(corner)}.lib"
        for part in parts:
            cell_name, state = part["cell"], part["state"]
            where = f"{corner['name']} {cell_name} {state} output {'rise' if part['output_rising'] else 'fall'}"
            try:
                if len(part["delay"]) != len(x):
                    raise SigmaError(f"{len(part['delay'])} draws of results against {len(x)} draws of X")
                key = (corner["name"], cell_name, state)
                if key not in models:
                    raise SigmaError("no fitted model of this arc-state")
                fitted = statistics.fitted_model(corner["name"], cell_name, state, models[key])
                arc, when = arc_of(all_arcs[cell_name], state)
                is_listed = (cell_name, corner["name"], state) in listed
                written = None if is_listed else sigma_groups(
                    library, corner["cells"][cell_name]["name"], arc["related_pin"], arc["timing_sense"])[when]
                stats_file = json.loads((statistics.STATISTICS / corner["name"] / cell_name / f"{state}.json").read_text())
                output = "rise" if part["output_rising"] else "fall"
                stats = next(edge["tables"] for edge in stats_file["edges"] if edge["output"] == output)
                terms = model_terms(fitted, corner, [p[:2] for p in part["points"]], part["input_rising"],
                                    part["output_rising"])
                judged = judge_part(part, x, terms, written, stats, corner["cells"][cell_name]["grids"]["cell_rise"],
                                    is_listed)
            except (SigmaError, MonteCarloError, statistics.StatisticsError, OSError, KeyError, ValueError,
                    StopIteration, IndexError, RuntimeError) as exc:
                print(f"sigma FAIL: {where}: {exc}")
                ok = False
                continue
            passed = all(row["pass"] for row in judged)
            if is_listed == passed:
                ok = False
            for row in judged:
                rows.append({"corner": corner["name"], "cell": cell_name, "state": state, **row})
                print(f"{where} at {row['slew']:g} ns, {row['load'] * 1e3:g} fF: sigma {row['sigma'] * 1e12:.3f} "
                      f"against {row['monte_carlo_sigma'] * 1e12:.3f} +- {row['sigma_error'] * 1e12:.3f} ps "
                      f"({row['sigma_verdict']}), slew sigma {row['slew_sigma'] * 1e12:.3f} against "
                      f"{row['monte_carlo_slew_sigma'] * 1e12:.3f} +- {row['slew_sigma_error'] * 1e12:.3f} ps "
                      f"({row['slew_verdict']}), mean {row['mean'] * 1e12:.2f} against "
                      f"{row['monte_carlo_mean'] * 1e12:.2f} ps ({row['mean_verdict']})")
            if is_listed and passed:
                print(f"sigma FAIL: {where} passes, but signoff/pending lists it")
            elif not passed:
                print(f"sigma {'miss, listed in signoff/pending' if is_listed else 'FAIL'}: {where}")
    if not rows:
        print("sigma FAIL: no point was judged")
        return False

    # Every arc written with LVF tables must have had each of its states judged here
    judged = {(row["corner"], row["cell"], row["state"]) for row in rows}
    for unjudged in written_without_check(data, listed, judged):
        print(f"sigma FAIL: {' '.join(unjudged)} is written with LVF tables, but no Monte Carlo run judged it")
        ok = False
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / "sigma.json").write_text(json.dumps(
        {"date": datetime.date.today().isoformat(), "commit": run_commit, "rows": rows}, indent=1) + "\n")
    histograms(rows)
    print(f"sigma {'PASS' if ok else 'FAIL'}: {len(rows)} points, sigma within 1 ps of the Monte Carlo with a "
          f"standard error below 0.3 ps, mean within 5% or 2 ps")
    return ok


def report(out="reports/sigma.md", build_folder=build.BUILD):
    path = Path(build_folder) / "reports" / "sigma.json"
    if not path.is_file():
        raise SigmaError(f"{path}: no sigma run to report")
    data = json.loads(path.read_text())
    runs = {entry["corner"]: entry for entry in variation.read_manifest("monte_carlo")}
    point_rows = [(row["corner"], f"{row['cell']} {row['state']}", row["output"], f"{row['slew']:g}",
                   f"{row['load'] * 1e3:g}", f"{row['first_order'] * 1e12:.3f}",
                   " ".join(f"{q * 1e12:+.3f}" for q in row["quadratic"]), f"{row['sigma'] * 1e12:.3f}",
                   f"{row['monte_carlo_sigma'] * 1e12:.3f}", f"{row['sigma_error'] * 1e12:.3f}",
                   f"{row['sigma_miss'] * 1e12:+.3f}", f"{row['slew_sigma'] * 1e12:.3f}",
                   f"{row['monte_carlo_slew_sigma'] * 1e12:.3f}", f"{row['slew_sigma_miss'] * 1e12:+.3f}",
                   f"{row['mean'] * 1e12:.2f}", f"{row['monte_carlo_mean'] * 1e12:.2f}",
                   f"{row['mean_miss'] * 1e12:+.2f}", "pass" if row["pass"] else "miss")
                  for row in data["rows"]]
    summary = []
    for corner in sorted({row["corner"] for row in data["rows"]}):
        for key in sorted({(row["cell"], row["state"], row["output"]) for row in data["rows"] if row["corner"] == corner}):
            chosen = [row for row in data["rows"] if row["corner"] == corner
                      and (row["cell"], row["state"], row["output"]) == key]
            worst = {name: montecarlo.worst(chosen, name)[name] for name in ("sigma_miss", "slew_sigma_miss", "mean_miss")}
            summary.append((corner, f"{key[0]} {key[1]}", key[2], len(chosen), chosen[0]["draws"],
                            f"{worst['sigma_miss'] * 1e12:+.3f}", f"{worst['slew_sigma_miss'] * 1e12:+.3f}",
                            f"{worst['mean_miss'] * 1e12:+.2f}"))
    seconds = ", ".join(f"{run['corner']} {run['draws']} draws" for run in runs.values())
    text = [
        "# Sigma against the Monte Carlo",
        "",
        f"Generated by `python -m cornersigma report-sigma` from the run of `make sigma` at commit {data['commit']} "
        f"on {data['date']}, on the Monte Carlo runs of `make monte-carlo` ({seconds}).",
        "",
        "Each corner's draws run in one ngspice run (variation render --purpose monte_carlo): the circuit is loaded "
        "once, and every draw sets every instance model by altermod before the transients at the four table corners "
        "and the centre. The control variate is the fitted model's own delay, L = d0 + s . X + sum q (X^2 - 1), with "
        "s and q from the model's solves at plus and minus one sigma of each parameter. The delay sigma and slew "
        "sigma are read from the written library, and the mean from the statistics (the nominal delay plus the "
        "hitting-time mean shift). A point passes with both sigmas within 1 ps of the Monte Carlo estimate, a "
        "standard error below 0.3 ps, and the mean within 5% or 2 ps. An error is the library's (or the "
        "statistics') figure less the Monte Carlo's.",
        "",
        "## Worst error per arc class",
        "",
        table(["corner", "arc-state", "output", "points", "draws", "delay sigma ps", "slew sigma ps", "mean ps"],
              summary),
        "",
        "## Every point",
        "",
        "The first-order column is |s| of the control variate; the quadratic terms are q for Lint, Wint, VTH0 and Tox.",
        "",
        table(["corner", "arc-state", "output", "input transition ns", "load fF", "first order ps", "quadratic ps",
               "sigma ps", "Monte Carlo ps", "standard error ps", "error ps", "slew sigma ps", "Monte Carlo ps",
               "error ps", "mean ps", "Monte Carlo ps", "error ps", "verdict"], point_rows),
        "",
        "Histograms of the errors per arc class are written by the check to build/reports/sigma_errors.csv and .png "
        "and are not committed. The release run of inv_8 and o21ai_2 at the three corners with 200 draws has not "
        "been run (signoff/pending).",
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out


def table(header, rows):
    return reports.table(header, rows)
