"""Input pin capacitance (cornersigma/pincap.py) on made-up ladders, tables and waveforms."""
import json

import numpy as np
import pytest

from cornersigma import corners, kit, pincap
from cornersigma.csm import EDGE_START, TableError

LADDER = pincap.LADDER
VDD = 1.8
HALF = pincap.half_period(VDD)


def linear(ladder, start=50e-12, slope=5e-12 / 1e-15):
    """Crossing times of a driver whose delay grows by 5 ps a fF."""
    return start + slope * np.asarray(ladder)


# match

@pytest.mark.parametrize("load", [LADDER[0] * 1.3, LADDER[7] * 1.11, 0.5 * (LADDER[-2] + LADDER[-1]), LADDER[-1] * 0.999])
def test_match_off_the_ladder_points_and_in_the_last_interval(load):
    assert pincap.match(linear(LADDER), LADDER, linear(load), "case") == pytest.approx(load, rel=1e-9)


def test_match_on_a_ladder_point_and_at_both_ends():
    times = linear(LADDER)
    for k in (0, 5, LADDER.size - 1):
        assert pincap.match(times, LADDER, times[k], "case") == LADDER[k]


def test_match_follows_a_bent_curve():
    """Delay with a square term: monotone cubic interpolation on the ladder stays within 0.1%."""
    curve = lambda c: 40e-12 + 4e-12 / 1e-15 * c + 0.02e-12 / 1e-30 * c ** 2
    for load in (3.3e-15, 21.7e-15, 97.1e-15):
        assert pincap.match(curve(LADDER), LADDER, curve(load), "case") == pytest.approx(load, rel=1e-3)


@pytest.mark.parametrize("target", [linear(LADDER[0]) - 1e-15, linear(LADDER[-1]) + 1e-15])
def test_match_just_outside_the_ladder_fails(target):
    with pytest.raises(TableError, match="lies outside the ladder"):
        pincap.match(linear(LADDER), LADDER, target, "case")


def test_ladder_whose_times_do_not_grow_fails():
    times = linear(LADDER)
    times[4], times[5] = times[5], times[4]
    with pytest.raises(TableError, match="do not grow"):
        pincap.match(times, LADDER, times[8], "case")


@pytest.mark.parametrize("times", [linear(LADDER)[:-1], np.append(linear(LADDER)[:-1], np.nan)])
def test_ladder_of_the_wrong_length_or_not_finite_fails(times):
    with pytest.raises(TableError, match="ladder times"):
        pincap.match(times, LADDER, times[3], "case")


# receiver loads

def test_receiver_loads_are_the_first_middle_and_last_of_the_table():
    cell = {"name": "cell", "grids": {"cell_rise": {"index_2": [0.0005, 0.002, 0.01, 0.05, 0.3]}}}
    assert pincap.receiver_loads(cell) == [0.0005, 0.01, 0.3]


@pytest.mark.parametrize("axis", [[0.0005, 0.3], [0.0005, 0.01, 0.01, 0.3], [0.3, 0.01, 0.0005]],
                         ids=["two_loads", "repeated", "falling"])
def test_load_axis_that_is_not_three_growing_loads_fails(axis):
    with pytest.raises(TableError, match="not three or more growing loads"):
        pincap.receiver_loads({"name": "cell", "grids": {"cell_rise": {"index_2": axis}}})


# choose

T_IN = 1e-9
CAPS = LADDER / pincap.COPIES
D0, SLOPE = 40e-12, 8e-12 / 1e-15          # driver delay from the input: 40 ps plus 8 ps a fF
S0, S_SLOPE = 30e-12, 10e-12 / 1e-15       # driver transition: 30 ps plus 10 ps a fF


def ladder_times(caps=CAPS):
    return T_IN + D0 + SLOPE * np.asarray(caps)


def ladder_transitions(caps=CAPS):
    return S0 + S_SLOPE * np.asarray(caps)


def condition(needed, out_delay=0.0, load=1e-15):
    """The driver's crossing into pins that need `needed` F, and a copy out_delay s after it."""
    net = T_IN + D0 + SLOPE * needed
    return {"load": load, "net": net, "out": net + out_delay, "out_rising": False}


