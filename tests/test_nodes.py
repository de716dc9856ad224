import json
import re
from pathlib import Path

import numpy as np
import pytest
from jinja2 import Environment, StrictUndefined

from cornersigma import build, corners, csm, kit, nodes, spice

VDD = 1.8
CASES = Path(__file__).parent / "cases"


A22OI = ["a_109_47#", "a_109_297#", "a_381_47#"]


def one_corner(swings, vdd=VDD, **options):
    return nodes.node_set({"tt": {"rise": swings, "fall": dict.fromkeys(swings, 0.0)}}, {"tt": vdd}, list(swings),
                          ["rise", "fall"], **options)


def test_cap_keeps_the_largest_peaks_in_either_order():
    for peaks in ({"a": 0.5, "b": 0.3}, {"b": 0.3, "a": 0.5}):
        assert nodes.rank(peaks, ["a", "b"]) == ["a", "b"]
        assert nodes.rank(peaks, ["b", "a"]) == ["a", "b"]
    assert nodes.rank({"a": 0.3, "b": 0.5}, ["a", "b"]) == ["b", "a"]


def test_peaks_within_the_tie_keep_netlist_order():
    # 20 ppm of VDD apart, as two stack nodes of a22oi_1 were at tt_025C_1v80
    close = {"a_381_47#": 0.59972, "a_109_47#": 0.59970, "a_109_297#": 0.45}
    assert nodes.rank(close, A22OI) == ["a_109_47#", "a_381_47#", "a_109_297#"]
    flipped = {"a_109_47#": 0.59972, "a_381_47#": 0.59970, "a_109_297#": 0.45}
    assert nodes.rank(flipped, A22OI) == ["a_109_47#", "a_381_47#", "a_109_297#"]
    assert nodes.rank({"a": 0.60, "b": 0.62}, ["a", "b"]) == ["b", "a"]


@pytest.mark.parametrize("gap, tied", [(0.0099, True), (0.0101, False)])
def test_peaks_0_0099_vdd_apart_tie_and_0_0101_do_not(gap, tied):
    low, high = 0.5, 0.5 + gap
    assert nodes.rank({"a": low, "b": high}, ["a", "b"]) == (["a", "b"] if tied else ["b", "a"])
    assert nodes.rank({"b": low, "a": high}, ["b", "a"]) == (["b", "a"] if tied else ["a", "b"])
    assert nodes.rank({"a": high, "b": low}, ["a", "b"]) == ["a", "b"]
    assert nodes.rank({"b": high, "a": low}, ["b", "a"]) == ["b", "a"]


def test_tie_is_measured_from_the_largest_of_the_group():
    # c ties with b and b with a, but a is 0.012 VDD under c and starts a group of its own
    assert nodes.rank({"a": 0.500, "b": 0.506, "c": 0.512}, ["a", "b", "c"]) == ["b", "c", "a"]


def test_node_just_under_and_just_over_the_limit():
    assert one_corner({"a": 0.2 * VDD - 1e-6}) == ([], [])
    assert one_corner({"a": 0.2 * VDD + 1e-6}) == (["a"], [])
    assert one_corner({"a": 0.2 * VDD}) == ([], [])
    assert one_corner({"a": 0.2 * 1.2 - 1e-6, "b": 0.2 * 1.2 + 1e-6}, 1.2) == (["b"], [])
    assert nodes.over_limit({"a": 0.2 * VDD - 1e-6, "b": 0.2 * VDD + 1e-6}, VDD) == ["b"]


def test_the_cap_is_off_unless_asked_for():
    swings = {"a": 0.5, "b": 0.7, "c": 0.6, "d": 0.1}
    assert one_corner(swings) == (["a", "b", "c"], [])
    assert one_corner(swings, most=2) == (["b", "c"], ["a"])
    assert one_corner(swings, most=0) == ([], ["b", "c", "a"])
    with pytest.raises(nodes.NodeError, match="-1"):
        one_corner(swings, most=-1)


def step_at(index, size):
    trace = np.zeros(2001)
    trace[index:] = size
    return trace


@pytest.mark.parametrize("output_rising", [True, False], ids=["output_rise", "output_fall"])
def test_node_steps_just_before_and_just_after_the_80_percent_point(output_rising):
    # 0.1 ps samples and a 100 ps output ramp from 20.05 ps put the 80% point (0.8 VDD rising,
    # 0.2 VDD falling) at 100.05 ps, halfway between samples 1000 and 1001
    time = np.arange(2001) * 0.1e-12
    ramp = np.clip((time - 20.05e-12) / 100e-12, 0.0, 1.0) * VDD
    output = ramp if output_rising else VDD - ramp
    before = step_at(1000, -0.5)
    after = step_at(1002, 0.7)
    across = step_at(1001, 0.4)
    assert nodes.swing_before(time, output, before, VDD, output_rising) == pytest.approx(0.5)
    assert nodes.swing_before(time, output, after, VDD, output_rising) == 0.0
    assert nodes.swing_before(time, output, across, VDD, output_rising) == pytest.approx(0.2)
    assert nodes.swing_before(time, output, before + after, VDD, output_rising) == pytest.approx(0.5)


