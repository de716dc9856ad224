import itertools
import json
from pathlib import Path

import numpy as np

from . import kit, spice
from .waveform import input_edge, pwl_text

# Ramp rate of the capacitance rows, in VDD per second
RAMP_RATE = 1.0 / 200e-12
RAMP_MARGIN = 0.05
RAMP_MARGIN_MAX = 0.06
MAX_FORWARD = 0.6
TOLERANCES = {"reltol": 1e-6, "abstol": 1e-12, "chgtol": 1e-16}
SELFTEST_VI = 0.5
EDGE_START = 20e-12


class TableError(RuntimeError):
    pass


# Grids

def vi_axis(vdd):
    inside = np.linspace(0.0, 1.0, 41)
    below = np.linspace(-0.75, 0.0, 7)[:-1]
    above = np.linspace(1.0, 1.75, 7)[1:]
    return np.concatenate([below, inside, above]) * vdd


def vo_axis(vdd):
    # Past the rails the axis steps by VDD/8, as many steps as come nearest to 0.6 V of
    # junction forward bias. Ramp rows near 1 V of forward bias stop converging at
    # reltol 1e-6. The Miller overshoot of inv_8 at 0.5 fF and 10 ps reaches 1.23 VDD
    # at 1.8 V and 1.37 VDD at 1.2 V.
    step = vdd / 8
    outside = max(1, int(round(MAX_FORWARD / step)))
    below = -step * np.arange(outside, 0, -1)
    above = vdd + step * np.arange(1, outside + 1)
    return np.concatenate([below, np.linspace(0.0, vdd, 41), above])


def dc_sweep(vdd):
    # Uniform at VDD/40 over the whole Vo axis; the table keeps the axis points.
    axis = vo_axis(vdd)
    return (float(axis[0]), float(axis[-1]), vdd / 40)


def ramp_row(fixed, axis, vdd, rate, file):
    margin = min(RAMP_MARGIN * vdd, RAMP_MARGIN_MAX)
    low = axis[0] - margin
    high = axis[-1] + margin
    slope = rate * vdd
    half = (high - low) / slope
    return {"fixed": float(fixed), "low": float(low), "high": float(high), "slope": float(slope),
            "half": float(half), "stop": float(2 * half), "file": file,
            "pwl": f"0 {low:.6g} {half:.6e} {high:.6g} {2 * half:.6e} {low:.6g}"}


# Arc-state wiring

def port_map(ports, cell, pin, side, extra=None):
    nets = dict(extra or {})
    output = [p["name"] for p in cell["pins"] if p["direction"] == "output"]
    if len(output) != 1:
        raise TableError(f"{cell['name']}: expected one output pin, found {output}")
    for port in ports:
        if port in nets:
            continue
        if port == pin:
            nets[port] = "in"
        elif port == output[0]:
            nets[port] = "out"
        elif port in side:
            nets[port] = f"side_{port}"
        elif port in ("VPWR", "VPB"):
            nets[port] = "vpwr"
        elif port in ("VGND", "VNB"):
            nets[port] = "vgnd"
        else:
            raise TableError(f"{cell['name']}: port {port} has no net")
    return [nets[p] for p in ports]


def common_context(corner, cell, kit_name, pin, side):
    subckt = cell["name"]
    ports = kit.subckt_ports(kit_name, subckt)
    return {
        "cell": subckt, "subckt": subckt, "pin": pin, "side": dict(side),
        "corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
        "models": str(kit.model_library()), "netlist": str(kit.spice_netlist(kit_name)),
        "ports": port_map(ports, cell, pin, side),
    }


def prefixed(nets, block):
    """Net names of one block of a shared deck; the supplies are common to every block."""
    return [net if net in ("vpwr", "vgnd") else f"{block}{net}" for net in nets]


# Render

def csm_block(corner, cell, kit_name, pin, side, block="", rows_at=None, max_step=None):
    """Template block and meta of a single-node arc-state. rows_at = (Vi of the Vo ramps, Vo of the Vi
    ramps) measures the capacitances on those rows alone and leaves out the two-rate self-test."""
    vdd = corner["vdd"]
    vi, vo = vi_axis(vdd), vo_axis(vdd)
    vo_at, vi_at = (vi, vo) if rows_at is None else (np.asarray(rows_at[0]), np.asarray(rows_at[1]))
    vo_rows = [ramp_row(v, vo, vdd, RAMP_RATE, f"{block}vo_{k:03d}.txt") for k, v in enumerate(vo_at)]
    if rows_at is None:
        vo_rows.append(ramp_row(SELFTEST_VI * vdd, vo, vdd, 2 * RAMP_RATE, f"{block}selftest_vo.txt"))
    vi_rows = [ramp_row(v, vi, vdd, RAMP_RATE, f"{block}vi_{k:03d}.txt") for k, v in enumerate(vi_at)]
    context = common_context(corner, cell, kit_name, pin, side)
    context.update(p=block, ports=prefixed(context["ports"], block), dc_vi=[float(v) for v in vi],
                   dc_vo=dc_sweep(vdd), vo_rows=vo_rows, vi_rows=vi_rows, max_step=max_step)
    meta = {"purpose": "csm", "vdd": vdd, "vi": vi.tolist(), "vo": vo.tolist(), "dc_vo": list(dc_sweep(vdd)),
            "vo_rows": vo_rows, "vi_rows": vi_rows, "prefix": block}
    return context, meta


