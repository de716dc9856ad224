import shutil

import pytest

from cornersigma import corners, kit

TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def present():
    return corners.present_corners("sky130hd")


def test_present_corners(present):
    assert len(present) == 18
    names = {row["corner"] for row in present}
    assert "tt_025C_1v80" in names and "ss_n40C_1v28" in names
    assert min(row["voltage"] for row in present) == pytest.approx(1.28)
    assert max(row["temperature"] for row in present) == pytest.approx(100.0)
    assert all(-40 <= row["temperature"] <= 125 for row in present)


def test_new_corners_absent(present):
    choice = corners.check_choice(corners.load_spec(), present)
    found = {entry["corner"]: entry for entry in choice["corners"]}
    assert found["ff_100C_1v20"]["absent"] and found["ss_125C_1v60"]["absent"]
    assert not found["tt_025C_1v80"]["absent"]
    assert found["ff_100C_1v20"]["below_lowest_supply"]
    assert found["ss_125C_1v60"]["above_highest_temperature"]


def test_shipped_corner_claimed_new_fails(present):
    spec = corners.load_spec()
    spec["corner"][0]["new"] = True
    with pytest.raises(corners.CornerError, match="kit ships it"):
        corners.check_choice(spec, present)


def test_unmet_claim_fails(present):
    spec = corners.load_spec()
    spec["corner"][1]["vdd"] = 1.30
    spec["corner"][1]["name"] = "ff_100C_1v30"
    with pytest.raises(corners.CornerError, match="not below lowest supply"):
        corners.check_choice(spec, present)


def test_corner_spec_matches_signoff():
    import tomllib
    with open("signoff/cornersigma.toml", "rb") as handle:
        signoff = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    ours = {c["name"]: c for c in corners.load_spec()["corner"]}
    assert set(signoff) == set(ours)
    for name, corner in ours.items():
        for key in ("process", "vdd", "temp"):
            assert signoff[name][key] == corner[key]


def test_header_fields_copied():
    header = kit.read_header(kit.liberty_file("sky130hd", "ff_100C_1v65"))
    fields = corners.header_fields(header, "ff_100C_1v65")
    assert fields["thresholds"]["slew_upper_threshold_pct_rise"] == 80.0
    assert fields["slew_derate"] == 1.0
    assert fields["driver_waveform"]["times"][0] == pytest.approx([0.0, 0.0083333333, 0.016666667])
    assert any(t["name"] == "del_1_7_7" for t in fields["templates"])


def test_cell_grids_from_the_named_file():
    grids = corners.cell_grids(kit.liberty_file("sky130hd", "ss_100C_1v60"), "sky130_fd_sc_hd__inv_8")
    assert grids["cell_rise"]["index_1"][-1] == 5.0
    assert grids["cell_rise"]["index_2"][-1] == pytest.approx(2.22932)


def _header_with(tmp_path, old, new):
    source = kit.liberty_file("sky130hd", TT)
    text = kit._header_text(source)
    assert old in text
    path = tmp_path / "garbled.lib"
    text = text.replace(old, new).rstrip().rstrip("}")
    path.write_text(text + '    cell ("sky130_fd_sc_hd__inv_1") {\n    }\n}\n')
    return kit.read_header(path)


def test_garbled_threshold_fails(tmp_path):
    header = _header_with(tmp_path, "slew_lower_threshold_pct_rise : 20.000000000;",
                          'slew_lower_threshold_pct_rise : "twenty";')
    with pytest.raises(corners.CornerError, match="slew_lower_threshold_pct_rise is not a number"):
        corners.header_fields(header, "garbled")


def test_threshold_out_of_order_fails(tmp_path):
    header = _header_with(tmp_path, "slew_lower_threshold_pct_fall : 20.000000000;",
                          "slew_lower_threshold_pct_fall : 90.000000000;")
    with pytest.raises(corners.CornerError, match="not ordered"):
        corners.header_fields(header, "garbled")


def test_missing_threshold_fails(tmp_path):
    header = _header_with(tmp_path, "output_threshold_pct_rise : 50.000000000;", "")
    with pytest.raises(corners.CornerError, match="no output_threshold_pct_rise"):
        corners.header_fields(header, "garbled")


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    fake = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    fake.mkdir(parents=True)
    shutil.copy(kit.liberty_file("sky130hd", TT), fake)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit Liberty file missing"):
        kit.liberty_file("sky130hd", "ff_100C_1v65")


def test_no_kit_liberty_at_all_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no Liberty files"):
        corners.present_corners("sky130hd")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.liberty_files("nokit")
    spec = corners.load_spec()
    spec["kit"] = "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        corners.present_corners(spec["kit"])


# Limits of the corner choice

