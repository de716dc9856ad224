import datetime
import json
import zipfile

import numpy as np

from .. import build, corners as corners_module, pending, reports
from .. import variation
from ..variation import PARAMETERS, VariationError

PERCENT = 5.0
PICOSECONDS = 0.2


def fitted_for(all_arcs, corner_name, cell_name, state, output_rising):
    """The fitted model that the build solves for one arc-state and output edge."""
    for arc in all_arcs[cell_name]["arcs"]:
        for index, side in enumerate(arc["side_states"]):
            if build.state_name(arc["related_pin"], side) != state:
                continue
            nodes = build.state_nodes(arc, index, corner_name, "rise" if output_rising else "fall")
            path = variation.fitted_path(corner_name, cell_name, state, nodes)
            if not path.is_file():
                raise VariationError(f"{path} missing: fit the statistics sample first")
            try:
                return dict(np.load(path)), nodes
            except (OSError, ValueError, zipfile.BadZipFile) as exc:
                raise VariationError(f"{path} is not a fitted model: {exc}") from None
    raise VariationError(f"{cell_name} has no arc-state {state}")


def judge(model, direct):
    """Rows of one arc-state and edge: each parameter's sensitivity from the fitted model against
    the direct transients, within 5% or 0.2 ps, whichever is larger."""
    miss = variation.sensitivity_miss(model, direct, PERCENT, PICOSECONDS)
    return [{"parameter": name, "model_ps": float(m), "direct_ps": float(d), "ratio": float(r), "pass": bool(r <= 1)}
            for name, m, d, r in zip(PARAMETERS, model, direct, miss, strict=True)]


def verdict(passed, listed):
    """Whether an arc-state edge leaves the check passing, and what to print: a listed miss is
    printed and passes, and a listed edge that passes fails until its row is removed."""
    return {(True, False): (True, ""), (False, False): (False, "FAIL"),
            (False, True): (True, "miss, listed in signoff/pending"),
            (True, True): (False, "FAIL: passes, but signoff/pending lists it")}[(bool(passed), bool(listed))]


def main():
    try:
        data = corners_module.load(build.BUILD / "corners.json")
        all_arcs = build.load_arcs()
        listed = pending.listed_variation(pending.read())
        direct = variation.direct_sensitivities()
        run_commit = reports.commit()
    except (VariationError, pending.PendingError, reports.ReportError, OSError, KeyError, ValueError) as exc:
        print(f"sensitivity FAIL: {exc}")
        return False
    if not direct:
        print("sensitivity FAIL: no direct transients to compare with")
        return False
    corners = {corner["name"]: corner for corner in data["corners"]}
    rows, ok = [], True
    for (corner_name, cell_name, state, input_edge), found in sorted(direct.items()):
        part = found["part"]
        try:
            if corner_name not in corners:
                raise VariationError(f"corner {corner_name} is not in this build")
            fitted, nodes = fitted_for(all_arcs, corner_name, cell_name, state, part["output_rising"])
            points = [tuple(p[:2]) for p in part["points"]]
            model, _ = variation.solver_sensitivities(fitted, corners[corner_name], points, part["input_rising"],
                                                      part["output_rising"])
            judged = judge(model[:, 0], found["delay"][:, 0])
        except (VariationError, OSError, RuntimeError, KeyError, ValueError) as exc:
            print(f"sensitivity FAIL: {corner_name} {cell_name} {state} input {input_edge}: {exc}")
            ok = False
            continue
        output = "rise" if part["output_rising"] else "fall"
        passed = all(row["pass"] for row in judged)
        is_listed = (cell_name, corner_name, state, output) in listed
        good, words = verdict(passed, is_listed)
        ok &= good
        rows.append({"corner": corner_name, "cell": cell_name, "state": state, "nodes": nodes,
                     "input": input_edge, "output": output, "slew": points[0][0], "load": points[0][1],
                     "listed": is_listed, "parameters": judged})
        print(f"{corner_name} {cell_name} {state} output {output}: "
              + ", ".join(f"{r['parameter']} {r['model_ps']:+.3f}/{r['direct_ps']:+.3f} ps" for r in judged)
              + (f"  {words}" if words else ""))
    (build.BUILD / "reports").mkdir(parents=True, exist_ok=True)
    (build.BUILD / "reports" / "sensitivity.json").write_text(json.dumps(
        {"date": datetime.date.today().isoformat(), "commit": run_commit, "percent": PERCENT,
         "picoseconds": PICOSECONDS, "rows": rows}, indent=1) + "\n")
    print(f"sensitivity {'PASS' if ok else 'FAIL'}: {len(rows)} arc-state edges, fitted model through the "
          f"solver against direct transients at plus and minus one sigma, within {PERCENT:g}% or {PICOSECONDS:g} ps")
    return ok
