import json
from pathlib import Path

import numpy as np

from . import csm, kit, spice
from .edges import edge_context
from .waveform import crossings

LIMIT = 0.2
MOST = 2
TIE = 0.01


class NodeError(RuntimeError):
    pass


def choice_slews(grid):
    """The first, middle and last slew of a table."""
    slews = grid["index_1"]
    return sorted({slews[0], slews[len(slews) // 2], slews[-1]})


def choose(swings, vdd, limit=LIMIT, most=MOST, tie=TIE):
    """States from measured swings (V) in netlist order: every node above limit x VDD, largest first,
    at most `most`. Returns the states and the nodes above the limit that did not fit.

    Swings within tie x VDD of the largest of their group count as equal and keep netlist order,
    because two nodes of one stack can swing alike to the simulator's tolerance."""
    order = list(swings)
    over = sorted((node for node in order if swings[node] > limit * vdd), key=lambda node: -swings[node])
    ranked = []
    while over:
        group = [node for node in over if swings[over[0]] - swings[node] < tie * vdd]
        ranked += sorted(group, key=order.index)
        over = [node for node in over if node not in group]
    return ranked[:most], ranked[most:]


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


def stage(corner, cell, kit_name, state, input_rising, output_rising, runs):
    nodes = kit.internal_nodes(kit_name, cell["name"])
    if not nodes:
        return None
    grid = cell["grids"]["cell_rise"]
    text, meta = render(corner, cell, kit_name, state, input_rising, output_rising, choice_slews(grid),
                        grid["index_2"][0], nodes)
    return csm.stage(text, meta, runs)