@pytest.mark.parametrize("low, high", [(9e-15, 16e-15), (16e-15, 9e-15), (2.2e-15, 2.9e-15)])
def test_two_driver_crossings_balance_at_the_harmonic_mean(low, high):
    """Relative errors (D(C) - Dk) / Dk of equal size and opposite sign: D(C) is the harmonic mean of the two
    delays, in either order of the conditions."""
    d_low, d_high = (D0 + SLOPE * c for c in (low, high))
    want = 2 * d_low * d_high / (d_low + d_high)
    for conditions in ([condition(low), condition(high)], [condition(high), condition(low)]):
        found = pincap.choose(conditions, CAPS, ladder_times(), ladder_transitions(), T_IN)
        assert D0 + SLOPE * found["capacitance"] == pytest.approx(want, rel=1e-9)
        assert found["worst"] == pytest.approx(abs(d_high - d_low) / (d_low + d_high), rel=1e-6)
        assert max(found["errors"]) == pytest.approx(-min(found["errors"]), rel=1e-6)


def linear_delay(k, transition_ns, base=(0.05, 0.09), per_ns=(0.4, 0.7)):
    """A made-up receiver table delay (ns) at load k."""
    return base[k] + per_ns[k] * transition_ns


def test_receiver_arrivals_count_beside_the_driver_crossings():
    """Copies whose real arrival is later than the table gives at the needed transition pull the capacitance
    up; the worst error at the choice is the same on both sides."""
    needed = (12e-15, 12e-15)
    conditions = []
    for k, c in enumerate(needed):
        table = linear_delay(k, (S0 + S_SLOPE * c) * 1e9) * 1e-9
        conditions.append(condition(c, out_delay=table * 1.3))
    alone = pincap.choose(conditions, CAPS, ladder_times(), ladder_transitions(), T_IN)
    both = pincap.choose(conditions, CAPS, ladder_times(), ladder_transitions(), T_IN, linear_delay, [0.01, 1.5])
    assert alone["capacitance"] == pytest.approx(12e-15, rel=1e-6) and alone["worst"] < 1e-6
    assert both["capacitance"] > 12.3e-15
    assert len(both["errors"]) == 4 and max(both["errors"]) == pytest.approx(-min(both["errors"]), rel=1e-6)


def test_balance_just_outside_the_ladder_fails():
    top = CAPS[-1]
    inside = pincap.choose([condition(top * 0.999), condition(top * 0.999)], CAPS, ladder_times(),
                           ladder_transitions(), T_IN)
    assert inside["capacitance"] == pytest.approx(top * 0.999, rel=1e-9)
    with pytest.raises(TableError, match="outside the ladder"):
        pincap.choose([condition(top * 1.001), condition(top * 1.001)], CAPS, ladder_times(),
                      ladder_transitions(), T_IN)


def test_table_axis_bounds_the_search():
    """The ladder's transition must stay on the table's axis: 30 ps plus 10 ps a fF reaches 0.2 ns at 17 fF."""
    conditions = [condition(16.9e-15, out_delay=0.2e-9), condition(16.9e-15, out_delay=0.2e-9)]
    constant = lambda k, transition_ns: 0.2
    found = pincap.choose(conditions, CAPS, ladder_times(), ladder_transitions(), T_IN, constant, [0.01, 0.2])
    assert found["capacitance"] == pytest.approx(16.9e-15, rel=1e-6)
    conditions = [condition(17.1e-15, out_delay=0.2e-9), condition(17.1e-15, out_delay=0.2e-9)]
    with pytest.raises(TableError, match="outside the ladder's .* to 17 fF"):
        pincap.choose(conditions, CAPS, ladder_times(), ladder_transitions(), T_IN, constant, [0.01, 0.2])


