import json

import numpy as np
import pytest

from cornersigma import kit, nodes, spice

VDD = 1.8


def test_nodes_above_the_limit_largest_first_in_either_order():
    for swings in ({"a": 0.9, "b": 0.5}, {"b": 0.5, "a": 0.9}):
        assert nodes.choose(swings, VDD) == (["a", "b"], [])
    assert nodes.choose({"a": 0.5, "b": 0.9}, VDD) == (["b", "a"], [])


def test_swings_within_the_tie_keep_netlist_order():
    # 36 uV apart, as two stack nodes of a22oi_1 were at tt_025C_1v80
    close = {"a_381_47#": 0.59972 * VDD, "a_109_47#": 0.59970 * VDD, "a_109_297#": 0.45 * VDD}
    assert nodes.choose(close, VDD) == (["a_381_47#", "a_109_47#"], ["a_109_297#"])
    flipped = {"a_109_47#": 0.59972 * VDD, "a_381_47#": 0.59970 * VDD, "a_109_297#": 0.45 * VDD}
    assert nodes.choose(flipped, VDD)[0] == ["a_109_47#", "a_381_47#"]
    apart = {"a": 0.60 * VDD, "b": 0.62 * VDD}
    assert nodes.choose(apart, VDD)[0] == ["b", "a"]


def test_node_just_under_and_just_over_the_limit():
    assert nodes.choose({"a": 0.2 * VDD - 1e-6}, VDD) == ([], [])
    assert nodes.choose({"a": 0.2 * VDD + 1e-6}, VDD) == (["a"], [])
    assert nodes.choose({"a": 0.2 * VDD}, VDD) == ([], [])


def test_a_third_node_is_reported_not_kept():
    states, over = nodes.choose({"a": 0.5, "b": 0.7, "c": 0.6, "d": 0.1}, VDD)
    assert states == ["b", "c"] and over == ["a"]
    assert nodes.choose({"a": 0.5, "b": 0.7}, VDD, most=0) == ([], ["b", "a"])


def test_swing_counts_only_up_to_the_output_80_percent_point():
    time = np.linspace(0, 100e-12, 1001)
    output = np.clip(VDD * (1 - (time - 20e-12) / 40e-12), 0, VDD)   # 0.2 VDD at 52 ps
    early = np.where(time < 40e-12, 0.0, 0.5)                         # moves before
    late = np.where(time < 70e-12, 0.0, 1.5)                          # moves after
    assert nodes.swing_before(time, output, early, VDD, False) == pytest.approx(0.5)
    assert nodes.swing_before(time, output, late, VDD, False) == pytest.approx(0.0)
    with pytest.raises(nodes.NodeError, match="80%"):
        nodes.swing_before(time, np.full(time.shape, VDD), early, VDD, False)


def test_missing_or_garbled_run_output_fails(tmp_path):
    meta = {"vdd": VDD, "output_rising": False, "nodes": ["a_29_47#"], "edges": [{"file": "nodes_000.txt"}]}
    (tmp_path / "meta.json").write_text(json.dumps(meta))
    with pytest.raises(spice.SpiceError, match="missing"):
        nodes.parse(tmp_path)
    (tmp_path / "nodes_000.txt").write_text("0 0 0 1.8 0 0\n1e-12 0 1e-12 1.7\n")
    with pytest.raises(spice.SpiceError):
        nodes.parse(tmp_path)


def test_internal_nodes_of_the_kit_cells():
    assert kit.internal_nodes("sky130hd", "sky130_fd_sc_hd__o21ai_2") == ["a_112_297#", "a_29_47#"]
    assert kit.internal_nodes("sky130hd", "sky130_fd_sc_hd__inv_8") == []
    name, ports, text = kit.exposed_subckt("sky130hd", "sky130_fd_sc_hd__o21ai_2", ["a_29_47#"])
    assert ports[-1] == "a_29_47#" and text.splitlines()[0].endswith("Y a_29_47#")
    with pytest.raises(kit.KitError, match="not an internal node"):
        kit.exposed_subckt("sky130hd", "sky130_fd_sc_hd__o21ai_2", ["Y"])
