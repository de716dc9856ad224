import datetime
import json

from .. import build, corners as corners_module, hitting, propagate, reports, statistics

# Draws of the same first-order process, their seed, and the agreement asked of the hitting-time mean
# and sigma, as a share of the sample's sigma
DRAWS = 100_000
SEED = 6151
FRACTION = 0.01


def check_points(grid):
    """(slew, load) of the table centre and of the smallest load at the centre slew."""
    slews, loads = grid["index_1"], grid["index_2"]
    middle = slews[len(slews) // 2]
    return [(middle, loads[len(loads) // 2]), (middle, loads[0])]


def judge(window, level, rising, draws=DRAWS, seed=SEED, fraction=FRACTION):
    """Hitting-time mean and sigma of one crossing against a direct sample of the same first-order process."""
    found = hitting.crossing_statistics(*window, level, rising)
    sample_mean, sample_sigma = hitting.sample_first_crossing(*window, level, rising, draws=draws, seed=seed)
    ok, mean_miss, sigma_miss = hitting.sample_check(found.mean, found.sigma, sample_mean, sample_sigma,
                                                     fraction)
    return {"hitting_mean": found.mean, "hitting_sigma": found.sigma, "sample_mean": sample_mean,
            "sample_sigma": sample_sigma, "mean_miss": mean_miss, "sigma_miss": sigma_miss, "pass": bool(ok)}


def main():
    try:
        data = corners_module.load(build.BUILD / "corners.json")
        all_arcs = build.load_arcs()
        models = statistics.fitted_models()
        run_commit = reports.commit()
    except (statistics.StatisticsError, reports.ReportError, OSError, KeyError, ValueError) as exc:
        print(f"first-order sample FAIL: {exc}")
        return False
    corners = {corner["name"]: corner for corner in data["corners"]}
    rows, ok = [], True
    for corner_name, cell_name, state, nodes in models:
        try:
            corner = corners[corner_name]
            fitted = statistics.fitted_model(corner_name, cell_name, state, nodes)
            grid = corner["cells"][cell_name]["grids"]["cell_rise"]
            edges = statistics.state_edges(all_arcs[cell_name], state)
        except (statistics.StatisticsError, OSError, KeyError, ValueError) as exc:
            print(f"first-order sample FAIL: {corner_name} {cell_name} {state}: {exc}")
            ok = False
            continue
        points = check_points(grid)
        for input_rising, output_rising in edges:
            output = "rise" if output_rising else "fall"
            try:
                windows, _ = statistics.solve_windows(fitted, corner, [p[0] for p in points], [p[1] for p in points],
                                                      input_rising, output_rising)
                level = statistics.levels(corner, output_rising)[1]
                judged = [judge(window[1], level, output_rising) for window in windows]
            except (statistics.StatisticsError, propagate.PropagationError, hitting.HittingError,
                    RuntimeError) as exc:
                print(f"first-order sample FAIL: {corner_name} {cell_name} {state} output {output}: {exc}")
                ok = False
                continue
            for (slew, load), row in zip(points, judged):
                ok &= row["pass"]
                rows.append({"corner": corner_name, "cell": cell_name, "state": state, "output": output,
                             "slew": slew, "load": load, **row})
                print(f"{corner_name} {cell_name} {state} output {output} at {slew:g} ns, {load * 1e3:g} fF: hitting "
                      f"mean {row['hitting_mean'] * 1e12:.3f} ps, sigma {row['hitting_sigma'] * 1e12:.4f} ps; sample "
                      f"{row['sample_mean'] * 1e12:.3f} ps, {row['sample_sigma'] * 1e12:.4f} ps; misses "
                      f"{100 * row['mean_miss']:+.3f}% and {100 * row['sigma_miss']:+.3f}% of sigma"
                      + ("" if row["pass"] else "  FAIL"))
    if not rows:
        print("first-order sample FAIL: no point was judged")
        return False
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "first_order.json").write_text(json.dumps(
        {"date": datetime.date.today().isoformat(), "commit": run_commit, "draws": DRAWS, "seed": SEED,
         "fraction": FRACTION, "rows": rows}, indent=1) + "\n")
    print(f"first-order sample {'PASS' if ok else 'FAIL'}: {len(rows)} points, hitting-time mean and sigma against "
          f"{DRAWS} draws of the same first-order process, within {100 * FRACTION:g}% of sigma")
    return ok
