import json
import re
from pathlib import Path

from . import build, variation
from .reports import ReportError, commit, table
from .variation import PARAMETERS, spread

REPORTS = build.BUILD / "reports"
MAKEFILE = Path(__file__).resolve().parent.parent / "Makefile"


# Run records

class Record(dict):
    """A JSON object of a run record. A missing key fails the report and names the file."""

    source = None

    def __missing__(self, key):
        raise ReportError(f"{self.source}: no '{key}' in the record")


def _load(path, how, shape=dict):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} missing: run `{how}` first")

    def record(pairs):
        found = Record(pairs)
        found.source = path
        return found
    try:
        data = json.loads(path.read_text(), object_hook=record)
    except ValueError as exc:
        raise ReportError(f"{path} is not JSON: {exc}") from None
    if not isinstance(data, shape):
        kinds = {dict: "an object", list: "an array"}
        found = next((words for kind, words in kinds.items() if isinstance(data, kind)), type(data).__name__)
        raise ReportError(f"{path} holds {found} where the report reads {kinds[shape]}")
    return data


def _shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd())
    except ValueError:
        return path


def _commit_of(record, name):
    value = record["commit"]
    if not isinstance(value, str) or not value:
        raise ReportError(f"{name}: commit {value!r} names no commit")
    return value


def model_key(record):
    return record["corner"], record["cell"], record["state"], tuple(record["nodes"])


def model_label(key):
    corner, cell, state, nodes = key
    return f"{cell} {state}" + "".join(f"@{n}" for n in nodes) + f" at {corner}"


