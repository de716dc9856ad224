import json
import re
from pathlib import Path

import numpy as np
import pytest

from cornersigma.checks import holdout, paths
from cornersigma.checks.paths import PathsError

CASES = Path("tests/cases/paths")
LIBRARY = CASES / "one_stage.lib"
NETLIST = CASES / "one_and_two_stages.v"
# OpenSTA's report of the two chains, as run_sta writes it; test_committed_report_is_what_sta_prints
# makes it again
LOG = CASES / "one_and_two_stages.sta.txt"
POSITIVE, NEGATIVE = "positive_unate", "negative_unate"
VDD = 1.8

THRESHOLDS = {f"{kind}_pct_{edge}": value
              for kind, value in [("input_threshold", 50), ("output_threshold", 50),
                                  ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)]
              for edge in ("rise", "fall")}
CORNER = {"vdd": VDD, "header_fields": {"thresholds": THRESHOLDS, "slew_derate": 1.0}}


def cell(short, inputs, output):
    pins = [{"name": pin, "direction": "input"} for pin in inputs] + [{"name": output, "direction": "output"}]
    return {"name": paths.KIT_PREFIX + short, "pins": pins}


CELLS = {"inv_8": cell("inv_8", ["A"], "Y"), "buf_1": cell("buf_1", ["A"], "X"),
         "nand2_1": cell("nand2_1", ["A", "B"], "Y"), "o21ai_2": cell("o21ai_2", ["A1", "A2", "B1"], "Y")}


def arcs_cell(short, arcs):
    written = []
    for pin, sense, sides in arcs:
        whens = ["&".join(side_pin if value else f"!{side_pin}" for side_pin, value in side.items()) for side in sides]
        written.append({"related_pin": pin, "timing_sense": sense, "side_states": sides, "whens": whens})
    return {"cell": paths.KIT_PREFIX + short, "arcs": written}


# Written arc-states of the four kit cells, as build/arcs.json holds them
ARCS = [
    arcs_cell("inv_8", [("A", NEGATIVE, [{}])]),
    arcs_cell("o21ai_2", [("A1", NEGATIVE, [{"A2": 0, "B1": 1}]), ("A2", NEGATIVE, [{"A1": 0, "B1": 1}]),
                          ("B1", NEGATIVE, [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}])]),
    arcs_cell("buf_1", [("A", POSITIVE, [{}])]),
    arcs_cell("nand2_1", [("A", NEGATIVE, [{"B": 1}]), ("B", NEGATIVE, [{"A": 1}])]),
]


def chain(name, stages, slew_ns=0.1, wire_ff=3.0, end_ff=5.0):
    return {"name": name, "slew_ns": slew_ns, "wire_ff": wire_ff, "end_ff": end_ff,
            "stages": [paths.parse_stage(stage) for stage in stages]}


# Chains of the committed netlist and log
ONE = chain("one", ["inv_8 A"], slew_ns=0.14, wire_ff=0.0, end_ff=1.9)
TWO = chain("two", ["buf_1 A", "inv_8 A"], slew_ns=0.03, wire_ff=2.5, end_ff=7.0)
SENSES = {"one": [NEGATIVE], "two": [POSITIVE, NEGATIVE]}


def timed(tmp_path):
    return paths.run_sta(LIBRARY, NETLIST, [ONE, TWO], tmp_path)


def edit(log, marker, old, new):
    """Replace the first `old` after the line `path MARKER`."""
    head, line, tail = log.partition(f"path {marker}\n")
    assert old in tail
    return head + line + tail.replace(old, new, 1)


def without_lines(log, text):
    return "".join(line for line in log.splitlines(keepends=True) if text not in line)


def fake_sta(tmp_path, output=None):
    path = tmp_path / "fake_sta"
    path.write_text("#!/bin/sh\n" + (f"cat {output.resolve()}\n" if output else "") + "exit 0\n")
    path.chmod(0o755)
    return str(path)


# Judging

def test_just_past_the_bound_fails():
    rows = [{"error_pct": error} for error in (9.99, -9.99, 10.01, -10.01)]
    ok, _ = paths.judge(rows, 10.0)
    assert [row["pass"] for row in rows] == [True, True, False, False]
    assert not ok
    assert paths.judge([{"error_pct": 9.99}, {"error_pct": -9.99}], 10.0)[0]



