from pathlib import Path

import pytest

from cornersigma.checks import mapping

CASES = Path("tests/cases")
THREE_CELLS = CASES / "liberty" / "mapping_three_cells.lib"
NO_INVERTER = CASES / "liberty" / "mapping_no_inverter.lib"
INV_8_ONLY = Path("lib/cornersigma_tt_025C_1v80.lib")


# Library

@pytest.mark.parametrize("function, inverter, buffer", [
    ("(!A)", True, False), ("A'", True, False), ("(A)", False, True), ("!!A", False, True),
])
def test_inverter_and_buffer_by_truth_table(function, inverter, buffer):
    cell = {"inputs": ["A"], "table": mapping.truth_table(function, ["A"])}
    assert mapping.is_inverter(cell) == inverter
    assert mapping.is_buffer(cell) == buffer


def test_library_without_an_inverter_fails_with_a_clear_message(tmp_path):
    with pytest.raises(mapping.MappingError, match="has no inverter, and ABC cannot map without one"):
        mapping.map_design(CASES / "mapping" / "add4.v", NO_INVERTER, tmp_path)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="missing"):
        mapping.library_cells(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(THREE_CELLS.read_text()[:600])
    with pytest.raises(mapping.MappingError, match="unreadable"):
        mapping.library_cells(garbled)


def test_library_with_no_function_fails():
    with pytest.raises(mapping.MappingError, match="no cell with a logic function"):
        mapping.precheck([], "case.lib")


def test_hints_name_what_abc_lacks():
    inverter = {"inputs": ["A"], "table": (1, 0)}
    buffer = {"inputs": ["A"], "table": (0, 1)}
    nand = {"inputs": ["A", "B"], "table": (1, 1, 1, 0)}
    assert len(mapping.hints([inverter])) == 2
    assert mapping.hints([inverter, buffer, nand]) == []
    assert mapping.hints([inverter, nand, dict(nand)]) == [
        "the library has no buffer, and ABC's mappers stop without one",
        "the library has 2 cell function(s), and ABC refuses fewer than three"]


# Mapping and reading back

@pytest.mark.parametrize("design", ["add4", "cmp8"])
def test_design_maps_and_reads_back_with_no_warning(tmp_path, design):
    result = mapping.map_design(CASES / "mapping" / f"{design}.v", THREE_CELLS, tmp_path)
    assert set(result["cells"]) <= {"case_inv_1", "case_buf_1", "case_nand2_1"}
    assert sum(result["cells"].values()) > 10
    assert result["paths"] == 2 * mapping.PATHS and result["arrival_ns"] > 0
    assert "Warning" not in (tmp_path / "sta.log").read_text()


def test_library_of_one_inverter_fails_with_abc_message(tmp_path):
    with pytest.raises(mapping.MappingError, match="cell classes cannot be used.*no buffer"):
        mapping.map_design(CASES / "mapping" / "add4.v", INV_8_ONLY, tmp_path)


def test_warning_from_opensta_fails(tmp_path):
    mapping.map_design(CASES / "mapping" / "add4.v", THREE_CELLS, tmp_path)
    netlist = (tmp_path / "mapped.v").read_text()
    spoiled = tmp_path / "spoiled.v"
    spoiled.write_text(netlist.replace("case_nand2_1 ", "case_nor3_1 ", 1))
    with pytest.raises(mapping.MappingError, match="OpenSTA: Warning.*case_nor3_1"):
        mapping.run_sta(THREE_CELLS, spoiled, "add4", tmp_path)


def test_missing_tools_and_inputs_fail(tmp_path):
    design = CASES / "mapping" / "add4.v"
    with pytest.raises(mapping.MappingError, match="not found on PATH"):
        mapping.map_design(design, THREE_CELLS, tmp_path, yosys="no-such-yosys")
    with pytest.raises(mapping.MappingError, match="not found on PATH"):
        mapping.map_design(design, THREE_CELLS, tmp_path, sta="no-such-sta")
    with pytest.raises(mapping.MappingError, match="design missing"):
        mapping.map_design(tmp_path / "none.v", THREE_CELLS, tmp_path)
    with pytest.raises(mapping.MappingError, match="script missing"):
        mapping.run_sta(THREE_CELLS, tmp_path / "mapped.v", "add4", tmp_path, script=tmp_path / "none.tcl")


# Log readers

def test_sta_log_with_a_warning_or_no_path_fails():
    path = "Startpoint: a (input port)\n   0.52   data arrival time\n"
    assert mapping.sta_result(path) == (0.52, 1)
    with pytest.raises(mapping.MappingError, match="Warning 198"):
        mapping.sta_result("Warning 198: x.v line 3, module y not found.\n" + path)
    with pytest.raises(mapping.MappingError, match="Error"):
        mapping.sta_result("Error: cannot read\n" + path)
    with pytest.raises(mapping.MappingError, match="no path"):
        mapping.sta_result("No paths found.\n")
    with pytest.raises(mapping.MappingError, match="no path"):
        mapping.sta_result("")


def test_worst_arrival_in_either_order():
    one = "Startpoint: a\n   0.30   data arrival time\n"
    two = "Startpoint: b\n   0.45   data arrival time\n"
    assert mapping.sta_result(one + two)[0] == 0.45
    assert mapping.sta_result(two + one)[0] == 0.45


def test_yosys_warnings_fail_except_abc_note_on_combinational_networks():
    log = "\n".join([mapping.ABC_COMBINATIONAL, "ABC: Warning: Detected 9 multi-output cells.",
                     "Warning: ABC: failed to rename x to y", "Printing statistics."])
    assert mapping.yosys_problems(log) == ["ABC: Warning: Detected 9 multi-output cells.",
                                           "Warning: ABC: failed to rename x to y"]


def test_stat_reads_the_last_statistics():
    log = """2.27. Printing statistics.
       40 cells
        9   $_AND_
3. Printing statistics.
       85        - wires
       27  158.902 cells
       20       75   case_inv_1
        7       35   case_nand2_1
   Chip area for module '\\add4': 240.000000
"""
    assert mapping.stat_cells(log) == {"case_inv_1": 20, "case_nand2_1": 7}
    with pytest.raises(mapping.MappingError, match="no statistics"):
        mapping.stat_cells("End of script.\n")


def test_unmapped_or_empty_result_fails():
    cells = [{"name": "case_inv_1"}, {"name": "case_nand2_1"}]
    assert mapping.judge_counts({"case_inv_1": 3}, cells, "add4.v", "case.lib") == {"case_inv_1": 3}
    with pytest.raises(mapping.MappingError, match=r"remain after mapping: \$_AND_"):
        mapping.judge_counts({"case_inv_1": 3, "$_AND_": 1}, cells, "add4.v", "case.lib")
    with pytest.raises(mapping.MappingError, match="maps to no cell"):
        mapping.judge_counts({}, cells, "add4.v", "case.lib")


def test_long_folder_under_a_dumb_terminal_maps(tmp_path, monkeypatch):
    # ABC's readline once hung here on commands longer than 80 characters
    monkeypatch.setenv("TERM", "dumb")
    folder = tmp_path / ("long" * 20) / ("folder" * 10)
    result = mapping.map_design(CASES / "mapping" / "add4.v", THREE_CELLS, folder)
    assert result["paths"] == 2 * mapping.PATHS