def fit_samples(fit):
    """N of every fitted model, by model key."""
    found = {}
    for model in fit["models"]:
        count = model["samples"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ReportError(f"fit_summary.json: {model_label(model_key(model))} has {count!r} samples")
        found[model_key(model)] = count
    if not found:
        raise ReportError("fit_summary.json holds no fitted model")
    return found


def samples_of(samples, record, section):
    key = model_key(record)
    if key not in samples:
        raise ReportError(f"{section} holds {model_label(key)}, which fit_summary.json has not fitted")
    return samples[key]


def samples_words(samples, keys):
    counts = {key: samples[key] for key in keys}
    if len(set(counts.values())) == 1:
        return f"N = {next(iter(counts.values()))} samples for every model"
    return "N differs between the models: " + ", ".join(f"{count} for {model_label(key)}"
                                                        for key, count in counts.items())


def makefile_default(name):
    """The `NAME ?=` default of the Makefile, or None where it holds none."""
    if not MAKEFILE.is_file():
        return None
    match = re.search(rf"^{name}\s*\?=[ \t]*(.*?)\s*$", MAKEFILE.read_text(), re.MULTILINE)
    return match.group(1) if match and match.group(1) else None


def _setting_words(setting):
    if setting["vi_rows"] is None:
        rows = "every ramp row of the nominal grid"
    else:
        rows = (f"{len(setting['vi_rows'])} Vo ramps at Vi = "
                + ", ".join(f"{v:.3g}" for v in setting["vi_rows"]) + " VDD and "
                f"{len(setting['vo_rows']) + 2} Vi ramps at Vo = both ends of the Vo axis and "
                + ", ".join(f"{v:g}" for v in setting["vo_rows"]) + " VDD, node models on their nominal group planes")
    step = "no step limit" if setting["max_step"] is None else f"a {setting['max_step'] * 1e12:g} ps step limit"
    return f"{setting['method']} ramps with {step}, {rows}"


def central_sensitivities(sensitivity_rows):
    """Delay sensitivities at each row's point from the accepted setting's plus and minus one sigma
    decks, where the setting run holds that model; None when the setting run's decks are not in
    this build."""
    import numpy as np
    from . import corners as corners_module
    path = variation.manifest_path("accept_sample")
    if not path.is_file():
        return None
    data = corners_module.load(build.BUILD / "corners.json")
    found = {}
    for corner_name, entries in variation.by_corner(variation.read_manifest("accept_sample")).items():
        corner = next(c for c in data["corners"] if c["name"] == corner_name)
        x = np.array([entry["x"] for entry in entries])
        parsed = [variation.sample_tables(entry["folder"]) for entry in entries]
        meta = json.loads((Path(entries[0]["folder"]) / "meta.json").read_text())
        for part in meta["parts"]:
            nominal = dict(np.load(build.table_path(corner_name, part["cell"], part["state"], part.get("nodes", []))))
            model = variation.central_model(x, [tables[variation.part_key(part)] for tables in parsed], nominal)
            for row in sensitivity_rows:
                if (row["corner"], row["cell"], row["state"], row["nodes"]) != (corner_name, part["cell"],
                                                                                part["state"], part.get("nodes", [])):
                    continue
                delay, _ = variation.solver_sensitivities(model, corner, [(row["slew"], row["load"])],
                                                          row["input"] == "rise", row["output"] == "rise")
                found[(row["corner"], row["cell"], row["state"], row["output"])] = delay[:, 0].tolist()
    return found


# CI sample and its estimated time

def ci_words(cost_rows, direct):
    stats, samples = makefile_default("STATS"), makefile_default("SAMPLES")
    if stats is None or samples is None or not samples.isdigit():
        return ["The Makefile holds no `STATS ?=` and `SAMPLES ?=` defaults that could be read, so this report "
                "gives no figure for the CI fit.", ""]
    try:
        items = variation.parse_items(stats.split())
    except variation.VariationError as exc:
        raise ReportError(f"{MAKEFILE}: STATS: {exc}") from None
    text = f"CI fits `{stats}` with {samples} samples a corner (the `STATS` and `SAMPLES` defaults of the Makefile)."

    # We estimate only where each item names one corner and the cost run timed exactly one model
    # there, because a deck holds every model of its corner and the cost run times models alone.
    decks = {}
    for cell, state, corner in items:
        rows = [row for row in cost_rows
                if row["cell"] == cell and state in (None, row["state"]) and corner in (None, row["corner"])]
        at_corner = sum(entry["corner"] == corner for entry in direct)
        if corner is None or corner in decks or len(rows) != 1 or not at_corner:
            return [text + " The cost run and the direct manifest do not hold one timed model and its direct "
                    "decks for every corner of that sample, so no CI time is estimated.", ""]
        decks[corner] = (rows[0], at_corner)

    parts = []
    total = 0.0
    for corner, (row, at_corner) in decks.items():
        total += (int(samples) + at_corner) * row["sample_s"]
        parts.append(f"at {corner}, {samples} sample decks and {at_corner} direct decks (the count the direct "
                     f"manifest holds at that corner), each costed as one {row['cell']} {row['state']} sample deck "
                     f"of {row['sample_s']:.1f} s, of which {row['load_s']:.1f} s is the load-only deck")
    duration = f"{total:.0f} s" if total < 120 else f"{total / 60:.0f} minutes"
    return [text + " We estimate its deck time from the cost run: " + "; ".join(parts)
            + f". That is about {duration} of deck time in all, shared among the cores CI runs on. The cost run "
            "did not time the direct decks.", ""]


def report(out="reports/variation.md"):
    setting = _load(REPORTS / "setting.json", "python -m cornersigma variation accept")
    cost = _load(REPORTS / "variation_cost.json", "python -m cornersigma variation cost")
    sensitivity = _load(REPORTS / "sensitivity.json", "make sensitivity")
    fit = _load(variation.VARIATION / "fit_summary.json", "make variation")
    direct = _load(variation.manifest_path("direct"), "make variation-render", shape=list)

    # One fit and one sensitivity run
    fit_commit = _commit_of(fit, "fit_summary.json")
    sensitivity_commit = _commit_of(sensitivity, "sensitivity.json")
    if sensitivity_commit != fit_commit:
        raise ReportError(f"sensitivity.json is of commit {sensitivity_commit} and fit_summary.json of {fit_commit}: "
                          "run `make variation sensitivity` at one commit")
    samples = fit_samples(fit)
    if not sensitivity["rows"]:
        raise ReportError("sensitivity.json holds no arc-state edge")
    if not direct:
        raise ReportError(f"{variation.manifest_path('direct')} lists no direct deck")
    for entry in direct:
        if not isinstance(entry, dict) or entry["purpose"] != "direct":
            raise ReportError(f"{variation.manifest_path('direct')}: {entry!r} is not a direct deck")
    direct_corners = {}
    for entry in direct:
        direct_corners[entry["corner"]] = direct_corners.get(entry["corner"], 0) + 1
    sweeps = 1 + 2 * len(PARAMETERS)

    text = [
        "# First-order variation model",
        "",
        f"Generated by `python -m cornersigma report-variation` at commit {commit()} from the runs named in "
        "each section.",
        "",
        "Every element of the current-source model is fitted as a nominal value plus sensitivities to four "
        "unit Gaussians X (Lint, Wint, VTH0, Tox, each positive when the cell gets slower). A sample deck "
        "changes every transistor instance's own model copy with altermod, one parameter a line, after the "
        "circuit is loaded. At X = 1, Leff grows by spread / 3 of the drawn length (lint and dlc each fall by "
        "half of that), Weff shrinks by spread / 3 of the drawn width (wint and dwc each grow by half), and "
        f"vth0, toxe and toxp grow by spread / 3 of their own value, with spread_3sigma = {spread():g} from "
        "cornersigma/spec.toml as it stands at this report's commit. The instance models, their drawn sizes "
        "and their nominal values come from a nominal run of the same circuit (`show m : l w` under altshow, "
        "which does not cut names, and `print` of each model parameter). Samples come in antithetic pairs from "
        f"PCG64 (seed {fit['seed']} for the fit, from fit_summary.json). One deck per corner and sample holds "
        "every arc-state of the statistics sample, so they share one model parse. Each table entry is fitted "
        "by least squares on 1, X and X squared, and the first-order part is kept. The spread check reads "
        "every altermod line of every rendered deck back against its shift.",
        "",
        "## Sample-deck setting",
        "",
        f"Accepted setting: {_setting_words(setting['settings'][setting['candidate']])}. Reference: "
        f"{_setting_words(setting['settings'][setting['reference']])}.",
        "",
        f"A setting is judged by the delay and transition sensitivities it gives, not by its table entries. "
        f"`python -m cornersigma variation accept --stats {' '.join(setting['stats'])}` ran on {setting['date']} "
        f"at commit {setting['commit']}: decks at plus and minus one sigma of each parameter in both settings, "
        "the sensitivity as half the difference of the solver's delay and transition on the nominal tables "
        "plus and minus the difference tables, at the four table corners and the centre of every arc-state and "
        "output edge. Each must lie within 0.1 ps or 5% (the larger) of the reference.",
        "",
    ]
    rows = []
    for row in setting["rows"]:
        rows.append((row["corner"], f"{row['cell']} {row['state']}", row["output"], row["figure"],
                     f"{row['worst_ps']:.3f}", row["worst_parameter"],
                     f"{row['worst_point'][0]:g} ns, {row['worst_point'][1] * 1000:g} fF",
                     f"{row['reference_ps']:+.3f}", "yes" if row["pass"] else "NO"))
    text += [table(["corner", "arc-state", "output", "sensitivity of", "worst difference (ps)", "parameter",
                    "at", "reference there (ps)", "within bound"], rows), ""]

    # Cost, each model at the fit's own N
    text += [
        "## Cost",
        "",
        f"`python -m cornersigma variation cost` ran on {cost['date']} at commit {cost['commit']}, each model on "
        "its own core and each deck alone on that core: a deck that only loads the models and the cell and "
        "solves one operating point, one sample deck in the accepted setting, one in the reference setting, and "
        "the direct transients of every table point of the model's arc-state (both input edges). A direct "
        f"first-order characterisation needs {sweeps} such sweeps (the nominal and each parameter at plus and "
        "minus one sigma). The last column sets N sample decks, N being the model's samples in the fit below, "
        f"against {sweeps} sweeps.",
        "",
    ]
    rows = []
    for row in cost["rows"]:
        count = samples_of(samples, row, "variation_cost.json")
        rows.append((row["corner"], f"{row['cell']} {row['state']}", row["core"], f"{row['load_s']:.1f}",
                     f"{row['sample_s']:.1f}", f"{row['sample_s'] / row['load_s']:.2f}",
                     f"{row['reference_s']:.1f}", f"{row['reference_s'] / row['load_s']:.2f}",
                     f"{row['direct_s']:.1f} ({row['points']} points)", count,
                     f"{count * row['sample_s']:.0f} / {sweeps * row['direct_s']:.0f}"))
    text += [table(["corner", "model", "core", "load only (s)", "sample (s)", "sample / load", "reference (s)",
                    "reference / load", "direct sweep (s)", "N", f"N samples / {sweeps} sweeps (s)"], rows), ""]
    over = [row for row in cost["rows"] if row["sample_s"] > 2 * row["load_s"]]
    if over:
        words = []
        for row in over:
            count = samples_of(samples, row, "variation_cost.json")
            ratio = count * row["sample_s"] / (sweeps * row["direct_s"])
            words.append(f"{row['cell']} {row['state']} at {row['corner']} takes "
                         f"{row['sample_s'] / row['load_s']:.2f} times, and its {count} samples cost {ratio:.1f} "
                         f"times the {sweeps} direct sweeps.")
            if row["nodes"]:
                words.append("Its sample deck keeps the nominal group planes, and no coarser capacitance grid for "
                             "node models has been measured against the reference yet.")
        text += ["The plan asks for a sample deck within twice the load-only deck. " + " ".join(words), ""]
    text += ci_words(cost["rows"], direct)

    # Sensitivities of the fit against the direct decks
    keys = list(dict.fromkeys(model_key(row) for row in sensitivity["rows"]))
    for row in sensitivity["rows"]:
        samples_of(samples, row, "sensitivity.json")
    text += [
        "## Sensitivities at the table centre",
        "",
        "The fitted model of each arc-state of the statistics sample, through the nominal solver at X = +1 and "
        "-1 of each parameter, against direct ngspice transients of the transistor netlist at the same shifts. "
        f"`make sensitivity` ran on {sensitivity['date']} at commit {sensitivity_commit}, on the fit of "
        f"`make variation` at the same commit ({samples_words(samples, keys)}) and on the {len(direct)} direct "
        "decks of the direct manifest ("
        + ", ".join(f"{count} at {corner}" for corner, count in direct_corners.items())
        + "). Sensitivities are half the difference, in ps per sigma of the 50% delay. The bound is "
        f"{sensitivity['percent']:g}% or {sensitivity['picoseconds']:g} ps, whichever is larger.",
        "",
    ]
    central = central_sensitivities(sensitivity["rows"])
    rows = []
    for row in sensitivity["rows"]:
        unit = None if central is None else central.get((row["corner"], row["cell"], row["state"], row["output"]))
        for j, item in enumerate(row["parameters"]):
            cells = [row["corner"], f"{row['cell']} {row['state']}", row["output"],
                     f"{row['slew']:g} ns, {row['load'] * 1000:g} fF", item["parameter"],
                     f"{item['model_ps']:+.3f}", f"{item['direct_ps']:+.3f}",
                     f"{item['model_ps'] - item['direct_ps']:+.3f}",
                     "yes" if item["pass"] else ("NO, listed" if row.get("listed") else "NO")]
            if central is not None:
                cells.append("" if unit is None else f"{unit[j]:+.3f}")
            rows.append(cells)
    header = ["corner", "arc-state", "output", "point", "parameter", "fitted model (ps)", "direct (ps)",
              "difference (ps)", "within bound"]
    if central is None:
        missing = _shown(variation.manifest_path("accept_sample"))
        text += [table(header, rows), "",
                 f"The setting run's decks ({missing}) are not in this build, so the sensitivities from its plus "
                 "and minus one sigma decks are not shown.", ""]
    else:
        text += [table(header + ["model from the +1 and -1 decks (ps)"], rows), ""]
        text += [
            "The last column takes the difference tables from the accepted setting's decks at plus and minus one "
            "sigma (the setting run above) instead of the fit. Where it agrees with the direct transients and the "
            "fitted model does not, the table entries are not linear over the sample: the least-squares slope "
            "over Gaussian X takes in the odd higher-order terms (X cubed, and X times another parameter squared), "
            "which the plus-and-minus-one-sigma difference of one parameter does not see.",
            "",
        ]

    text += [
        "## Fit",
        "",
        f"Largest first-order term per parameter ({', '.join(PARAMETERS)}), largest second-order term and largest "
        "rms residual per table, the last two as a share of the largest first-order term (`make variation`, "
        f"commit {fit_commit}, {fit['date']}). N is the model's sample count. Tables in A for currents and F for "
        "capacitances. Ramp tables hold the step error of the gear ramps as well as the device change, which "
        "shows in their residual. The setting is judged by the sensitivities above.",
        "",
    ]
    rows = []
    for model in fit["models"]:
        for name, summary in model["tables"].items():
            rows.append((model["corner"], f"{model['cell']} {model['state']}", model["samples"], name,
                         " ".join(f"{v:.3g}" for v in summary["first"]), f"{summary['second_of_first']:.3f}",
                         f"{summary['residual_of_first']:.3f}"))
    text += [table(["corner", "model", "N", "table", "first-order terms", "second-order / first",
                    "residual / first"], rows), ""]
    Path(out).write_text("\n".join(text))
    return out