def test_each_row_within_its_own_bound():
    rows = [{"error_pct": e, "bound_pct": b} for e, b in ((14.99, 15.0), (-14.99, 15.0), (15.01, 15.0),
                                                          (-10.01, 10.0), (9.99, 10.0))]
    ok, _ = paths.judge(rows)
    assert [row["pass"] for row in rows] == [True, True, False, False, True]
    assert not ok
    with pytest.raises(PathsError, match="no bound for chain c01 rise"):
        paths.judge([{"chain": "c01", "edge": "rise", "error_pct": 1.0}])

@pytest.mark.parametrize("small, large", [(3.0, -7.0), (-3.0, 7.0), (-6.5, 6.6), (6.6, -6.7)])
def test_worst_is_the_largest_error_in_either_order(small, large):
    for errors in ([small, large], [large, small]):
        _, worst = paths.judge([{"error_pct": error} for error in errors], 10.0)
        assert worst["error_pct"] == large


def test_nothing_to_judge_fails():
    with pytest.raises(PathsError, match="no path"):
        paths.judge([], 10.0)


def test_opensta_slower_than_ngspice_is_a_positive_error():
    assert paths.error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert paths.error_pct(0.09, 0.10) == pytest.approx(-10.0)


@pytest.mark.parametrize("spice_ns", [0.0, -0.02])
def test_non_positive_ngspice_arrival_fails(spice_ns):
    with pytest.raises(PathsError, match="not positive"):
        paths.error_pct(0.1, spice_ns)


# Bound

def test_bound_from_the_specification():
    assert paths.bound() == 10.0


@pytest.mark.parametrize("text, message", [
    ("[variation]\nspread_3sigma = 0.05\n", "has no error_pct"),
    ("[paths]\nerror_pct = \"ten\"\n", "not a finite number"),
    ("[paths]\nerror_pct = 0\n", "not positive"),
], ids=["no_table", "not_a_number", "zero"])
def test_garbled_bound_fails(tmp_path, text, message):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(PathsError, match=message):
        paths.bound(spec)



def test_wider_bound_of_paths_that_end_on_gate_pins():
    assert paths.bounds() == {"path": 10.0, "end_on_pins": 15.0}
    chains = {c["name"]: c for c in paths.load_chains()}
    assert [name for name, chain in chains.items() if paths.ends_on_pins(chain)] == [
        "f01", "f02", "f03", "f04", "f06", "f09", "f10", "f11", "f12", "f13"]
    limits = paths.bounds()
    assert paths.row_bound(chains["f02"], limits) == 15.0
    assert paths.row_bound(chains["f07"], limits) == paths.row_bound(chains["c01"], limits) == 10.0


@pytest.mark.parametrize("wider, ok", [(10.0, True), (20.0, True), (9.99, False), (20.01, False)])
def test_wider_bound_lies_between_the_bound_and_twice_it(tmp_path, wider, ok):
    spec = tmp_path / "spec.toml"
    spec.write_text(f"[paths]\nerror_pct = 10\nend_on_pins_error_pct = {wider}\n")
    if ok:
        assert paths.bounds(spec)["end_on_pins"] == wider
    else:
        with pytest.raises(PathsError, match="lies outside 10 to 20"):
            paths.bounds(spec)


@pytest.mark.parametrize("text", ["[paths]\nerror_pct = 10\n", '[paths]\nerror_pct = 10\nend_on_pins_error_pct = "15"\n'],
                         ids=["missing", "text"])
def test_missing_or_garbled_wider_bound_fails(tmp_path, text):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(PathsError, match="end_on_pins_error_pct"):
        paths.bounds(spec)

def test_missing_specification_fails(tmp_path):
    with pytest.raises(PathsError, match="missing"):
        paths.bound(tmp_path / "spec.toml")


@pytest.mark.parametrize("value", ["true", '"10"', "inf"])
def test_bound_that_is_not_a_finite_number_fails(tmp_path, value):
    spec = tmp_path / "spec.toml"
    spec.write_text(f"[paths]\nerror_pct = {value}\n")
    with pytest.raises(PathsError):
        paths.bound(spec)


# Chains

def chains_file(tmp_path, *entries):
    path = tmp_path / "chains.toml"
    path.write_text("".join(f'[[chain]]\nname = "{name}"\nslew_ns = 0.1\nwire_ff = 3\nend_ff = 5\n'
                            f"stages = {json.dumps(stages)}\n\n" for name, stages in entries))
    return path


