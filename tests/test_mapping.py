import hashlib
import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cornersigma import pending, reports
from cornersigma.checks import mapping

CASES = Path("tests/cases")
THREE_CELLS = CASES / "liberty" / "mapping_three_cells.lib"
NO_INVERTER = CASES / "liberty" / "mapping_no_inverter.lib"
NO_BUFFER = CASES / "liberty" / "mapping_no_buffer.lib"
NO_TWO_INPUT_GATE = CASES / "liberty" / "mapping_no_two_input_gate.lib"
ARRIVAL_CELLS = CASES / "liberty" / "mapping_arrival.lib"
ONE_INVERTER = CASES / "mapping_arrival" / "inv1.v"
CORNER = "tt_025C_1v80"
REFUSAL = "Library with only 2 cell classes cannot be used"
NO_BUFFER_REASON = "has no buffer, and ABC refuses a library without one"
NO_GATE_REASON = "has no two-input AND, NAND, OR or NOR, and ABC stops on an assertion without one"


# Library

@pytest.mark.parametrize("function, inverter, buffer", [
    ("(!A)", True, False), ("A'", True, False), ("(A)", False, True), ("!!A", False, True),
])
def test_inverter_and_buffer_by_truth_table(function, inverter, buffer):
    cell = {"inputs": ["A"], "table": mapping.truth_table(function, ["A"])}
    assert mapping.is_inverter(cell) == inverter
    assert mapping.is_buffer(cell) == buffer


@pytest.mark.parametrize("function, inputs, gate", [
    ("(A&B)", ["A", "B"], True), ("(!(A&B))", ["A", "B"], True), ("(A|B)", ["A", "B"], True),
    ("(!(A|B))", ["A", "B"], True), ("(A^B)", ["A", "B"], False), ("(!(A^B))", ["A", "B"], False),
    ("(A&!B)", ["A", "B"], False), ("(!(A&B&C))", ["A", "B", "C"], False), ("(!A)", ["A"], False),
])
def test_two_input_gate_by_truth_table(function, inputs, gate):
    cell = {"inputs": inputs, "table": mapping.truth_table(function, inputs)}
    assert mapping.is_two_input_gate(cell) == gate


def marker_tool(tmp_path):
    path = tmp_path / "yosys"
    path.write_text(f"#!/bin/sh\ntouch {tmp_path / 'yosys.ran'}\necho 'ERROR: Yosys should not have run'\nexit 1\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("library, reason, other", [
    (NO_INVERTER, "has no inverter, and ABC cannot map without one", NO_BUFFER_REASON),
    (NO_BUFFER, NO_BUFFER_REASON, NO_GATE_REASON),
    (NO_TWO_INPUT_GATE, NO_GATE_REASON, NO_BUFFER_REASON),
])
def test_library_lacking_a_cell_fails_before_yosys(tmp_path, library, reason, other):
    with pytest.raises(mapping.MappingError, match=reason) as error:
        mapping.map_design(CASES / "mapping" / "add4.v", library, tmp_path / "run", yosys=marker_tool(tmp_path))
    assert other not in str(error.value)
    assert not (tmp_path / "yosys.ran").exists()
    assert not (tmp_path / "run" / "yosys.log").exists()


def test_library_lacking_several_cells_names_every_reason():
    inverter = {"name": "case_inv_1", "inputs": ["A"], "table": (1, 0)}
    xor = {"name": "case_xor2_1", "inputs": ["A", "B"], "table": (0, 1, 1, 0)}
    with pytest.raises(mapping.MappingError) as error:
        mapping.precheck([inverter], "case.lib")
    assert NO_BUFFER_REASON in str(error.value) and NO_GATE_REASON in str(error.value)
    assert "no inverter" not in str(error.value)
    with pytest.raises(mapping.MappingError) as error:
        mapping.precheck([xor], "case.lib")
    assert all(reason in str(error.value) for reason in ("no inverter", NO_BUFFER_REASON, NO_GATE_REASON))
    assert "(cells: case_xor2_1)" in str(error.value)


def test_library_with_every_needed_cell_passes_the_precheck():
    cells = mapping.library_cells(THREE_CELLS)
    assert [cell["name"] for cell in cells] == ["case_inv_1", "case_buf_1", "case_nand2_1"]
    mapping.precheck(cells, THREE_CELLS)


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


# Mapping and reading back

@pytest.mark.parametrize("design", ["add4", "cmp8"])
def test_design_maps_and_reads_back_with_no_warning(tmp_path, design):
    result = mapping.map_design(CASES / "mapping" / f"{design}.v", THREE_CELLS, tmp_path)
    assert set(result["cells"]) <= {"case_inv_1", "case_buf_1", "case_nand2_1"}
    assert sum(result["cells"].values()) > 10
    assert result["paths"] == 2 * mapping.PATHS and result["arrival_ns"] > 0
    assert "Warning" not in (tmp_path / "sta.log").read_text()


