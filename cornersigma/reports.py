import datetime
import json
import subprocess
from pathlib import Path

from . import corners as corners_module

class ReportError(RuntimeError):
    pass


def _git(arguments, where):
    try:
        return subprocess.run(["git", *arguments], cwd=where, capture_output=True, text=True,
                              check=True).stdout
    except OSError as exc:
        raise ReportError(f"git could not run: {exc}") from None
    except subprocess.CalledProcessError as exc:
        raise ReportError(f"git {' '.join(arguments)} failed in {where}: {exc.stderr.strip()}") from None


def commit(where="."):
    """The commit a report was made at, with -dirty when the tree held changes (untracked files too).
    A report that cannot name a commit is not written."""
    head = _git(["rev-parse", "--verify", "--short", "HEAD^{commit}"], where).strip()
    if not head:
        raise ReportError(f"no commit checked out in {where}")
    changes = _git(["status", "--porcelain"], where)
    return f"{head}-dirty" if changes.strip() else head


def write_rows(path, fields, rows):
    """CSV of the named fields of each row."""
    import csv
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


PARAMETER_NAMES = ("Lint", "Wint", "VTH0", "Tox")


def probe_rows(probe):
    rows = []
    for row in probe["rows"]:
        largest = max(range(len(PARAMETER_NAMES)), key=lambda j: abs(row["quadratic_ps"][j]))
        rows.append((row["corner"], row["output"], f"{row['delay_ps']:.1f} ps", f"{row['first_order_sigma_ps']:.2f} ps",
                     f"{row['monte_carlo_sigma']:.2f} ps", f"{row['monte_carlo_sigma_error']:.2f} ps",
                     f"{row['monte_carlo_sigma'] - row['first_order_sigma_ps']:+.2f} ps",
                     f"{row['monte_carlo_mean_shift']:+.2f} ps",
                     f"{row['quadratic_ps'][largest]:+.2f} ps ({PARAMETER_NAMES[largest]})",
                     f"{row['worst_rest_ps']:+.2f} ps"))
    return rows


def probe_findings(probe, listed=()):
    """Sentences on where the probe's Monte Carlo sigma departs from the first-order sigma by more
    than its standard error (in detail where by more than 1% of the first-order sigma), and how the
    rising output compares with the planning probe."""
    departing, large, words = [], [], []
    for row in probe["rows"]:
        difference = row["monte_carlo_sigma"] - row["first_order_sigma_ps"]
        if abs(difference) <= row["monte_carlo_sigma_error"]:
            continue
        departing.append(f"{row['corner']} {row['output']} ({difference:+.3f} ps, standard error "
                         f"{row['monte_carlo_sigma_error']:.3f} ps)")
        share = 100 * difference / row["first_order_sigma_ps"]
        if abs(share) > 1:
            largest = max(range(len(PARAMETER_NAMES)), key=lambda j: abs(row["quadratic_ps"][j]))
            large.append(f"{row['corner']} {row['output']} ({share:+.1f}%, with a quadratic term of "
                         f"{row['quadratic_ps'][largest]:+.2f} ps in {PARAMETER_NAMES[largest]})")
    if departing:
        words.append("The Monte Carlo sigma departs from the first-order sigma by more than its standard error at "
                     + ", ".join(departing) + ", and lies within it at every other corner and edge.")
        if large:
            words.append("The departure is larger than 1% of the first-order sigma at " + " and ".join(large) + ".")
        else:
            words.append("No departure is larger than 1% of the first-order sigma.")
    else:
        words.append("At every corner and edge the two sigmas agree within the Monte Carlo's standard error.")

    rising = {row["corner"]: row for row in probe["rows"] if row["output"] == "rise"}
    planned = [(name, share) for name, share in (("ff_100C_1v20", 1.7), ("tt_025C_1v20", 3.0)) if name in rising]
    if planned:
        measured = []
        for name, share in planned:
            row = rising[name]
            low = 100 * (row["monte_carlo_sigma"] - row["first_order_sigma_ps"]) / row["monte_carlo_sigma"]
            measured.append(f"{abs(low):.1f}% {'low' if low >= 0 else 'high'} at {name} (planning probe {share:g}% low)")
        words.append("On the rising output this probe puts the first-order sigma " + " and ".join(measured)
                     + ", as a share of the Monte Carlo sigma.")
    if listed:
        words.append("The variation models that signoff/pending lists as missing their sensitivity check: "
                     + ", ".join(f"{cell} {state} {edge} at {corner}" for cell, corner, state, edge in sorted(listed))
                     + ".")
    return " ".join(words)


