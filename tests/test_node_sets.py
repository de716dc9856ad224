import json

import numpy as np
import pytest

from cornersigma import build, corners as corners_module, csm, kit, nodes, spice

VDD = {"tt_025C_1v80": 1.8, "ff_100C_1v20": 1.2, "ss_125C_1v60": 1.6}
NETLIST = ["a_112_297#", "a_29_47#"]
EDGES = ["fall", "rise"]
QUIET = 0.1


def measured(changes, netlist=NETLIST):
    """Swings (V) at every corner and edge, QUIET x VDD except where changes[(corner, edge)] says."""
    return {corner: {edge: {node: changes.get((corner, edge), {}).get(node, QUIET * vdd) for node in netlist}
                     for edge in EDGES} for corner, vdd in VDD.items()}


# The union

def test_node_over_at_one_corner_and_edge_only_is_a_state():
    swings = measured({("ss_125C_1v60", "rise"): {"a_29_47#": 0.9}})
    assert nodes.node_set(swings, VDD, NETLIST, EDGES) == (["a_29_47#"], [])


def test_each_corner_judged_on_its_own_vdd():
    # 0.240001 V is just over 0.2 VDD at 1.2 V and well under it at 1.8 V
    just_over = 0.2 * 1.2 + 1e-6
    under = measured({(corner, edge): {"a_112_297#": 0.2 * vdd - 1e-6} for corner, vdd in VDD.items() for edge in EDGES})
    assert nodes.node_set(under, VDD, NETLIST, EDGES) == ([], [])
    assert nodes.node_set(measured({("ff_100C_1v20", "fall"): {"a_112_297#": just_over}}),
                          VDD, NETLIST, EDGES) == (["a_112_297#"], [])
    assert nodes.node_set(measured({("tt_025C_1v80", "fall"): {"a_112_297#": just_over}}),
                          VDD, NETLIST, EDGES) == ([], [])


@pytest.mark.parametrize("first, second", [(1.4, 0.8), (0.8, 1.4)])
def test_netlist_order_not_swing_order(first, second):
    swings = measured({("tt_025C_1v80", "fall"): {"a_112_297#": first, "a_29_47#": second}})
    assert nodes.node_set(swings, VDD, NETLIST, EDGES) == (NETLIST, [])
    reversed_keys = {corner: {edge: dict(reversed(list(run.items()))) for edge, run in by_edge.items()}
                     for corner, by_edge in swings.items()}
    assert nodes.node_set(reversed_keys, VDD, NETLIST, EDGES) == (NETLIST, [])


def test_three_nodes_over_the_limit_are_all_kept():
    netlist = ["a_109_47#", "a_109_297#", "a_381_47#"]
    swings = measured({("tt_025C_1v80", "fall"): {"a_109_47#": 1.1, "a_109_297#": 0.5},
                       ("ff_100C_1v20", "rise"): {"a_381_47#": 0.7}}, netlist)
    assert nodes.node_set(swings, VDD, netlist, EDGES) == (netlist, [])


def test_missing_or_garbled_swings_fail():
    swings = measured({})
    del swings["ff_100C_1v20"]
    with pytest.raises(nodes.NodeError, match="no node swings at ff_100C_1v20"):
        nodes.node_set(swings, VDD, NETLIST, EDGES)
    swings = measured({})
    del swings["ss_125C_1v60"]["rise"]
    with pytest.raises(nodes.NodeError, match="ss_125C_1v60 on the rise"):
        nodes.node_set(swings, VDD, NETLIST, EDGES)
    with pytest.raises(nodes.NodeError, match="does not hold"):
        nodes.node_set({**measured({}), "tt_100C_1v80": measured({})["tt_025C_1v80"]}, VDD, NETLIST, EDGES)
    swings = measured({})
    del swings["tt_025C_1v80"]["fall"]["a_29_47#"]
    with pytest.raises(nodes.NodeError, match="expected the internal nodes"):
        nodes.node_set(swings, VDD, NETLIST, EDGES)
    for bad in (float("nan"), -0.5, "0.9", None):
        with pytest.raises(nodes.NodeError, match="swing of a_29_47#"):
            nodes.node_set(measured({("tt_025C_1v80", "rise"): {"a_29_47#": bad}}), VDD, NETLIST, EDGES)


# The nodes step, with its runs replaced by fixed swings

ARC = {"related_pin": "A1", "side_states": [{"A2": 0, "B1": 1}], "output_edges": {"rise": "fall", "fall": "rise"}}