def render_csm(corner, cell, kit_name, pin, side, method="gear", max_step=None):
    block, meta = csm_block(corner, cell, kit_name, pin, side, max_step=max_step)
    context = common_context(corner, cell, kit_name, pin, side)
    context.update(TOLERANCES)
    context.update(block=block, method=method)
    return spice.render("csm.sp.j2", **context), meta


def pincap_slew(grids):
    index = grids["cell_rise"]["index_1"]
    return index[len(index) // 2]


def render_pincap(corner, cell, kit_name, pin, side, driver, slew):
    vdd = corner["vdd"]
    edges = []
    for rising in (True, False):
        times, values = input_edge(driver, slew, vdd, rising, EDGE_START)
        stop = times[-1] + max(4 * (times[-1] - EDGE_START), 200e-12)
        edges.append({"rising": rising, "pwl": pwl_text(times, values), "load": 0.0,
                      "step": min(0.2e-12, slew * 1e-9 / 200), "stop": stop,
                      "file": f"pincap_{'rise' if rising else 'fall'}.txt"})
    context = common_context(corner, cell, kit_name, pin, side)
    context.update(purpose="pincap", edges=edges, done=None)
    meta = {"purpose": "pincap", "vdd": vdd, "slew": slew, "edges": edges}
    return spice.render("edge.sp.j2", **context), meta


def stage(text, meta, runs_root):
    folder = spice.stage(text, runs_root)
    (folder / "meta.json").write_text(json.dumps(meta) + "\n")
    return folder


# Parse

def _legs(time, current, row):
    """Split an up-and-down ramp into its two legs as functions of the swept voltage."""
    half = row["half"]
    up = time <= half
    down = time >= half
    v_up = row["low"] + row["slope"] * time[up]
    v_down = row["high"] - row["slope"] * (time[down] - half)
    return (v_up, current[up]), (v_down[::-1], current[down][::-1])


def _at(points, legs, what):
    (v_up, i_up), (v_down, i_down) = legs
    shortest = min(v_up.size, v_down.size)
    if shortest < 2:
        raise TableError(f"{what}: ramp does not span the table axis, a leg holds {shortest} points")
    if np.any(np.diff(v_up) < 0) or np.any(np.diff(v_down) < 0):
        raise TableError(f"{what}: time goes backwards")
    if points[0] < max(v_up[0], v_down[0]) or points[-1] > min(v_up[-1], v_down[-1]):
        raise TableError(f"{what}: ramp does not span the table axis")
    return np.interp(points, v_up, i_up), np.interp(points, v_down, i_down)


def parse_csm_rows(folder, meta=None):
    """The DC current table and the capacitances of every ramp row, as measured: Co + CM per Vo ramp
    (rows x Vo), CM and Ci + CM per Vi ramp (Vi x rows)."""
    folder = Path(folder)
    meta = meta or json.loads((folder / "meta.json").read_text())
    vi, vo = np.asarray(meta["vi"]), np.asarray(meta["vo"])

    current = np.empty((vi.size, vo.size))
    dc_vo = np.arange(meta["dc_vo"][0], meta["dc_vo"][1] + meta["dc_vo"][2] / 2, meta["dc_vo"][2])
    dc_fine = np.empty((vi.size, dc_vo.size))
    for k in range(vi.size):
        sweep, traces = spice.read_wrdata(folder / f"{meta.get('prefix', '')}dc_{k:03d}.txt", 1)
        if sweep.size != dc_vo.size or np.max(np.abs(sweep - dc_vo)) > 1e-6:
            raise TableError(f"{folder}: dc row {k} does not hold the expected Vo sweep")
        dc_fine[k] = traces[:, 0]
        current[k] = np.interp(vo, sweep, traces[:, 0])

    cocm = np.empty((len(meta["vo_rows"]), vo.size))
    for k, row in enumerate(meta["vo_rows"]):
        time, traces = spice.read_wrdata(folder / row["file"], 1)
        i_up, i_down = _at(vo, _legs(time, traces[:, 0], row), f"{folder}/{row['file']}")
        cocm[k] = (i_up - i_down) / (2 * row["slope"])

    cm = np.empty((vi.size, len(meta["vi_rows"])))
    cicm = np.empty((vi.size, len(meta["vi_rows"])))
    for k, row in enumerate(meta["vi_rows"]):
        time, traces = spice.read_wrdata(folder / row["file"], 2)
        out_up, out_down = _at(vi, _legs(time, traces[:, 0], row), f"{folder}/{row['file']}")
        in_up, in_down = _at(vi, _legs(time, traces[:, 1], row), f"{folder}/{row['file']}")
        cm[:, k] = (out_down - out_up) / (2 * row["slope"])
        cicm[:, k] = (in_up - in_down) / (2 * row["slope"])
    return {"vi": vi, "vo": vo, "current": current, "cocm": cocm, "cm": cm, "cicm": cicm,
            "vo_static": static_output(vi, dc_vo, dc_fine)}


def parse_csm(folder, meta=None):
    folder = Path(folder)
    meta = meta or json.loads((folder / "meta.json").read_text())
    vi, vo = np.asarray(meta["vi"]), np.asarray(meta["vo"])

    # Row k of a ramp block belongs to point k of the other axis
    if len(meta["vo_rows"]) != vi.size + 1 or len(meta["vi_rows"]) != vo.size:
        raise TableError(f"{folder}: meta.json holds {len(meta['vo_rows'])} Vo ramp rows and "
                         f"{len(meta['vi_rows'])} Vi ramp rows, expected {vi.size} and the self-test, and {vo.size}")
    for key, axis in (("vo_rows", vi), ("vi_rows", vo)):
        fixed = np.array([row["fixed"] for row in meta[key][:axis.size]])
        if np.max(np.abs(fixed - axis)) > 1e-9:
            raise TableError(f"{folder}: meta.json {key} do not follow the table axis")

    rows = parse_csm_rows(folder, meta)
    cocm, cm, cicm, vo_static = rows["cocm"][:vi.size], rows["cm"], rows["cicm"], rows["vo_static"]
    ci = np.array([np.interp(v, vo, cicm[k]) - np.interp(v, vo, cm[k]) for k, v in enumerate(vo_static)])
    selftest_row = int(np.argmin(np.abs(vi - meta["vo_rows"][vi.size]["fixed"])))
    return {
        "vi": vi, "vo": vo, "current": rows["current"], "cocm": cocm, "cm": cm, "cicm": cicm,
        "ci": ci, "vo_static": vo_static,
        "selftest_vi": np.float64(vi[selftest_row]),
        "selftest_fast": rows["cocm"][vi.size],
        "selftest_slow": cocm[selftest_row],
    }


def static_output(vi, sweep, current):
    """Vo where the DC output current is zero, for each Vi row."""
    result = np.empty(vi.size)
    for k in range(vi.size):
        row = current[k]

        # Sign changes between nonzero samples. A sample that is exactly zero would
        # otherwise count twice, once on each side.
        nonzero = np.flatnonzero(row)
        sign = np.sign(row[nonzero])
        change = np.flatnonzero(sign[1:] != sign[:-1])
        if change.size != 1:
            raise TableError(f"static output at Vi = {vi[k]:.4g} V: {change.size} zero crossings of the DC current")

        i, j = nonzero[change[0]], nonzero[change[0] + 1]
        if j - i > 2:
            raise TableError(f"static output at Vi = {vi[k]:.4g} V: DC current is zero over {j - i - 1} sweep points")
        if j - i == 2:
            result[k] = sweep[i + 1]
        else:
            result[k] = sweep[i] - row[i] * (sweep[j] - sweep[i]) / (row[j] - row[i])
    return result


def parse_pincap(folder):
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    vdd = meta["vdd"]
    result = {"slew": meta["slew"]}
    for edge in meta["edges"]:
        time, traces = spice.read_wrdata(folder / edge["file"], 3)
        charge = np.trapezoid(traces[:, 2], time)
        name = "rise" if edge["rising"] else "fall"
        result[f"{name}_capacitance"] = abs(charge) / vdd
        result[f"{name}_charge"] = charge
        result[f"{name}_trace"] = {"time": time, "vin": traces[:, 0], "vout": traces[:, 1], "iin": traces[:, 2]}
        if charge == 0:
            raise TableError(f"{folder}: input charge of the {name} edge is zero")
        if (charge > 0) != edge["rising"]:
            raise TableError(f"{folder}: input charge of the {name} edge has the wrong sign")
    return result


# Arc-states with internal nodes as states

# Points 0.03 VDD either side of each rail hold the capacitances on each side of their step there.
# Capacitance points along a state node: the rail pairs and eighths of VDD between them. The
# capacitances of o21ai_2's a_112_297# change most between 0.25 and 0.75 VDD (C_xx from 0.94 fF
# to 2.07 fF at tt_025C_1v80, Vi = 0.5 VDD, Vo = 0.2 VDD), and with quarters of VDD there B1
# (A1 A2 = 10) came out 2.1 ps fast at 1.5 ns and 0.5 fF; with eighths, 0.4 ps
# (doc/stack_nodes.rst, Grids).
CAP_X = [-0.25, -0.03, 0.03, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0.97, 1.03, 1.25]

# Grids by count of state nodes: DC rows over Vi, the node axis step for the currents and the
# coarser axes of the capacitance matrix, as fractions of VDD.
# One node keeps the single-node Vi axis in the DC rows, x at VDD/20 and 15 Vi points in the
# capacitances. The CI sub-grid of commit 3f3662d cut all three at once (25 DC Vi rows, x at VDD/10,
# 11 capacitance Vi points), and o21ai_2 A2 then came out 6.0 ps (14.6%) fast at tt_025C_1v80,
# 0.467 ns and 0.5 fF in the CI holdout. That run does not tell which cut caused the miss.
# Two nodes keep x at VDD/40 in the currents and the capacitances' Vo at tenths of VDD. With x at
# VDD/20 and Vo at quarters, o21ai_2 A1 at tt_025C_1v80, 1.5 ns and 0.5 fF gave 45.16 ps against
# 47.55 ps from ngspice.
# Three or more nodes take the two-node grid on every node axis. Note that the summed current table
# grows 61 times with each further node, to 8.5 GB of float64 for three nodes at 1.8 V.
NODE_GRIDS = {
    1: {"dc_vi": None, "x_step": 1 / 20,
        "cap_vi": [-0.75, -0.375] + [k / 10 for k in range(11)] + [1.375, 1.75],
        "cap_vo": [-0.03, 0.03] + [k / 10 for k in range(1, 10)] + [0.97, 1.03],
        "cap_x": CAP_X},
    2: {"dc_vi": [-0.75, -0.375] + [k / 20 for k in range(21)] + [1.375, 1.75], "x_step": 1 / 40,
        "cap_vi": [-0.75, 0.0, 0.2, 0.35, 0.5, 0.65, 0.8, 1.0, 1.75],
        "cap_vo": [-0.03, 0.03] + [k / 10 for k in range(1, 10)] + [0.97, 1.03],
        "cap_x": CAP_X},
}
X_RANGE = (-0.25, 1.25)


def node_axes(vdd, count):
    """Axes of a model with `count` state nodes: currents on (Vi, Vo, x...), capacitances on a coarser grid."""
    if count < 1:
        raise TableError(f"no grid for {count} state nodes")
    grid = NODE_GRIDS[min(count, max(NODE_GRIDS))]
    vo = vo_axis(vdd)
    vi = vi_axis(vdd) if grid["dc_vi"] is None else np.asarray(grid["dc_vi"]) * vdd
    steps = int(round((X_RANGE[1] - X_RANGE[0]) / grid["x_step"]))
    x = np.linspace(X_RANGE[0], X_RANGE[1], steps + 1) * vdd
    cap_vo = np.concatenate([[vo[0]], np.asarray(grid["cap_vo"]) * vdd, [vo[-1]]])
    cap_x = np.asarray(grid["cap_x"]) * vdd
    return {"axes": [vi, vo] + [x] * count,
            "cap_axes": [np.asarray(grid["cap_vi"]) * vdd, cap_vo] + [cap_x] * count,
            "dc_x": (float(x[0]), float(x[-1]), float(x[1] - x[0]))}


# Node models from device groups. With the input, the output and every state node held by a source,
# the devices fall into groups that touch only some of those swept voltages, so each table is a sum
# of small group tables. Each part (the groups of one axis set) is an instance of its own with its
# own sources, measured over its own axes only. The whole cell runs a fixed list of rows beside them,
# which the summed tables must meet.
AXIS_NAMES = ["in", "out"]

# Largest miss of the summed tables against the whole cell's rows, relative to the row's peak DC
# current and to the row's largest capacitance. On o21ai_2 at the three corners a correct deck
# missed by at most 2.7e-7 and 0.84%, and leaving out any one part by at least 3.3e-5 and 26%
# (doc/stack_nodes.rst, Group decks).
SELFTEST_CURRENT = 2e-6
SELFTEST_CAPACITANCE = 0.025


def axis_name(axis):
    return AXIS_NAMES[axis] if axis < 2 else f"s{axis - 1}"


def lattice_sweep(axis, vdd):
    """A DC sweep at VDD/40 over an axis; every table axis lies on that lattice."""
    step = vdd / 40
    counts = (np.asarray(axis) / step)
    if np.max(np.abs(counts - np.round(counts))) > 1e-6:
        raise TableError("an axis point is off the VDD/40 lattice of the DC sweeps")
    return (float(axis[0]), float(axis[-1]), step)


def dc_text(sources, sweeps):
    return " ".join(f"{source} {start:.6g} {stop:.6g} {step:.6g}" for source, (start, stop, step) in zip(sources, sweeps))


def sweep_points(sweep):
    start, stop, step = sweep
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def _dc_rows(prefix, axes_used, axes, vdd, traces, file_prefix):
    """DC analyses over the axes of one part (or row set): the last two axes other than the input
    are swept nested, the rest are held at each of their table points in turn."""
    swept = [a for a in axes_used if a != 0][-2:] or [axes_used[-1]]
    looped = [a for a in axes_used if a not in swept]
    rows = []
    for k, values in enumerate(itertools.product(*[axes[a] for a in looped])):
        rows.append({"hold": {f"v{prefix}{axis_name(a)}": float(v) for a, v in zip(looped, values)},
                     "looped": looped, "swept": swept, "at": {str(a): float(v) for a, v in zip(looped, values)},
                     "sweeps": [lattice_sweep(axes[a], vdd) for a in swept],
                     "dc": dc_text([f"v{prefix}{axis_name(a)}" for a in swept],
                                   [lattice_sweep(axes[a], vdd) for a in swept]),
                     "traces": traces, "file": f"{file_prefix}_{k:04d}.txt"})
    return rows


def _ramp_rows(prefix, axes_used, axes, cap_axes, vdd, traces, file_prefix):
    rows = []
    for ramped in axes_used:
        held = [a for a in axes_used if a != ramped]
        for k, values in enumerate(itertools.product(*[cap_axes[a] for a in held])):
            row = ramp_row(0.0, axes[ramped], vdd, RAMP_RATE, f"{file_prefix}_{ramped}_{k:04d}.txt")
            row.update(ramped=ramped, source=f"v{prefix}{axis_name(ramped)}", traces=traces,
                       hold={f"v{prefix}{axis_name(a)}": float(v) for a, v in zip(held, values)},
                       at={str(a): float(v) for a, v in zip(held, values)})
            rows.append(row)
    return rows


def _meters(prefix, axes_used):
    """Current traces of a part, the output and state nodes first and the input last."""
    states = [a for a in axes_used if a != 0]
    return [f"i(vm{prefix}{axis_name(a)})" for a in states] + ([f"i(vm{prefix}in)"] if 0 in axes_used else [])


def part_nets(part, pin, output, state_nodes, side, index, block=""):
    nets = []
    for node in part["held"]:
        if node == pin:
            nets.append(f"{block}p{index}_in")
        elif node == output:
            nets.append(f"{block}p{index}_out")
        elif node in state_nodes:
            nets.append(f"{block}p{index}_s{state_nodes.index(node) + 1}")
        elif node in side:
            nets.append(f"{block}side_{node}")
        elif node in ("VPWR", "VPB"):
            nets.append("vpwr")
        elif node in ("VGND", "VNB"):
            nets.append("vgnd")
        else:
            raise TableError(f"held node {node} has no net")
    return nets


def selftest_rows(count, axes, cap_axes, vdd, block=""):
    """Whole-cell rows off the group planes: per state node a DC sweep of the output and that node with
    the input and the other nodes held at interior points (two input values), and one ramp of every
    axis with the others at the middle of their capacitance axes."""
    names = [block + axis_name(a) for a in range(count + 2)]
    traces = [f"i(vm{block}out)"] + [f"i(vm{block}s{j})" for j in range(1, count + 1)]
    dc = []
    for node in range(2, count + 2):
        for fraction in (0.25, 0.5):
            hold = {0: axes[0][int(round(fraction * (axes[0].size - 1)))]}
            hold.update({a: axes[a][axes[a].size // 3] for a in range(2, count + 2) if a != node})
            dc.append({"hold": {f"v{names[a]}": float(v) for a, v in hold.items()},
                       "at": {str(a): float(v) for a, v in hold.items()}, "swept": [1, node],
                       "sweeps": [lattice_sweep(axes[1], vdd), lattice_sweep(axes[node], vdd)],
                       "dc": dc_text([f"v{names[1]}", f"v{names[node]}"],
                                     [lattice_sweep(axes[1], vdd), lattice_sweep(axes[node], vdd)]),
                       "traces": traces,
                       "file": f"{block}self_dc_{len(dc):02d}.txt"})
    ramps = []
    for ramped in range(count + 2):
        hold = {a: cap_axes[a][cap_axes[a].size // 2] for a in range(count + 2) if a != ramped}
        row = ramp_row(0.0, axes[ramped], vdd, RAMP_RATE, f"{block}self_ramp_{ramped}.txt")
        row.update(ramped=ramped, source=f"v{names[ramped]}", traces=traces + [f"i(vm{block}in)"],
                   hold={f"v{names[a]}": float(v) for a, v in hold.items()},
                   at={str(a): float(v) for a, v in hold.items()})
        ramps.append(row)
    return dc, ramps


def nodes_block(corner, cell, kit_name, pin, side, state_nodes, block="", max_step=None):
    """Template block and meta of an arc-state with state nodes, measured part by part."""
    from .groups import arc_state_groups, parts as group_parts
    vdd = corner["vdd"]
    count = len(state_nodes)
    layout = node_axes(vdd, count)
    axes, cap_axes = layout["axes"], layout["cap_axes"]
    output = [p["name"] for p in cell["pins"] if p["direction"] == "output"][0]
    subckt, ports, exposed = kit.exposed_subckt(kit_name, cell["name"], state_nodes)
    groups = arc_state_groups(kit_name, cell["name"], pin, output, state_nodes)
    if block:
        exposed = exposed.replace(f".subckt {subckt} ", f".subckt {block}{subckt} ", 1)
        subckt = block + subckt

    parts, dc_rows, ramp_rows = [], [], []
    for index, part in enumerate(group_parts(groups)):
        prefix = f"{block}p{index}_"
        traces = _meters(prefix, part["axes"])
        parts.append({"name": f"part{index}", "ports": part["held"], "lines": part["lines"],
                      "nets": part_nets(part, pin, output, list(state_nodes), side, index, block),
                      "sources": [f"p{index}_{axis_name(a)}" for a in part["axes"]],
                      "axes": part["axes"], "devices": part["devices"], "flagged": part["flagged"]})
        for row in _dc_rows(prefix, part["axes"], axes, vdd, traces, f"{block}dc_p{index}"):
            if any(a != 0 for a in part["axes"]):
                dc_rows.append({**row, "part": index})
        ramp_rows += [{**row, "part": index} for row in
                      _ramp_rows(prefix, part["axes"], axes, cap_axes, vdd, traces, f"{block}ramp_p{index}")]
    self_dc, self_ramps = selftest_rows(count, axes, cap_axes, vdd, block)

    context = common_context(corner, cell, kit_name, pin, side)
    context.update(p=block, subckt=subckt, exposed=exposed, max_step=max_step,
                   whole=["in", "out"] + [f"s{j}" for j in range(1, count + 1)],
                   ports=prefixed(port_map(ports, cell, pin, side,
                                           extra={n: f"s{j + 1}" for j, n in enumerate(state_nodes)}), block),
                   parts=parts, dc_rows=self_dc + dc_rows, ramp_rows=self_ramps + ramp_rows)
    meta = {"purpose": "csm_nodes", "vdd": vdd, "nodes": list(state_nodes), "prefix": block,
            "axes": [a.tolist() for a in axes], "cap_axes": [a.tolist() for a in cap_axes],
            "groups": [{key: g[key] for key in ("devices", "free", "held", "axes", "flagged")} for g in groups],
            "parts": [{key: p[key] for key in ("name", "axes", "devices", "flagged")} for p in parts],
            "dc_rows": dc_rows, "ramp_rows": ramp_rows, "self_dc": self_dc, "self_ramps": self_ramps}
    return context, meta


def render_csm_nodes(corner, cell, kit_name, pin, side, state_nodes, method="gear", max_step=None):
    block, meta = nodes_block(corner, cell, kit_name, pin, side, state_nodes, max_step=max_step)
    context = common_context(corner, cell, kit_name, pin, side)
    context.update(TOLERANCES)
    context.update(block=block, method=method, nodes=list(state_nodes))
    return spice.render("csm_nodes.sp.j2", **context), meta


def _dc_grid(folder, row, axes):
    """Currents of a DC row on the table points of its swept axes, as (points of the first swept
    axis, points of the second, traces)."""
    sweeps = [sweep_points(s) for s in row["sweeps"]]
    size = int(np.prod([s.size for s in sweeps]))
    sweep, traces = spice.read_wrdata(folder / row["file"], len(row["traces"]))
    if sweep.size != size:
        raise TableError(f"{folder}: {row['file']} holds {sweep.size} points, expected {size}")
    grid = traces.reshape([s.size for s in sweeps[::-1]] + [len(row["traces"])])
    if len(sweeps) == 2:
        grid = grid.transpose(1, 0, 2)
    if np.max(np.abs(sweep.reshape([s.size for s in sweeps[::-1]])[..., :] - _first_axis(sweeps))) > 1e-6:
        raise TableError(f"{folder}: {row['file']} does not hold the expected sweep")
    for position, axis in enumerate(row["swept"]):
        grid = _onto(grid, sweeps[position], np.asarray(axes[axis]), position)
    return grid


def _first_axis(sweeps):
    # wrdata writes the inner sweep variable in the first column of every row
    if len(sweeps) == 1:
        return sweeps[0]
    return np.broadcast_to(sweeps[0][None, :], (sweeps[1].size, sweeps[0].size))


def _onto(grid, sweep, axis, position):
    """Pick the table points of an axis out of a lattice sweep."""
    index = np.round((axis - sweep[0]) / (sweep[1] - sweep[0])).astype(int)
    if index.min() < 0 or index.max() >= sweep.size or np.max(np.abs(sweep[index] - axis)) > 1e-6:
        raise TableError("a table point is not on the DC sweep")
    return np.take(grid, index, axis=position)


def _ramp_capacitances(folder, row, points, count):
    """dq_n/dV of a ramp row at the capacitance points of the ramped axis, one column per trace."""
    time, traces = spice.read_wrdata(folder / row["file"], count)
    columns = []
    for n in range(count):
        up, down = _at(points, _legs(time, traces[:, n], row), f"{folder}/{row['file']}")
        columns.append((up - down) / (2 * row["slope"]))
    return np.array(columns).T


def _add(target, held, values, value_axes, total):
    """Add values laid out along value_axes into target at the held points (axis: index), broadcast
    over every other axis."""
    index = tuple(held.get(a, slice(None)) for a in range(total))
    free = [a for a in range(total) if a not in held]
    order = sorted(value_axes, key=free.index)
    values = np.transpose(values, [value_axes.index(a) for a in order])
    target[index] += values.reshape([values.shape[order.index(a)] if a in order else 1 for a in free])


def _held(row, axes):
    held = {}
    for a, value in row["at"].items():
        points = np.asarray(axes[int(a)])
        index = int(np.argmin(np.abs(points - value)))
        if abs(points[index] - value) > 1e-9:
            raise TableError(f"{row['file']}: held value {value:.6g} V is no table point of axis {a}")
        held[int(a)] = index
    return held


# A full table over five axes is too big, so models with more nodes keep their part tables alone
FULL_TABLES_MOST = 2


def parse_csm_nodes(folder, meta=None):
    folder = Path(folder)
    meta = meta or json.loads((folder / "meta.json").read_text())
    axes = [np.asarray(a) for a in meta["axes"]]
    cap_axes = [np.asarray(a) for a in meta["cap_axes"]]
    count = len(meta["nodes"])
    if len(axes) != count + 2 or len(cap_axes) != count + 2:
        raise TableError(f"{folder}: {len(axes)} axes and {len(cap_axes)} capacitance axes for {count} nodes")
    _check_dc_cover(meta, axes)
    parts = part_tables(folder, meta, axes, cap_axes)
    worst = selftest(folder, meta, axes, cap_axes, parts)

    tables = {f"axis_{k}": a for k, a in enumerate(axes)}
    tables.update({f"cap_axis_{k}": a for k, a in enumerate(cap_axes)})
    tables.update(vdd=np.float64(meta["vdd"]), nodes=np.asarray(meta["nodes"]), parts=np.int64(len(parts)),
                  selftest_current=np.float64(worst["current"]),
                  selftest_capacitance=np.float64(worst["capacitance"]))
    for index, part in enumerate(parts):
        tables[f"part_{index}_axes"] = np.asarray(part["axes"], dtype=np.int64)
        tables[f"part_{index}_currents"] = part["currents"]
        tables[f"part_{index}_capacitances"] = part["capacitances"]
    if count <= FULL_TABLES_MOST:
        currents, capacitances = summed_tables(parts, axes, cap_axes)
        tables.update(currents=currents, capacitances=capacitances[..., :count + 1, :],
                      input_capacitances=capacitances[..., count + 1, :])
    return tables


def part_terminals(axes_used):
    """Terminals of a part in the order of its current traces: its state axes, then the input."""
    return [a for a in axes_used if a != 0] + ([0] if 0 in axes_used else [])


def part_tables(folder, meta, axes, cap_axes):
    """Tables of each part over its own axes: DC currents into its state terminals on the table points,
    and dq_n/dV_m on the capacitance points with n over its terminals (the input last) and m over its
    axes. Every entry must come from exactly one row."""
    total = len(axes)
    parts = []
    for part in meta["parts"]:
        own = [int(a) for a in part["axes"]]
        if own != sorted(set(own)) or any(not 0 <= a < total for a in own):
            raise TableError(f"{folder}: part {part['name']} has axes {part['axes']}, not rising axes of the model")
        terminals = part_terminals(own)
        states = len(terminals) - (0 in own)
        shape, cap_shape = tuple(axes[a].size for a in own), tuple(cap_axes[a].size for a in own)
        parts.append({"name": part["name"], "axes": own, "terminals": terminals,
                      "currents": np.zeros(shape + (states,)),
                      "capacitances": np.zeros(cap_shape + (len(terminals), len(own))),
                      "dc_count": np.zeros(shape), "ramp_count": np.zeros(cap_shape + (len(own),))})

    for row in meta["dc_rows"]:
        part, held, swept = _row_part(folder, row, parts, axes, row["swept"])
        grid = _dc_grid(folder, row, axes)
        for n in range(part["currents"].shape[-1]):
            _add(part["currents"][..., n], held, grid[..., n], swept, len(part["axes"]))
        _add(part["dc_count"], held, np.ones(grid.shape[:-1]), swept, len(part["axes"]))

    for row in meta["ramp_rows"]:
        part, held, swept = _row_part(folder, row, parts, cap_axes, [row["ramped"]])
        values = _ramp_capacitances(folder, row, cap_axes[row["ramped"]], len(part["terminals"]))
        for n in range(values.shape[1]):
            _add(part["capacitances"][..., n, swept[0]], held, values[:, n], swept, len(part["axes"]))
        _add(part["ramp_count"][..., swept[0]], held, np.ones(values.shape[0]), swept, len(part["axes"]))

    for part in parts:
        if part["currents"].shape[-1] and np.any(part["dc_count"] != 1):
            raise TableError(f"{folder}: {int(np.sum(part['dc_count'] != 1))} current points of part {part['name']} "
                             f"are measured by no DC row or by more than one")
        if part["axes"] and np.any(part["ramp_count"] != 1):
            raise TableError(f"{folder}: {int(np.sum(part['ramp_count'] != 1))} capacitance points of part "
                             f"{part['name']} are measured by no ramp row or by more than one")
    return [{key: part[key] for key in ("name", "axes", "terminals", "currents", "capacitances")} for part in parts]


def _row_part(folder, row, parts, axes, swept):
    """The part of a row, the row's held points and its swept axes as positions among the part's axes."""
    if not 0 <= row["part"] < len(parts):
        raise TableError(f"{folder}: {row['file']} names part {row['part']} of {len(parts)}")
    part = parts[row["part"]]
    own = part["axes"]
    held = _held(row, axes)
    if sorted(list(held) + list(swept)) != own:
        raise TableError(f"{folder}: {row['file']} holds axes {sorted(held)} and sweeps {swept}, "
                         f"but its part has axes {own}")
    return part, {own.index(a): k for a, k in held.items()}, [own.index(a) for a in swept]


def summed_tables(parts, axes, cap_axes):
    """Full tables, each part broadcast over the axes it does not touch: currents (table points...,
    states) and capacitances (capacitance points..., states and the input, input and states)."""
    total = len(axes)
    currents = np.zeros(tuple(a.size for a in axes) + (total - 1,))
    capacitances = np.zeros(tuple(a.size for a in cap_axes) + (total, total))
    for part in parts:
        own = part["axes"]
        if not own:
            continue
        rows = [a - 1 if a else total - 1 for a in part["terminals"]]
        columns = part["currents"].shape[-1]
        if columns:
            spread = [axes[a].size if a in own else 1 for a in range(total)]
            currents[..., rows[:columns]] += part["currents"].reshape(spread + [columns])
        spread = [cap_axes[a].size if a in own else 1 for a in range(total)]
        capacitances[..., np.array(rows)[:, None], np.array(own)[None, :]] += part["capacitances"].reshape(
            spread + [len(rows), len(own)])
    return currents, capacitances


def _check_dc_cover(meta, axes):
    """Every part with a state axis has one DC row for each combination of its looped axes."""
    for index, part in enumerate(meta["parts"]):
        if not any(a != 0 for a in part["axes"]):
            continue
        rows = [row for row in meta["dc_rows"] if row["part"] == index]
        looped = rows[0]["looped"] if rows else []
        expected = int(np.prod([axes[a].size for a in looped]))
        if len(rows) != expected or {tuple(row["at"][str(a)] for a in looped) for row in rows} != set(
                itertools.product(*[[float(v) for v in axes[a]] for a in looped])):
            raise TableError(f"part {part['name']} has {len(rows)} DC rows, expected {expected} over its looped axes")


def _on_row(own, table, held, free):
    """A part table at a row's points: its held axes picked, its other axes laid along the row's free
    axes and broadcast over the free axes it does not touch. Trailing dimensions are kept."""
    loose = [a for a in own if a not in held]
    if any(a not in free for a in loose):
        raise TableError(f"a part over axes {own} has axes {loose} that the row neither holds nor sweeps")
    values = table[tuple(held.get(a, slice(None)) for a in own)]
    order = [a for a in free if a in loose]
    values = np.transpose(values, [loose.index(a) for a in order] + list(range(len(loose), values.ndim)))
    return values.reshape([values.shape[order.index(a)] if a in order else 1 for a in free]
                          + list(values.shape[len(loose):]))


def selftest(folder, meta, axes, cap_axes, parts):
    """Largest miss of the summed part tables, each taken at the row's own points, against the whole
    cell's rows, relative to each row's peak current or largest capacitance. A miss past its bound
    stops the parse."""
    total = len(axes)
    worst = {"current": 0.0, "capacitance": 0.0}
    for row in meta["self_dc"]:
        whole = _dc_grid(folder, row, axes)
        held = _held(row, axes)
        summed = np.zeros(whole.shape)
        for part in parts:
            columns = part["currents"].shape[-1]
            if columns:
                rows = [a - 1 for a in part["terminals"][:columns]]
                summed[..., rows] += _on_row(part["axes"], part["currents"], held, row["swept"])
        miss = float(np.max(np.abs(summed - whole)) / np.max(np.abs(whole)))
        worst["current"] = max(worst["current"], miss)
        if miss > SELFTEST_CURRENT:
            raise TableError(f"{folder}: summed currents miss the whole cell's row {row['file']} by {miss:.3g} "
                             f"of its peak (bound {SELFTEST_CURRENT:g})")
    for row in meta["self_ramps"]:
        whole = _ramp_capacitances(folder, row, cap_axes[row["ramped"]], total)
        held = _held(row, cap_axes)
        summed = np.zeros(whole.shape)
        for part in parts:
            if row["ramped"] in part["axes"]:
                rows = [a - 1 if a else total - 1 for a in part["terminals"]]
                table = part["capacitances"][..., part["axes"].index(row["ramped"])]
                summed[:, rows] += _on_row(part["axes"], table, held, [row["ramped"]])
        miss = float(np.max(np.abs(summed - whole)) / np.max(np.abs(whole)))
        worst["capacitance"] = max(worst["capacitance"], miss)
        if miss > SELFTEST_CAPACITANCE:
            raise TableError(f"{folder}: summed capacitances miss the whole cell's row {row['file']} by {miss:.3g} "
                             f"of its largest (bound {SELFTEST_CAPACITANCE:g})")
    return worst