def corners_report(data, timing, out, probe=None, listed=()):
    spec = corners_module.load_spec()
    present = data["present"]
    lowest = data["choice"]["lowest_supply"]
    hottest = data["choice"]["highest_temperature"]
    coldest = min(row["temperature"] for row in present)
    text = [
        "# Corners",
        "",
        f"Generated by `python -m cornersigma report-corners` at commit {commit()} on "
        f"{datetime.date.today().isoformat()}, from the kit's Liberty headers as read by liberty-parser.",
        "",
        "## Corners the kit ships",
        "",
        f"The kit ships {len(present)} sky130_fd_sc_hd Liberty files. Process, voltage and temperature are read "
        "from each header's operating_conditions group.",
        "",
        table(["file", "library", "process", "voltage (V)", "temperature (C)"],
              [(r["file"], r["library"], r["process"], f"{r['voltage']:g}", f"{r['temperature']:g}") for r in present]),
        "",
        f"They hold {len({r['corner'] for r in present})} distinct corners, because the ccsnoise files repeat "
        f"the corners of their plain twins. Supplies run from {lowest:g} V to "
        f"{max(r['voltage'] for r in present):g} V and temperatures from {coldest:g} C to {hottest:g} C.",
        "",
        "## Corners we characterise",
        "",
        table(["corner", "model section", "VDD (V)", "temperature (C)", "header and grids from", "shipped", "reason"],
              [(c["name"], c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}", c["header"],
                "yes" if not c["new"] else "no", c["reason"]) for c in spec["corner"]]),
        "",
    ]
    for finding in data["choice"]["corners"]:
        if finding["corner"] == "ff_100C_1v20":
            text.append(f"ff_100C_1v20 is absent from the kit, and 1.20 V lies below the lowest shipped supply "
                        f"({lowest:g} V).")
        if finding["corner"] == "ss_125C_1v60":
            text.append(f"ss_125C_1v60 is absent from the kit, and 125 C lies above the highest shipped "
                        f"temperature ({hottest:g} C).")
    if probe is None:
        raise FileNotFoundError("build/reports/corner_probe.json missing: run `python -m cornersigma variation probe` first")
    text += [
        "",
        f"All temperatures, shipped and ours, lie within {spec['lowest_temperature']} C to "
        f"{spec['highest_temperature']} C.",
        "",
        "The plan placed the new corners where it expected the first-order sigma method of the variation model to "
        f"hold its 1 ps bound. `python -m cornersigma variation probe` measured that on {probe['date']} at commit {probe['commit']}: "
        f"inv_8 at an input slew of {probe['point'][0]:g} ns into {probe['point'][1] * 1000:g} fF, direct ngspice "
        "transients of the transistor netlist with the four variation parameters applied by altermod at "
        f"spread_3sigma = {probe['spread_3sigma']:g}. The first-order sigma comes from one-sigma shifts of each "
        f"parameter (half the difference of the delays at plus and minus one sigma). The Monte Carlo holds "
        f"{probe['draws']} draws in antithetic pairs (PCG64, seed {probe['seed']}) on the same decks, with the "
        "first-order delay as control variate: its variance is |s|^2 + var(D - L) + 2 cov(L, D - L), and its "
        "mean shift is the mean of D - L. tt_025C_1v20 uses the tt model section at 1.20 V and 25 C with the "
        "header of tt_025C_1v80.",
        "",
        "The last two columns show how far the delay is from linear over the draws: the largest quadratic "
        "term of a least-squares fit on 1, X and X squared (ps per sigma squared), and the largest difference "
        "of a draw's delay from the first-order delay.",
        "",
        table(["corner", "output edge", "delay", "first-order sigma", "Monte Carlo sigma", "its standard error",
               "Monte Carlo less first-order", "mean shift", "largest quadratic term", "largest D - L"],
              probe_rows(probe)),
        "",
        "A departure of the Monte Carlo sigma from the first-order sigma by more than its standard error is the "
        "first-order method's own error at this point, not sampling error. The standard errors of antithetic "
        "draws come from the means of their pairs. The plan chose ff_100C_1v20 over tt_025C_1v20 from its "
        "planning probe. "
        + probe_findings(probe, listed),
        "",
        "## Index grids",
        "",
        "Each cell's index_1 (input transition) and index_2 (output load) come from the tables of the kit file "
        "named above. Where bilinear lookup between grid points missed more than half of the arc bound "
        "(5% or 2 ps) on our own model, judged at the third points of each interval along grid lines and "
        "inside each grid cell, the interval's midpoint was added (`make refine-grid`, written to "
        "cornersigma/grids.toml). The holdout check simulates the middles of the intervals, which the "
        "refinement did not evaluate.",
        "",
    ]
    rows = []
    for corner in data["corners"]:
        for cell_name, cell in corner["cells"].items():
            kit_grid = cell["kit_grids"]["cell_rise"]
            added = cell["added_points"]
            rows.append((corner["name"], cell_name,
                         f"{len(kit_grid['index_1'])} x {len(kit_grid['index_2'])}",
                         ", ".join(f"{x:g}" for x in added["index_1"]) or "none",
                         ", ".join(f"{x * 1000:g}" for x in added["index_2"]) or "none",
                         f"{len(cell['grids']['cell_rise']['index_1'])} x {len(cell['grids']['cell_rise']['index_2'])}"))
    text += [table(["corner", "cell", "kit grid", "added slews (ns)", "added loads (fF)", "written grid"], rows), ""]

    text += ["## Deck time", ""]
    if timing is None:
        raise FileNotFoundError("build/deck_time.json missing: run `python -m cornersigma time-deck` first")
    text += [
        f"One nominal CSM deck of inv_8 at {timing['corner']} ({timing['analyses']}) was run from scratch with "
        f"`taskset -c 0,1` on {timing['date']} by `python -m cornersigma time-deck` at commit {timing['commit']}. "
        "The same run timed a deck that loads the same model section and cell netlist and solves one operating "
        "point, which is the part of every deck spent reading the models.",
        "",
        table(["run", "wall time"], [
            ("one deck alone on cores 0 and 1", f"{timing['alone']['wall_s']} s"),
            ("two decks at once on cores 0 and 1", f"{timing['pair']['wall_s']} s"),
            ("models and cell loaded, one operating point", f"{timing['load_only']['wall_s']} s"),
        ]),
        "",
        "The variation work sizes its grids and sample counts from these figures.",
        "",
    ]
    Path(out).write_text("\n".join(text))
    return out