@pytest.fixture
def fake_step(tmp_path, monkeypatch):
    """Runs do_nodes on one o21ai_2 arc-state with the given swings and returns its arcs.json record."""
    def run(swings):
        monkeypatch.setattr(build, "BUILD", tmp_path)
        (tmp_path / "arcs.json").write_text(json.dumps([{"cell": "sky130_fd_sc_hd__o21ai_2", "arcs": [dict(ARC)]}]))
        corners = [{"name": name, "vdd": vdd, "cells": {"o21ai_2": {"name": "sky130_fd_sc_hd__o21ai_2"}}}
                   for name, vdd in VDD.items()]
        monkeypatch.setattr(corners_module, "load", lambda path: {"kit": "sky130hd", "corners": corners})
        monkeypatch.setattr(nodes, "internal_nodes", lambda *args: NETLIST)
        def stage(corner, cell, kit_name, state, input_rising, output_rising, runs):
            edge = "rise" if output_rising else "fall"
            return (corner["name"], edge) if edge in swings.get(corner["name"], {}) else None

        monkeypatch.setattr(nodes, "stage", stage)
        monkeypatch.setattr(spice, "run_all", lambda folders, workers=None: None)
        monkeypatch.setattr(nodes, "parse", lambda folder: swings[folder[0]][folder[1]])
        build.do_nodes()
        return json.loads((tmp_path / "arcs.json").read_text())[0]["arcs"][0]
    return run


def test_nodes_step_gives_every_corner_and_edge_the_arc_state_set(fake_step):
    swings = measured({("ff_100C_1v20", "fall"): {"a_29_47#": 0.7}})
    arc = fake_step(swings)
    assert arc["node_sets"] == [{"states": ["a_29_47#"], "limit": 0.2}]
    for corner in VDD:
        for edge in EDGES:
            record = arc["nodes"][0][corner][edge]
            assert record["states"] == ["a_29_47#"] and record["over"] == []
            assert record["swings"] == swings[corner][edge]
            assert build.state_nodes(arc, 0, corner, edge) == ["a_29_47#"]
    with pytest.raises(KeyError, match="tt_100C_1v80"):
        build.state_nodes(arc, 0, "tt_100C_1v80", "rise")


def test_nodes_step_stops_on_a_missing_run(fake_step):
    swings = measured({("tt_025C_1v80", "fall"): {"a_29_47#": 0.9}})
    del swings["tt_025C_1v80"]["rise"]
    with pytest.raises(nodes.NodeError, match="tt_025C_1v80 on the rise"):
        fake_step(swings)
    del swings["tt_025C_1v80"]
    with pytest.raises(nodes.NodeError, match="no node swings at tt_025C_1v80"):
        fake_step(swings)


# Decks and grids for three nodes

def test_three_node_grid_is_the_two_node_grid_on_every_node_axis():
    two, three = csm.node_axes(1.8, 2), csm.node_axes(1.8, 3)
    for key in ("axes", "cap_axes"):
        assert len(three[key]) == 5
        for axis, other in zip(three[key], two[key][:2] + [two[key][2]] * 3):
            assert axis.size == other.size and np.allclose(axis, other)
    assert three["dc_x"] == two["dc_x"]
    with pytest.raises(csm.TableError, match="no grid for 0"):
        csm.node_axes(1.8, 0)


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_selftest_rows_for_any_count(count):
    layout = csm.node_axes(1.8, count)
    dc, ramps = csm.selftest_rows(count, layout["axes"], layout["cap_axes"], 1.8)
    assert len(dc) == 2 * count and len(ramps) == count + 2
    assert sorted(row["swept"][1] for row in dc) == sorted(list(range(2, count + 2)) * 2)
    for row in dc:
        assert set(row["at"]) == {str(a) for a in range(count + 2)} - {str(a) for a in row["swept"]}
    for row in ramps:
        assert len(row["hold"]) == count + 1 and str(row["ramped"]) not in row["at"]


def test_three_node_deck_of_a22oi_1():
    name = "sky130_fd_sc_hd__a22oi_1"
    internal = kit.internal_nodes("sky130hd", name)
    assert internal == ["a_109_47#", "a_109_297#", "a_381_47#"]
    cell = {"name": name, "pins": [{"name": pin, "direction": "input"} for pin in ("A1", "A2", "B1", "B2")]
            + [{"name": "Y", "direction": "output"}]}
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
    text, meta = csm.render_csm_nodes(corner, cell, "sky130hd", "A2", {"A1": 1, "B1": 1, "B2": 0}, internal)
    assert text.splitlines()[0].endswith("states a_109_47# a_109_297# a_381_47#")
    assert len(meta["axes"]) == 5 and len(meta["self_dc"]) == 6 and len(meta["self_ramps"]) == 5

    # Every part is measured over the swept terminals it touches and no others
    swept = ["A2", "Y"] + internal
    assert sorted(device for part in meta["parts"] for device in part["devices"]) == [f"X{k}" for k in range(8)]
    for index, part in enumerate(meta["parts"]):
        group_held = {node for group in meta["groups"] if set(group["devices"]) <= set(part["devices"])
                      for node in group["held"]}
        assert part["axes"] == [a for a, node in enumerate(swept) if node in group_held]
        assert 1 <= len(part["axes"]) <= 2 and not part["flagged"]
        dc_rows = [row for row in meta["dc_rows"] if row["part"] == index]
        ramp_rows = [row for row in meta["ramp_rows"] if row["part"] == index]
        for row in dc_rows:
            assert sorted(row["swept"] + [int(a) for a in row["at"]]) == sorted(part["axes"])
        for row in ramp_rows:
            assert sorted([row["ramped"]] + [int(a) for a in row["at"]]) == sorted(part["axes"])
        assert len(ramp_rows) >= len(part["axes"]) and (dc_rows or part["axes"] == [0])