def test_committed_chains_load():
    chains = paths.load_chains()
    assert sum(1 for c in chains if 4 <= len(c["stages"]) <= 8 and not c["fanout"]) >= 8
    assert chains[0]["stages"][1] == {"cell": "o21ai_2", "pin": "A1", "side": {"A2": 0, "B1": 1}}


def test_committed_chains_end_on_gate_pins_at_both_edges():
    """The fan-out cases: nets whose load is mostly gate pins, at the end of a chain."""
    chains = {c["name"]: c for c in paths.load_chains()}
    f01 = chains["f01"]
    assert f01["end_ff"] == 0 and f01["wire_ff"] == 0
    assert f01["fanout"] == [{"net": 1, "gate": {"cell": "inv_8", "pin": "A", "side": {}}, "count": 4,
                              "load_ff": 20.0}]
    assert chains["f02"]["fanout"][0]["load_ff"] == 0
    assert {item["gate"]["cell"] for item in chains["f03"]["fanout"]} == {"nand2_1", "o21ai_2"}


@pytest.mark.parametrize("count", [1, 8])
def test_one_and_eight_stages_load(tmp_path, count):
    [loaded] = paths.load_chains(chains_file(tmp_path, ("c01", ["inv_8 A"] * count)))
    assert len(loaded["stages"]) == count


@pytest.mark.parametrize("count", [0, 9])
def test_zero_or_nine_stages_fail(tmp_path, count):
    with pytest.raises(PathsError, match=f"has {count} stages"):
        paths.load_chains(chains_file(tmp_path, ("c01", ["inv_8 A"] * count)))


@pytest.mark.parametrize("entries, message", [
    ([("c01", ["inv_8 A"] * 4), ("c01", ["buf_1 A"] * 4)], "not a new lower-case identifier"),
    ([("c01", ["inv_8"] + ["inv_8 A"] * 3)], "needs a cell and a pin"),
    ([("c01", ["o21ai_2 A1 A2=2 B1=1"] + ["inv_8 A"] * 3)], "is not PIN=0 or PIN=1"),
], ids=["duplicate_name", "no_pin", "side_input_two"])
def test_garbled_chain_fails(tmp_path, entries, message):
    with pytest.raises(PathsError, match=message):
        paths.load_chains(chains_file(tmp_path, *entries))


def test_missing_or_unparsable_chain_list_fails(tmp_path):
    with pytest.raises(PathsError, match="chain list missing"):
        paths.load_chains(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[chain]]\nname = "c01\nstages = [\n')
    with pytest.raises(PathsError, match="garbled.toml"):
        paths.load_chains(garbled)


def wires_file(tmp_path, wire_ff, stages=("buf_1 A", "inv_8 A", "nand2_1 A B=1")):
    path = tmp_path / "wires.toml"
    path.write_text(f'[[chain]]\nname = "c01"\nslew_ns = 0.1\nwire_ff = {wire_ff}\nend_ff = 5\n'
                    f"stages = {json.dumps(list(stages))}\n")
    return path


def test_wire_load_per_internal_net(tmp_path):
    """A list gives each internal net its own wire load, in order, in OpenSTA and in ngspice alike."""
    [listed] = paths.load_chains(wires_file(tmp_path, "[0, 10]"))
    assert paths.wires_ff(listed) == [0.0, 10.0]
    wire, end = paths.loads([listed])
    assert wire == {"c01_n1": 0.0, "c01_n2": 0.01} and end == {"c01_out": 0.005}
    assert paths.show_wires(listed) == "0 / 10 fF"
    [single] = paths.load_chains(wires_file(tmp_path, "3"))
    assert paths.wires_ff(single) == [3.0, 3.0] and paths.show_wires(single) == "3 fF"


@pytest.mark.parametrize("wire_ff, message", [
    ("[10]", "lists 1 loads for 2 internal nets"),
    ("[0, 10, 2]", "lists 3 loads for 2 internal nets"),
    ('[0, "10"]', "wire_ff 2 = '10' is not a finite number"),
    ("[0, -0.5]", "the loads not negative"),
    ("-0.5", "the loads not negative"),
], ids=["one_short", "one_over", "text", "negative_entry", "negative"])
def test_garbled_wire_list_fails(tmp_path, wire_ff, message):
    with pytest.raises(PathsError, match=message):
        paths.load_chains(wires_file(tmp_path, wire_ff))