def _spec_with(index, **changes):
    spec = corners.load_spec()
    spec["corner"][index].update(changes)
    return spec


def test_temperature_limits(present):
    corners.check_choice(_spec_with(2, name="ss_125C_1v60", temp=125), present)
    with pytest.raises(corners.CornerError, match="126.* outside -40 C to 125 C"):
        corners.check_choice(_spec_with(2, name="ss_126C_1v60", temp=126), present)
    corners.check_choice(_spec_with(2, name="ss_n40C_1v50", vdd=1.50, temp=-40, claim=None), present)
    with pytest.raises(corners.CornerError, match="-41.* outside"):
        corners.check_choice(_spec_with(2, name="ss_n41C_1v50", vdd=1.50, temp=-41, claim=None), present)


def test_lowest_supply_is_not_below_itself(present):
    with pytest.raises(corners.CornerError, match="not below lowest supply"):
        corners.check_choice(_spec_with(1, name="ff_100C_1v28", vdd=1.28), present)
    choice = corners.check_choice(_spec_with(1, name="ff_100C_1v27", vdd=1.27), present)
    assert choice["corners"][1]["below_lowest_supply"]


@pytest.mark.parametrize("changes", [{"process": "ss"}, {"vdd": 1.25}, {"temp": 90}],
                         ids=["process", "supply", "temperature"])
def test_name_that_disagrees_fails(present, changes):
    with pytest.raises(corners.CornerError, match="name disagrees"):
        corners.check_choice(_spec_with(1, **changes), present)


def test_slew_derate_limits(tmp_path):
    line = "slew_derate_from_library : 1.0000000000;"
    assert corners.header_fields(_header_with(tmp_path, line, line), "same")["slew_derate"] == 1.0
    for value, message in [("1.0001", "outside"), ("0.0", "outside"), ('"one"', "not a number")]:
        header = _header_with(tmp_path, line, f"slew_derate_from_library : {value};")
        with pytest.raises(corners.CornerError, match=f"slew_derate_from_library .*{message}"):
            corners.header_fields(header, "garbled")


@pytest.mark.parametrize("value", ["0.0000000000", "100.0000000000"])
def test_threshold_at_zero_or_hundred_fails(tmp_path, value):
    header = _header_with(tmp_path, "input_threshold_pct_fall : 50.000000000;", f"input_threshold_pct_fall : {value};")
    with pytest.raises(corners.CornerError, match="input_threshold_pct_fall = .* outside 0 to 100"):
        corners.header_fields(header, "garbled")


# Added grid points

def test_missing_added_points_fail(tmp_path):
    from cornersigma import grids
    with pytest.raises(grids.GridError, match=f"{tmp_path}/none.toml: added grid points missing"):
        corners.build(["inv_8"], tmp_path / "corners.json", added_path=tmp_path / "none.toml")


def test_added_points_lacking_a_corner_or_cell_fail(tmp_path):
    from cornersigma import grids
    added = grids.added_points()
    path = tmp_path / "grids.toml"
    lacking_corner = {name: cells for name, cells in added.items() if name != "ss_125C_1v60"}
    with pytest.raises(grids.GridError, match=f"{path}: no added grid points for corner ss_125C_1v60"):
        grids.added_for(lacking_corner, "ss_125C_1v60", "inv_8", path)
    lacking_cell = dict(added, ff_100C_1v20={})
    with pytest.raises(grids.GridError, match=f"{path}: no added grid points for inv_8 at corner ff_100C_1v20"):
        grids.added_for(lacking_cell, "ff_100C_1v20", "inv_8", path)
    path.write_text("[tt_025C_1v80.inv_8]\nindex_1 = [0.1]\n")
    with pytest.raises(grids.GridError, match="inv_8 at corner tt_025C_1v80 has no index_2"):
        corners.build(["inv_8"], tmp_path / "corners.json", added_path=path)
    path.write_text("[tt_025C_1v80.inv_8]\nindex_1 = [0.1]\nindex_2 = []\n")
    with pytest.raises(grids.GridError, match="no added grid points for corner ff_100C_1v20"):
        corners.build(["inv_8"], tmp_path / "corners.json", added_path=path)
    path.write_text("[tt_025C_1v80.inv_8\n")
    with pytest.raises(grids.GridError, match="unreadable"):
        grids.added_points(path)


def test_kit_grids_only_needs_no_added_points(tmp_path):
    data = corners.build(["inv_8"], tmp_path / "corners.json", kit_grids_only=True, added_path=tmp_path / "none.toml")
    cell = data["corners"][2]["cells"]["inv_8"]
    assert data["grids"] == "kit"
    assert cell["grids"]["cell_rise"]["index_1"] == cell["kit_grids"]["cell_rise"]["index_1"]
