import datetime
import json
import re
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from .. import build, corners as corners_module, kit, liberty, reports, spice
from ..nldm import lookup
from ..waveform import crossings, input_edge, pwl_text
from .holdout import HoldoutError, liberty_groups

CHAINS = Path("tests/cases/paths/chains.toml")
STA_SCRIPT = Path("sta/paths.tcl")
SPEC = Path("cornersigma/spec.toml")
KIT_PREFIX = "sky130_fd_sc_hd__"
MIN_STAGES, MAX_STAGES = 1, 8
EDGE_START = 20e-12

# ngspice's largest step. At ff_100C_1v20 the arrivals at 4 ps were within 0.21 ps (0.02%) of a
# run at 0.5 ps, in a quarter of its time.
MAX_STEP = 4e-12

# Settled means within this share of the swing from the rail, before the falling input and at the stop
SETTLED = 0.02


class PathsError(RuntimeError):
    pass


def number(value, what):
    """A TOML number, finite; a boolean or a string is refused rather than read as 1, 0 or its text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise PathsError(f"{what} = {value!r} is not a finite number")
    return float(value)


def _figures(path):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"{path}: specification figures missing")
    with open(path, "rb") as handle:
        figures = tomllib.load(handle)
    if "error_pct" not in figures.get("paths", {}):
        raise PathsError(f"{path}: [paths] has no error_pct")
    return figures["paths"]


def bound(path=SPEC):
    """Percent error allowed on a path delay, from the specification's figures."""
    value = number(_figures(path)["error_pct"], f"{path}: [paths] error_pct")
    if not value > 0:
        raise PathsError(f"{path}: [paths] error_pct = {value} is not positive")
    return value


def bounds(path=SPEC):
    """{"path": the specification's percent, "end_on_pins": the wider percent of the path edges that end on
    a net of gate pins}. A wider bound lies between the specification's and twice it."""
    figures, base = _figures(path), bound(path)
    if "end_on_pins_error_pct" not in figures:
        raise PathsError(f"{path}: [paths] has no end_on_pins_error_pct")
    wider = number(figures["end_on_pins_error_pct"], f"{path}: [paths] end_on_pins_error_pct")
    if not base <= wider <= 2 * base:
        raise PathsError(f"{path}: [paths] end_on_pins_error_pct = {wider:g} lies outside {base:g} to {2 * base:g}")
    return {"path": base, "end_on_pins": wider}


def ends_on_pins(chain):
    """True where the chain's last net carries gate pins of the fan-out."""
    return any(item["net"] == len(chain["stages"]) for item in chain.get("fanout", []))


def row_bound(chain, limits):
    return limits["end_on_pins"] if ends_on_pins(chain) else limits["path"]


# Chains

_SIDE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([01])$")


def parse_stage(text):
    words = str(text).split()
    if len(words) < 2:
        raise PathsError(f"stage '{text}' needs a cell and a pin")
    side = {}
    for word in words[2:]:
        match = _SIDE.match(word)
        if match is None:
            raise PathsError(f"stage '{text}': side input '{word}' is not PIN=0 or PIN=1")
        if match.group(1) in side or match.group(1) == words[1]:
            raise PathsError(f"stage '{text}' sets {match.group(1)} twice")
        side[match.group(1)] = int(match.group(2))
    return {"cell": words[0], "pin": words[1], "side": side}


def load_chains(path=CHAINS):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"{path}: chain list missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise PathsError(f"{path}: {exc}") from None
    chains, names = [], set()
    keys = {"name", "slew_ns", "wire_ff", "end_ff", "stages", "fanout"}
    for index, entry in enumerate(data.get("chain", []), 1):
        where = f"{path}: chain {index}"
        unknown = sorted(set(entry) - keys)
        if unknown:
            raise PathsError(f"{where}: unknown key {', '.join(unknown)}")
        try:
            name = str(entry["name"])
            chain = {"name": name, **{key: number(entry[key], f"{where} {key}") for key in ("slew_ns", "end_ff")},
                     "stages": [parse_stage(s) for s in entry["stages"]]}
            chain["wire_ff"] = parse_wires(entry["wire_ff"], len(chain["stages"]), where)
            chain["fanout"] = [parse_fanout(item, len(chain["stages"]), f"{where} fanout {k}")
                               for k, item in enumerate(entry.get("fanout", []), 1)]
        except KeyError as exc:
            raise PathsError(f"{where} has no {exc.args[0]}") from None
        except TypeError as exc:
            raise PathsError(f"{where}: {exc}") from None
        if not re.fullmatch(r"[a-z][a-z0-9]*", name) or name in names:
            raise PathsError(f"{where}: name '{name}' is not a new lower-case identifier")
        if not MIN_STAGES <= len(chain["stages"]) <= MAX_STAGES:
            raise PathsError(f"{where} has {len(chain['stages'])} stages, not {MIN_STAGES} to {MAX_STAGES}")
        ends_on_pins = any(item["net"] == len(chain["stages"]) for item in chain["fanout"])
        if not chain["slew_ns"] > 0 or min(wires_ff(chain), default=0) < 0 or chain["end_ff"] < 0:
            raise PathsError(f"{where}: the slew must be positive and the loads not negative")
        if not chain["end_ff"] > 0 and not ends_on_pins:
            raise PathsError(f"{where}: the last net carries neither an end load nor gate pins")
        names.add(name)
        chains.append(chain)
    if not chains:
        raise PathsError(f"{path}: no chain")
    return chains