def test_swing_is_largest_less_smallest():
    time = np.arange(2001) * 0.1e-12
    output = VDD - np.clip((time - 20.05e-12) / 100e-12, 0.0, 1.0) * VDD
    dip_then_rise = 1.0 + step_at(300, -0.3) + step_at(600, 0.6)
    assert nodes.swing_before(time, output, dip_then_rise, VDD, False) == pytest.approx(0.6)


def test_output_that_never_reaches_its_80_percent_point_fails():
    time = np.arange(2001) * 0.1e-12
    short = np.clip((time - 20.05e-12) / 100e-12, 0.0, 0.79) * VDD
    with pytest.raises(nodes.NodeError, match="80%"):
        nodes.swing_before(time, short, step_at(500, 0.5), VDD, True)
    with pytest.raises(nodes.NodeError, match="80%"):
        nodes.swing_before(time, VDD - short, step_at(500, 0.5), VDD, False)


# Synthetic node-choice runs

NETLIST = ["a_112_297#", "a_29_47#"]

# Node swings per edge up to the falling output's 80% point (0.2 VDD). Each node has its larger swing
# on a different edge, and after the crossing every node moves by more than either.
EDGES = [{"a_112_297#": 0.3, "a_29_47#": 0.9}, {"a_112_297#": 0.7, "a_29_47#": 0.4}]


def synthetic_edge(swings):
    """Columns of one falling-output edge: v(in), v(out), i(vmi) and the nodes, each its own shape."""
    time = np.arange(401) * 0.5e-12
    vin = np.clip((time - 20e-12) / 40e-12, 0.0, 1.0) * VDD
    vout = VDD - np.clip((time - 50e-12) / 100e-12, 0.0, 1.0) * VDD   # 0.2 VDD at 130 ps
    current = -35e-6 * np.exp(-(((time - 70e-12) / 15e-12) ** 2))
    high = 1.6 - swings["a_112_297#"] * np.clip((time - 60e-12) / 40e-12, 0.0, 1.0) - 1.2 * (time > 160e-12)
    low = 1.2 - swings["a_29_47#"] * np.clip((time - 40e-12) / 50e-12, 0.0, 1.0) + 1.4 * (time > 150e-12)
    return time, [vin, vout, current, high, low]


def write_run(folder, edges):
    folder.mkdir()
    files = []
    for k, swings in enumerate(edges):
        time, traces = synthetic_edge(swings)
        name = f"nodes_{k:03d}.txt"
        np.savetxt(folder / name, np.column_stack([column for trace in traces for column in (time, trace)]))
        files.append({"file": name})
    meta = {"purpose": "nodes", "vdd": VDD, "input_rising": True, "output_rising": False, "nodes": NETLIST,
            "edges": files}
    (folder / "meta.json").write_text(json.dumps(meta))
    return folder


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["first_then_second", "second_then_first"])
def test_parse_keeps_each_node_largest_swing_over_the_edges(tmp_path, order):
    swings = nodes.parse(write_run(tmp_path / "run", [EDGES[k] for k in order]))
    assert list(swings) == NETLIST
    assert swings == pytest.approx({"a_112_297#": 0.7, "a_29_47#": 0.9}, abs=1e-9)


def test_parse_reads_the_node_columns(tmp_path):
    # One edge: every column swings differently before the crossing (v(in) 1.8 V, v(out) 1.44 V,
    # i(vmi) 35 uA), so a swing read from another column is told apart
    swings = nodes.parse(write_run(tmp_path / "run", [{"a_112_297#": 0.25, "a_29_47#": 0.55}]))
    assert swings == pytest.approx({"a_112_297#": 0.25, "a_29_47#": 0.55}, abs=1e-9)


