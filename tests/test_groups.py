import pytest

from cornersigma import groups, kit

KIT = "sky130hd"
O21AI = "sky130_fd_sc_hd__o21ai_2"
NAND3B = "sky130_fd_sc_hd__nand3b_4"


def as_sets(found):
    """Groups as (devices, swept axes, flagged), in an order that does not depend on the netlist's."""
    return sorted((tuple(sorted(g["devices"])), tuple(g["axes"]), g["flagged"]) for g in found)


def expected(rows):
    return sorted((tuple(sorted(devices.split())), tuple(axes), len(axes) >= 3) for devices, axes in rows)


# o21ai_2 from the kit netlist: pfets X0 X6 (A2, Y to a_112_297#), X3 X8 (A1, a_112_297# to VPWR),
# X2 X7 (B1, Y to VPWR); nfets X1 X4 (A2, a_29_47# to VGND), X5 X10 (A1, a_29_47# to VGND),
# X9 X11 (B1, Y to a_29_47#). Axes are 0 for the input, 1 for the output, 2 and up for state nodes.
O21AI_STATES = {
    "A1 with both nodes": ("A1", ["a_29_47#", "a_112_297#"], [
        ("X0", [1, 3]), ("X6", [1, 3]), ("X3", [0, 3]), ("X8", [0, 3]), ("X2", [1]), ("X7", [1]),
        ("X1", [2]), ("X4", [2]), ("X5", [0, 2]), ("X10", [0, 2]), ("X9", [1, 2]), ("X11", [1, 2])]),
    "A2 with a_29_47#": ("A2", ["a_29_47#"], [
        ("X0 X3 X6 X8", [0, 1]), ("X2", [1]), ("X7", [1]), ("X1", [0, 2]), ("X4", [0, 2]),
        ("X5", [2]), ("X10", [2]), ("X9", [1, 2]), ("X11", [1, 2])]),
    "B1 with a_112_297#": ("B1", ["a_112_297#"], [
        ("X0", [1, 2]), ("X6", [1, 2]), ("X3", [2]), ("X8", [2]), ("X2", [0, 1]), ("X7", [0, 1]),
        ("X1 X4 X5 X10 X9 X11", [0, 1])]),
    "B1 with no node": ("B1", [], [
        ("X0 X3 X6 X8", [1]), ("X2", [0, 1]), ("X7", [0, 1]), ("X1 X4 X5 X10 X9 X11", [0, 1])]),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["netlist order", "reversed"])
@pytest.mark.parametrize("state", list(O21AI_STATES))
def test_o21ai_2_groups(state, reverse, monkeypatch):
    pin, nodes, rows = O21AI_STATES[state]
    ports, lines = kit.subckt(KIT, O21AI)
    if reverse:
        monkeypatch.setattr(kit, "subckt", lambda kit_name, cell: (ports, lines[::-1]))
    found = groups.arc_state_groups(KIT, O21AI, pin, "Y", nodes)
    assert as_sets(found) == expected(rows)


@pytest.mark.parametrize("reverse", [False, True], ids=["netlist order", "reversed"])
def test_nand3b_4_b_with_both_stack_nodes(reverse, monkeypatch):
    # The nfets gated by B (X0 X3 X5 X13) sit between a_215_47# and a_633_47#, so each spans the input
    # and both nodes. The inverter of A_N joins the A_N-gated devices through a_27_47#.
    ports, lines = kit.subckt(KIT, NAND3B)
    if reverse:
        monkeypatch.setattr(kit, "subckt", lambda kit_name, cell: (ports, lines[::-1]))
    found = groups.arc_state_groups(KIT, NAND3B, "B", "Y", ["a_215_47#", "a_633_47#"])
    assert as_sets(found) == expected([
        ("X0", [0, 2, 3]), ("X3", [0, 2, 3]), ("X5", [0, 2, 3]), ("X13", [0, 2, 3]),
        ("X4 X6 X8 X9 X11 X15 X17 X20 X22 X23", [1, 2]),
        ("X1", [1]), ("X2", [1]), ("X12", [1]), ("X25", [1]),
        ("X7", [3]), ("X14", [3]), ("X16", [3]), ("X18", [3]),
        ("X10", [0, 1]), ("X19", [0, 1]), ("X21", [0, 1]), ("X24", [0, 1])])
    assert sum(g["flagged"] for g in found) == 4


# Made-up netlists

def test_a_gate_alone_ties_two_devices():
    lines = ["M1 n1 a vdd vdd pmos w=1", "M2 out n1 vss vss nmos w=1"]
    [group] = groups.device_groups(lines, ["a", "out", "vdd", "vss"], ["a", "out"])
    assert group["devices"] == ["M1", "M2"] and group["free"] == ["n1"] and group["axes"] == [0, 1]


def test_a_held_node_separates_two_devices():
    lines = ["M1 n1 a vdd vdd pmos w=1", "M2 out n1 vss vss nmos w=1"]
    found = groups.device_groups(lines, ["a", "out", "n1", "vdd", "vss"], ["a", "out", "n1"])
    assert [(g["devices"], g["axes"], g["flagged"]) for g in found] == [(["M1"], [0, 2], False),
                                                                       (["M2"], [1, 2], False)]


def test_a_device_on_three_swept_nodes_is_flagged():
    lines = ["M1 x1 a x2 vss nmos w=1", "M2 out b vss vss nmos w=1"]
    found = groups.device_groups(lines, ["a", "b", "out", "x1", "x2", "vss"], ["a", "out", "x1", "x2"])
    assert [(g["devices"], g["axes"], g["flagged"]) for g in found] == [(["M1"], [0, 2, 3], True),
                                                                       (["M2"], [1], False)]


def test_parts_merge_equal_axes_and_drop_groups_on_no_axis():
    lines = ["M1 out a vss vss nmos", "M2 out a vss vss nmos", "M3 vdd b vss vss nmos", "M4 out b vss vss nmos"]
    found = groups.device_groups(lines, ["a", "b", "out", "vdd", "vss"], ["a", "out"])
    assert [(p["devices"], p["axes"]) for p in groups.parts(found)] == [(["M1", "M2"], [0, 1]), (["M4"], [1])]


def test_garbled_input_fails():
    with pytest.raises(groups.GroupError, match="no nodes"):
        groups.device_groups(["M1 nmos"], ["a"], ["a"])
    with pytest.raises(groups.GroupError, match="not held"):
        groups.device_groups(["M1 d g s b nmos"], ["g"], ["g", "d"])
    with pytest.raises(groups.GroupError, match="not an internal node"):
        groups.arc_state_groups(KIT, O21AI, "A1", "Y", ["a_1_1#"])