@pytest.mark.parametrize("spoil, message", [
    (lambda t, s: (t[:-1], s), "15 ladder times and 16 transitions"),
    (lambda t, s: (t, np.where(np.arange(s.size) == 3, np.nan, s)), "ladder times and"),
    (lambda t, s: (t[::-1], s), "do not grow"),
    (lambda t, s: (t, s[::-1]), "do not grow"),
], ids=["short", "not_finite", "times_falling", "transitions_falling"])
def test_garbled_ladder_fails(spoil, message):
    times, transitions = spoil(ladder_times(), ladder_transitions())
    with pytest.raises(TableError, match=message):
        pincap.choose([condition(5e-15), condition(9e-15)], CAPS, times, transitions, T_IN)


def test_crossing_before_the_input_fails():
    early = condition(5e-15)
    early["out"] = T_IN - 1e-12
    with pytest.raises(TableError, match="load 1: the out crossing is not after the input's"):
        pincap.choose([condition(5e-15), early], CAPS, ladder_times(), ladder_transitions(), T_IN)


# table_delay

GRID = {"index_1": [0.01, 0.1, 0.5, 1.5], "index_2": [0.0005, 0.01, 0.1]}
# Every corner differs: delay = 0.02 + 0.3 s + 2 c + 0.5 s c (ns, with s in ns and c in pF)
TABLES = {f"cell_{edge}": [[(0.02 if edge == "rise" else 0.03) + 0.3 * s + 2 * c + 0.5 * s * c
                            for c in GRID["index_2"]] for s in GRID["index_1"]] for edge in ("rise", "fall")}


@pytest.mark.parametrize("transition, load_pf", [(0.05, 0.005), (0.3, 0.05), (1.2, 0.07)],
                         ids=["first_interval", "middle", "last_interval"])
def test_table_delay_off_the_grid_in_both_axes(transition, load_pf):
    conditions = [{"load": load_pf * 1e-12, "out_rising": True}, {"load": load_pf * 1e-12, "out_rising": False}]
    delay = pincap.table_delay(GRID, TABLES, conditions)
    exact = 0.3 * transition + 2 * load_pf + 0.5 * transition * load_pf
    assert delay(0, transition) == pytest.approx(0.02 + exact, rel=1e-9)
    assert delay(1, transition) == pytest.approx(0.03 + exact, rel=1e-9)


@pytest.mark.parametrize("transition, load_pf", [(1.5001, 0.05), (0.3, 0.1001), (0.0099, 0.05)])
def test_table_delay_just_off_the_table_fails(transition, load_pf):
    delay = pincap.table_delay(GRID, TABLES, [{"load": load_pf * 1e-12, "out_rising": True}])
    with pytest.raises(TableError, match="load 0: point .* lies outside the table"):
        delay(0, transition)


# parse

def edge(time, at, rising, width=20e-12):
    step = 0.5 * (1 + np.tanh((time - at) / width))
    return step if rising else 1 - step


# A tanh edge of this width goes from 20% to 80% in 2 atanh(0.6) widths
WIDTH_TO_TRANSITION = 2 * np.arctanh(0.6)
RISE_AT, FALL_AT = EDGE_START + 200e-12, EDGE_START + HALF + 150e-12
THRESHOLDS = {f"{name}_pct_{edge}": value for edge in ("rise", "fall")
              for name, value in (("input_threshold", 50.0), ("output_threshold", 50.0),
                                  ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0))}
CONDITION_LOADS = [0.5e-15, 37e-15, 1e-12, 37e-15, 1e-12]
CONDITION_OTHERS = [0.5e-15, 0.5e-15, 0.5e-15, 37e-15, 1e-12]
# Per pin and edge: the load (F, four copies together) that each condition's net needs; every one differs
NEEDS = {("A", "rise"): (80e-15, 75e-15, 72e-15, 66e-15, 62e-15),
         ("A", "fall"): (53e-15, 52.8e-15, 52.6e-15, 52.5e-15, 52.4e-15),
         ("B", "rise"): (7.9e-15, 7.8e-15, 7.7e-15, 7.6e-15, 7.5e-15),
         ("B", "fall"): (6.3e-15, 6.4e-15, 6.5e-15, 6.6e-15, 6.7e-15)}


def out_delay(pin, edge_name, k):
    return (30 + 7 * k + (5 if pin == "B" else 0) + (3 if edge_name == "fall" else 0)) * 1e-12


