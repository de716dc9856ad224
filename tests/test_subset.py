import json

import pytest

from cornersigma import build


@pytest.fixture
def build_root(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    return tmp_path


def test_pins_keep_every_arc_of_the_named_pins(build_root):
    build.do_corners(["o21ai_2"], kit_grids_only=True, pins={"o21ai_2": ["B1"]})
    (entry,) = json.loads((build_root / "arcs.json").read_text())
    assert {arc["related_pin"] for arc in entry["arcs"]} == {"B1"}
    assert len(entry["arcs"][0]["side_states"]) == 3
    assert entry["left_out"] == ["A1", "A2"]


def test_unknown_pin_or_cell_fails(build_root):
    with pytest.raises(KeyError, match="no input C1"):
        build.do_corners(["o21ai_2"], kit_grids_only=True, pins={"o21ai_2": ["C1"]})
    with pytest.raises(KeyError, match="inv_8"):
        build.do_corners(["o21ai_2"], kit_grids_only=True, pins={"inv_8": ["A"]})


def test_a_left_out_pin_still_has_a_side_state_for_its_capacitance(build_root):
    data = build.do_corners(["o21ai_2"], kit_grids_only=True, pins={"o21ai_2": ["B1"]})
    cell = data["corners"][0]["cells"]["o21ai_2"]
    assert build.pincap_side(cell, "A1") == {"A2": 0, "B1": 1}
    assert build.pincap_side(cell, "B1") == {"A1": 0, "A2": 1}
    with pytest.raises(KeyError, match="switches no output"):
        build.pincap_side(cell, "VPWR")