def parse_wires(value, count, where):
    """wire_ff: one load for every internal net, or a list with one load for each of the count - 1
    internal nets in order."""
    if isinstance(value, list):
        if len(value) != count - 1:
            raise PathsError(f"{where}: wire_ff lists {len(value)} loads for {count - 1} internal nets")
        return [number(item, f"{where} wire_ff {k}") for k, item in enumerate(value, 1)]
    return number(value, f"{where} wire_ff")


def wires_ff(chain):
    """The wire load (fF) of each internal net of a chain, in order."""
    value = chain["wire_ff"]
    return list(value) if isinstance(value, list) else [value] * (len(chain["stages"]) - 1)


def show_wires(chain):
    value = chain["wire_ff"]
    return " / ".join(f"{ff:g}" for ff in value) + " fF" if isinstance(value, list) else f"{value:g} fF"


def parse_fanout(entry, count, where):
    """Gate pins hung on the output net of stage `net` (1 to the chain's stage count) beside the
    chain's own next stage: `count` gates, each a stage string, with load_ff behind each output."""
    if not isinstance(entry, dict):
        raise PathsError(f"{where} is not a table")
    unknown = sorted(set(entry) - {"net", "gate", "count", "load_ff"})
    if unknown:
        raise PathsError(f"{where}: unknown key {', '.join(unknown)}")
    net, number_of = entry["net"], entry["count"]
    for key, value in (("net", net), ("count", number_of)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise PathsError(f"{where}: {key} = {value!r} is not a whole number")
    if not 1 <= net <= count:
        raise PathsError(f"{where}: net {net} is not the output of one of the {count} stages")
    if number_of < 1:
        raise PathsError(f"{where}: count {number_of} is not positive")
    load = number(entry["load_ff"], f"{where} load_ff")
    if load < 0:
        raise PathsError(f"{where}: load_ff {load:g} is negative")
    return {"net": net, "gate": parse_stage(entry["gate"]), "count": number_of, "load_ff": load}


def fanout_gates(chain):
    """Each fan-out gate of a chain: instance, gate, input net and output net."""
    chain_nets, found = nets(chain), []
    for item in chain.get("fanout", []):
        for _ in range(item["count"]):
            name = f"{chain['name']}_x{len(found) + 1}"
            found.append({"instance": name, "gate": item["gate"], "net": chain_nets[item["net"]],
                          "output": f"{name}_y", "load_ff": item["load_ff"], "stage": item["net"]})
    return found


def describe_fanout(chain):
    words = []
    for item in chain.get("fanout", []):
        where = "the end" if item["net"] == len(chain["stages"]) else f"stage {item['net']}'s output"
        words.append(f"{item['count']} x {describe(item['gate'])} on {where}, {item['load_ff']:g} fF behind each")
    return "; ".join(words) if words else "none"


def arc_state_entries(arcs_data):
    """(cell, pin, side items), side state, timing sense and `when` of every written arc-state."""
    for cell in arcs_data:
        short = cell["cell"].removeprefix(KIT_PREFIX)
        for arc in cell["arcs"]:
            for side, when in zip(arc["side_states"], arc["whens"]):
                yield (short, arc["related_pin"], tuple(sorted(side.items()))), side, arc["timing_sense"], when


def written_states(arcs_data):
    """Arc-states of every written cell: {(cell, pin, side items): timing sense}."""
    states = {}
    for key, side, sense, _ in arc_state_entries(arcs_data):
        if states.setdefault(key, sense) != sense:
            raise PathsError(f"{describe({'cell': key[0], 'pin': key[1], 'side': side})} is written with two senses")
    return states


def fanout_senses(chains, arcs_data):
    """Timing sense of every fan-out gate, by instance; fails on a gate that is not a written arc-state."""
    states, result = written_states(arcs_data), {}
    for chain in chains:
        for gate in fanout_gates(chain):
            sense = states.get(stage_key(gate["gate"]))
            if sense not in ("positive_unate", "negative_unate"):
                raise PathsError(f"chain {chain['name']}: fan-out gate {describe(gate['gate'])} is "
                                 + ("not a written arc-state" if sense is None else sense))
            result[gate["instance"]] = sense
    return result


def stage_key(stage):
    return (stage["cell"], stage["pin"], tuple(sorted(stage["side"].items())))


def senses(chains, arcs_data):
    """Timing sense of every stage; fails on a stage that is not a written arc-state and on a written
    arc-state that no chain uses."""
    states = written_states(arcs_data)
    used, result = set(), {}
    for chain in chains:
        found = []
        for stage in chain["stages"]:
            key = stage_key(stage)
            if key not in states:
                raise PathsError(f"chain {chain['name']}: {describe(stage)} is not a written arc-state")
            if states[key] not in ("positive_unate", "negative_unate"):
                raise PathsError(f"chain {chain['name']}: {describe(stage)} is {states[key]}")
            used.add(key)
            found.append(states[key])
        result[chain["name"]] = found
    unused = sorted(set(states) - used)
    if unused:
        raise PathsError("no chain uses " + ", ".join(describe({"cell": c, "pin": p, "side": dict(s)})
                                                        for c, p, s in unused))
    return result


def describe(stage):
    side = " ".join(f"{pin}={value}" for pin, value in stage["side"].items())
    return f"{stage['cell']} {stage['pin']}" + (f" ({side})" if side else "")


def edges(chain_senses, input_rising):
    """Rising (True) or falling edge at the chain's input and at each stage's output."""
    found = [input_rising]
    for sense in chain_senses:
        found.append(found[-1] if sense == "positive_unate" else not found[-1])
    return found


def nets(chain):
    name = chain["name"]
    return [f"{name}_in"] + [f"{name}_n{k}" for k in range(1, len(chain["stages"]))] + [f"{name}_out"]


def instance(chain, k):
    return f"{chain['name']}_u{k + 1}"


def output_pin(cells, stage):
    outputs = [p["name"] for p in cells[stage["cell"]]["pins"] if p["direction"] == "output"]
    if len(outputs) != 1:
        raise PathsError(f"{stage['cell']} has {len(outputs)} outputs")
    return outputs[0]


def input_pins(cells, stage):
    return [p["name"] for p in cells[stage["cell"]]["pins"] if p["direction"] == "input"]


# Netlists

def verilog(chains, cells, top="paths", source=CHAINS):
    """One module holding every chain; side inputs are tied by Verilog constants."""
    ports = [net for chain in chains for net in (nets(chain)[0], nets(chain)[-1])]
    lines = [f"// Generated by cornersigma (python -m cornersigma paths) from {source}",
             f"module {top} ({', '.join(ports)});"]
    for chain in chains:
        chain_nets = nets(chain)
        lines.append(f"  input {chain_nets[0]};")
        lines.append(f"  output {chain_nets[-1]};")
        wires = chain_nets[1:-1] + [gate["output"] for gate in fanout_gates(chain)]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
    for chain in chains:
        chain_nets = nets(chain)
        gates = [(instance(chain, k), stage, chain_nets[k], chain_nets[k + 1])
                 for k, stage in enumerate(chain["stages"])]
        gates += [(gate["instance"], gate["gate"], gate["net"], gate["output"]) for gate in fanout_gates(chain)]
        for name, stage, net_in, net_out in gates:
            connections = []
            for pin in input_pins(cells, stage):
                if pin == stage["pin"]:
                    connections.append(f".{pin}({net_in})")
                elif pin in stage["side"]:
                    connections.append(f".{pin}(1'b{stage['side'][pin]})")
                else:
                    raise PathsError(f"chain {chain['name']}: {describe(stage)} leaves input {pin} open")
            connections.append(f".{output_pin(cells, stage)}({net_out})")
            lines.append(f"  {cells[stage['cell']]['name']} {name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def loads(chains):
    """Wire loads (pF) on the internal nets and behind the fan-out gates, and the end loads on the
    output ports."""
    wire, end = {}, {}
    for chain in chains:
        chain_nets = nets(chain)
        for net, ff in zip(chain_nets[1:-1], wires_ff(chain)):
            wire[net] = ff * 1e-3
        for gate in fanout_gates(chain):
            if gate["load_ff"] > 0:
                wire[gate["output"]] = gate["load_ff"] * 1e-3
        end[chain_nets[-1]] = chain["end_ff"] * 1e-3
    return wire, end


# OpenSTA

def tcl_dict(pairs):
    return " ".join(f"{key} {value:.6g}" for key, value in pairs.items())


def sta_driver(library, netlist, chains, script=STA_SCRIPT, top="paths"):
    wire, end = loads(chains)
    return "\n".join([
        f"set library {{{Path(library).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {top}",
        f"set chains {{{' '.join(chain['name'] for chain in chains)}}}",
        f"set slews {{{tcl_dict({nets(c)[0]: c['slew_ns'] for c in chains})}}}",
        f"set wire_loads {{{tcl_dict(wire)}}}",
        f"set end_loads {{{tcl_dict(end)}}}",
        f"source {{{Path(script).resolve()}}}",
    ]) + "\n"


_MARK = re.compile(r"^path (\S+) (rise|fall)$")
_HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
_PIN_LINE = re.compile(r"^(.*?)\s([v^])\s+(\S+)\s+\((\S+)\)\s*$")
_EXTERNAL = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+input external delay\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.I)
_QUIET = [re.compile(p) for p in (r"^\s*$", r"^-+$", r"^Startpoint: ", r"^Endpoint: ", r"^Path Group: ",
                                   r"^Path Type: max$", r"^\(Path is unconstrained\)$")]


def _columns(header):
    """End column of each of Cap, Slew, Delay and Time in the report's header line."""
    return {match.group(0): match.end() for match in re.finditer(r"Cap|Slew|Delay|Time", header)}


def _row(line, columns, number):
    match = _PIN_LINE.match(line)
    if match is None:
        return None
    values = {}
    for token in re.finditer(r"\S+", match.group(1)):
        names = [name for name, end in columns.items() if end == token.end()]
        if len(names) != 1:
            raise PathsError(f"OpenSTA report line {number}: '{line.strip()}' does not line up with its header")
        try:
            values[names[0]] = float(token.group(0))
        except ValueError:
            raise PathsError(f"OpenSTA report line {number}: '{token.group(0)}' is not a number") from None
    if "Delay" not in values or "Time" not in values:
        raise PathsError(f"OpenSTA report line {number}: '{line.strip()}' has no delay or time")
    return {"pin": match.group(3), "type": match.group(4), "rising": match.group(2) == "^",
            "cap": values.get("Cap"), "slew": values.get("Slew"), "delay": values["Delay"], "time": values["Time"]}


def parse_report(log):
    """Paths of an OpenSTA log of sta/paths.tcl: {(chain, edge): {"rows", "arrival"}}. Fails on a warning
    or error line and on any line it cannot place."""
    problems = [line.strip() for line in log.splitlines() if _PROBLEM.match(line)]
    if problems:
        raise PathsError("OpenSTA: " + "; ".join(problems[:3]))
    paths, current, columns = {}, None, None
    for number, line in enumerate(log.splitlines(), 1):
        mark = _MARK.match(line.strip())
        if mark:
            key = (mark.group(1), mark.group(2))
            if key in paths:
                raise PathsError(f"OpenSTA report line {number}: path {key[0]} {key[1]} reported twice")
            current, columns = {"rows": [], "arrival": None, "external": None}, None
            paths[key] = current
            continue
        if any(pattern.match(line) for pattern in _QUIET):
            continue
        if current is None:
            raise PathsError(f"OpenSTA report line {number}: '{line.strip()}' comes before any path")
        if _HEADER.match(line):
            columns = _columns(line)
            continue
        external = _EXTERNAL.match(line)
        if external and columns is not None:
            current["external"] = external.group(3) == "^"
            continue
        arrival = _ARRIVAL.match(line)
        if arrival and columns is not None:
            if current["arrival"] is not None:
                raise PathsError(f"OpenSTA report line {number}: a second arrival in one path")
            current["arrival"] = float(arrival.group(1))
            continue
        row = _row(line, columns, number) if columns is not None else None
        if row is None:
            raise PathsError(f"OpenSTA report line {number}: '{line.strip()}' is not understood")
        current["rows"].append(row)
    for (chain, edge), path in paths.items():
        if path["arrival"] is None or not path["rows"]:
            raise PathsError(f"OpenSTA reported no arrival for chain {chain} {edge}")
    return paths


def stage_timing(path, chain, chain_senses, cells, input_rising):
    """Each stage's input slew, load, delay and output edge from one reported path, checked pin by pin
    against the chain: the pins in order, each with the edge that the stages' senses give."""
    want = edges(chain_senses, input_rising)
    chain_nets = nets(chain)
    expected = [(chain_nets[0], want[0])]
    for k, stage in enumerate(chain["stages"]):
        expected.append((f"{instance(chain, k)}/{stage['pin']}", want[k]))
        expected.append((f"{instance(chain, k)}/{output_pin(cells, stage)}", want[k + 1]))
    expected.append((chain_nets[-1], want[-1]))
    found = [(row["pin"], row["rising"]) for row in path["rows"]]
    if found != expected:
        show = lambda pins: " ".join(f"{pin}{'^' if rising else 'v'}" for pin, rising in pins)
        raise PathsError(f"chain {chain['name']} {'rise' if input_rising else 'fall'}: OpenSTA's path "
                         f"{show(found)} is not the chain's {show(expected)}")
    if path["external"] is not None and path["external"] != input_rising:
        raise PathsError(f"chain {chain['name']}: the input edge of OpenSTA's path is flipped")
    stages = []
    for k in range(len(chain["stages"])):
        pin_row, out_row = path["rows"][1 + 2 * k], path["rows"][2 + 2 * k]
        if pin_row["slew"] is None or out_row["cap"] is None:
            raise PathsError(f"chain {chain['name']}: stage {k + 1} has no slew or load in OpenSTA's report")
        stages.append({"slew_ns": pin_row["slew"], "load_pf": out_row["cap"], "delay_ns": out_row["delay"],
                       "output_rising": want[k + 1]})
    return {"arrival_ns": path["arrival"], "stages": stages}


def within_tables(chain, timing, cells, corner_name):
    """Every stage's input slew and load inside its tables, so that OpenSTA did not extrapolate."""
    for k, (stage, sta_stage) in enumerate(zip(chain["stages"], timing["stages"])):
        grid = cells[stage["cell"]]["grids"]["cell_rise" if sta_stage["output_rising"] else "cell_fall"]
        for value, axis, what in ((sta_stage["slew_ns"], "index_1", "input transition"),
                                  (sta_stage["load_pf"], "index_2", "load")):
            if not grid[axis][0] <= value <= grid[axis][-1]:
                raise PathsError(f"chain {chain['name']} stage {k + 1} ({describe(stage)}) at {corner_name}: "
                                 f"{what} {value:g} lies outside its table's {grid[axis][0]:g} to "
                                 f"{grid[axis][-1]:g}")


def run_sta(library, netlist, chains, folder, sta="sta", script=STA_SCRIPT):
    folder = Path(folder)
    if shutil.which(sta) is None:
        raise PathsError(f"{sta} not found on PATH")
    if not Path(script).is_file():
        raise PathsError(f"{script}: OpenSTA script missing")
    if not Path(library).is_file():
        raise PathsError(f"{library}: library missing")
    (folder / "sta.tcl").write_text(sta_driver(library, netlist, chains, script))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    if result.returncode != 0:
        raise PathsError(f"OpenSTA exited with {result.returncode} (see {folder / 'sta.log'})")
    paths = parse_report(log)
    missing = [f"{c['name']} {e}" for c in chains for e in ("rise", "fall") if (c["name"], e) not in paths]
    if missing:
        raise PathsError(f"OpenSTA reported no path for {', '.join(missing)}")
    return paths


# ngspice

def half_period(corner, chains):
    """Time (s) from the rising input to the falling one: generous, fixed by the corner and the chains
    alone, so that the deck does not depend on the library under test. The run is checked to settle.
    At 150 ps a stage, chain f01's end (buf_1 into four inv_8 inputs) had reached only 97.3% of VDD at
    ss_125C_1v60 when the falling input began."""
    stages = max(len(chain["stages"]) + bool(chain.get("fanout")) for chain in chains)
    slew = max(chain["slew_ns"] for chain in chains) * 1e-9 / 0.6
    return 2 * slew + stages * 200e-12 * (1.8 / corner["vdd"]) ** 2


def stimulus(corner, chain, half):
    driver = corner["header_fields"]["driver_waveform"]
    vdd = corner["vdd"]
    rise_t, rise_v = input_edge(driver, chain["slew_ns"], vdd, True, EDGE_START)
    fall_t, fall_v = input_edge(driver, chain["slew_ns"], vdd, False, EDGE_START + half)
    return np.concatenate([rise_t, fall_t[1:]]), np.concatenate([rise_v, fall_v[1:]])


def deck_context(corner, chains, cells, kit_name):
    half = half_period(corner, chains)
    blocks = []
    for chain in chains:
        chain_nets = nets(chain)
        times, values = stimulus(corner, chain, half)
        stages = []
        gates = [(instance(chain, k), stage, chain_nets[k], chain_nets[k + 1])
                 for k, stage in enumerate(chain["stages"])]
        gates += [(gate["instance"], gate["gate"], gate["net"], gate["output"]) for gate in fanout_gates(chain)]
        for name, stage, net_in, net_out in gates:
            cell = cells[stage["cell"]]
            connection = {stage["pin"]: net_in, output_pin(cells, stage): net_out}
            connection.update({pin: "vpwr" if value else "vgnd" for pin, value in stage["side"].items()})
            ports = []
            for port in kit.subckt_ports(kit_name, cell["name"]):
                if port in connection:
                    ports.append(connection[port])
                elif port in ("VPWR", "VPB"):
                    ports.append("vpwr")
                elif port in ("VGND", "VNB"):
                    ports.append("vgnd")
                else:
                    raise PathsError(f"{cell['name']}: port {port} has no net")
            stages.append({"instance": name, "ports": ports, "subckt": cell["name"]})
        caps = list(zip(chain_nets[1:-1], wires_ff(chain))) + [(chain_nets[-1], chain["end_ff"])]
        caps += [(gate["output"], gate["load_ff"]) for gate in fanout_gates(chain)]
        blocks.append({"name": chain["name"], "title": ", ".join(describe(s) for s in chain["stages"]),
                       "source": chain_nets[0], "pwl": pwl_text(times, values), "stages": stages,
                       "caps": [(net, f"{ff:.6g}f") for net, ff in caps if ff > 0]})
    return {"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "models": str(kit.model_library()), "netlist": str(kit.spice_netlist(kit_name)), "chains": blocks,
            "step": MAX_STEP, "stop": EDGE_START + 2 * half, "half": half, "file": "paths.txt",
            "nets": traced_nets(chains)}


def traced_nets(chains):
    """Nets the deck writes, in order: every chain's nets, then the outputs of its fan-out gates."""
    return [net for chain in chains for net in nets(chain) + [gate["output"] for gate in fanout_gates(chain)]]


def edge_times(time, trace, level, start, stop, rising, what):
    """The one crossing of `level` inside [start, stop), in the given direction."""
    inside = (time >= start) & (time < stop)
    found = crossings(time[inside], trace[inside], level)
    if found.size != 1:
        raise PathsError(f"{what} crosses {level:.4g} V {found.size} times between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns")
    index = np.searchsorted(time, found[0])
    if (trace[min(index, time.size - 1)] > trace[index - 1]) != rising:
        raise PathsError(f"{what} crosses {level:.4g} V in the wrong direction")
    return found[0]


def measure(time, traces, corner, chains, chain_senses, half, gate_senses=None):
    """Per chain and input edge: the arrival at the end and, on every net, the threshold crossing and
    the 20-80% transition (s), by the library's thresholds and slew derate. Every net, the outputs of
    fan-out gates (senses by instance in gate_senses) too, must settle before the next edge."""
    vdd = corner["vdd"]
    fields = corner["header_fields"]
    thresholds = fields["thresholds"]
    derate = fields["slew_derate"]
    gate_senses = gate_senses or {}
    column = {net: index for index, net in enumerate(traced_nets(chains))}
    if traces.shape[1] != len(column):
        raise PathsError(f"ngspice wrote {traces.shape[1]} traces for {len(column)} nets")
    falling_start = EDGE_START + half
    results = {}
    for chain in chains:
        chain_nets = nets(chain)
        for input_rising, (start, stop) in ((True, (0.0, falling_start)), (False, (falling_start, time[-1] + 1))):
            want = edges(chain_senses[chain["name"]], input_rising)
            settling = list(zip(chain_nets, want))
            for gate in fanout_gates(chain):
                if gate["instance"] not in gate_senses:
                    raise PathsError(f"{chain['name']}: no timing sense for fan-out gate {gate['instance']}")
                positive = gate_senses[gate["instance"]] == "positive_unate"
                settling.append((gate["output"], want[gate["stage"]] == positive))

            # every net must have settled before the other edge starts
            end_index = np.searchsorted(time, stop) - 1
            for net, rising in settling:
                final = traces[end_index, column[net]]
                target = vdd if rising else 0.0
                if abs(final - target) > SETTLED * vdd:
                    raise PathsError(f"{chain['name']} {'rise' if input_rising else 'fall'}: {net} sits at "
                                     f"{final:.4g} V at {time[end_index] * 1e9:.3f} ns, not settled at {target:g} V")
            crossing, transition = [], []
            for k, (net, rising) in enumerate(zip(chain_nets, want)):
                edge = "rise" if rising else "fall"
                trace = traces[:, column[net]]
                kind = "input" if k == 0 else "output"
                at = edge_times(time, trace, vdd * thresholds[f"{kind}_threshold_pct_{edge}"] / 100, start, stop,
                                rising, net)
                lower = edge_times(time, trace, vdd * thresholds[f"slew_lower_threshold_pct_{edge}"] / 100, start,
                                   stop, rising, net)
                upper = edge_times(time, trace, vdd * thresholds[f"slew_upper_threshold_pct_{edge}"] / 100, start,
                                   stop, rising, net)
                crossing.append(at)
                transition.append(abs(upper - lower) / derate)
            results[(chain["name"], "rise" if input_rising else "fall")] = {
                "arrival_ns": (crossing[-1] - crossing[0]) * 1e9,
                "crossings_ns": [t * 1e9 for t in crossing], "transitions_ns": [t * 1e9 for t in transition]}
    return results


def stage_deck(corner, chains, cells, kit_name, runs_root):
    context = deck_context(corner, chains, cells, kit_name)
    return spice.stage(spice.render("paths.sp.j2", **context), runs_root), context


def read_deck(folder, context, corner, chains, chain_senses, gate_senses):
    time, traces = spice.read_wrdata(Path(folder) / context["file"], len(context["nets"]))
    return measure(time, traces, corner, chains, chain_senses, context["half"], gate_senses)


# Judging

def error_pct(sta_ns, spice_ns):
    if not spice_ns > 0:
        raise PathsError(f"ngspice arrival {spice_ns} ns is not positive")
    return 100.0 * (sta_ns - spice_ns) / spice_ns


def stage_error_pct(table_ns, spice_ns):
    """A stage's table error, or None where ngspice's own stage delay is not positive (a slow input edge
    can put the output's crossing before the input's)."""
    return 100.0 * (table_ns - spice_ns) / spice_ns if spice_ns > 0 else None


def judge(rows, percent=None):
    """(ok, worst row) over the path edges, each within its own bound_pct where it has one and within
    percent otherwise; the worst is the largest |error|, the first of equals."""
    if not rows:
        raise PathsError("no path was judged")
    worst = None
    for row in rows:
        limit = row.get("bound_pct", percent)
        if limit is None:
            raise PathsError(f"no bound for chain {row.get('chain')} {row.get('edge')}")
        row["pass"] = bool(abs(row["error_pct"]) <= limit)
        if worst is None or abs(row["error_pct"]) > abs(worst["error_pct"]):
            worst = row
    return all(row["pass"] for row in rows), worst


def table_delay(groups, stage, when, output_rising, slew_ns, load_pf):
    """The written delay of a stage at a slew and load, by bilinear lookup of its timing group."""
    group = groups.get(when, groups[""]) if len(groups) > 1 else groups[""]
    if len(groups) > 1 and when not in groups:
        raise PathsError(f"{describe(stage)}: no timing group when '{when}'")
    table = group["cell_rise" if output_rising else "cell_fall"]
    return float(lookup(table["index_1"], table["index_2"], table["values"], slew_ns, load_pf))


def stage_split(chain, timing, measured, cells, whens, library, senses_of):
    """Each stage of a chain at one input edge: ngspice's own delay against the table at OpenSTA's slew
    and load, with both slews."""
    rows = []
    for k, (stage, sta_stage) in enumerate(zip(chain["stages"], timing["stages"])):
        sense = senses_of[k]
        try:
            groups = liberty_groups(library, cells[stage["cell"]]["name"], stage["pin"], sense)
        except HoldoutError as exc:
            raise PathsError(str(exc)) from None
        table = table_delay(groups, stage, whens[stage_key(stage)], sta_stage["output_rising"],
                            sta_stage["slew_ns"], sta_stage["load_pf"])
        spice_delay = measured["crossings_ns"][k + 1] - measured["crossings_ns"][k]
        receivers = [describe(chain["stages"][k + 1])] if k + 1 < len(chain["stages"]) else []
        receivers += [describe(gate["gate"]) for gate in fanout_gates(chain) if gate["stage"] == k + 1]
        rows.append({"stage": k + 1, "arc": describe(stage), "receivers": receivers,
                     "edge": "rise" if sta_stage["output_rising"] else "fall",
                     "sta_slew_ns": sta_stage["slew_ns"], "spice_slew_ns": measured["transitions_ns"][k],
                     "load_pf": sta_stage["load_pf"], "table_ns": table, "sta_ns": sta_stage["delay_ns"],
                     "spice_ns": spice_delay, "error_pct": stage_error_pct(table, spice_delay)})
    return rows


def whens_of(arcs_data):
    return {key: when for key, _, _, when in arc_state_entries(arcs_data)}


# Check

def main(build_folder=build.BUILD, chains_path=CHAINS, sta="sta", ngspice="ngspice", workers=None):
    build_folder = Path(build_folder)
    for tool in (sta, ngspice):
        if shutil.which(tool) is None:
            raise PathsError(f"{tool} not found on PATH")
    limits = bounds()
    commit = reports.commit()
    data = corners_module.load(build_folder / "corners.json")
    arcs_data = json.loads((build_folder / "arcs.json").read_text())
    chains = load_chains(chains_path)
    chain_senses = senses(chains, arcs_data)
    gate_senses = fanout_senses(chains, arcs_data)
    whens = whens_of(arcs_data)
    rows, splits, runs, ok = [], [], {}, True

    # OpenSTA first, as it takes seconds; then one deck a corner, the corners in parallel
    timed, decks = {}, {}
    for corner in data["corners"]:
        cells = corner["cells"]
        used = {s["cell"] for c in chains for s in c["stages"]} | {g["gate"]["cell"] for c in chains
                                                                      for g in fanout_gates(c)}
        unknown = sorted(used - set(cells))
        if unknown:
            raise PathsError(f"{corner['name']}: the build holds no {', '.join(unknown)}")
        for chain in chains:
            grid = cells[chain["stages"][0]["cell"]]["grids"]["cell_rise"]["index_1"]
            if not grid[0] <= chain["slew_ns"] <= grid[-1]:
                raise PathsError(f"chain {chain['name']}: slew {chain['slew_ns']} ns lies outside the table's "
                                 f"{grid[0]} to {grid[-1]} ns at {corner['name']}")
        folder = build_folder / "paths" / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "paths.v"
        netlist.write_text(verilog(chains, cells, source=chains_path))
        library = build_folder / "lib" / f"{liberty.library_name(corner)}.lib"
        timed[corner["name"]] = (library, run_sta(library, netlist, chains, folder, sta))
        decks[corner["name"]] = stage_deck(corner, chains, cells, data["kit"], build_folder / "runs")
    spice.run_all([folder for folder, _ in decks.values()], workers=workers)

    for corner in data["corners"]:
        cells = corner["cells"]
        library, sta_paths = timed[corner["name"]]
        run, context = decks[corner["name"]]
        measured = read_deck(run, context, corner, chains, chain_senses, gate_senses)
        runs[corner["name"]] = str(run)
        corner_rows = []
        for chain in chains:
            for edge in ("rise", "fall"):
                timing = stage_timing(sta_paths[(chain["name"], edge)], chain, chain_senses[chain["name"]], cells,
                                      edge == "rise")
                within_tables(chain, timing, cells, corner["name"])
                spice_ns = measured[(chain["name"], edge)]["arrival_ns"]
                row = {"corner": corner["name"], "chain": chain["name"], "edge": edge,
                       "sta_ns": timing["arrival_ns"], "spice_ns": spice_ns,
                       "error_pct": error_pct(timing["arrival_ns"], spice_ns), "timing": timing,
                       "bound_pct": row_bound(chain, limits)}
                corner_rows.append(row)
        corner_ok, worst = judge(corner_rows)
        ok &= corner_ok
        chain = next(c for c in chains if c["name"] == worst["chain"])
        splits.append({"corner": corner["name"], "chain": worst["chain"], "edge": worst["edge"],
                       "stages": stage_split(chain, worst["timing"], measured[(worst["chain"], worst["edge"])],
                                             cells, whens, library, chain_senses[chain["name"]])})
        errors = [row["error_pct"] for row in corner_rows]
        print(f"  paths {corner['name']:14s} {'PASS' if corner_ok else 'FAIL'}: {len(corner_rows)} path edges, "
              f"worst {worst['chain']} {worst['edge']} {worst['error_pct']:+.2f}% "
              f"({worst['sta_ns'] * 1e3:.2f} ps against {worst['spice_ns'] * 1e3:.2f} ps), "
              f"median {statistics.median(errors):+.2f}%")
        rows += corner_rows
    if not rows:
        raise PathsError("no path was judged")
    folder = build_folder / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    record = {"commit": commit, "date": datetime.date.today().isoformat(), "bound_pct": limits["path"],
              "end_on_pins_pct": limits["end_on_pins"],
              "chains": [{**chain, "senses": chain_senses[chain["name"]]} for chain in chains],
              "runs": runs, "rows": [{k: v for k, v in row.items() if k != "timing"} | {"stages": row["timing"]["stages"]}
                                     for row in rows],
              "splits": splits}
    (folder / "paths.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"paths: bound {limits['path']:g}% on every path edge, {limits['end_on_pins']:g}% where the chain ends "
          f"on gate pins")
    print(f"paths {'PASS' if ok else 'FAIL'}")
    return ok


# Report

def stages(count):
    return f"{count} stage" + ("" if count == 1 else "s")


def split_findings(splits):
    """One paragraph on the stage splits: stages loaded mostly by an inv_8 input against the others."""
    heavy, other = [], []
    for split in splits:
        for row in split["stages"]:
            if row["error_pct"] is None:
                continue
            inv_8 = any(receiver.startswith("inv_8 ") for receiver in row["receivers"])
            (heavy if inv_8 else other).append(row["error_pct"])
    words = []
    if heavy:
        words.append(f"In these splits the stages that drive an inv_8 input, the largest pin capacitance of the "
                     f"CI cells, are {min(heavy):+.2f}% to {max(heavy):+.2f}% against ngspice's own stage delay "
                     f"({stages(len(heavy))})")
    if other:
        words.append(f"the other stages {min(other):+.2f}% to {max(other):+.2f}% ({stages(len(other))})")
    if not words:
        return "No stage of these splits has a positive ngspice delay to compare with."
    return ", and ".join(words) + "."


def report(out="reports/paths.md", build_folder=build.BUILD):
    from ..reports import table
    path = Path(build_folder) / "reports" / "paths.json"
    if not path.is_file():
        raise PathsError(f"{path}: no paths run to report")
    data = json.loads(path.read_text())
    chain_rows = [(chain["name"], len(chain["stages"]), ", ".join(describe(s) for s in chain["stages"]),
                   f"{chain['slew_ns']:g} ns", show_wires(chain), f"{chain['end_ff']:g} fF",
                   describe_fanout(chain),
                   f"{data['end_on_pins_pct'] if ends_on_pins(chain) else data['bound_pct']:g}%")
                  for chain in data["chains"]]
    corners = list(dict.fromkeys(row["corner"] for row in data["rows"]))
    by_key = {(row["corner"], row["chain"], row["edge"]): row for row in data["rows"]}
    edge_rows, summary_rows = [], []
    for chain in data["chains"]:
        for edge in ("rise", "fall"):
            cells = [chain["name"], edge]
            for corner in corners:
                row = by_key[(corner, chain["name"], edge)]
                cells += [f"{row['sta_ns'] * 1e3:.1f}", f"{row['spice_ns'] * 1e3:.1f}", f"{row['error_pct']:+.2f}%"]
            edge_rows.append(cells)
    for corner in corners:
        rows = [row for row in data["rows"] if row["corner"] == corner]
        worst = max(rows, key=lambda row: abs(row["error_pct"]))
        slower = sum(1 for row in rows if row["error_pct"] < 0)
        summary_rows.append((corner, len(rows), f"{worst['error_pct']:+.2f}% ({worst['chain']} {worst['edge']})",
                             f"{statistics.median(row['error_pct'] for row in rows):+.2f}%",
                             f"{slower} of {len(rows)}",
                             "pass" if all(row["pass"] for row in rows) else "FAIL"))
    header = ["chain", "input"] + [f"{corner} {what}" for corner in corners for what in ("OpenSTA ps", "ngspice ps",
                                                                                          "error")]
    text = [
        "# Timed paths",
        "",
        f"Generated by `python -m cornersigma report-paths` from the run of `make paths` at commit {data['commit']} "
        f"on {data['date']}.",
        "",
        "Each chain below is a string of written cells, with the side inputs of every stage tied to constants "
        "(1'b0, 1'b1) in the Verilog netlist and to the rails in the SPICE deck. Every internal net carries the "
        "chain's wire load and the last net its end load, the same capacitors in OpenSTA (set_load) and ngspice. "
        "The fan-out column names further gates whose input pins hang on a net beside the chain's own next "
        "stage, each with its own capacitor behind its output; OpenSTA sees their written pin capacitance and "
        "ngspice the gates themselves. "
        "OpenSTA times each chain from the merged library of the corner (sta/paths.tcl) for a rising and a falling "
        "input at the chain's input transition. ngspice runs every chain of a corner in one deck on the kit's "
        "netlists, driven by the library's driver waveform at the same transition, and the arrival is measured "
        "at the library's delay thresholds. An error is OpenSTA's arrival less ngspice's, over ngspice's, so a "
        f"negative error means that OpenSTA is fast. A path edge passes within {data['bound_pct']:g}% of ngspice, "
        f"or within {data['end_on_pins_pct']:g}% where the chain ends on gate pins (bound column; README, Timed "
        "paths, gives the measured reason).",
        "",
        table(["chain", "stages", "arcs in order", "input transition", "wire load", "end load", "fan-out", "bound"],
              chain_rows),
        "",
        table(["corner", "path edges", "worst error", "median error", "OpenSTA faster", "verdict"], summary_rows),
        "",
        table(header, edge_rows),
        "",
        "## Stage split of the worst chain",
        "",
        "For the worst path edge of each corner, each stage's delay from ngspice's own threshold crossings is set "
        "against the table value at the input transition and load that OpenSTA used (bilinear lookup of the "
        "written group), with OpenSTA's own stage delay beside it. The transition columns give the stage's input "
        "transition as OpenSTA carried it and as ngspice produced it. A stage error above zero means that the "
        "table is slower than the transistors at that stage.",
        "",
    ]
    for split in data["splits"]:
        text += [f"{split['corner']}, chain {split['chain']}, {split['edge']} input:", ""]
        text.append(table(["stage", "arc", "output", "input transition OpenSTA ns", "ngspice ns", "load fF",
                           "table ps", "OpenSTA ps", "ngspice ps", "table error"],
                          [(row["stage"], row["arc"], row["edge"], f"{row['sta_slew_ns']:.4f}",
                            f"{row['spice_slew_ns']:.4f}", f"{row['load_pf'] * 1e3:.2f}",
                            f"{row['table_ns'] * 1e3:.2f}", f"{row['sta_ns'] * 1e3:.2f}",
                            f"{row['spice_ns'] * 1e3:.2f}",
                            "n/a" if row["error_pct"] is None else f"{row['error_pct']:+.2f}%")
                           for row in split["stages"]]))
        text.append("")
    text += [split_findings(data["splits"]), ""]
    text.append("The ngspice runs are in " + ", ".join(f"{run} ({corner})" for corner, run in data["runs"].items())
                + " of the build that made this report and are not committed.")
    text.append("")
    Path(out).write_text("\n".join(text))
    return out