def test_refusal_from_abc_is_quoted_in_the_message(tmp_path):
    refusing = fake_tool(tmp_path, "refusing", REFUSAL, 1)
    with pytest.raises(mapping.YosysFailed, match=f"could not map add4.v with {THREE_CELLS.name}: {REFUSAL}$"):
        mapping.map_design(CASES / "mapping" / "add4.v", THREE_CELLS, tmp_path / "run", yosys=refusing)
    assert (tmp_path / "run" / "yosys.log").read_text() == REFUSAL + "\n"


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


# Arrival of a one-inverter design

def bilinear(slews, loads, values, slew, load):
    i = next(k for k in range(len(slews) - 1) if slews[k] <= slew <= slews[k + 1])
    j = next(k for k in range(len(loads) - 1) if loads[k] <= load <= loads[k + 1])
    t = (slew - slews[i]) / (slews[i + 1] - slews[i])
    u = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - t) * (1 - u) * values[i][j] + (1 - t) * u * values[i][j + 1]
            + t * (1 - u) * values[i + 1][j] + t * u * values[i + 1][j + 1])


def inverter_tables(path):
    library = parse_liberty(Path(path).read_text())
    cell = next(c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == "case_inv_1")
    timing = cell.get_groups("pin")[1].get_groups("timing")[0]
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        group = timing.get_groups(name)[0]
        tables[name] = (list(group.get_array("index_1").ravel()), list(group.get_array("index_2").ravel()),
                        group.get_array("values").tolist())
    return tables


def swap_edges(text):
    return text.replace("cell_rise (", "cell_swap (").replace("cell_fall (", "cell_rise (").replace(
        "cell_swap (", "cell_fall (")


@pytest.mark.parametrize("worse", ["cell_rise", "cell_fall"])
def test_arrival_of_one_inverter_is_the_worse_edge_from_the_table(tmp_path, worse):
    library = tmp_path / "cells.lib"
    text = ARRIVAL_CELLS.read_text()
    library.write_text(text if worse == "cell_rise" else swap_edges(text))
    tables = inverter_tables(library)
    slew, load = mapping.INPUT_SLEW_NS, mapping.OUTPUT_LOAD_PF

    # the point lies inside the last interval of both axes, and the four corners around it all differ
    for slews, loads, values in tables.values():
        assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]
        corners = [values[-2][-2], values[-2][-1], values[-1][-2], values[-1][-1]]
        assert len(set(corners)) == 4

    # worked out in the test: 0.5225 ns on the worse edge and 0.348125 ns on the other
    arrivals = {name: bilinear(*table, slew, load) for name, table in tables.items()}
    other = "cell_fall" if worse == "cell_rise" else "cell_rise"
    assert arrivals[worse] == pytest.approx(0.5225)
    assert arrivals[other] == pytest.approx(0.348125)

    result = mapping.map_design(ONE_INVERTER, library, tmp_path / "run")
    assert result["cells"] == {"case_inv_1": 1}
    assert result["paths"] == 2

    # OpenSTA prints two decimals; the other edge, a swapped axis (0.3225 ns) or a factor of two are all
    # more than 0.1 ns away
    assert result["arrival_ns"] == pytest.approx(arrivals[worse], abs=0.005)


# Whole check on a build folder of its own

def make_build(tmp_path, library=None):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "corners.json").write_text(json.dumps({"corners": [{"name": CORNER}]}))
    if library is not None:
        (folder / "lib").mkdir()
        shutil.copyfile(library, folder / "lib" / f"cornersigma_{CORNER}.lib")
    return folder


def make_pending(tmp_path, reason=f'ABC refuses the written library ("{REFUSAL}")'):
    path = tmp_path / "pending"
    rows = ["cornersigma:unrelated   a row of another check"]
    if reason is not None:
        rows += [f"cornersigma-mapping:{design.stem}/{CORNER}   {reason}" for design in mapping.designs()]
    path.write_text("\n".join(rows) + "\n")
    return path


def fake_tool(tmp_path, name, text, status):
    path = tmp_path / name
    path.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def refusing_yosys(tmp_path):
    return fake_tool(tmp_path, "refusing", REFUSAL, 1)


def reasons(folder):
    report = json.loads((folder / "reports" / "mapping.json").read_text())
    return [row["reason"] for row in report["results"]]


def verdicts(folder):
    report = json.loads((folder / "reports" / "mapping.json").read_text())
    return [row["verdict"] for row in report["results"]]


