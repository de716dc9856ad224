import json
import re
import tomllib
from pathlib import Path

import numpy as np

from . import build, corners as corners_module, csm, kcl, spice
from .edges import edge_context
from .waveform import measure_edge

SPEC = Path(__file__).with_name("spec.toml")
VARIATION = build.BUILD / "variation"

# X1 to X4, each positive when the devices get slower
PARAMETERS = ("lint", "wint", "vth0", "tox")
MODEL_PARAMETERS = {"lint": ("lint", "dlc"), "wint": ("wint", "dwc"), "vth0": ("vth0",), "tox": ("toxe", "toxp")}
CHANGED = [name for group in PARAMETERS for name in MODEL_PARAMETERS[group]]
SEEDS = {"fit": 1221, "monte_carlo": 4813, "probe": 7907}

# Deck settings. The sample setting measures single-node capacitances on 7 Vo ramps and 7 Vi ramps
# (fractions of VDD, the Vo rows also at both ends of the Vo axis) and interpolates their
# sensitivities onto the full grid; node models keep the nominal group planes. The reference is the
# full grid with trapezoidal ramps at a 0.2 ps step limit.
SETTINGS = {
    "sample": {"method": "gear", "max_step": None,
               "vi_rows": [0, 1 / 6, 2 / 6, 3 / 6, 4 / 6, 5 / 6, 1], "vo_rows": [0, 0.25, 0.5, 0.75, 1]},
    "reference": {"method": "trap", "max_step": 0.2e-12, "vi_rows": None, "vo_rows": None},
}

# Step limit of the direct transients for the sensitivity figures, which are about 1 ps a sigma. At
# 0.1 ps, inv_8's table-centre sensitivities at the three corners moved by at most 0.0003 ps.
DIRECT_STEP = 1e-12


class VariationError(RuntimeError):
    pass


# Specification and samples

