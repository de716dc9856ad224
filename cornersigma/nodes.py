import json
from pathlib import Path

import numpy as np

from . import csm, kit, spice
from .edges import edge_context
from .waveform import crossings

LIMIT = 0.2
TIE = 0.01


class NodeError(RuntimeError):
    pass


def choice_slews(grid):
    """The first, middle and last slew of a table."""
    slews = grid["index_1"]
    return sorted({slews[0], slews[len(slews) // 2], slews[-1]})


def over_limit(swings, vdd, limit=LIMIT):
    """Nodes of one run that swing by more than limit x VDD, in the order of swings."""
    return [node for node, swing in swings.items() if swing > limit * vdd]


def rank(peaks, netlist, tie=TIE):
    """Nodes largest peak (fraction of VDD) first.

    Peaks within tie of the largest of their group count as equal and keep netlist order, because
    two nodes of one stack can swing alike to the simulator's tolerance."""
    left = sorted(peaks, key=lambda node: (-peaks[node], netlist.index(node)))
    ranked = []
    while left:
        group = [node for node in left if peaks[left[0]] - peaks[node] < tie]
        ranked += sorted(group, key=netlist.index)
        left = [node for node in left if node not in group]
    return ranked


def node_set(swings, vdd, netlist, edges, limit=LIMIT, most=None):
    """The state nodes of one arc-state, from swings[corner][output edge] = {node: swing in V}.

    A node is a state when it swings by more than limit x VDD (that corner's VDD) at any corner of
    vdd on either edge. Every corner and edge must be measured on exactly the nodes of netlist.
    most caps the set for comparison builds, keeping the largest peaks. Returns the states in
    netlist order and the nodes over the limit that the cap left out, largest first."""
    if most is not None and most < 0:
        raise NodeError(f"a node set cannot be capped at {most} nodes")
    edges = list(edges)
    unknown = sorted(set(swings) - set(vdd))
    if unknown:
        raise NodeError(f"swings at {', '.join(unknown)}, which the build does not hold")
    peaks = {}
    for corner, corner_vdd in vdd.items():
        if corner not in swings:
            raise NodeError(f"no node swings at {corner}")
        for edge in edges:
            if edge not in swings[corner]:
                raise NodeError(f"no node swings at {corner} on the {edge} output edge")
            measured = swings[corner][edge]
            if sorted(measured) != sorted(netlist):
                raise NodeError(f"{corner} output {edge}: swings of {sorted(measured)}, "
                                f"expected the internal nodes {sorted(netlist)}")
            for node in netlist:
                swing = measured[node]
                if not isinstance(swing, (int, float)) or not np.isfinite(swing) or swing < 0:
                    raise NodeError(f"{corner} output {edge}: swing of {node} is {swing!r}")
                if swing > limit * corner_vdd:
                    peaks[node] = max(peaks.get(node, 0.0), swing / corner_vdd)

    ranked = rank(peaks, netlist)
    kept = ranked if most is None else ranked[:most]
    return [node for node in netlist if node in kept], [node for node in ranked if node not in kept]


def render(corner, cell, kit_name, state, input_rising, output_rising, slews, load, nodes):
    points = [(slew, load, "nodes") for slew in slews]
    context = edge_context(corner, cell, kit_name, state, input_rising, output_rising, points, "nodes", "nodes")
    context.update(probes=list(nodes))
    meta = {"purpose": "nodes", "vdd": corner["vdd"], "input_rising": input_rising, "output_rising": output_rising,
            "slews": list(slews), "load": load, "nodes": list(nodes), "edges": context["edges"]}
    return spice.render("edge.sp.j2", **context), meta


def swing_before(time, output, trace, vdd, output_rising):
    """Largest minus smallest of a trace from the start to the output's 80% point."""
    level = (0.8 if output_rising else 0.2) * vdd
    found = crossings(time, output, level)
    if found.size == 0:
        raise NodeError(f"output never reaches its 80% point ({level:.4g} V)")
    window = time <= found[0]
    end = np.interp(found[0], time, trace)
    values = np.append(trace[window], end)
    return float(values.max() - values.min())


def parse(folder):
    """Largest swing of every probed node over the edges of a node-choice run."""
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    nodes = meta["nodes"]
    if not meta["edges"]:
        raise NodeError(f"{folder}: node-choice run has no edges")
    swings = {node: 0.0 for node in nodes}
    for edge in meta["edges"]:
        time, traces = spice.read_wrdata(folder / edge["file"], 3 + len(nodes))
        for k, node in enumerate(nodes):
            swing = swing_before(time, traces[:, 1], traces[:, 3 + k], meta["vdd"], meta["output_rising"])
            swings[node] = max(swings[node], swing)
    return swings


def internal_nodes(kit_name, cell_name):
    return kit.internal_nodes(kit_name, cell_name)


def stage(corner, cell, kit_name, state, input_rising, output_rising, runs):
    nodes = internal_nodes(kit_name, cell["name"])
    if not nodes:
        return None
    grid = cell["grids"]["cell_rise"]
    text, meta = render(corner, cell, kit_name, state, input_rising, output_rising, choice_slews(grid),
                        grid["index_2"][0], nodes)
    return csm.stage(text, meta, runs)