def test_listed_rows_with_no_library_fail(tmp_path):
    folder = make_build(tmp_path)
    assert not mapping.main(folder, make_pending(tmp_path))
    report = json.loads((folder / "reports" / "mapping.json").read_text())
    assert {row["verdict"] for row in report["results"]} == {"FAIL"}
    assert all("library missing" in row["reason"] for row in report["results"])


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_listed_rows_with_a_missing_tool_fail(tmp_path, tool):
    folder = make_build(tmp_path, THREE_CELLS)
    tools = {"yosys": refusing_yosys(tmp_path), "sta": "sta", tool: "no-such-" + tool}
    assert not mapping.main(folder, make_pending(tmp_path), **tools)
    assert set(verdicts(folder)) == {"FAIL"}
    assert all(f"no-such-{tool} not found on PATH" in row for row in reasons(folder))


def test_listed_rows_with_an_unreadable_library_fail(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(THREE_CELLS.read_text()[:600])
    folder = make_build(tmp_path, garbled)
    assert not mapping.main(folder, make_pending(tmp_path), yosys=refusing_yosys(tmp_path))
    assert all("unreadable Liberty" in row for row in reasons(folder))


def test_refusal_quoted_by_the_rows_is_a_listed_miss(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    assert mapping.main(folder, make_pending(tmp_path), yosys=refusing_yosys(tmp_path))
    assert set(verdicts(folder)) == {"listed miss"}


def test_listed_rows_with_a_library_failing_the_precheck_fail(tmp_path):
    folder = make_build(tmp_path, NO_BUFFER)
    assert not mapping.main(folder, make_pending(tmp_path), yosys=refusing_yosys(tmp_path))
    assert set(verdicts(folder)) == {"FAIL"}
    assert all(NO_BUFFER_REASON in row for row in reasons(folder))


@pytest.mark.parametrize("reason", [
    'ABC refuses the written library ("Library with only 3 cell classes cannot be used")',
    "ABC refuses the written library, which holds two cell classes",
    f'ABC refuses the written library ("{REFUSAL}", "no buffer")',
    'ABC refuses the written library ("")',
    'ABC refuses the written library ("cell classes")',
    'ABC refuses the written library ("ERROR")',
])
def test_rows_quoting_another_refusal_or_none_fail(tmp_path, reason):
    folder = make_build(tmp_path, THREE_CELLS)
    assert not mapping.main(folder, make_pending(tmp_path, reason), yosys=refusing_yosys(tmp_path))
    assert set(verdicts(folder)) == {"FAIL"}


def test_listed_rows_with_a_yosys_failing_otherwise_fail(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    crash = fake_tool(tmp_path, "crash", "Segmentation fault", 139)
    assert not mapping.main(folder, make_pending(tmp_path), yosys=crash)

    # the refusal text alone is not enough: Yosys must also have exited non-zero
    quiet = fake_tool(tmp_path, "quiet", REFUSAL, 0)
    assert not mapping.main(folder, make_pending(tmp_path), yosys=quiet)

    # nor is it when a signal ended Yosys after it had printed the refusal
    killed = tmp_path / "killed"
    killed.write_text(f"#!/bin/sh\necho '{REFUSAL}'\nkill -SEGV $$\n")
    killed.chmod(0o755)
    assert not mapping.main(folder, make_pending(tmp_path), yosys=str(killed))
    assert any("killed by signal" in row for row in reasons(folder))


def test_listed_rows_with_the_opensta_script_missing_fail(tmp_path, monkeypatch):
    folder = make_build(tmp_path, THREE_CELLS)
    monkeypatch.setattr(mapping, "STA_SCRIPT", tmp_path / "none.tcl")
    assert not mapping.main(folder, make_pending(tmp_path), yosys=refusing_yosys(tmp_path))
    assert all("OpenSTA script missing" in row for row in reasons(folder))


def test_listed_rows_with_opensta_failing_fail(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    broken = fake_tool(tmp_path, "broken", REFUSAL, 1)
    assert not mapping.main(folder, make_pending(tmp_path), sta=broken)
    assert set(verdicts(folder)) == {"FAIL"}


def test_listed_design_that_maps_fails(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    assert not mapping.main(folder, make_pending(tmp_path))
    assert set(verdicts(folder)) == {"listed, now passes: remove its pending row"}


def test_unlisted_design_that_maps_passes(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    assert mapping.main(folder, make_pending(tmp_path, reason=None))
    assert set(verdicts(folder)) == {"pass"}


def test_missing_pending_list_stops_the_check(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        mapping.main(make_build(tmp_path, THREE_CELLS), tmp_path / "none")


def test_report_names_the_commit_and_libraries(tmp_path):
    folder = make_build(tmp_path, THREE_CELLS)
    mapping.main(folder, make_pending(tmp_path, reason=None))
    report = json.loads((folder / "reports" / "mapping.json").read_text())
    library = folder / "lib" / f"cornersigma_{CORNER}.lib"
    assert report["commit"] == reports.commit()
    assert report["libraries"] == {CORNER: {"path": str(library),
                                            "sha256": hashlib.sha256(library.read_bytes()).hexdigest()}}
