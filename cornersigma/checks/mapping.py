import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from .. import arcs, build, corners as corners_module, liberty, pending, reports
from .holdout import judge_class

DESIGNS = Path("tests/cases/mapping")
STA_SCRIPT = Path("sta/mapping.tcl")
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.005
PATHS = 3

# ABC's scorr prints this for every network without latches. It is the first step of the
# script that Yosys runs for -liberty and says nothing about the library or the mapping.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

_STAT_CELL = re.compile(r"^\s+(\d+)\s+(?:[-0-9.eE+]+\s+)?(\S+)$")
_STA_PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.I)
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")
_QUOTED = re.compile(r'"([^"]*)"')


class MappingError(RuntimeError):
    pass


class YosysFailed(MappingError):
    """Yosys ran and exited non-zero; the log is kept so that a pending row's refusal can be looked up."""

    def __init__(self, message, log):
        super().__init__(message)
        self.log = log


# Library

def truth_table(function, inputs):
    tree = arcs.parse_function(function, inputs)
    return tuple(arcs.evaluate(tree, dict(zip(inputs, values)))
                 for values in itertools.product((0, 1), repeat=len(inputs)))


def library_cells(path):
    """Cells of a Liberty file with one output and a function, with the truth table of that function."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: library missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as exc:
        raise MappingError(f"{path}: unreadable Liberty: {exc}") from exc
    cells = []
    for group in library.get_groups("cell"):
        pins = group.get_groups("pin")
        inputs = sorted(str(p.args[0]).strip('"') for p in pins if str(p.get("direction")).strip('"') == "input")
        outputs = [p for p in pins if str(p.get("direction")).strip('"') == "output"]
        if len(outputs) != 1 or outputs[0].get("function") is None:
            continue
        function = str(outputs[0].get("function")).strip('"')
        try:
            table = truth_table(function, inputs)
        except arcs.ArcError as exc:
            raise MappingError(f"{path}: cell {group.args[0]}: {exc}") from None
        cells.append({"name": str(group.args[0]).strip('"'), "inputs": inputs, "function": function,
                      "table": table})
    return cells


def is_inverter(cell):
    return len(cell["inputs"]) == 1 and cell["table"] == (1, 0)


def is_buffer(cell):
    return len(cell["inputs"]) == 1 and cell["table"] == (0, 1)


# AND, NAND, OR and NOR over inputs in product order
TWO_INPUT_GATES = {(0, 0, 0, 1), (1, 1, 1, 0), (0, 1, 1, 1), (1, 0, 0, 0)}


def is_two_input_gate(cell):
    return len(cell["inputs"]) == 2 and cell["table"] in TWO_INPUT_GATES


# What ABC 1.01 in Yosys 0.69 was seen to need. Without a buffer it refuses the library
# ("Library with only N cell classes cannot be used"), and with a buffer but none of the
# four two-input gates it stops on an assertion in Nf_ManCutMatch.
NEEDS = [
    (is_inverter, "the library has no inverter, and ABC cannot map without one"),
    (is_buffer, "the library has no buffer, and ABC refuses a library without one"),
    (is_two_input_gate, "the library has no two-input AND, NAND, OR or NOR, and ABC stops on an assertion "
                        "without one"),
]


def precheck(cells, path):
    if not cells:
        raise MappingError(f"{path}: the library holds no cell with a logic function, so nothing can be mapped")
    missing = [reason for found, reason in NEEDS if not any(found(cell) for cell in cells)]
    if missing:
        raise MappingError(f"{path}: {'; '.join(missing)} "
                           f"(cells: {', '.join(cell['name'] for cell in cells)})")


# Yosys

def yosys_script(design, top, library, netlist):
    return "\n".join([
        f"read_verilog {design}",
        f"synth -top {top} -flatten",
        f"abc -liberty {library}",
        "opt_clean",
        f"stat -liberty {library}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]) + "\n"


def yosys_problems(log):
    """Warning lines of a Yosys log, less ABC's note on combinational networks."""
    return [line for line in log.splitlines()
            if ("Warning" in line and line.strip() != ABC_COMBINATIONAL
                and (line.startswith("Warning") or line.startswith("ABC: Warning")))]