def fanout_file(tmp_path, fanout, end_ff=0, stages=("buf_1 A", "inv_8 A")):
    path = tmp_path / "fanout.toml"
    path.write_text(f'[[chain]]\nname = "f01"\nslew_ns = 0.1\nwire_ff = 0\nend_ff = {end_ff}\n'
                    f"stages = {json.dumps(list(stages))}\nfanout = [{fanout}]\n")
    return path


def test_fanout_on_the_last_net_stands_for_an_end_load(tmp_path):
    [loaded] = paths.load_chains(fanout_file(tmp_path, '{ net = 2, gate = "nand2_1 A B=1", count = 3, load_ff = 5 }'))
    assert loaded["fanout"] == [{"net": 2, "gate": {"cell": "nand2_1", "pin": "A", "side": {"B": 1}}, "count": 3,
                                 "load_ff": 5.0}]
    gates = paths.fanout_gates(loaded)
    assert [g["instance"] for g in gates] == ["f01_x1", "f01_x2", "f01_x3"]
    assert {g["net"] for g in gates} == {"f01_out"} and gates[2]["output"] == "f01_x3_y"


def test_last_net_with_neither_load_nor_pins_fails(tmp_path):
    with pytest.raises(PathsError, match="neither an end load nor gate pins"):
        paths.load_chains(fanout_file(tmp_path, '{ net = 1, gate = "inv_8 A", count = 1, load_ff = 5 }'))
    [loaded] = paths.load_chains(fanout_file(tmp_path, '{ net = 1, gate = "inv_8 A", count = 1, load_ff = 5 }',
                                             end_ff=0.5))
    assert loaded["end_ff"] == 0.5


@pytest.mark.parametrize("fanout, message", [
    ('{ net = 0, gate = "inv_8 A", count = 1, load_ff = 5 }', "net 0 is not the output"),
    ('{ net = 3, gate = "inv_8 A", count = 1, load_ff = 5 }', "net 3 is not the output"),
    ('{ net = 2, gate = "inv_8 A", count = 0, load_ff = 5 }', "count 0 is not positive"),
    ('{ net = 2, gate = "inv_8 A", count = true, load_ff = 5 }', "count = True is not a whole number"),
    ('{ net = 2.0, gate = "inv_8 A", count = 1, load_ff = 5 }', "net = 2.0 is not a whole number"),
    ('{ net = 2, gate = "inv_8 A", count = 1, load_ff = -0.1 }', "load_ff -0.1 is negative"),
    ('{ net = 2, gate = "inv_8 A", count = 1, load_ff = "5" }', "is not a finite number"),
    ('{ net = 2, gate = "inv_8", count = 1, load_ff = 5 }', "needs a cell and a pin"),
    ('{ net = 2, gate = "inv_8 A", count = 1 }', "has no load_ff"),
    ('{ net = 2, gate = "inv_8 A", count = 1, load_ff = 5, wire = 1 }', "unknown key wire"),
    ('"inv_8 A"', "is not a table"),
], ids=["net_zero", "net_past_the_end", "count_zero", "count_boolean", "net_not_whole", "negative_load",
        "load_text", "gate_without_pin", "no_load", "unknown_key", "not_a_table"])
def test_garbled_fanout_fails(tmp_path, fanout, message):
    with pytest.raises(PathsError, match=message):
        paths.load_chains(fanout_file(tmp_path, fanout))


FANOUT = {**chain("f01", ["buf_1 A", "inv_8 A"], wire_ff=5.0, end_ff=0.0),
          "fanout": [{"net": 1, "gate": paths.parse_stage("nand2_1 B A=1"), "count": 2, "load_ff": 4.0},
                     {"net": 2, "gate": paths.parse_stage("inv_8 A"), "count": 1, "load_ff": 0.0}]}


