import json

import pytest
from liberty.parser import parse_liberty

from cornersigma import arcs, kit

CORNER = "tt_025C_1v80"

KIT_LISTING = {
    "inv_8": {("A", "negative_unate")},
    "o21ai_2": {("A1", "negative_unate"), ("A2", "negative_unate"), ("B1", "negative_unate")},
    "a22oi_1": {("A1", "negative_unate"), ("A2", "negative_unate"),
                ("B1", "negative_unate"), ("B2", "negative_unate")},
    "mux2i_1": {("A0", "negative_unate"), ("A1", "negative_unate"),
                ("S", "negative_unate"), ("S", "positive_unate")},
    "xnor2_1": {("A", "negative_unate"), ("A", "positive_unate"),
                ("B", "negative_unate"), ("B", "positive_unate")},
    "nand3b_4": {("A_N", "positive_unate"), ("B", "negative_unate"), ("C", "negative_unate")},
}

SIDE_STATE_COUNTS = {
    "inv_8": {("A", "negative_unate"): 1},
    "o21ai_2": {("A1", "negative_unate"): 1, ("A2", "negative_unate"): 1, ("B1", "negative_unate"): 3},
    "a22oi_1": {(pin, "negative_unate"): 3 for pin in ("A1", "A2", "B1", "B2")},
    "mux2i_1": {("A0", "negative_unate"): 2, ("A1", "negative_unate"): 2,
                ("S", "negative_unate"): 1, ("S", "positive_unate"): 1},
    "xnor2_1": {(pin, sense): 1 for pin in ("A", "B") for sense in ("negative_unate", "positive_unate")},
    "nand3b_4": {("A_N", "positive_unate"): 1, ("B", "negative_unate"): 1, ("C", "negative_unate"): 1},
}


# Kit cells, read once

@pytest.fixture(scope="module")
def kit_cells():
    path = kit.liberty_file("sky130hd", CORNER)
    return {name: kit.read_cell(path, f"sky130_fd_sc_hd__{name}") for name in KIT_LISTING}


def kit_arcs(cell):
    found = set()
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            found.add((str(timing.get("related_pin")).strip('"'), str(timing.get("timing_sense")).strip('"')))
    return found


@pytest.mark.parametrize("name", sorted(KIT_LISTING))
def test_arcs_match_kit(kit_cells, name):
    derived = arcs.cell_arcs(kit_cells[name])
    pairs = {(arc.related_pin, arc.timing_sense) for arc in derived.arcs}
    assert kit_arcs(kit_cells[name]) == KIT_LISTING[name]
    assert pairs == KIT_LISTING[name]

    counts = {(arc.related_pin, arc.timing_sense): len(arc.side_states) for arc in derived.arcs}
    assert counts == SIDE_STATE_COUNTS[name]


def test_inverter_has_empty_side_state(kit_cells):
    (arc,) = arcs.cell_arcs(kit_cells["inv_8"]).arcs
    assert arc.side_states == [{}]
    assert arc.whens == [""]
    assert arc.output_edges == {"rise": "fall", "fall": "rise"}


def test_mux_select_whens(kit_cells):
    derived = arcs.cell_arcs(kit_cells["mux2i_1"])
    select = {arc.timing_sense: arc for arc in derived.arcs if arc.related_pin == "S"}
    assert select["negative_unate"].whens == ["!A0&A1"]
    assert select["positive_unate"].whens == ["A0&!A1"]
    assert select["positive_unate"].output_edges == {"rise": "rise", "fall": "fall"}


def test_write_arcs(tmp_path):
    path = tmp_path / "build" / "arcs.json"
    arcs.write_arcs(["nand3b_4"], "sky130hd", CORNER, path)
    (cell,) = json.loads(path.read_text())
    assert cell["cell"] == "sky130_fd_sc_hd__nand3b_4"
    assert [pin["name"] for pin in cell["pins"]] == ["A_N", "B", "C", "Y"]
    assert cell["arcs"][0]["related_pin"] == "A_N"
    assert cell["arcs"][0]["side_states"] == [{"B": 1, "C": 1}]
    assert cell["arcs"][0]["whens"] == ["B&C"]
    assert arcs.CellArcs.from_json(cell).to_json() == cell


def test_unknown_kit():
    with pytest.raises(kit.KitError):
        arcs.read_arcs("nokit", CORNER, "inv_8")


# Function syntax

def test_alternate_syntax():
    # Y = (!A & B) | (C & (D ^ E)), since XOR binds tighter than AND
    derived = arcs.derive_arcs("A' B + C*D ^ E", ["A", "B", "C", "D", "E"])
    senses = {(arc.related_pin, arc.timing_sense): len(arc.side_states) for arc in derived}
    assert senses == {
        ("A", "negative_unate"): 6,
        ("B", "positive_unate"): 6,
        ("C", "positive_unate"): 6,
        ("D", "negative_unate"): 3,
        ("D", "positive_unate"): 3,
        ("E", "negative_unate"): 3,
        ("E", "positive_unate"): 3,
    }


def test_juxtaposition_without_space():
    derived = arcs.derive_arcs("!A(B|C)", ["A", "B", "C"])
    first = derived[0]
    assert (first.related_pin, first.timing_sense) == ("A", "negative_unate")
    assert first.whens == ["!B&C", "B&!C", "B&C"]


@pytest.mark.parametrize("function", ["(A & ", "A | | B", "A & B)", "", "A # B", "A & 2"])
def test_garbled_function(function):
    with pytest.raises(arcs.ArcError):
        arcs.derive_arcs(function, ["A", "B"])


def test_unknown_pin():
    with pytest.raises(arcs.ArcError, match="'Q' is not an input pin"):
        arcs.derive_arcs("A & Q", ["A", "B"])


def test_output_without_function():
    library = parse_liberty("""
library ("cell") {
  cell ("plain") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; }
  }
}
""")
    with pytest.raises(arcs.ArcError, match="no function"):
        arcs.cell_arcs(library.get_group("cell"))