def stat_cells(log):
    """Cell counts by type from the last statistics that Yosys printed."""
    start = log.rfind("Printing statistics")
    if start < 0:
        raise MappingError("Yosys printed no statistics")
    counts = {}
    for line in log[start:].splitlines():
        match = _STAT_CELL.match(line)
        if match and not match.group(2).endswith(("wires", "bits", "ports", "cells")):
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
        elif "Chip area" in line or line.startswith("End of script"):
            break
    return counts


def judge_counts(counts, cells, design, library):
    names = {cell["name"] for cell in cells}
    unmapped = sorted(kind for kind in counts if kind not in names)
    if unmapped:
        raise MappingError(f"{design}: cells not in {library} remain after mapping: {', '.join(unmapped)}")
    if not counts:
        raise MappingError(f"{design}: the design maps to no cell of {library}")
    return counts


def run_yosys(design, top, library, folder, cells, yosys="yosys"):
    folder = Path(folder)
    if shutil.which(yosys) is None:
        raise MappingError(f"{yosys} not found on PATH")
    netlist = folder / "mapped.v"
    netlist.unlink(missing_ok=True)

    # ABC reads its commands through readline, which hangs under TERM=dumb once a command
    # passes 80 characters, so Yosys runs in a folder with a short path on copies with short
    # names. The folder also keeps Yosys's Liberty cache apart from other runs.
    scratch = Path(tempfile.mkdtemp(prefix="cs-yosys-", dir="/tmp"))
    try:
        shutil.copyfile(design, scratch / "design.v")
        shutil.copyfile(library, scratch / "cells.lib")
        script = yosys_script("design.v", top, "cells.lib", "mapped.v")
        (scratch / "map.ys").write_text(script)
        (folder / "map.ys").write_text(script)
        result = subprocess.run([yosys, "-s", "map.ys"], cwd=scratch, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env={**os.environ, "TMPDIR": str(scratch)})
        if (scratch / "mapped.v").is_file():
            shutil.copyfile(scratch / "mapped.v", netlist)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)
    if result.returncode != 0:
        errors = [line.strip() for line in log.splitlines()
                  if line.startswith("ERROR") or "Error:" in line or "cell classes" in line]
        if result.returncode < 0:
            raise MappingError(f"Yosys was killed by signal {-result.returncode} while mapping {Path(design).name}")
        raise YosysFailed(f"Yosys could not map {Path(design).name} with {Path(library).name}: "
                          + "; ".join(errors[-3:] or [f"exit {result.returncode}"]), log)
    problems = yosys_problems(log)
    if problems:
        raise MappingError(f"Yosys warned while mapping {Path(design).name}: " + "; ".join(problems[:3]))
    counts = judge_counts(stat_cells(log), cells, Path(design).name, Path(library).name)
    if not netlist.is_file():
        raise MappingError(f"{netlist}: Yosys wrote no netlist")
    return counts


# OpenSTA

def sta_driver(library, netlist, top, script=STA_SCRIPT):
    return "\n".join([
        f"set library {{{Path(library).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {top}",
        f"set input_slew {INPUT_SLEW_NS}",
        f"set output_load {OUTPUT_LOAD_PF}",
        f"set paths {PATHS}",
        f"source {{{Path(script).resolve()}}}",
    ]) + "\n"


def sta_result(log):
    """Worst arrival (ns) of the reported paths; fails on any warning or error, or on no path."""
    problems = [line.strip() for line in log.splitlines() if _STA_PROBLEM.match(line)]
    if problems:
        raise MappingError("OpenSTA: " + "; ".join(problems[:3]))
    paths = sum(1 for line in log.splitlines() if line.startswith("Startpoint:"))
    arrivals = [float(m.group(1)) for m in map(_ARRIVAL.match, log.splitlines()) if m]
    if not paths or not arrivals:
        raise MappingError("OpenSTA reported no path")
    return max(arrivals), paths