def fake_run(folder, needs=NEEDS, spoil=None, derate=0.6):
    """A run folder: the source at 50% at RISE_AT and FALL_AT, each net at the linear ladder's time for the
    load it needs, each copy out_delay later and inverted, ladder rung k with a transition of 20 + 3k ps."""
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, EDGE_START + 2 * HALF, 24001)
    traced, columns = ["src"], [edge(time, RISE_AT, True) + edge(time, FALL_AT, False) - 1]
    for pin in ("A", "B"):
        for k in range(len(CONDITION_LOADS)):
            traced += [f"{pin.lower()}_l{k}", f"{pin.lower()}_l{k}_y0"]
            at_rise = RISE_AT + linear(needs[(pin, "rise")][k])
            at_fall = FALL_AT + linear(needs[(pin, "fall")][k])
            columns.append(edge(time, at_rise, True) + edge(time, at_fall, False) - 1)
            columns.append(edge(time, at_rise + out_delay(pin, "rise", k), False)
                           + edge(time, at_fall + out_delay(pin, "fall", k), True))
    for k, load in enumerate(LADDER):
        traced.append(f"ladder{k}")
        width = (20e-12 + 3e-12 * k) / WIDTH_TO_TRANSITION
        columns.append(edge(time, RISE_AT + linear(load), True, width)
                       + edge(time, FALL_AT + linear(load), False, width) - 1)
    traces = VDD * np.column_stack(columns)
    if spoil:
        spoil(time, traces, traced)
    data = np.empty((time.size, 2 * traces.shape[1]))
    data[:, 0::2] = time[:, None]
    data[:, 1::2] = traces
    np.savetxt(folder / "pincap_delay.txt", data, fmt="%.10g")
    meta = {"purpose": "pincap_delay", "vdd": VDD, "half": HALF, "pins": ["A", "B"], "loads": CONDITION_LOADS,
            "others": CONDITION_OTHERS, "copies": pincap.COPIES, "ladder": LADDER.tolist(), "traced": traced,
            "file": "pincap_delay.txt", "thresholds": THRESHOLDS, "derate": derate}
    (folder / "meta.json").write_text(json.dumps(meta))
    return folder


def test_parse_gives_every_crossing_transition_and_matched_load(tmp_path):
    found = pincap.parse(fake_run(tmp_path))
    assert found["input"]["rise"] == pytest.approx(RISE_AT, abs=1e-14)
    assert found["input"]["fall"] == pytest.approx(FALL_AT, abs=1e-14)
    assert found["ladder"]["caps"] == pytest.approx(list(LADDER / 4), rel=1e-12)
    for name in ("rise", "fall"):
        transitions = np.asarray(found["ladder"][name]["transitions"])
        assert transitions == pytest.approx((20e-12 + 3e-12 * np.arange(LADDER.size)) / 0.6, rel=2e-3)
    for (pin, name), needs in NEEDS.items():
        rows = found["pins"][pin][name]
        start = RISE_AT if name == "rise" else FALL_AT
        for k, (row, need) in enumerate(zip(rows, needs)):
            assert row["matched"] == pytest.approx(need / 4, rel=2e-3)
            assert row["net"] == pytest.approx(start + linear(need), abs=2e-14)
            assert row["out"] - row["net"] == pytest.approx(out_delay(pin, name, k), abs=2e-14)
            assert row["out_rising"] == (name == "fall")
            assert (row["load"], row["others"]) == (CONDITION_LOADS[k], CONDITION_OTHERS[k])


def test_net_that_has_not_settled_fails(tmp_path):
    def late(time, traces, traced):
        traces[:, traced.index("a_l0")] = VDD * (edge(time, EDGE_START + HALF - 5e-12, True)
                                                 + edge(time, FALL_AT + 300e-12, False) - 1)
    with pytest.raises(TableError, match="a_l0 sits at .* not settled after the rise edge"):
        pincap.parse(fake_run(tmp_path, spoil=late))