def spread(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise VariationError(f"{path}: specification file missing")
    with open(path, "rb") as handle:
        value = tomllib.load(handle).get("variation", {}).get("spread_3sigma")
    if not isinstance(value, float) or not 0 < value < 1:
        raise VariationError(f"{path}: [variation] spread_3sigma must be a fraction between 0 and 1, found {value!r}")
    return value


def draws(count, purpose):
    """Antithetic pairs (X, -X) of four unit Gaussians from PCG64 with the purpose's seed."""
    if count < 2 or count % 2:
        raise VariationError(f"{count} samples: antithetic pairs need an even count of at least 2")
    if purpose not in SEEDS:
        raise VariationError(f"no seed for purpose '{purpose}'")
    half = np.random.Generator(np.random.PCG64(SEEDS[purpose])).standard_normal((count // 2, len(PARAMETERS)))
    x = np.empty((count, len(PARAMETERS)))
    x[0::2], x[1::2] = half, -half
    return x


def unit_shifts():
    """+1 and -1 sigma of each parameter in turn."""
    rows = []
    for j in range(len(PARAMETERS)):
        for sign in (1.0, -1.0):
            x = np.zeros(len(PARAMETERS))
            x[j] = sign
            rows.append(x)
    return np.array(rows)


def shifted(parameter, nominal, length, width, x, spread_3sigma):
    """Value of one model parameter of an instance at X = x of its group. Leff = L - 2 lint and
    Weff = W - 2 wint, so each of lint and dlc (wint and dwc) moves by half the dimension's change."""
    sigma = spread_3sigma / 3
    if parameter in ("lint", "dlc"):
        return nominal - 0.5 * x * sigma * length
    if parameter in ("wint", "dwc"):
        return nominal + 0.5 * x * sigma * width
    if parameter in ("vth0", "toxe", "toxp"):
        return nominal * (1 + x * sigma)
    raise VariationError(f"parameter {parameter} is not varied")


def altermod_lines(instances, values, x, spread_3sigma):
    """One altermod line per instance model and parameter, in instance order."""
    lines = []
    for name in sorted(instances):
        instance = instances[name]
        model = instance["model"]
        for j, group in enumerate(PARAMETERS):
            for parameter in MODEL_PARAMETERS[group]:
                value = shifted(parameter, values[model][parameter], instance["l"], instance["w"], x[j],
                                spread_3sigma)
                lines.append(f"altermod @{model}[{parameter}] = {value:.10g}")
    return lines


# Nominal listing

_INSTANCE = re.compile(r"^(m\.\S+):\s*$")
_MODEL = re.compile(r"^\s+model\s+=\s+(\S+)\s*$")
_SIZE = re.compile(r"^\s+([lw])\s+(\S+)\s*$")
_VALUE = re.compile(r"^@(\S+)\[(\w+)\]\s+=\s+(\S+)\s*$")


def parse_listing(text):
    """Instance, model copy and drawn L and W of every transistor from `show m : l w` with altshow."""
    instances, current = {}, None
    for line in text.splitlines():
        found = _INSTANCE.match(line)
        if found:
            current = instances.setdefault(found.group(1), {})
            continue
        model, size = _MODEL.match(line), _SIZE.match(line)
        if current is not None and model:
            current["model"] = model.group(1)
        elif current is not None and size:
            try:
                current[size.group(1)] = float(size.group(2))
            except ValueError:
                raise VariationError(f"listing line '{line.strip()}' holds no number") from None
        else:
            current = None
    if not instances:
        raise VariationError("the listing holds no transistor instance")
    for name, instance in instances.items():
        missing = [key for key in ("model", "l", "w") if key not in instance]
        if missing:
            raise VariationError(f"listing of {name} lacks {', '.join(missing)}")
        if instance["l"] <= 0 or instance["w"] <= 0:
            raise VariationError(f"listing of {name} gives a drawn size that is not positive")
    models = [instance["model"] for instance in instances.values()]
    shared = sorted({model for model in models if models.count(model) > 1})
    if shared:
        raise VariationError(f"model copies shared by several instances: {', '.join(shared)}")
    return instances


def parse_values(text, models):
    """Nominal value of each varied parameter of each model copy, from `print @model[parameter]`."""
    values = {}
    for line in text.splitlines():
        found = _VALUE.match(line.strip())
        if found:
            try:
                values.setdefault(found.group(1), {})[found.group(2)] = float(found.group(3))
            except ValueError:
                raise VariationError(f"value line '{line.strip()}' holds no number") from None
    for model in models:
        missing = [name for name in CHANGED if name not in values.get(model, {})]
        if missing:
            raise VariationError(f"nominal run gives no {', '.join(missing)} for {model}")
    return values


# Jobs: one deck per corner and sample, holding every selected arc-state

def parse_items(items):
    """CELL, CELL:STATE, CELL@CORNER or CELL:STATE@CORNER."""
    parsed = []
    for item in items:
        head, _, corner = item.partition("@")
        cell, _, state = head.partition(":")
        if not cell:
            raise VariationError(f"statistics sample item '{item}' names no cell")
        parsed.append((cell, state or None, corner or None))
    return parsed


def cell_models(corner_name, cell_arcs):
    """(state, state nodes) of every model of a cell at a corner, with its pin and side state."""
    models = {}
    for arc in cell_arcs["arcs"]:
        for index, side in enumerate(arc["side_states"]):
            state = build.state_name(arc["related_pin"], side)
            for output_edge in arc["output_edges"].values():
                chosen = tuple(build.state_nodes(arc, index, corner_name, output_edge))
                models.setdefault((state, chosen), {"pin": arc["related_pin"], "side": side})
    return models


def selected_models(data, all_arcs, items):
    """Per corner, the (cell, state, nodes, pin, side) of every model the items select."""
    chosen = {corner["name"]: [] for corner in data["corners"]}
    seen = set()
    for cell_name, state, corner_name in parse_items(items):
        if corner_name is not None and corner_name not in chosen:
            raise VariationError(f"corner {corner_name} is not in this build")
        if cell_name not in all_arcs:
            raise VariationError(f"cell {cell_name} is not in this build")
        for corner in data["corners"]:
            if corner_name not in (None, corner["name"]):
                continue
            models = cell_models(corner["name"], all_arcs[cell_name])
            if state is not None and state not in {key[0] for key in models}:
                raise VariationError(f"{cell_name} has no arc-state {state}")
            for (name, nodes), wiring in models.items():
                key = (corner["name"], cell_name, name, nodes)
                if state in (None, name) and key not in seen:
                    seen.add(key)
                    chosen[corner["name"]].append({"cell": cell_name, "state": name, "nodes": list(nodes), **wiring})
    return {name: models for name, models in chosen.items() if models}


def model_part(corner, cell, kit_name, model, block, setting):
    vdd = corner["vdd"]
    if model["nodes"]:
        context, meta = csm.nodes_block(corner, cell, kit_name, model["pin"], model["side"], tuple(model["nodes"]),
                                        block=block, max_step=setting["max_step"])
        kind = "nodes"
    else:
        rows_at = None
        if setting["vi_rows"] is not None:
            vo = csm.vo_axis(vdd)
            rows_at = (np.asarray(setting["vi_rows"]) * vdd,
                       np.concatenate([[vo[0]], np.asarray(setting["vo_rows"]) * vdd, [vo[-1]]]))
        context, meta = csm.csm_block(corner, cell, kit_name, model["pin"], model["side"], block=block,
                                      rows_at=rows_at, max_step=setting["max_step"])
        kind = "csm"
    context.update(kind=kind, cell=model["cell"], label=model["state"] + "".join(f"@{n}" for n in model["nodes"]))
    meta.update(kind=kind, cell=model["cell"], state=model["state"])
    return context, meta


def edge_part(corner, cell, kit_name, model, block, input_rising, output_rising, points):
    context = edge_context(corner, cell, kit_name, {"pin": model["pin"], "side": model["side"]}, input_rising,
                           output_rising, points, "direct", prefix=f"{block}edge")
    for edge in context["edges"]:
        edge["step"] = DIRECT_STEP
    context.update(p=block, ports=csm.prefixed(context["ports"], block), kind="edge", cell=model["cell"],
                   label=f"{model['state']} input {'rise' if input_rising else 'fall'}",
                   done=context["done"].replace("v(in)", f"v({block}in)").replace("v(out)", f"v({block}out)"))
    meta = {"kind": "edge", "cell": model["cell"], "state": model["state"], "input_rising": input_rising,
            "output_rising": output_rising, "points": [list(p) for p in points], "edges": context["edges"]}
    return context, meta


def render_deck(corner, kit_name, parts, mode, purpose, method="gear", notes=(), altermod=(), models_listed=(),
                draws=()):
    context = {key: parts[0][key] for key in ("models", "netlist", "process", "temp")}
    context.update(csm.TOLERANCES)
    context.update(corner=corner["name"], vdd=corner["vdd"], parts=parts, mode=mode, purpose=purpose,
                   method=method, notes=list(notes), altermod=list(altermod), models_listed=list(models_listed),
                   parameters=CHANGED, draws=list(draws))
    return spice.render("variation.sp.j2", **context)


class Job:
    """The arc-states of one corner that share each sample deck, with the listing of their circuit."""

    def __init__(self, purpose, corner, kit_name, parts, metas, method):
        self.purpose, self.corner, self.kit_name = purpose, corner, kit_name
        self.parts, self.metas, self.method = parts, metas, method

    def text(self, mode, **extra):
        return render_deck(self.corner, self.kit_name, self.parts, mode, self.purpose, self.method, **extra)


def fit_jobs(data, all_arcs, items, setting_name="sample", purpose="fit"):
    setting = SETTINGS[setting_name]
    jobs = []
    for corner in data["corners"]:
        models = selected_models(data, all_arcs, items).get(corner["name"], [])
        parts, metas = [], []
        for k, model in enumerate(models):
            context, meta = model_part(corner, corner["cells"][model["cell"]], data["kit"], model, f"b{k}_", setting)
            parts.append(context)
            metas.append(meta)
        if parts:
            jobs.append(Job(purpose, corner, data["kit"], parts, metas, setting["method"]))
    return jobs


def centre_point(grid):
    slews, loads = grid["index_1"], grid["index_2"]
    return float(slews[len(slews) // 2]), float(loads[len(loads) // 2])


def edge_jobs(data, all_arcs, items, purpose, points_of, stop_when=False):
    """Transistor-level edges at points_of(grid), both input edges, of every arc-state that the
    statistics sample selects, one job a corner. With stop_when each transient stops once its output
    is 90% of the way, as in the holdout."""
    jobs = []
    for corner_name, models in selected_models(data, all_arcs, items).items():
        corner = next(c for c in data["corners"] if c["name"] == corner_name)
        parts, metas, seen = [], [], set()
        for model in models:
            if (model["cell"], model["state"]) in seen:
                continue
            seen.add((model["cell"], model["state"]))
            cell = corner["cells"][model["cell"]]
            points = points_of(cell["grids"]["cell_rise"])
            for input_rising, output_rising in edges_of(all_arcs[model["cell"]], model["state"]):
                context, meta = edge_part(corner, cell, data["kit"], model, f"b{len(parts)}_", input_rising,
                                          output_rising, points)
                if stop_when:
                    context["stop_when"] = True
                parts.append(context)
                metas.append(meta)
        jobs.append(Job(purpose, corner, data["kit"], parts, metas, "gear"))
    return jobs


def direct_jobs(data, all_arcs, items, purpose="direct"):
    """The edges at the table centre, one deck per corner and shift."""
    return edge_jobs(data, all_arcs, items, purpose, lambda grid: [(*centre_point(grid), "centre")])


def monte_carlo_jobs(data, all_arcs, items, purpose="monte_carlo"):
    """The edges at the four table corners and the centre, all draws of a corner in one run. The
    generous stop times of the largest loads would otherwise take most of a draw."""
    return edge_jobs(data, all_arcs, items, purpose, lambda grid: [(*point, "point") for point in corner_points(grid)],
                     stop_when=True)


def draw_parts(parts, metas, index):
    """Copies of a job's edge parts whose output files carry the draw's index."""
    prefix = f"d{index:03d}_"
    renamed, renamed_metas = [], []
    for part, meta in zip(parts, metas):
        edges = [{**edge, "file": prefix + edge["file"]} for edge in part["edges"]]
        renamed.append({**part, "edges": edges})
        renamed_metas.append({**meta, "edges": edges})
    return renamed, renamed_metas


def render_draws(jobs, listings, samples, spread_3sigma):
    """One deck a job that loads the circuit once and runs every draw in turn; returns the manifest
    entries, one a job, with the draws' X."""
    manifest = []
    for job, listing in zip(jobs, listings):
        draws_of, metas_of = [], []
        for index, x in enumerate(samples):
            parts, metas = draw_parts(job.parts, job.metas, index)
            draws_of.append({"note": x_note(x), "parts": parts,
                             "altermod": altermod_lines(listing["instances"], listing["model_values"], x,
                                                        spread_3sigma)})
            metas_of.append(metas)
        notes = [f"{len(samples)} draws", f"nominal listing {listing['listing']} values {listing['values']}"]
        folder = spice.stage(job.text("draws", notes=notes, draws=draws_of), build.RUNS)
        (folder / "meta.json").write_text(json.dumps({"draws": metas_of}) + "\n")
        manifest.append({"purpose": job.purpose, "corner": job.corner["name"], "draws": len(samples),
                         "x": [[float(v) for v in x] for x in samples], "folder": str(folder)})
    return manifest


def draw_results(folder, corner):
    """Delay and transition (ps) of every draw, part and point of a Monte Carlo run: a list over the
    parts of {"cell", "state", "input_rising", "output_rising", "points", "delay", "transition"}, the
    tables (draws, points)."""
    meta = json.loads((Path(folder) / "meta.json").read_text())
    if not meta.get("draws"):
        raise VariationError(f"{folder}: the run lists no draw")
    results = []
    for index, parts in enumerate(meta["draws"]):
        if len(parts) != len(meta["draws"][0]):
            raise VariationError(f"{folder}: draw {index} holds {len(parts)} parts against {len(meta['draws'][0])}")
        for k, part in enumerate(parts):
            found = edge_results(folder, part, corner)
            if index == 0:
                results.append({key: part[key] for key in ("cell", "state", "input_rising", "output_rising",
                                                              "points")} | {"delay": [], "transition": []})
            results[k]["delay"].append([row["delay"] for row in found])
            results[k]["transition"].append([row["transition"] for row in found])
    for result in results:
        result["delay"], result["transition"] = np.array(result["delay"]), np.array(result["transition"])
    return results


# Listing, render, run

def listing_folder(job):
    return spice.stage(job.text("listing"), build.RUNS)


def list_jobs(jobs, workers=None):
    """Run the nominal listing and value decks of each job; return the instances and values."""
    listings = [listing_folder(job) for job in jobs]
    spice.run_all(listings, workers=workers, progress=False)
    found = []
    for job, folder in zip(jobs, listings):
        instances = parse_listing((folder / "ngspice.log").read_text(errors="replace"))
        models = sorted(instance["model"] for instance in instances.values())
        values_folder = spice.stage(job.text("values", models_listed=models), build.RUNS)
        found.append((folder, values_folder, instances, models))
    spice.run_all([entry[1] for entry in found], workers=workers, progress=False)
    results = []
    for folder, values_folder, instances, models in found:
        values = parse_values((values_folder / "ngspice.log").read_text(errors="replace"), models)
        results.append({"listing": str(folder), "values": str(values_folder), "instances": instances,
                        "model_values": values})
    return results


def x_note(x):
    return "x " + " ".join(PARAMETERS) + " = " + " ".join(f"{value:+.12g}" for value in x)


def render_samples(jobs, listings, samples, spread_3sigma, roles=None):
    """One deck per job and sample; returns the manifest entries."""
    manifest = []
    for job, listing in zip(jobs, listings):
        for index, x in enumerate(samples):
            role = roles[index] if roles else "sample"
            lines = altermod_lines(listing["instances"], listing["model_values"], x, spread_3sigma)
            notes = [f"sample {index}", x_note(x), f"nominal listing {listing['listing']} values {listing['values']}"]
            folder = spice.stage(job.text("sample", notes=notes, altermod=lines), build.RUNS)
            (folder / "meta.json").write_text(json.dumps({"parts": job.metas}) + "\n")
            manifest.append({"purpose": job.purpose, "corner": job.corner["name"], "sample": index, "role": role,
                             "x": [float(v) for v in x], "folder": str(folder)})
    return manifest


def manifest_path(purpose):
    return VARIATION / f"{purpose}.json"


def write_manifest(purpose, entries):
    VARIATION.mkdir(parents=True, exist_ok=True)
    manifest_path(purpose).write_text(json.dumps(entries, indent=1) + "\n")


def read_manifest(purpose):
    path = manifest_path(purpose)
    if not path.is_file():
        raise VariationError(f"{path} missing: render the {purpose} decks first")
    return json.loads(path.read_text())


def do_render(purpose, items, count, setting_name="sample", workers=None):
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    if purpose == "direct":
        jobs = direct_jobs(data, all_arcs, items)
        samples = unit_shifts()
    elif purpose == "monte_carlo":
        jobs = monte_carlo_jobs(data, all_arcs, items)
        samples = draws(count, purpose)
        if not jobs:
            raise VariationError(f"the statistics sample {' '.join(items)} selects no arc-state of this build")
        entries = render_draws(jobs, list_jobs(jobs, workers), samples, spread())
        write_manifest(purpose, entries)
        for job in jobs:
            labels = ", ".join(f"{part['cell']} {part['label']}" for part in job.parts)
            print(f"{purpose} {job.corner['name']}: one run of {len(samples)} draws of {labels}")
        return entries
    else:
        jobs = fit_jobs(data, all_arcs, items, setting_name, purpose)
        samples = unit_shifts() if count == 0 else draws(count, purpose)
    if not jobs:
        raise VariationError(f"the statistics sample {' '.join(items)} selects no arc-state of this build")
    listings = list_jobs(jobs, workers)
    entries = render_samples(jobs, listings, samples, spread())
    write_manifest(purpose, entries)
    for job in jobs:
        labels = ", ".join(f"{part['cell']} {part['label']}" for part in job.parts)
        print(f"{purpose} {job.corner['name']}: {len(samples)} decks of {labels}")
    return entries


def do_run(purpose, workers=None):
    spice.run_all([entry["folder"] for entry in read_manifest(purpose)], workers=workers)


# Parse and fit

def part_key(part):
    return part["cell"], part["state"], tuple(part.get("nodes", []))


def sample_tables(folder, only=None):
    """Tables of every part of a sample deck, by (cell, state, nodes): csm parts as measured rows, node
    parts as full tables. With `only`, the tables of that part alone."""
    folder = Path(folder)
    if not spice.is_done(folder):
        raise VariationError(f"{folder}: run has not finished")
    if not (folder / "meta.json").is_file():
        raise VariationError(f"{folder}: meta.json missing")
    meta = json.loads((folder / "meta.json").read_text())
    tables = {}
    for part in meta["parts"]:
        key = part_key(part)
        if only is not None and key != only:
            continue
        if part["kind"] == "csm":
            rows = csm.parse_csm_rows(folder, part)

            # A full-grid deck ends its Vo ramps with the two-rate self-test row, which is no table row
            kept = [k for k, row in enumerate(part["vo_rows"]) if row["file"] != f"{part['prefix']}selftest_vo.txt"]
            rows["cocm"] = rows["cocm"][kept]
            rows_vi = np.array([part["vo_rows"][k]["fixed"] for k in kept])
            rows_vo = np.array([row["fixed"] for row in part["vi_rows"]])
            for ramps, values in (("Vo ramps", rows_vi), ("Vi ramps", rows_vo)):
                if values.size < 2 or np.any(np.diff(values) <= 0):
                    raise VariationError(f"{folder}: the {ramps} of {' '.join(key[:2])} are not held at two or "
                                         f"more increasing values")

            difference = rows["cicm"] - rows["cm"]
            rows["ci"] = np.array([np.interp(v, rows_vo, difference[k]) for k, v in enumerate(rows["vo_static"])])
            rows["rows_vi"], rows["rows_vo"] = rows_vi, rows_vo
            tables[key] = rows
        elif part["kind"] == "nodes":
            tables[key] = csm.parse_csm_nodes(folder, part)
        else:
            raise VariationError(f"{folder}: part {part['kind']} holds no tables")
    if only is not None:
        if only not in tables:
            raise VariationError(f"{folder}: the deck holds no part {only}")
        return tables[only]
    return tables


def edge_results(folder, part, corner):
    fields = corner["header_fields"]
    results = []
    for point, edge in zip(part["points"], part["edges"]):
        time, traces = spice.read_wrdata(Path(folder) / edge["file"], 3)
        delay, transition = measure_edge(time, traces[:, 0], traces[:, 1], corner["vdd"], fields["thresholds"],
                                         part["input_rising"], part["output_rising"], fields["slew_derate"])
        results.append({"slew": point[0], "load": point[1], "delay": delay * 1e12, "transition": transition * 1e12})
    return results


def design(x):
    x = np.atleast_2d(np.asarray(x, dtype=float))
    if x.ndim != 2 or x.shape[1] != len(PARAMETERS) or not np.all(np.isfinite(x)):
        raise VariationError(f"X must hold {len(PARAMETERS)} finite values a sample, found shape {x.shape}")
    return np.column_stack([np.ones(len(x)), x, x ** 2])


class Fit:
    """Least squares on 1, X and X squared per parameter, for samples that are read one at a time:
    the normal equations on a first pass, the residuals on a second, so that one sample's tables at a
    time are held (a two-node model's currents take about 100 MB a sample). Each pass must add exactly
    one sample per row of X, in order."""

    def __init__(self, x):
        self.design = design(x)
        if np.linalg.matrix_rank(self.design) < self.design.shape[1]:
            raise VariationError(f"{len(self.design)} samples cannot fit {self.design.shape[1]} terms")
        self.right = self.terms = self.squares = None
        self.added = self.residuals = 0

    def _take(self, index, count, values):
        # A short pass is caught in solve and result, a long one here
        if count == len(self.design):
            raise VariationError(f"{count + 1} samples for {len(self.design)} rows of X")
        if index != count:
            raise VariationError(f"sample {index} added after {count} of {len(self.design)}: each row of X "
                                 f"takes one sample, in order")
        values = np.asarray(values, dtype=float)
        if self.right is not None and values.shape != self.right.shape[1:]:
            raise VariationError(f"sample {index} has shape {values.shape} against {self.right.shape[1:]}")
        return values

    def add(self, index, values):
        if self.terms is not None:
            raise VariationError(f"sample {index} added after the fit was solved")
        values = self._take(index, self.added, values)
        if self.right is None:
            self.right = np.zeros((self.design.shape[1],) + values.shape)
        self.right += np.multiply.outer(self.design[index], values)
        self.added += 1

    def solve(self):
        if self.added != len(self.design):
            raise VariationError(f"{self.added} samples for {len(self.design)} rows of X")
        flat = self.right.reshape(len(self.right), -1)
        self.terms = np.linalg.solve(self.design.T @ self.design, flat).reshape(self.right.shape)
        self.squares = np.zeros(self.right.shape[1:])

    def add_residual(self, index, values):
        if self.terms is None:
            raise VariationError(f"residual of sample {index} added before the fit was solved")
        values = self._take(index, self.residuals, values)
        self.squares += (values - np.tensordot(self.design[index], self.terms, axes=1)) ** 2
        self.residuals += 1

    def result(self):
        """The constant, the first-order terms (4 x ...), the second-order terms (4 x ...) and the rms
        residual per entry."""
        if self.terms is None:
            raise VariationError("the fit was not solved")
        if self.residuals != len(self.design):
            raise VariationError(f"{self.residuals} samples for {len(self.design)} rows of X on the residual pass")
        count = (self.design.shape[1] - 1) // 2
        return (self.terms[0], self.terms[1:1 + count], self.terms[1 + count:],
                np.sqrt(self.squares / len(self.design)))


def fit(x, values):
    """Least squares of values (samples x ...) on 1, X and X squared per parameter."""
    x, values = np.asarray(x, dtype=float), np.asarray(values, dtype=float)
    if x.ndim != 2 or x.shape[0] != values.shape[0]:
        raise VariationError(f"{x.shape[0]} samples of X against {values.shape[0]} of values")
    fitted = Fit(x)
    for k, row in enumerate(values):
        fitted.add(k, row)
    fitted.solve()
    for k, row in enumerate(values):
        fitted.add_residual(k, row)
    return fitted.result()


def _onto(values, rows, axis, points):
    """Values measured at rows of one axis, linearly onto the full axis points (held flat past the
    end rows)."""
    values, rows = np.asarray(values), np.asarray(rows, dtype=float)
    if rows.ndim != 1 or rows.size != values.shape[axis]:
        raise VariationError(f"{rows.size} rows for a table of {values.shape[axis]} along axis {axis}")
    if rows.size < 2 or np.any(np.diff(rows) <= 0):
        raise VariationError(f"rows {rows.tolist()} are not two or more increasing values")
    moved = np.moveaxis(values, axis, -1)
    result = np.apply_along_axis(lambda column: np.interp(points, rows, column), -1, moved)
    return np.moveaxis(result, -1, axis)


CSM_TABLES = {"current": None, "cocm": ("rows_vi", 0, "vi"), "cm": ("rows_vo", 1, "vo"),
              "cicm": ("rows_vo", 1, "vo"), "ci": None}
NODE_TABLES = ("currents", "capacitances", "input_capacitances")


def fit_model(x, samples, nominal):
    """Fitted tables of one model: the nominal tables with, for each varied table, its first- and
    second-order terms on the nominal grid, the rms residual and a summary. samples is a list of the
    samples' tables, or a function that returns a fresh iterator over them, which is called twice."""
    if callable(samples):
        read = samples
    elif iter(samples) is samples:
        raise VariationError("samples is a one-shot iterator, which would leave the second pass empty: pass a "
                             "list or a function that returns a fresh iterator")
    else:
        read = lambda: iter(samples)
    kind = "csm" if "cocm" in nominal else "nodes"
    names = CSM_TABLES if kind == "csm" else dict.fromkeys(NODE_TABLES)
    fits = {name: Fit(x) for name in names}
    axis_rows = {}

    def same_rows(k, sample):
        for rows in filter(None, names.values()):
            found = np.asarray(sample[rows[0]], dtype=float)
            kept = axis_rows.setdefault(rows[0], found)
            if found.shape != kept.shape or np.any(found != kept):
                raise VariationError(f"sample {k} holds {rows[0]} {found.tolist()} against {kept.tolist()}")

    # Normal equations, then residuals
    for k, sample in enumerate(read()):
        same_rows(k, sample)
        for name in names:
            fits[name].add(k, sample[name])
    for fitted_name in fits.values():
        fitted_name.solve()
    for k, sample in enumerate(read()):
        same_rows(k, sample)
        for name in names:
            fits[name].add_residual(k, sample[name])

    fitted = dict(nominal)
    summary = {}
    for name in names:
        _, first, second, residual = fits[name].result()
        rows = names[name]
        if rows is not None:
            points = np.asarray(nominal[rows[2]])
            first = np.array([_onto(term, axis_rows[rows[0]], rows[1], points) for term in first])
            second = np.array([_onto(term, axis_rows[rows[0]], rows[1], points) for term in second])
            residual = _onto(residual, axis_rows[rows[0]], rows[1], points)
        if first.shape[1:] != np.shape(nominal[name]):
            raise VariationError(f"{name}: fitted shape {first.shape[1:]} against nominal {np.shape(nominal[name])}")
        fitted[f"{name}_first"], fitted[f"{name}_second"], fitted[f"{name}_residual"] = first, second, residual
        scale = float(np.max(np.abs(first))) or 1.0
        summary[name] = {"first": [float(np.max(np.abs(term))) for term in first],
                         "second": [float(np.max(np.abs(term))) for term in second],
                         "residual": float(np.max(residual)), "residual_of_first": float(np.max(residual)) / scale,
                         "second_of_first": float(np.max(np.abs(second))) / scale}
    return fitted, summary


def fitted_path(corner_name, cell_name, state, nodes):
    return VARIATION / corner_name / cell_name / (state + "".join(f"@{n}" for n in nodes) + ".npz")


def by_corner(manifest):
    grouped = {}
    for entry in manifest:
        grouped.setdefault(entry["corner"], []).append(entry)
    return grouped


def do_fit(purpose="fit"):
    report = []
    for corner_name, entries in by_corner(read_manifest(purpose)).items():
        x = np.array([entry["x"] for entry in entries])
        meta = json.loads((Path(entries[0]["folder"]) / "meta.json").read_text())
        for part in meta["parts"]:
            key = part_key(part)
            nodes = part.get("nodes", [])
            nominal = dict(np.load(build.table_path(corner_name, part["cell"], part["state"], nodes)))

            # Each sample deck is parsed once a pass and part, so one sample's tables are held at a time
            def samples(key=key):
                return (sample_tables(entry["folder"], key) for entry in entries)
            fitted, summary = fit_model(x, samples, nominal)
            path = fitted_path(corner_name, part["cell"], part["state"], nodes)
            path.parent.mkdir(parents=True, exist_ok=True)
            np.savez(path, **fitted)
            report.append({"corner": corner_name, "cell": part["cell"], "state": part["state"], "nodes": nodes,
                           "samples": len(entries), "tables": summary})
            worst = max(table["residual_of_first"] for table in summary.values())
            print(f"fit {corner_name} {part['cell']} {part['state']}: {len(entries)} samples, largest residual "
                  f"{worst:.3g} of the largest first-order term")
    import datetime
    from .reports import commit
    (VARIATION / f"{purpose}_summary.json").write_text(json.dumps(
        {"date": datetime.date.today().isoformat(), "commit": commit(), "seed": SEEDS[purpose], "models": report},
        indent=1) + "\n")
    return report


# Fitted models through the nominal solver

def perturbed_tables(fitted, x):
    """Nominal tables moved by the first-order terms at X = x."""
    x = np.asarray(x, dtype=float)
    if x.shape != (len(PARAMETERS),):
        raise VariationError(f"a shift holds {len(PARAMETERS)} values, found shape {x.shape}")
    tables = {}
    for name, value in fitted.items():
        if name.endswith("_first") and name[:-len("_first")] not in fitted:
            raise VariationError(f"{name} has no nominal table {name[:-len('_first')]}")
        if name.endswith(("_first", "_second", "_residual")):
            continue
        first = fitted.get(f"{name}_first")
        if first is None:
            tables[name] = value
            continue

        # A first-order term of the wrong shape would broadcast onto the table without an error
        if np.shape(first) != (len(PARAMETERS),) + np.shape(value):
            raise VariationError(f"{name}_first has shape {np.shape(first)} against the table's {np.shape(value)}")
        tables[name] = value + np.tensordot(x, first, axes=1)
    return tables


def model_of(tables):
    if "cocm" in tables:
        return kcl.CsmModel.from_tables(tables)
    return kcl.StateModel.from_tables(tables)


def solver_sensitivities(fitted, corner, points, input_rising, output_rising):
    """Delay and transition sensitivities (ps per sigma, parameters x points) through the nominal solver
    at X = +1 and -1 of each parameter: half the difference."""
    if not len(points):
        raise VariationError("no point to solve the sensitivities at")
    slews = np.array([p[0] for p in points])
    loads = np.array([p[1] for p in points])
    results = []
    for x in unit_shifts():
        delay, transition = build.solve_points(model_of(perturbed_tables(fitted, x)), corner, slews, loads,
                                               input_rising, output_rising)
        results.append((delay * 1e3, transition * 1e3))
    delay = np.array([r[0] for r in results]).reshape(len(PARAMETERS), 2, -1)
    transition = np.array([r[1] for r in results]).reshape(len(PARAMETERS), 2, -1)
    return 0.5 * (delay[:, 0] - delay[:, 1]), 0.5 * (transition[:, 0] - transition[:, 1])


def direct_sensitivities(purpose="direct"):
    """Delay sensitivities (ps per sigma) from the direct transients at +1 and -1 of each parameter,
    by (corner, cell, state, input edge)."""
    manifest = read_manifest(purpose)
    data = corners_module.load(build.BUILD / "corners.json")
    corners = {corner["name"]: corner for corner in data["corners"]}
    shifts = [tuple(float(v) for v in x) for x in unit_shifts()]
    results = {}
    for entry in manifest:
        if not spice.is_done(entry["folder"]):
            raise VariationError(f"{entry['folder']}: run has not finished")
        meta = json.loads((Path(entry["folder"]) / "meta.json").read_text())
        for part in meta["parts"]:
            key = (entry["corner"], part["cell"], part["state"], "rise" if part["input_rising"] else "fall")
            shift = tuple(float(v) for v in entry["x"])
            if shift not in shifts:
                raise VariationError(f"{entry['folder']}: X = {list(shift)} is not a unit shift")
            by_shift = results.setdefault(key, {"part": part, "by_shift": {}})["by_shift"]
            if shift in by_shift:
                raise VariationError(f"{key}: two direct runs at X = {list(shift)}")
            by_shift[shift] = edge_results(entry["folder"], part, corners[entry["corner"]])
    sensitivities = {}
    for key, value in results.items():
        delays = []
        for shift in shifts:
            found = value["by_shift"].get(shift)
            if found is None:
                raise VariationError(f"{key}: no direct run at X = {list(shift)}")
            if len(found) != len(value["part"]["points"]):
                raise VariationError(f"{key}: the run at X = {list(shift)} holds {len(found)} points, the deck "
                                     f"{len(value['part']['points'])}")
            delays.append([point["delay"] for point in found])
        delays = np.array(delays).reshape(len(PARAMETERS), 2, -1)
        sensitivities[key] = {"part": value["part"], "delay": 0.5 * (delays[:, 0] - delays[:, 1])}
    return sensitivities


# Deck settings, judged by the sensitivities they give

def central_model(x, samples, nominal):
    """Fitted tables from decks at +1 and -1 sigma of each parameter: the first-order terms are half
    the differences, on the nominal grid."""
    x = np.asarray(x, dtype=float)
    if not np.array_equal(x, unit_shifts()):
        raise VariationError("central differences need the decks of unit_shifts, in order")
    kind = "csm" if "cocm" in nominal else "nodes"
    names = CSM_TABLES if kind == "csm" else dict.fromkeys(NODE_TABLES)
    fitted = dict(nominal)
    for name in names:
        values = np.array([sample[name] for sample in samples]).reshape((len(PARAMETERS), 2) + np.shape(samples[0][name]))
        first = 0.5 * (values[:, 0] - values[:, 1])
        rows = names[name]
        if rows is not None:
            first = np.array([_onto(term, samples[0][rows[0]], rows[1], np.asarray(nominal[rows[2]])) for term in first])
        fitted[f"{name}_first"] = first
    return fitted


def edges_of(cell_arcs, state):
    """(input rising, output rising) of every arc through an arc-state."""
    found = []
    for arc in cell_arcs["arcs"]:
        for side in arc["side_states"]:
            if build.state_name(arc["related_pin"], side) != state:
                continue
            for input_name, output_edge in arc["output_edges"].items():
                pair = (input_name == "rise", output_edge == "rise")
                if pair not in found:
                    found.append(pair)
    return found


def corner_points(grid):
    """The four table corners and the centre."""
    slews, loads = grid["index_1"], grid["index_2"]
    points = [(slews[i], loads[j]) for i in (0, len(slews) - 1) for j in (0, len(loads) - 1)]
    return [(float(s), float(l)) for s, l in points] + [centre_point(grid)]


def setting_sensitivities(purpose, data, all_arcs):
    """Delay and transition sensitivities (ps per sigma) at the table corners and centre of every
    arc-state and edge of a set of unit-shift decks."""
    results = []
    for corner_name, entries in by_corner(read_manifest(purpose)).items():
        corner = next(c for c in data["corners"] if c["name"] == corner_name)
        x = np.array([entry["x"] for entry in entries])
        parsed = [sample_tables(entry["folder"]) for entry in entries]
        meta = json.loads((Path(entries[0]["folder"]) / "meta.json").read_text())
        for part in meta["parts"]:
            nominal = dict(np.load(build.table_path(corner_name, part["cell"], part["state"], part.get("nodes", []))))
            fitted = central_model(x, [tables[part_key(part)] for tables in parsed], nominal)
            points = corner_points(corner["cells"][part["cell"]]["grids"]["cell_rise"])
            for input_rising, output_rising in edges_of(all_arcs[part["cell"]], part["state"]):
                delay, transition = solver_sensitivities(fitted, corner, points, input_rising, output_rising)
                results.append({"corner": corner_name, "cell": part["cell"], "state": part["state"],
                                "nodes": part.get("nodes", []), "output": "rise" if output_rising else "fall",
                                "points": points, "delay": delay.tolist(), "transition": transition.tolist()})
    return results


def setting_seconds(purpose):
    seconds = []
    for entry in read_manifest(purpose):
        path = Path(entry["folder"]) / "seconds"
        if not path.is_file():
            raise VariationError(f"{entry['folder']}: no run time recorded")
        seconds.append(float(path.read_text()))
    return seconds


def do_accept(items, workers=None, candidate="sample", reference="reference"):
    """Sensitivities of the candidate setting against the reference at the table corners and centre
    of every arc-state of the statistics sample: each within 0.1 ps or 5% (build/reports/setting.json)."""
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    found = {}
    for name in (candidate, reference):
        purpose = f"accept_{name}"
        do_render(purpose, items, 0, name, workers)
        do_run(purpose, workers)
        found[name] = setting_sensitivities(purpose, data, all_arcs)
    rows = compare_settings(found[candidate], found[reference])
    import datetime
    from .reports import commit
    result = {"date": datetime.date.today().isoformat(), "commit": commit(), "stats": list(items),
              "candidate": candidate, "reference": reference, "settings": {k: SETTINGS[k] for k in (candidate, reference)},
              "seconds": {k: setting_seconds(f"accept_{k}") for k in (candidate, reference)}, "rows": rows}
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "setting.json").write_text(json.dumps(result, indent=1) + "\n")
    failed = [row for row in rows if not row["pass"]]
    for row in rows:
        print(f"{row['corner']} {row['cell']} {row['state']} output {row['output']} {row['figure']}: worst "
              f"{row['worst_ps']:.3f} ps ({row['worst_parameter']} at {row['worst_point']}), "
              f"{'pass' if row['pass'] else 'FAIL'}")
    print(f"setting {candidate}: {'PASS' if not failed else 'FAIL'} against {reference}")
    return not failed


def sensitivity_miss(candidate, reference, percent=5.0, picoseconds=0.1):
    """Miss of each candidate sensitivity over its bound (0.1 ps or 5% of the reference, whichever
    is larger); a value above 1 fails."""
    candidate, reference = np.asarray(candidate, dtype=float), np.asarray(reference, dtype=float)
    if candidate.shape != reference.shape:
        raise VariationError(f"sensitivities of shape {candidate.shape} against a reference of {reference.shape}")
    bound = np.maximum(picoseconds, percent / 100 * np.abs(reference))
    return np.abs(candidate - reference) / bound


def compare_settings(candidate_rows, reference_rows):
    """Per arc-state edge and figure, the sensitivity with the largest miss of the candidate setting
    against the reference, over every parameter and point."""
    index = {}
    for name, found in (("candidate", candidate_rows), ("reference", reference_rows)):
        index[name] = {}
        for row in found:
            key = (row["corner"], row["cell"], row["state"], row["output"])
            if key in index[name]:
                raise VariationError(f"the {name} holds {' '.join(key)} twice")
            index[name][key] = row
    if not index["candidate"]:
        raise VariationError("no arc-state to compare: the candidate setting gave no sensitivities")
    for key in index["candidate"]:
        if key not in index["reference"]:
            raise VariationError(f"the reference holds no {' '.join(key)}")
    if len(index["reference"]) != len(index["candidate"]):
        raise VariationError("the candidate and the reference hold different arc-states")

    rows = []
    for key, row in index["candidate"].items():
        reference = index["reference"][key]
        points = np.asarray(row["points"], dtype=float)
        if not len(points) or not np.array_equal(points, np.asarray(reference["points"], dtype=float)):
            raise VariationError(f"{' '.join(key)}: the candidate and the reference are not at the same points")
        for figure in ("delay", "transition"):
            candidate_ps = np.asarray(row[figure], dtype=float)
            reference_ps = np.asarray(reference[figure], dtype=float)
            if candidate_ps.shape != (len(PARAMETERS), len(points)):
                raise VariationError(f"{' '.join(key)} {figure}: shape {candidate_ps.shape}, expected "
                                     f"{len(PARAMETERS)} parameters by {len(points)} points")
            ratio = sensitivity_miss(candidate_ps, reference_ps)
            j, k = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
            rows.append({"corner": key[0], "cell": key[1], "state": key[2], "output": key[3], "figure": figure,
                         "worst_ps": float(abs(candidate_ps[j, k] - reference_ps[j, k])),
                         "worst_ratio": float(ratio[j, k]), "worst_parameter": PARAMETERS[j],
                         "worst_point": list(row["points"][k]), "reference_ps": float(reference_ps[j, k]),
                         "pass": bool(ratio.max() <= 1.0)})
    return rows


# Corner probe: inv_8 at one point, first-order sigma from one-sigma shifts against a Monte Carlo
# on the same decks, at the three corners and at tt_025C_1v20

PROBE_POINT = (0.122, 0.023)
PROBE_DRAWS = 100
PROBE_EXTRA = {"name": "tt_025C_1v20", "vdd": 1.2, "like": "tt_025C_1v80"}


def probe_corners(data):
    corners = list(data["corners"])
    like = next(c for c in corners if c["name"] == PROBE_EXTRA["like"])
    corners.append({**like, "name": PROBE_EXTRA["name"], "vdd": PROBE_EXTRA["vdd"]})
    return corners


def probe_jobs(data, all_arcs, cell_name="inv_8"):
    jobs = []
    for corner in probe_corners(data):
        cell = corner["cells"][cell_name]
        state, wiring = next(iter(build.arc_states(all_arcs[cell_name]).items()))
        model = {"cell": cell_name, "state": state, "pin": wiring["pin"], "side": wiring["side"]}
        parts, metas = [], []
        for input_rising, output_rising in edges_of(all_arcs[cell_name], state):
            context, meta = edge_part(corner, cell, data["kit"], model, f"b{len(parts)}_", input_rising,
                                      output_rising, [(*PROBE_POINT, "probe")])
            parts.append(context)
            metas.append(meta)
        jobs.append(Job("probe", corner, data["kit"], parts, metas, "gear"))
    return jobs


def control_variate(delays, x, nominal, slopes):
    """Mean shift and sigma of a Monte Carlo with the first-order delay L = d0 + s . X as control
    variate: var = |s|^2 + var(D - L) + 2 cov(L, D - L), with the standard errors of both. The two
    draws of an antithetic pair (X, -X) are not independent, so the errors of paired draws come from
    the pair means."""
    delays, x, slopes = np.asarray(delays, dtype=float), np.asarray(x, dtype=float), np.asarray(slopes, dtype=float)
    count = delays.size
    if delays.shape != (count,) or x.shape != (count, len(PARAMETERS)) or slopes.shape != (len(PARAMETERS),):
        raise VariationError(f"{delays.shape} delays, {x.shape} draws and {slopes.shape} slopes do not match "
                             f"{len(PARAMETERS)} parameters")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(x)) and np.all(np.isfinite(slopes))
            and np.isfinite(nominal)):
        raise VariationError("a Monte Carlo delay, draw, slope or the nominal delay is not finite")
    paired = count % 2 == 0 and np.array_equal(x[1::2], -x[0::2])
    if (count // 2 if paired else count) < 2:
        raise VariationError(f"{count} draws: the standard errors need at least two independent samples")

    linear = nominal + x @ slopes
    rest = delays - linear
    centred_rest, centred_linear = rest - rest.mean(), linear - linear.mean()
    terms = centred_rest ** 2 + 2 * centred_linear * centred_rest
    variance = float(slopes @ slopes + terms.sum() / (count - 1))
    if variance <= 0:
        raise VariationError(f"Monte Carlo variance {variance:.3g} is not positive")
    sigma = np.sqrt(variance)
    mean_shift = float(rest.mean())

    # Standard errors
    if paired:
        terms, rest = 0.5 * (terms[0::2] + terms[1::2]), 0.5 * (rest[0::2] + rest[1::2])
    error = float(np.std(terms, ddof=1) / np.sqrt(terms.size) / (2 * sigma))
    return {"mean_shift": mean_shift, "sigma": float(sigma), "sigma_error": error,
            "mean_error": float(np.std(rest, ddof=1) / np.sqrt(rest.size))}


def probe_figures(nominal, shifts, draws_x, draws_d):
    """Figures (ps) of one probe edge from its nominal delay, its delays at unit_shifts() in that order
    and its delays at the draws: the slopes and first-order sigma, the Monte Carlo with the first-order
    delay as control variate, the quadratic terms of a fit and the draw furthest from first order."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (2 * len(PARAMETERS),):
        raise VariationError(f"{shifts.size} shift delays, expected {2 * len(PARAMETERS)} in unit_shifts order")
    draws_x, draws_d = np.asarray(draws_x, dtype=float), np.asarray(draws_d, dtype=float)
    pairs = shifts.reshape(len(PARAMETERS), 2)
    slopes = 0.5 * (pairs[:, 0] - pairs[:, 1])
    monte_carlo = control_variate(draws_d, draws_x, nominal, slopes)
    _, _, quadratic, _ = fit(draws_x, draws_d[:, None])
    rest = draws_d - (nominal + draws_x @ slopes)
    worst = int(np.argmax(np.abs(rest)))
    return {"delay_ps": float(nominal), "slopes_ps": slopes.tolist(), "quadratic_ps": quadratic[:, 0].tolist(),
            "worst_rest_ps": float(rest[worst]), "worst_rest_x": draws_x[worst].tolist(),
            "first_order_sigma_ps": float(np.sqrt(slopes @ slopes)),
            **{f"monte_carlo_{k}": v for k, v in monte_carlo.items()}}


def do_probe(workers=None):
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    jobs = probe_jobs(data, all_arcs)
    samples = np.vstack([np.zeros((1, len(PARAMETERS))), unit_shifts(), draws(PROBE_DRAWS, "probe")])
    roles = ["nominal"] + ["shift"] * len(unit_shifts()) + ["draw"] * PROBE_DRAWS
    listings = list_jobs(jobs, workers)
    entries = render_samples(jobs, listings, samples, spread(), roles)
    write_manifest("probe", entries)
    spice.run_all([entry["folder"] for entry in entries], workers=workers)

    corners = {corner["name"]: corner for corner in probe_corners(data)}
    rows = []
    for job in jobs:
        mine = [entry for entry in entries if entry["corner"] == job.corner["name"]]
        for part in job.metas:
            measured = [edge_results(entry["folder"], part, corners[entry["corner"]])[0]["delay"] for entry in mine]
            roles_of = [entry["role"] for entry in mine]
            nominal = measured[roles_of.index("nominal")]
            shifts = [d for d, r in zip(measured, roles_of) if r == "shift"]
            draws_x = np.array([entry["x"] for entry in mine if entry["role"] == "draw"])
            draws_d = np.array([d for d, r in zip(measured, roles_of) if r == "draw"])
            row = {"corner": job.corner["name"], "output": "rise" if part["output_rising"] else "fall",
                   **probe_figures(nominal, shifts, draws_x, draws_d)}
            rows.append(row)
            print(f"probe {row['corner']} output {row['output']}: delay {nominal:.1f} ps, first-order "
                  f"sigma {row['first_order_sigma_ps']:.2f} ps, Monte Carlo {row['monte_carlo_sigma']:.2f} "
                  f"+- {row['monte_carlo_sigma_error']:.2f} ps, mean shift {row['monte_carlo_mean_shift']:+.2f} ps")
    import datetime
    from .reports import commit
    result = {"date": datetime.date.today().isoformat(), "commit": commit(), "point": list(PROBE_POINT),
              "draws": PROBE_DRAWS, "seed": SEEDS["probe"], "spread_3sigma": spread(), "rows": rows}
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "corner_probe.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# Cost of one sample deck against the model parse and a direct sweep of the same table points

def do_cost(items, cores):
    """Per model of the statistics sample, on its own core from `cores`: a deck that only loads the
    models and the cell, one sample deck of the sample setting, one of the reference setting and the
    direct transients of every table point, each run alone."""
    from concurrent.futures import ThreadPoolExecutor
    from . import cost as cost_module
    from .timing import time_deck
    data = corners_module.load(build.BUILD / "corners.json")
    all_arcs = build.load_arcs()
    cases = []
    for corner_name, models in selected_models(data, all_arcs, items).items():
        corner = next(c for c in data["corners"] if c["name"] == corner_name)
        for model in models:
            cases.append((corner, model))
    if len(cores) < len(cases):
        raise VariationError(f"{len(cases)} models to time and {len(cores)} cores named")
    x = draws(2, "fit")[0]

    def deck_of(corner, model, setting_name):
        cell = corner["cells"][model["cell"]]
        context, meta = model_part(corner, cell, data["kit"], model, "b0_", SETTINGS[setting_name])
        job = Job("cost", corner, data["kit"], [context], [meta], SETTINGS[setting_name]["method"])
        listing = list_jobs([job])[0]
        lines = altermod_lines(listing["instances"], listing["model_values"], x, spread())
        return job.text("sample", notes=[x_note(x)], altermod=lines)

    def measure(case, core):
        corner, model = case
        cell = corner["cells"][model["cell"]]
        state = {"pin": model["pin"], "side": model["side"]}
        load = spice.render("load.sp.j2", **csm.common_context(corner, cell, data["kit"], model["pin"], model["side"]))
        direct, points = cost_module.direct_decks(corner, cell, data["kit"], state, cell["grids"]["cell_rise"])
        row = {"corner": corner["name"], "cell": model["cell"], "state": model["state"], "nodes": model["nodes"],
               "core": core, "points": points,
               "load_s": time_deck(load, cores=core)["wall_s"],
               "sample_s": time_deck(deck_of(corner, model, "sample"), cores=core)["wall_s"],
               "reference_s": time_deck(deck_of(corner, model, "reference"), cores=core)["wall_s"],
               "direct_s": sum(time_deck(text, cores=core)["wall_s"] for text in direct)}
        print(f"cost {row['corner']} {row['cell']} {row['state']} on core {core}: load {row['load_s']} s, sample "
              f"{row['sample_s']} s, reference {row['reference_s']} s, direct sweep of {points} points "
              f"{row['direct_s']:.1f} s", flush=True)
        return row

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        rows = list(pool.map(measure, cases, cores[:len(cases)]))
    import datetime
    from .reports import commit
    result = {"date": datetime.date.today().isoformat(), "commit": commit(), "rows": rows}
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "variation_cost.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
