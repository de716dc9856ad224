"""Delay-matched input pin capacitance (cornersigma/pincap.py) on made-up ladders and waveforms."""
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


# parse

def edge(time, at, rising, width=20e-12):
    step = 0.5 * (1 + np.tanh((time - at) / width))
    return step if rising else 1 - step


RISE_AT, FALL_AT = EDGE_START + 200e-12, EDGE_START + HALF + 150e-12

# Per pin and edge: loads (F, four copies together) of the fan-out 0 and fan-out 2 nets; every one differs
LOADS = {("A", "rise"): (80e-15, 68e-15), ("A", "fall"): (53e-15, 52.5e-15),
         ("B", "rise"): (7.9e-15, 7.6e-15), ("B", "fall"): (6.3e-15, 6.6e-15)}


def fake_run(folder, loads=LOADS, spoil=None):
    """A run folder whose driver outputs cross 50% at the linear ladder's time for each load."""
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, EDGE_START + 2 * HALF, 40001)
    traced, columns = [], []
    for pin in ("A", "B"):
        for k, fanout in enumerate(pincap.FANOUTS):
            traced.append(f"{pin.lower()}_f{fanout}")
            at_rise, at_fall = linear(loads[(pin, "rise")][k]), linear(loads[(pin, "fall")][k])
            columns.append(edge(time, RISE_AT + at_rise, True) + edge(time, FALL_AT + at_fall, False) - 1)
    for k, load in enumerate(LADDER):
        traced.append(f"ladder{k}")
        columns.append(edge(time, RISE_AT + linear(load), True) + edge(time, FALL_AT + linear(load), False) - 1)
    traces = VDD * np.column_stack(columns)
    if spoil:
        spoil(time, traces)
    data = np.empty((time.size, 2 * traces.shape[1]))
    data[:, 0::2] = time[:, None]
    data[:, 1::2] = traces
    np.savetxt(folder / "pincap_delay.txt", data)
    meta = {"purpose": "pincap_delay", "vdd": VDD, "half": HALF, "pins": ["A", "B"], "fanouts": list(pincap.FANOUTS),
            "copies": pincap.COPIES, "ladder": LADDER.tolist(), "traced": traced, "file": "pincap_delay.txt",
            "thresholds": {"rise": 50.0, "fall": 50.0}}
    (folder / "meta.json").write_text(json.dumps(meta))
    return folder


def test_parse_gives_each_pin_and_edge_its_own_capacitance(tmp_path):
    found = pincap.parse(fake_run(tmp_path))
    for (pin, name), (open_load, two_load) in LOADS.items():
        got = found[pin][name]
        assert got["fanout_0"] == pytest.approx(open_load / 4, rel=2e-3)
        assert got["fanout_2"] == pytest.approx(two_load / 4, rel=2e-3)
        assert got["capacitance"] == pytest.approx((open_load + two_load) / 8, rel=2e-3)


def test_net_that_has_not_settled_fails(tmp_path):
    def late(time, traces):
        traces[:, 0] = VDD * (edge(time, RISE_AT + HALF * 0.99, True) + edge(time, FALL_AT + 300e-12, False) - 1)
    with pytest.raises(TableError, match="a_f0 sits at .* not settled after the rise edge"):
        pincap.parse(fake_run(tmp_path, spoil=late))


@pytest.mark.parametrize("short, settled", [(0.019, True), (0.021, False)])
def test_settling_limit_of_two_percent(tmp_path, short, settled):
    def low(time, traces):
        traces[:, 1] *= 1 - short
    if settled:
        pincap.parse(fake_run(tmp_path, spoil=low))
    else:
        with pytest.raises(TableError, match="a_f2 sits at 1.762 V .* not settled after the rise edge"):
            pincap.parse(fake_run(tmp_path, spoil=low))


def test_net_crossing_twice_fails(tmp_path):
    def glitch(time, traces):
        traces[:, 2] -= 0.9 * VDD * np.exp(-(((time - RISE_AT - 900e-12) / 30e-12) ** 2))
    with pytest.raises(TableError, match="b_f0 crosses 0.9 V 3 times on the rise edge"):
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
    receivers = [line for line in lines if line.startswith("xr_a1_f0_")]
    assert len(receivers) == pincap.COPIES
    wired = dict(zip(ports, receivers[0].split()[1:-1]))
    assert (wired["A1"], wired["A2"], wired["B1"], wired["Y"]) == ("a1_f0", "vgnd", "vpwr", "a1_f0_y0")
    loads = [line for line in lines if line.startswith("xl_b1_f2_3_")]
    assert len(loads) == 2
    wired = dict(zip(ports, loads[1].split()[1:-1]))
    assert (wired["A1"], wired["A2"], wired["B1"], wired["Y"]) == ("vpwr", "vgnd", "b1_f2_y3", "b1_f2_y3_l1")
    assert not any(line.startswith("xl_a1_f0") for line in lines)
    assert sum(line.startswith("cladder") for line in lines) == LADDER.size
    assert meta["traced"][:4] == ["a1_f0", "a1_f2", "b1_f0", "b1_f2"] and meta["pins"] == ["A1", "B1"]