def test_fanout_gates_in_the_netlist_and_their_loads():
    text = paths.verilog([FANOUT], CELLS)
    assert "wire f01_n1, f01_x1_y, f01_x2_y, f01_x3_y;" in text
    assert "sky130_fd_sc_hd__nand2_1 f01_x1 (.A(1'b1), .B(f01_n1), .Y(f01_x1_y));" in text
    assert "sky130_fd_sc_hd__nand2_1 f01_x2 (.A(1'b1), .B(f01_n1), .Y(f01_x2_y));" in text
    assert "sky130_fd_sc_hd__inv_8 f01_x3 (.A(f01_out), .Y(f01_x3_y));" in text
    wire, end = paths.loads([FANOUT])
    assert wire == {"f01_n1": pytest.approx(0.005), "f01_x1_y": pytest.approx(0.004),
                    "f01_x2_y": pytest.approx(0.004)}
    assert end == {"f01_out": 0.0}
    assert paths.traced_nets([FANOUT]) == ["f01_in", "f01_n1", "f01_out", "f01_x1_y", "f01_x2_y", "f01_x3_y"]


def test_fanout_gate_that_is_not_written_fails():
    spoiled = {**FANOUT, "fanout": [{"net": 1, "gate": paths.parse_stage("nand2_1 B A=0"), "count": 1,
                                     "load_ff": 1.0}]}
    with pytest.raises(PathsError, match="fan-out gate nand2_1 B \\(A=0\\) is not a written arc-state"):
        paths.fanout_senses([spoiled], ARCS)
    assert paths.fanout_senses([FANOUT], ARCS) == {"f01_x1": NEGATIVE, "f01_x2": NEGATIVE, "f01_x3": NEGATIVE}


def test_chain_with_an_unknown_key_fails(tmp_path):
    path = chains_file(tmp_path, ("c01", ["inv_8 A"] * 4))
    path.write_text(path.read_text() + "slew = 0.2\n")
    with pytest.raises(PathsError, match="unknown key slew"):
        paths.load_chains(path)


def test_chain_with_a_boolean_load_fails(tmp_path):
    path = chains_file(tmp_path, ("c01", ["inv_8 A"] * 4))
    path.write_text(path.read_text().replace("end_ff = 5", "end_ff = true"))
    with pytest.raises(PathsError, match="not a finite number"):
        paths.load_chains(path)


# Senses and edges

def test_committed_chains_use_every_written_arc_state():
    found = paths.senses(paths.load_chains(), ARCS)
    assert found["c01"] == [NEGATIVE, NEGATIVE, POSITIVE, NEGATIVE]


def test_stage_that_is_not_written_fails():
    chains = paths.load_chains() + [chain("c99", ["nand2_1 A B=0", "inv_8 A", "inv_8 A", "inv_8 A"])]
    with pytest.raises(PathsError, match=r"c99: nand2_1 A \(B=0\) is not a written arc-state"):
        paths.senses(chains, ARCS)


def test_written_arc_state_that_no_chain_uses_fails():
    chains = [chain("c01", ["inv_8 A", "buf_1 A", "nand2_1 A B=1", "nand2_1 B A=1"])]
    with pytest.raises(PathsError, match=r"no chain uses o21ai_2 A1 \(A2=0 B1=1\)"):
        paths.senses(chains, ARCS)


def test_arc_state_written_with_two_senses_fails():
    twice = ARCS + [arcs_cell("inv_8", [("A", POSITIVE, [{}])])]
    with pytest.raises(PathsError, match="two senses"):
        paths.written_states(twice)


def test_edges_through_a_buffer_then_an_inverter():
    assert paths.edges([POSITIVE, NEGATIVE], True) == [True, True, False]
    assert paths.edges([POSITIVE, NEGATIVE], False) == [False, False, True]


# Netlist

def test_side_inputs_are_constants_and_every_chain_has_two_ports():
    chains = paths.load_chains()
    text = paths.verilog(chains, CELLS)
    ports = re.search(r"^module paths \((.*)\);$", text, re.M).group(1).split(", ")
    assert ports == [f"{c['name']}_{end}" for c in chains for end in ("in", "out")]
    assert len(re.findall(r"^\s*(?:input|output) \w+;$", text, re.M)) == 2 * len(chains)
    for c in chains:
        for k, stage in enumerate(c["stages"]):
            line = re.search(rf"^\s*\S+ {paths.instance(c, k)} \((.*)\);$", text, re.M).group(1)
            for pin, value in stage["side"].items():
                assert f".{pin}(1'b{value})" in line


# OpenSTA report

def test_committed_report_is_what_sta_prints(tmp_path):
    timed(tmp_path)
    assert (tmp_path / "sta.log").read_text() == LOG.read_text()


