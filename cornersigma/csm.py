import itertools
import json
from pathlib import Path

import numpy as np

from . import kit, spice
from .waveform import input_edge, pwl_text

# Ramp rate of the capacitance rows, in VDD per second
RAMP_RATE = 1.0 / 200e-12
RAMP_STEP = 0.2e-12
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


# Render

def render_csm(corner, cell, kit_name, pin, side):
    vdd = corner["vdd"]
    vi, vo = vi_axis(vdd), vo_axis(vdd)
    vo_rows = [ramp_row(v, vo, vdd, RAMP_RATE, f"vo_{k:03d}.txt") for k, v in enumerate(vi)]
    vo_rows.append(ramp_row(SELFTEST_VI * vdd, vo, vdd, 2 * RAMP_RATE, "selftest_vo.txt"))
    vi_rows = [ramp_row(v, vi, vdd, RAMP_RATE, f"vi_{k:03d}.txt") for k, v in enumerate(vo)]
    context = common_context(corner, cell, kit_name, pin, side)
    context.update(TOLERANCES)
    context.update(dc_vi=[float(v) for v in vi], dc_vo=dc_sweep(vdd), vo_rows=vo_rows, vi_rows=vi_rows,
                   step=f"{RAMP_STEP:.3g}")
    meta = {"purpose": "csm", "vdd": vdd, "vi": vi.tolist(), "vo": vo.tolist(), "dc_vo": list(dc_sweep(vdd)),
            "vo_rows": vo_rows, "vi_rows": vi_rows}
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


