"""Writes a1_parts.json: small made-up part tables with the layout of o21ai_2 A1 (A2 = 0, B1 = 1)."""
import json
from pathlib import Path

import numpy as np

VDD = 1.8
THRESHOLD = 0.4
BETA = 2e-4
NODES = ["a_112_297#", "a_29_47#"]
AXES = [[-0.5, 0.0, 0.45, 0.9, 1.35, 1.8, 2.3], list(np.linspace(-0.45, 2.25, 8)),
        list(np.linspace(-0.45, 2.25, 7)), list(np.linspace(-0.45, 2.25, 7))]
CAP_X = [-0.45, -0.054, 0.054, 0.6, 1.2, 1.746, 1.854, 2.25]
CAP_AXES = [[-0.5, 0.3, 0.9, 1.5, 2.3], CAP_X, CAP_X, CAP_X]

# Axis 0 is the input, 1 the output, 2 a_112_297# and 3 a_29_47#. Each part is a pair of devices:
# its channel current from one terminal to the other, as a function of the voltages of its axes.
PARTS = [
    {"axes": [1, 2], "kind": "p", "gate": 0.0, "from": 2, "to": 1},
    {"axes": [3], "kind": "n", "gate": 0.0, "from": 3, "to": None},
    {"axes": [1], "kind": "p", "gate": VDD, "from": None, "to": 1},
    {"axes": [0, 2], "kind": "p", "gate": "in", "from": None, "to": 2},
    {"axes": [0, 3], "kind": "n", "gate": "in", "from": 3, "to": None},
    {"axes": [1, 3], "kind": "n", "gate": VDD, "from": 1, "to": 3},
]


def overdrive(v):
    """Smooth square of the overdrive, 0.1 V wide at the threshold."""
    return (0.1 * np.logaddexp(0.0, v / 0.1)) ** 2


def channel(part, voltages):
    """Current (A) from the part's "from" terminal to its "to" terminal (None is a rail)."""
    gate = voltages[..., 0] if part["gate"] == "in" else part["gate"]
    rail = VDD if part["kind"] == "p" else 0.0
    ends = [voltages[..., part[key]] if part[key] is not None else rail for key in ("from", "to")]
    if part["kind"] == "n":
        return BETA * (overdrive(gate - THRESHOLD - ends[1]) - overdrive(gate - THRESHOLD - ends[0]))
    return BETA * (overdrive(ends[0] - gate - THRESHOLD) - overdrive(ends[1] - gate - THRESHOLD))


def part_tables(index, part):
    own = part["axes"]
    nodes = [a for a in own if a]
    terminals = nodes + ([0] if 0 in own else [])

    # Currents out of each state terminal into the part, with a leak of its own so that no two
    # entries are equal
    grid = np.stack(np.meshgrid(*[np.asarray(AXES[a]) if a in own else np.zeros(1) for a in range(4)],
                                indexing="ij"), axis=-1)
    flow = channel(part, grid)
    spread = 0.31 * grid @ np.sqrt(np.arange(2, 6)) + 0.05
    currents = np.stack([flow * (a == part["from"]) - flow * (a == part["to"])
                         + 1e-7 * (1 + 0.13 * index + 0.07 * n) * (grid[..., a] + spread + 0.01 * n)
                         for n, a in enumerate(nodes)], axis=-1)
    currents = currents.reshape([len(AXES[a]) for a in own] + [len(nodes)])

    # dq_n/dV_m with every entry its own, and a gentle slope along each axis
    cap_grid = np.stack(np.meshgrid(*[np.asarray(CAP_AXES[a]) for a in own], indexing="ij"), axis=-1)
    capacitances = np.zeros(cap_grid.shape[:-1] + (len(terminals), len(own)))
    for n, terminal in enumerate(terminals):
        for m, axis in enumerate(own):
            if terminal == axis:
                size = 1.0 + 0.37 * index + 0.11 * n + 0.05 * m
            else:
                size = -(0.2 + 0.03 * index + 0.02 * n + 0.01 * m)
            slope = 0.05 * np.tanh(cap_grid @ (np.sqrt([2.0, 3.0, 5.0])[:len(own)] * (0.2 + 0.07 * n)) - 1.0)
            capacitances[..., n, m] = size * 1e-15 * (1 + slope)
    return {"axes": own, "currents": currents.tolist(), "capacitances": capacitances.tolist()}


def case():
    return {"vdd": VDD, "nodes": NODES, "axes": [list(map(float, a)) for a in AXES],
            "cap_axes": [list(map(float, a)) for a in CAP_AXES],
            "parts": [part_tables(index, part) for index, part in enumerate(PARTS)]}


if __name__ == "__main__":
    path = Path(__file__).with_name("a1_parts.json")
    path.write_text(json.dumps(case()) + "\n")