def test_committed_report_parses():
    found = paths.parse_report(LOG.read_text())
    assert set(found) == {(name, edge) for name in ("one", "two") for edge in ("rise", "fall")}
    assert found[("two", "fall")]["arrival"] == 0.09476
    timing = paths.stage_timing(found[("two", "fall")], TWO, SENSES["two"], CELLS, False)
    assert [stage["load_pf"] for stage in timing["stages"]] == [0.0045, 0.007]


@pytest.mark.parametrize("spoil, message", [
    (lambda log: "Warning: one_stage.lib line 38, pin A not found.\n" + log, "OpenSTA: Warning"),
    (lambda log: edit(log, "one fall", "(Path is unconstrained)", "0.10000   data required time"), "not understood"),
    (lambda log: edit(log, "two rise", "0.08326   data arrival time", ""), "no arrival for chain two rise"),
], ids=["warning", "unknown_line", "no_arrival"])
def test_spoiled_report_fails(spoil, message):
    with pytest.raises(PathsError, match=message):
        paths.parse_report(spoil(LOG.read_text()))


@pytest.mark.parametrize("spoil", [
    lambda log: without_lines(log, "two_u2/A "),
    lambda log: edit(log, "two rise", "^ two_u1/X", "v two_u1/X"),
    lambda log: edit(log, "two rise", "^ input external delay", "v input external delay"),
], ids=["pin_removed", "edge_flipped", "input_edge_flipped"])
def test_report_that_is_not_the_chain_fails(spoil):
    found = paths.parse_report(spoil(LOG.read_text()))
    with pytest.raises(PathsError, match="two rise: OpenSTA's path|input edge of OpenSTA's path is flipped"):
        paths.stage_timing(found[("two", "rise")], TWO, SENSES["two"], CELLS, True)


def test_report_without_paths_fails(tmp_path):
    assert paths.parse_report("") == {}
    with pytest.raises(PathsError, match="no path for one rise, one fall, two rise, two fall$"):
        paths.run_sta(LIBRARY, NETLIST, [ONE, TWO], tmp_path, sta=fake_sta(tmp_path))


def test_report_missing_one_path_names_it(tmp_path):
    log = LOG.read_text()
    partial = tmp_path / "partial.log"
    partial.write_text(log[:log.index("path two fall\n")])
    with pytest.raises(PathsError, match="no path for two fall$"):
        paths.run_sta(LIBRARY, NETLIST, [ONE, TWO], tmp_path, sta=fake_sta(tmp_path, partial))


# Missing tools and inputs

@pytest.mark.parametrize("tools", [{"sta": "no-such-sta"}, {"ngspice": "no-such-ngspice"}], ids=["sta", "ngspice"])
def test_missing_tool_fails_first(tmp_path, tools):
    build = tmp_path / "build"
    with pytest.raises(PathsError, match=f"{next(iter(tools.values()))} not found on PATH"):
        paths.main(build_folder=build, chains_path=tmp_path / "none.toml", **tools)
    assert not build.exists()


def test_missing_library_fails(tmp_path):
    with pytest.raises(PathsError, match="library missing"):
        paths.run_sta(tmp_path / "none.lib", NETLIST, [ONE, TWO], tmp_path)
    assert not (tmp_path / "sta.log").exists()


# OpenSTA against the tables

def test_one_inverter_is_the_bilinear_lookup(tmp_path):
    found = timed(tmp_path)

    # Slew 0.14 ns sits 0.6 along the last slew interval (0.05 to 0.2 ns) and
    # load 1.9 fF sits 0.3 along the first load interval (1 to 4 fF).
    u = (0.14 - 0.05) / (0.2 - 0.05)
    v = (0.0019 - 0.001) / (0.004 - 0.001)
    cell_fall = (1 - u) * (1 - v) * 0.0169 + u * (1 - v) * 0.0298 + (1 - u) * v * 0.0246 + u * v * 0.0391
    cell_rise = (1 - u) * (1 - v) * 0.0208 + u * (1 - v) * 0.0371 + (1 - u) * v * 0.0297 + u * v * 0.0482
    assert (cell_fall, cell_rise) == (pytest.approx(0.027238), pytest.approx(0.033646))

    groups = holdout.liberty_groups(LIBRARY, "sky130_fd_sc_hd__inv_8", "A", NEGATIVE)
    for edge, expected in (("rise", cell_fall), ("fall", cell_rise)):
        timing = paths.stage_timing(found[("one", edge)], ONE, SENSES["one"], CELLS, edge == "rise")
        assert timing["arrival_ns"] == pytest.approx(expected, abs=1e-5)
        [stage] = timing["stages"]
        assert (stage["slew_ns"], stage["load_pf"]) == (0.14, 0.0019)
        table = paths.table_delay(groups, ONE["stages"][0], "", stage["output_rising"], stage["slew_ns"],
                                  stage["load_pf"])
        assert table == pytest.approx(expected, abs=1e-12)