def parse_csm(folder):
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    vi, vo = np.asarray(meta["vi"]), np.asarray(meta["vo"])

    # Row k of a ramp block belongs to point k of the other axis
    if len(meta["vo_rows"]) != vi.size + 1 or len(meta["vi_rows"]) != vo.size:
        raise TableError(f"{folder}: meta.json holds {len(meta['vo_rows'])} Vo ramp rows and "
                         f"{len(meta['vi_rows'])} Vi ramp rows, expected {vi.size} and the self-test, and {vo.size}")
    for key, axis in (("vo_rows", vi), ("vi_rows", vo)):
        fixed = np.array([row["fixed"] for row in meta[key][:axis.size]])
        if np.max(np.abs(fixed - axis)) > 1e-9:
            raise TableError(f"{folder}: meta.json {key} do not follow the table axis")

    current = np.empty((vi.size, vo.size))
    dc_vo = np.arange(meta["dc_vo"][0], meta["dc_vo"][1] + meta["dc_vo"][2] / 2, meta["dc_vo"][2])
    dc_fine = np.empty((vi.size, dc_vo.size))
    for k in range(vi.size):
        sweep, traces = spice.read_wrdata(folder / f"dc_{k:03d}.txt", 1)
        if sweep.size != dc_vo.size or np.max(np.abs(sweep - dc_vo)) > 1e-6:
            raise TableError(f"{folder}: dc row {k} does not hold the expected Vo sweep")
        dc_fine[k] = traces[:, 0]
        current[k] = np.interp(vo, sweep, traces[:, 0])

    cocm = np.empty((vi.size, vo.size))
    for k, row in enumerate(meta["vo_rows"][:vi.size]):
        time, traces = spice.read_wrdata(folder / row["file"], 1)
        i_up, i_down = _at(vo, _legs(time, traces[:, 0], row), f"{folder}/{row['file']}")
        cocm[k] = (i_up - i_down) / (2 * row["slope"])

    cm = np.empty((vi.size, vo.size))
    cicm = np.empty((vi.size, vo.size))
    for k, row in enumerate(meta["vi_rows"]):
        time, traces = spice.read_wrdata(folder / row["file"], 2)
        out_up, out_down = _at(vi, _legs(time, traces[:, 0], row), f"{folder}/{row['file']}")
        in_up, in_down = _at(vi, _legs(time, traces[:, 1], row), f"{folder}/{row['file']}")
        cm[:, k] = (out_down - out_up) / (2 * row["slope"])
        cicm[:, k] = (in_up - in_down) / (2 * row["slope"])

    vo_static = static_output(vi, dc_vo, dc_fine)
    ci = np.array([np.interp(v, vo, cicm[k]) - np.interp(v, vo, cm[k]) for k, v in enumerate(vo_static)])

    selftest = meta["vo_rows"][vi.size]
    time, traces = spice.read_wrdata(folder / selftest["file"], 1)
    i_up, i_down = _at(vo, _legs(time, traces[:, 0], selftest), f"{folder}/{selftest['file']}")
    selftest_row = int(np.argmin(np.abs(vi - selftest["fixed"])))
    return {
        "vi": vi, "vo": vo, "current": current, "cocm": cocm, "cm": cm, "cicm": cicm,
        "ci": ci, "vo_static": vo_static,
        "selftest_vi": np.float64(vi[selftest_row]),
        "selftest_fast": (i_up - i_down) / (2 * selftest["slope"]),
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
    if count not in NODE_GRIDS:
        raise TableError(f"no grid for {count} state nodes")
    grid = NODE_GRIDS[count]
    vo = vo_axis(vdd)
    vi = vi_axis(vdd) if grid["dc_vi"] is None else np.asarray(grid["dc_vi"]) * vdd
    steps = int(round((X_RANGE[1] - X_RANGE[0]) / grid["x_step"]))
    x = np.linspace(X_RANGE[0], X_RANGE[1], steps + 1) * vdd
    cap_vo = np.concatenate([[vo[0]], np.asarray(grid["cap_vo"]) * vdd, [vo[-1]]])
    cap_x = np.asarray(grid["cap_x"]) * vdd
    return {"axes": [vi, vo] + [x] * count,
            "cap_axes": [np.asarray(grid["cap_vi"]) * vdd, cap_vo] + [cap_x] * count,
            "dc_x": (float(x[0]), float(x[-1]), float(x[1] - x[0]))}


def render_csm_nodes(corner, cell, kit_name, pin, side, state_nodes):
    vdd = corner["vdd"]
    count = len(state_nodes)
    layout = node_axes(vdd, count)
    axes, cap_axes = layout["axes"], layout["cap_axes"]
    sources = [f"s{k + 1}" for k in range(count)]
    subckt, ports, exposed = kit.exposed_subckt(kit_name, cell["name"], state_nodes)

    # DC rows over Vi and every state node after the first
    dc_rows = []
    for k, combination in enumerate(itertools.product(axes[0], *axes[3:])):
        hold = {"vin": float(combination[0])}
        hold.update({f"v{source}": float(value) for source, value in zip(sources[1:], combination[1:])})
        dc_rows.append({"hold": hold, "file": f"dc_{k:04d}.txt"})

    # Ramp rows: each node in turn over its whole table axis, the others on the capacitance grid
    names = ["vin", "vout"] + [f"v{source}" for source in sources]
    ramp_rows = []
    for ramped, source in enumerate(names):
        held = [j for j in range(len(names)) if j != ramped]
        for k, combination in enumerate(itertools.product(*[cap_axes[j] for j in held])):
            row = ramp_row(0.0, axes[ramped], vdd, RAMP_RATE, f"ramp_{ramped}_{k:04d}.txt")
            row.update(source=source, ramped=ramped, fixed=None,
                       hold={names[j]: float(value) for j, value in zip(held, combination)})
            ramp_rows.append(row)

    context = common_context(corner, cell, kit_name, pin, side)
    context.update(TOLERANCES)
    context.update(subckt=subckt, exposed=exposed, nodes=list(state_nodes), sources=sources,
                   ports=port_map(ports, cell, pin, side, extra=dict(zip(state_nodes, sources))),
                   dc_rows=dc_rows, dc_vo=dc_sweep(vdd), dc_x=layout["dc_x"], ramp_rows=ramp_rows,
                   step=f"{RAMP_STEP:.3g}")
    meta = {"purpose": "csm_nodes", "vdd": vdd, "nodes": list(state_nodes),
            "axes": [a.tolist() for a in axes], "cap_axes": [a.tolist() for a in cap_axes],
            "dc_vo": list(dc_sweep(vdd)), "dc_x": list(layout["dc_x"]), "dc_rows": dc_rows, "ramp_rows": ramp_rows}
    return spice.render("csm_nodes.sp.j2", **context), meta


def parse_csm_nodes(folder):
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    axes = [np.asarray(a) for a in meta["axes"]]
    cap_axes = [np.asarray(a) for a in meta["cap_axes"]]
    count = len(meta["nodes"])
    states = count + 1

    # DC rows: Vo runs fastest, then the first state node
    dc_vo = np.arange(meta["dc_vo"][0], meta["dc_vo"][1] + meta["dc_vo"][2] / 2, meta["dc_vo"][2])
    dc_x = np.arange(meta["dc_x"][0], meta["dc_x"][1] + meta["dc_x"][2] / 2, meta["dc_x"][2])
    if dc_x.size != axes[2].size or np.max(np.abs(dc_x - axes[2])) > 1e-9:
        raise TableError(f"{folder}: the DC sweep of the first state node does not follow its table axis")
    outer = [axes[0]] + axes[3:]
    if len(meta["dc_rows"]) != int(np.prod([a.size for a in outer])):
        raise TableError(f"{folder}: meta.json holds {len(meta['dc_rows'])} DC rows for axes of "
                         f"{[a.size for a in outer]} points")
    currents = np.empty(tuple(a.size for a in axes) + (states,))
    for k, (row, index) in enumerate(zip(meta["dc_rows"], itertools.product(*[range(a.size) for a in outer]))):
        sweep, traces = spice.read_wrdata(folder / row["file"], states)
        if sweep.size != dc_vo.size * dc_x.size:
            raise TableError(f"{folder}: dc row {k} holds {sweep.size} points, expected {dc_vo.size * dc_x.size}")
        grid = traces.reshape(dc_x.size, dc_vo.size, states)
        if np.max(np.abs(sweep.reshape(dc_x.size, dc_vo.size) - dc_vo[None, :])) > 1e-6:
            raise TableError(f"{folder}: dc row {k} does not hold the expected Vo sweep")
        for n in range(states):
            # Onto the Vo table axis, for every point of the first state node's axis
            values = np.array([np.interp(axes[1], dc_vo, grid[j, :, n]) for j in range(dc_x.size)]).T
            currents[(index[0], slice(None), slice(None)) + tuple(index[1:]) + (n,)] = values

    # Capacitance matrix, dq_n/dV_m, from the up and down legs of each ramp
    # The input's own row (last trace) is kept apart from the states' rows
    capacitances = np.empty(tuple(a.size for a in cap_axes) + (states + 1, states + 1))
    filled = np.zeros(tuple(a.size for a in cap_axes) + (states + 1,), dtype=bool)
    for row in meta["ramp_rows"]:
        ramped = row["ramped"]
        held = [j for j in range(len(cap_axes)) if j != ramped]
        index = tuple(int(np.argmin(np.abs(cap_axes[j] - row["hold"][_source_name(j)]))) for j in held)
        time, traces = spice.read_wrdata(folder / row["file"], states + 1)
        for n in range(states + 1):
            up, down = _at(cap_axes[ramped], _legs(time, traces[:, n], row), f"{folder}/{row['file']}")
            for position, value in enumerate((up - down) / (2 * row["slope"])):
                where = list(index)
                where.insert(ramped, position)
                capacitances[tuple(where) + (n, ramped)] = value
                filled[tuple(where) + (ramped,)] = True
    if not np.all(filled):
        raise TableError(f"{folder}: ramp rows leave {int(np.sum(~filled))} capacitance entries unmeasured")

    tables = {f"axis_{k}": a for k, a in enumerate(axes)}
    tables.update({f"cap_axis_{k}": a for k, a in enumerate(cap_axes)})
    tables.update(vdd=np.float64(meta["vdd"]), currents=currents, capacitances=capacitances[..., :states, :],
                  input_capacitances=capacitances[..., states, :], nodes=np.asarray(meta["nodes"]))
    return tables


def _source_name(axis):
    return ["vin", "vout"][axis] if axis < 2 else f"vs{axis - 1}"