@pytest.mark.parametrize("short, settled", [(0.019, True), (0.021, False)])
def test_settling_limit_of_two_percent(tmp_path, short, settled):
    def low(time, traces, traced):
        traces[:, traced.index("a_l1")] *= 1 - short
    if settled:
        pincap.parse(fake_run(tmp_path, spoil=low))
    else:
        with pytest.raises(TableError, match="a_l1 sits at 1.762 V .* not settled after the rise edge"):
            pincap.parse(fake_run(tmp_path, spoil=low))


def test_copy_output_that_has_not_settled_fails(tmp_path):
    def stuck(time, traces, traced):
        traces[:, traced.index("b_l2_y0")] = np.minimum(traces[:, traced.index("b_l2_y0")], 0.6 * VDD)
    with pytest.raises(TableError, match="b_l2_y0 sits at 1.08 V"):
        pincap.parse(fake_run(tmp_path, spoil=stuck))


def test_net_at_the_wrong_rail_fails(tmp_path):
    def flipped(time, traces, traced):
        traces[:, traced.index("ladder3")] = VDD - traces[:, traced.index("ladder3")]
    with pytest.raises(TableError, match="ladder3 ends at the wrong rail after the rise edge"):
        pincap.parse(fake_run(tmp_path, spoil=flipped))


def test_net_crossing_twice_fails(tmp_path):
    def glitch(time, traces, traced):
        traces[:, traced.index("b_l0")] -= 0.9 * VDD * np.exp(-(((time - RISE_AT - 900e-12) / 30e-12) ** 2))
    with pytest.raises(TableError, match="b_l0 on the rise edge crosses 0.9 V 3 times"):
        pincap.parse(fake_run(tmp_path, spoil=glitch))


def test_missing_or_garbled_output_fails(tmp_path):
    folder = fake_run(tmp_path)
    (folder / "pincap_delay.txt").write_text("0 0 1\n")
    with pytest.raises(Exception, match="traces|unreadable"):
        pincap.parse(folder)
    (folder / "pincap_delay.txt").unlink()
    with pytest.raises(Exception, match="output missing"):
        pincap.parse(folder)


# render

def test_deck_holds_every_copy_its_loads_and_the_ladder(tmp_path):
    data = corners.build(["o21ai_2"], tmp_path / "corners.json")
    corner = data["corners"][0]
    cell = corner["cells"]["o21ai_2"]
    sides = {"A1": {"A2": 0, "B1": 1}, "B1": {"A1": 1, "A2": 0}}
    text, meta = pincap.render(corner, cell, data["kit"], sides)
    ports = kit.subckt_ports(data["kit"], cell["name"])
    assert set(ports) >= {"A1", "A2", "B1", "Y"}
    lines = text.splitlines()
    receivers = [line for line in lines if line.startswith("xr_a1_l1_")]
    assert len(receivers) == pincap.COPIES
    wired = dict(zip(ports, receivers[0].split()[1:-1]))
    assert (wired["A1"], wired["A2"], wired["B1"], wired["Y"]) == ("a1_l1", "vgnd", "vpwr", "a1_l1_y0")
    wired = dict(zip(ports, [l for l in lines if l.startswith("xr_b1_l4_3")][0].split()[1:-1]))
    assert (wired["A1"], wired["A2"], wired["B1"], wired["Y"]) == ("vpwr", "vgnd", "b1_l4", "b1_l4_y3")
    first, middle, last = (load * 1e-12 for load in pincap.receiver_loads(cell))
    caps = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("ca1_l")}
    assert caps["ca1_l1_y0"] == pytest.approx(middle) and caps["ca1_l1_y1"] == pytest.approx(first)
    assert caps["ca1_l2_y0"] == pytest.approx(last) and caps["ca1_l2_y3"] == pytest.approx(first)
    assert caps["ca1_l4_y0"] == caps["ca1_l4_y2"] == pytest.approx(last)
    assert sum(line.startswith("cladder") for line in lines) == LADDER.size
    assert meta["traced"][:5] == ["src", "a1_l0", "a1_l0_y0", "a1_l1", "a1_l1_y0"] and meta["pins"] == ["A1", "B1"]
    assert meta["loads"] == pytest.approx([first, middle, last, middle, last])
    assert meta["others"] == pytest.approx([first, first, first, middle, last])