def test_buffer_then_inverter_rises_rises_falls(tmp_path):
    path = timed(tmp_path)[("two", "rise")]
    assert [(row["pin"], row["rising"]) for row in path["rows"]] == [
        ("two_in", True), ("two_u1/A", True), ("two_u1/X", True), ("two_u2/A", True), ("two_u2/Y", False),
        ("two_out", False)]
    timing = paths.stage_timing(path, TWO, SENSES["two"], CELLS, True)
    assert [stage["output_rising"] for stage in timing["stages"]] == [True, False]
    with pytest.raises(PathsError, match="is not the chain's"):
        paths.stage_timing(path, TWO, [NEGATIVE, NEGATIVE], CELLS, True)


# ngspice waveforms

HALF = 1e-9
RISING_AT = paths.EDGE_START + 30.37e-12
FALLING_AT = paths.EDGE_START + HALF + 30.37e-12
WAVE_SENSES = {"a": [NEGATIVE, NEGATIVE, POSITIVE], "b": [POSITIVE, NEGATIVE, POSITIVE]}
WAVE_CHAINS = [chain(name, ["inv_8 A"] * 3) for name in WAVE_SENSES]

# Stage delays (ps) after the rising input and after the falling one
DELAYS = {("a", "rise"): [37.3, 52.9, 41.7], ("a", "fall"): [44.1, 39.6, 58.8],
          ("b", "rise"): [61.2, 28.4, 45.5], ("b", "fall"): [50.7, 33.3, 40.2]}


def sigmoid(time, at, rising, width=15e-12):
    step = 0.5 * (1 + np.tanh((time - at) / width))
    return step if rising else 1 - step


def waveforms():
    time = np.linspace(0, paths.EDGE_START + 2 * HALF, 2021)
    columns, crossings = [], {}
    for name, senses in WAVE_SENSES.items():
        rises = RISING_AT + np.cumsum([0] + DELAYS[(name, "rise")]) * 1e-12
        falls = FALLING_AT + np.cumsum([0] + DELAYS[(name, "fall")]) * 1e-12
        for k, first_rising in enumerate(paths.edges(senses, True)):
            columns.append(VDD * (sigmoid(time, rises[k], first_rising) + sigmoid(time, falls[k], not first_rising)
                                  - first_rising))
            crossings[f"{name}_{k}"] = (rises[k], falls[k])
    return time, np.column_stack(columns), crossings


def test_arrival_from_synthetic_waveforms():
    time, traces, _ = waveforms()
    found = paths.measure(time, traces, CORNER, WAVE_CHAINS, WAVE_SENSES, HALF)
    assert set(found) == set(DELAYS)
    for key, delays in DELAYS.items():
        assert found[key]["arrival_ns"] == pytest.approx(sum(delays) * 1e-3, abs=1e-5)

    # A tanh edge of width w takes 2 w atanh(0.6) from 20% to 80%. The 20% and 80% crossings
    # sit off the inflection, so linear interpolation there is good to only a few hundredths of a ps.
    transition_ns = 2 * 15e-3 * np.arctanh(0.6)
    assert found[("a", "fall")]["transitions_ns"] == pytest.approx([transition_ns] * 4, abs=5e-5)


def test_net_that_has_not_settled_before_the_falling_input_fails():
    time, traces, crossings = waveforms()
    _, fall = crossings["a_3"]
    traces[:, 3] = VDD * (sigmoid(time, FALLING_AT - 35e-12, True) + sigmoid(time, fall, False) - 1)
    with pytest.raises(PathsError, match="a rise: a_out .* not settled"):
        paths.measure(time, traces, CORNER, WAVE_CHAINS, WAVE_SENSES, HALF)