def run_sta(library, netlist, top, folder, sta="sta", script=STA_SCRIPT):
    folder = Path(folder)
    if shutil.which(sta) is None:
        raise MappingError(f"{sta} not found on PATH")
    if not Path(script).is_file():
        raise MappingError(f"{script}: OpenSTA script missing")
    (folder / "sta.tcl").write_text(sta_driver(library, netlist, top, script))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    if result.returncode != 0:
        raise MappingError(f"OpenSTA exited with {result.returncode} (see {folder / 'sta.log'})")
    return sta_result(log)


# Check

def map_design(design, library, folder, yosys="yosys", sta="sta"):
    design, library = Path(design), Path(library)

    # Both tools are looked up first, so that a missing sta is not hidden behind a refusal from Yosys
    for tool in (yosys, sta):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} not found on PATH")
    if not STA_SCRIPT.is_file():
        raise MappingError(f"{STA_SCRIPT}: OpenSTA script missing")
    if not design.is_file():
        raise MappingError(f"{design}: design missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = library_cells(library)
    precheck(cells, library)
    counts = run_yosys(design, design.stem, library, folder, cells, yosys)
    arrival, paths = run_sta(library, folder / "mapped.v", design.stem, folder, sta)
    return {"cells": counts, "arrival_ns": arrival, "paths": paths}


def designs(root=DESIGNS):
    found = sorted(Path(root).glob("*.v"))
    if not found:
        raise MappingError(f"{root}: no design to map")
    return found


# Pending rows

def refusal(row):
    """The ABC message that a pending row quotes in its reason. The row covers that refusal and nothing else."""
    quoted = _QUOTED.findall(row["reason"])
    if len(quoted) != 1 or not quoted[0].strip():
        raise MappingError(f"pending row {row['key']} must quote exactly one refusal in double quotes, "
                           f"and it quotes {len(quoted)}")
    return quoted[0]


def judge(row, error):
    """Verdict of one design at one corner: (verdict, good, note). A listed design is a listed miss only
    when Yosys exited non-zero with its row's quoted refusal in the log."""
    if row is None or error is None:
        verdict, good = judge_class(row is not None, error is None)
        return verdict, good, ""
    try:
        quoted = refusal(row)
    except MappingError as exc:
        return "FAIL", False, str(exc)
    # The quote must be a whole line of the log, so that a row quoting "ERROR" or "cell classes"
    # does not cover every failure
    lines = {line.strip().rstrip(".") for line in error.log.splitlines()} if isinstance(error, YosysFailed) else set()
    if quoted.strip().rstrip(".") in lines:
        verdict, good = judge_class(True, False)
        return verdict, good, ""
    return "FAIL", False, f"pending row {row['key']} covers only \"{quoted}\""


def library_record(path):
    path = Path(path)
    digest = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
    return {"path": str(path), "sha256": digest}


def main(build_folder=build.BUILD, pending_path=pending.PENDING, yosys="yosys", sta="sta"):
    build_folder = Path(build_folder)
    commit = reports.commit()
    data = corners_module.load(build_folder / "corners.json")
    rows = {row["key"]: row for row in pending.read(pending_path)}
    results, libraries, ok = [], {}, True
    for corner in data["corners"]:
        library = build_folder / "lib" / f"{liberty.library_name(corner)}.lib"
        libraries[corner["name"]] = library_record(library)
        for design in designs():
            folder = build_folder / "mapping" / corner["name"] / design.stem
            try:
                found, error = map_design(design, library, folder, yosys, sta), None
                reason = (", ".join(f"{n} {name}" for name, n in sorted(found["cells"].items()))
                          + f"; worst arrival {found['arrival_ns']:.4f} ns over {found['paths']} paths")
            except MappingError as exc:
                found, error, reason = None, exc, str(exc)
            verdict, good, note = judge(rows.get(f"cornersigma-mapping:{design.stem}/{corner['name']}"), error)
            if note:
                reason = f"{reason}; {note}"
            ok &= good
            results.append({"design": design.stem, "corner": corner["name"], "library": str(library),
                            "verdict": verdict, "result": found, "reason": reason})
            print(f"  {design.stem:6s} {corner['name']:14s} {verdict}: {reason}")
    folder = build_folder / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    report = {"commit": commit, "libraries": libraries, "results": results}
    (folder / "mapping.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"mapping {'PASS' if ok else 'FAIL'}")
    return ok