def test_missing_or_garbled_run_output_fails(tmp_path):
    meta = {"vdd": VDD, "output_rising": False, "nodes": ["a_29_47#"], "edges": [{"file": "nodes_000.txt"}]}
    (tmp_path / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(spice.SpiceError, match="missing"):
        nodes.parse(tmp_path)
    (tmp_path / "nodes_000.txt").write_text("0 0 0 1.8 0 0\n1e-12 0 1e-12 1.7\n")
    with pytest.raises(spice.SpiceError):
        nodes.parse(tmp_path)
    (tmp_path / "meta.json").write_text(json.dumps({**meta, "edges": []}))
    with pytest.raises(nodes.NodeError, match="no edges"):
        nodes.parse(tmp_path)


def test_internal_nodes_of_the_kit_cells():
    assert kit.internal_nodes("sky130hd", "sky130_fd_sc_hd__o21ai_2") == ["a_112_297#", "a_29_47#"]
    assert kit.internal_nodes("sky130hd", "sky130_fd_sc_hd__inv_8") == []
    name, ports, text = kit.exposed_subckt("sky130hd", "sky130_fd_sc_hd__o21ai_2", ["a_29_47#"])
    assert ports[-1] == "a_29_47#" and text.splitlines()[0].endswith("Y a_29_47#")
    with pytest.raises(kit.KitError, match="not an internal node"):
        kit.exposed_subckt("sky130hd", "sky130_fd_sc_hd__o21ai_2", ["Y"])


# Node swings against ngspice's .measure

def build_cell(name, corner_name="tt_025C_1v80"):
    path = build.BUILD / "corners.json"
    if not path.is_file():
        pytest.fail(f"no build: {path} is missing, run `make` before this test")
    data = corners.load(path)
    corner = next((c for c in data["corners"] if c["name"] == corner_name), None)
    if corner is None or name not in corner["cells"]:
        pytest.fail(f"build has no {name} at {corner_name} in {path}")
    return data, corner, corner["cells"][name]


def swings_both_ways(folder, data, corner, cell, grid, state, input_rising, output_rising):
    """Swings of every internal node on one edge at the middle slew and the smallest load of a grid,
    from a node-choice run and from a .measure deck of the same edge."""
    slew, load = grid["index_1"][len(grid["index_1"]) // 2], grid["index_2"][0]
    names = kit.internal_nodes(data["kit"], cell["name"])
    text, meta = nodes.render(corner, cell, data["kit"], state, input_rising, output_rising, [slew], load, names)
    run = csm.stage(text, meta, folder / "nodes")
    spice.run(run)
    swings = nodes.parse(run)

    # extremes up to the output's 80% point and the value at it
    vdd = corner["vdd"]
    edge = meta["edges"][0]
    ports = csm.port_map(kit.subckt_ports(data["kit"], cell["name"]), cell, state["pin"], state["side"])
    template = Environment(undefined=StrictUndefined, trim_blocks=True, lstrip_blocks=True).from_string(
        (CASES / "node_swing_meas.sp.j2").read_text())
    deck = template.render(models=kit.model_library(), process=corner["process"], netlist=kit.spice_netlist(data["kit"]),
                           temp=corner["temp"], vdd=vdd, pwl=edge["pwl"], load=edge["load"], side=state["side"],
                           ports=" ".join(ports), subckt=cell["name"], step=edge["step"], stop=edge["stop"],
                           level=(0.8 if output_rising else 0.2) * vdd,
                           direction="rise" if output_rising else "fall", nodes=names)
    log = (spice.run(spice.stage(deck, folder / "measure")) / "ngspice.log").read_text()

    def measured(name):
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert found, f"no .measure result {name} in the log"
        return float(found.group(1))

    reference = {}
    for k, node in enumerate(names):
        last = measured(f"last{k}")
        reference[node] = max(measured(f"high{k}"), last) - min(measured(f"low{k}"), last)
    return swings, reference


def test_swing_against_a_second_measurement_with_ngspice_measure(tmp_path):
    data, corner, cell = build_cell("o21ai_2")
    vdd = corner["vdd"]

    # A1 rising with A2 = 0 and B1 = 1, output falling
    state = {"pin": "A1", "side": {"A2": 0, "B1": 1}}
    swings, reference = swings_both_ways(tmp_path, data, corner, cell, cell["grids"]["cell_rise"], state, True, False)

    # Within the tie (0.01 VDD, 18 mV), the closest two swings the choice tells apart. Half or twice
    # a_29_47#'s swing (1.27 V here at tt_025C_1v80) is at least 0.6 V off, and a_112_297# swings
    # 0.52 V less, so a swapped node fails as well.
    tolerance = nodes.TIE * vdd
    assert abs(reference["a_29_47#"] - reference["a_112_297#"]) > tolerance
    assert reference["a_29_47#"] > nodes.LIMIT * vdd
    for node in reference:
        assert swings[node] == pytest.approx(reference[node], abs=tolerance), node


@pytest.mark.parametrize("rising", [True, False], ids=["output_rise", "output_fall"])
def test_buffer_stage_node_is_a_state_on_both_edges(tmp_path, rising):
    data, corner, cell = build_cell("buf_1")
    vdd = corner["vdd"]
    assert kit.internal_nodes(data["kit"], cell["name"]) == ["a_27_47#"]

    # The slew comes from the kit's grid because the stage node's swing falls with the input slew
    # (0.94, 0.80 and 0.60 VDD on a falling output at 0.01, 0.12 and 1.5 ns), and refine-grid
    # adds slews to the build's own grid, which would move its middle point. buf_1 is positive
    # unate, so the output takes the input's edge.
    state = {"pin": "A", "side": {}}
    swings, reference = swings_both_ways(tmp_path, data, corner, cell, cell["kit_grids"]["cell_rise"], state,
                                         rising, rising)

    # At 0.122 ns and 0.5 fF, a_27_47# swung 1.000 VDD on the rising output and 0.805 VDD on the
    # falling one by both routes, so half the swing fails the 0.6 VDD floor and twice it the agreement.
    assert nodes.over_limit(swings, vdd) == ["a_27_47#"]
    assert swings["a_27_47#"] == pytest.approx(reference["a_27_47#"], abs=nodes.TIE * vdd)
    assert reference["a_27_47#"] > 0.6 * vdd
