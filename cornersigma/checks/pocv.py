import re
import shutil
import subprocess
from pathlib import Path

STA_SCRIPT = Path("sta/pocv.tcl")
QUANTILE = 3

_MARK = re.compile(r"^path (rise|fall)$")
_END = re.compile(r"^out \(output\)\s+INF\s+(-?[0-9.]+)\s+INF \(MET\)$")
_QUIET = [re.compile(p) for p in (r"^\s*$", r"^-+$", r"^max_delay/setup group unconstrained$",
                                   r"^\s*Required\s+Actual\s*$", r"^Endpoint\s+Delay\s+Delay\s+Slack\s*$")]
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.I)


class PocvError(RuntimeError):
    pass


def netlist(cell_name, input_pin, output_pin, side=None):
    """One instance from port in to port out, its other inputs tied by constants."""
    ties = "".join(f", .{pin}(1'b{value})" for pin, value in (side or {}).items())
    return (f"module top (in, out);\n  input in;\n  output out;\n"
            f"  {cell_name} u1 (.{input_pin}(in), .{output_pin}(out){ties});\nendmodule\n")


def parse_report(log):
    """{input edge: arrival (ns)} from a log of sta/pocv.tcl; a warning, an error or a line it cannot
    place fails, and so does an edge reported twice or not at all."""
    problems = [line.strip() for line in log.splitlines() if _PROBLEM.match(line)]
    if problems:
        raise PocvError("OpenSTA: " + "; ".join(problems[:3]))
    found, edge = {}, None
    for number, line in enumerate(log.splitlines(), 1):
        mark = _MARK.match(line.strip())
        if mark:
            edge = mark.group(1)
            if edge in found:
                raise PocvError(f"OpenSTA report line {number}: edge {edge} reported twice")
            found[edge] = None
            continue
        if any(pattern.match(line) for pattern in _QUIET):
            continue
        end = _END.match(line.strip())
        if end and edge is not None and found[edge] is None:
            found[edge] = float(end.group(1))
            continue
        raise PocvError(f"OpenSTA report line {number}: '{line.strip()}' is not understood")
    missing = [name for name in ("rise", "fall") if found.get(name) is None]
    if missing:
        raise PocvError(f"OpenSTA reported no arrival for input {', '.join(missing)}")
    return found


def arrivals(library, cell_name, input_pin, output_pin, slew, load, pocv, folder, side=None, sta="sta",
             script=STA_SCRIPT, quantile=QUANTILE):
    folder = Path(folder)
    if shutil.which(sta) is None:
        raise PocvError(f"{sta} not found on PATH")
    for path, what in ((script, "OpenSTA script"), (library, "library")):
        if not Path(path).is_file():
            raise PocvError(f"{path}: {what} missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(netlist(cell_name, input_pin, output_pin, side))
    name = f"pocv_{int(bool(pocv))}"
    (folder / f"{name}.tcl").write_text("\n".join([
        f"set library {{{Path(library).resolve()}}}", f"set netlist {{{(folder / 'top.v').resolve()}}}",
        "set top top", f"set slew {slew:.9g}", f"set load {load:.9g}", f"set pocv {int(bool(pocv))}",
        f"set quantile {quantile:g}", f"source {{{Path(script).resolve()}}}"]) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(log)
    if result.returncode != 0:
        raise PocvError(f"OpenSTA exited with {result.returncode} (see {folder / name}.txt)")
    return parse_report(log)


def sigma_used(library, cell_name, input_pin, output_pin, slew, load, folder, side=None, sta="sta"):
    """The delay sigma (ns) that OpenSTA applies on each input edge: the arrival with POCV on, at the
    quantile, less the arrival without it, over the quantile."""
    nominal = arrivals(library, cell_name, input_pin, output_pin, slew, load, False, folder, side, sta)
    spread = arrivals(library, cell_name, input_pin, output_pin, slew, load, True, folder, side, sta)
    return {edge: (spread[edge] - nominal[edge]) / QUANTILE for edge in ("rise", "fall")}