def test_net_crossing_twice_in_one_window_fails():
    time, traces, crossings = waveforms()
    rise, _ = crossings["b_1"]
    traces[:, 5] -= 0.9 * VDD * np.exp(-(((time - rise - 300e-12) / 20e-12) ** 2))
    with pytest.raises(PathsError, match="b_n1 crosses 0.9 V 3 times"):
        paths.measure(time, traces, CORNER, WAVE_CHAINS, WAVE_SENSES, HALF)


def with_fanout_output(settle_at):
    """Chain a with one inv_8 hung on a_n1, whose output rises 20 ps after a_n1 falls and falls again at
    settle_at after the falling input, and its column in the deck's order (after chain a's nets)."""
    time, traces, crossings = waveforms()
    hung = [{**WAVE_CHAINS[0], "fanout": [{"net": 1, "gate": paths.parse_stage("inv_8 A"), "count": 1,
                                           "load_ff": 1.0}]}, WAVE_CHAINS[1]]
    rise, _ = crossings["a_1"]
    column = VDD * (sigmoid(time, rise + 20e-12, True) + sigmoid(time, FALLING_AT + settle_at, False) - 1)
    return time, np.insert(traces, 4, column, axis=1), hung


def test_fanout_output_is_traced_and_must_settle():
    time, traces, hung = with_fanout_output(80e-12)
    found = paths.measure(time, traces, CORNER, hung, WAVE_SENSES, HALF, {"a_x1": NEGATIVE})
    assert found[("b", "rise")]["arrival_ns"] == pytest.approx(sum(DELAYS[("b", "rise")]) * 1e-3, abs=1e-5)
    with pytest.raises(PathsError, match="no timing sense for fan-out gate a_x1"):
        paths.measure(time, traces, CORNER, hung, WAVE_SENSES, HALF)
    with pytest.raises(PathsError, match="a rise: a_x1_y sits at 1.8 V .* not settled at 0 V"):
        paths.measure(time, traces, CORNER, hung, WAVE_SENSES, HALF, {"a_x1": POSITIVE})
    time, traces, hung = with_fanout_output(-HALF + 60e-12)
    with pytest.raises(PathsError, match="a rise: a_x1_y sits at .* not settled"):
        paths.measure(time, traces, CORNER, hung, WAVE_SENSES, HALF, {"a_x1": NEGATIVE})


# Table range and stage split

GRID = {"index_1": [0.01, 0.05, 0.2], "index_2": [0.001, 0.004, 0.016]}
RANGE_CELLS = {"inv_8": {**CELLS["inv_8"], "grids": {"cell_rise": GRID, "cell_fall": GRID}}}


def one_stage_timing(slew_ns, load_pf):
    return {"stages": [{"slew_ns": slew_ns, "load_pf": load_pf, "delay_ns": 0.03, "output_rising": True}]}


@pytest.mark.parametrize("slew_ns, load_pf", [(0.2, 0.016), (0.01, 0.001), (0.1999, 0.01599)])
def test_stage_inside_its_tables_passes(slew_ns, load_pf):
    paths.within_tables(ONE, one_stage_timing(slew_ns, load_pf), RANGE_CELLS, "tt")


@pytest.mark.parametrize("slew_ns, load_pf, what", [(0.2001, 0.01, "input transition"),
                                                    (0.1, 0.01601, "load"), (0.1, 0.00099, "load")])
def test_stage_just_outside_its_tables_fails(slew_ns, load_pf, what):
    with pytest.raises(PathsError, match=what):
        paths.within_tables(ONE, one_stage_timing(slew_ns, load_pf), RANGE_CELLS, "tt")


def test_stage_error_with_a_negative_stage_delay_is_not_a_number():
    assert paths.stage_error_pct(0.01, -0.002) is None
    assert paths.stage_error_pct(0.011, 0.010) == pytest.approx(10.0)


def test_split_findings_sort_stages_by_their_receiver():
    split = {"stages": [{"arc": "nand2_1 B (A=1)", "receivers": ["inv_8 A"], "error_pct": 14.0},
                        {"arc": "inv_8 A", "receivers": ["buf_1 A"], "error_pct": -1.0},
                        {"arc": "buf_1 A", "receivers": ["nand2_1 A (B=1)", "inv_8 A"], "error_pct": 8.0},
                        {"arc": "inv_8 A", "receivers": [], "error_pct": None}]}
    text = paths.split_findings([split])
    assert "+8.00% to +14.00%" in text and "(2 stages)" in text
    assert "-1.00% to -1.00% (1 stage)" in text
