import json
import re
import shutil

import numpy as np
import pytest
from numpy.testing import assert_allclose

from cornersigma import csm, spice

VDD = 1.8
CONDUCTANCE = 1e-3
CO = 7e-15
CM = 3e-15
CI = 11e-15
PIN_CAPACITANCE = 2e-15
SAMPLE = 0.04

# A third of a DC sweep step, so that the static output falls between sweep points
BETWEEN_POINTS = VDD / 120


# Fake linear cell

def static_output(vi, offset):
    return np.clip(VDD - vi, 0.0, VDD) + offset


def dc_current(vi, vo, offset):
    return CONDUCTANCE * (vo - static_output(vi, offset))


def ramp_samples(row):
    """Time, swept voltage and its slope of an up-and-down ramp row at a uniform step."""
    count = 2 * int(np.ceil((row["high"] - row["low"]) / SAMPLE))
    time = np.linspace(0.0, row["stop"], count + 1)
    voltage = np.where(time <= row["half"], row["low"] + row["slope"] * time,
                       row["high"] - row["slope"] * (time - row["half"]))
    return time, voltage, row["slope"] * np.sign(row["half"] - time)


def write_traces(path, time, *traces):
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def dc_sweep():
    start, stop, step = csm.dc_sweep(VDD)
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def write_dc_row(folder, k, current):
    sweep = dc_sweep()
    write_traces(folder / f"dc_{k:03d}.txt", sweep, current(sweep))


# Sloped elements, each with its own slope in Vi and Vo, so that swapped axes show
def output_capacitance(vi, vo, sloped=False):
    return CO + (0.5e-15 * vo if sloped else 0.0)


def miller_capacitance(vi, vo, sloped=False):
    return CM + (0.3e-15 * vi - 0.2e-15 * vo if sloped else 0.0)


def input_capacitance(vi, sloped=False):
    return CI + (0.6e-15 * vi if sloped else 0.0)


def write_vo_row(folder, row, offset, sloped=False):
    time, vo, slope = ramp_samples(row)
    vi = row["fixed"]
    capacitance = output_capacitance(vi, vo, sloped) + miller_capacitance(vi, vo, sloped)
    write_traces(folder / row["file"], time, dc_current(vi, vo, offset) + capacitance * slope)


def write_vi_row(folder, row, offset, sloped=False):
    time, vi, slope = ramp_samples(row)
    vo = row["fixed"]
    miller = miller_capacitance(vi, vo, sloped)
    write_traces(folder / row["file"], time, dc_current(vi, vo, offset) - miller * slope,
                 (input_capacitance(vi, sloped) + miller) * slope)


def fake_csm(folder, offset=0.0, sloped=False):
    folder.mkdir(parents=True, exist_ok=True)
    vi, vo = csm.vi_axis(VDD), csm.vo_axis(VDD)
    vo_rows = [csm.ramp_row(v, vo, VDD, csm.RAMP_RATE, f"vo_{k:03d}.txt") for k, v in enumerate(vi)]
    vo_rows.append(csm.ramp_row(csm.SELFTEST_VI * VDD, vo, VDD, 2 * csm.RAMP_RATE, "selftest_vo.txt"))
    vi_rows = [csm.ramp_row(v, vi, VDD, csm.RAMP_RATE, f"vi_{k:03d}.txt") for k, v in enumerate(vo)]
    meta = {"purpose": "csm", "vdd": VDD, "vi": vi.tolist(), "vo": vo.tolist(),
            "dc_vo": list(csm.dc_sweep(VDD)), "vo_rows": vo_rows, "vi_rows": vi_rows, "prefix": ""}
    write_meta(folder, meta)

    for k, v in enumerate(vi):
        write_dc_row(folder, k, lambda sweep: dc_current(v, sweep, offset))
    for row in vo_rows:
        write_vo_row(folder, row, offset, sloped)
    for row in vi_rows:
        write_vi_row(folder, row, offset, sloped)
    return folder


def read_meta(folder):
    return json.loads((folder / "meta.json").read_text())


def write_meta(folder, meta):
    (folder / "meta.json").write_text(json.dumps(meta) + "\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    made = {}

    def run(offset):
        if offset not in made:
            made[offset] = fake_csm(tmp_path_factory.mktemp("csm") / "run", offset)
        return made[offset]
    return run


@pytest.fixture
def clean(runs):
    return runs(0.0)


@pytest.fixture
def broken(clean, tmp_path):
    return shutil.copytree(clean, tmp_path / "run")


# Recovered elements

@pytest.mark.parametrize("offset", [0.0, BETWEEN_POINTS], ids=["on_sweep_points", "between_sweep_points"])
def test_linear_cell_elements_are_recovered(runs, offset):
    tables = csm.parse_csm(runs(offset))
    vi, vo = tables["vi"], tables["vo"]

    expected = dc_current(vi[:, None], vo[None, :], offset)
    assert_allclose(tables["current"], expected, rtol=1e-3, atol=1e-12)
    assert_allclose(tables["cocm"], CO + CM, rtol=1e-3, atol=0)
    assert_allclose(tables["cm"], CM, rtol=1e-3, atol=0)
    assert_allclose(tables["cicm"], CI + CM, rtol=1e-3, atol=0)
    assert_allclose(tables["ci"], CI, rtol=1e-3, atol=0)
    assert_allclose(tables["vo_static"], static_output(vi, offset), rtol=1e-3, atol=1e-6)

    assert tables["selftest_vi"] == pytest.approx(csm.SELFTEST_VI * VDD)
    assert_allclose(tables["selftest_fast"], CO + CM, rtol=1e-3, atol=0)
    assert_allclose(tables["selftest_slow"], CO + CM, rtol=1e-3, atol=0)


def test_fake_run_matches_a_real_render(clean, monkeypatch):
    # The kit is not needed for the meta and the deck's wrdata lines, so its wiring is stubbed
    monkeypatch.setattr(csm, "common_context", lambda corner, cell, kit_name, pin, side: {
        "cell": "fake", "subckt": "fake", "pin": "A", "side": {}, "corner": corner["name"],
        "process": "tt", "vdd": corner["vdd"], "temp": 25, "models": "models.lib",
        "netlist": "cells.spice", "ports": ["in", "vgnd", "vpwr", "out"]})
    deck, meta = csm.render_csm({"name": "fake", "vdd": VDD}, {}, "fake", "A", {})
    assert json.loads(json.dumps(meta)) == read_meta(clean)

    written = dict(re.findall(r"^wrdata (\S+) (.+)$", deck, re.M))
    assert sorted(written) == sorted(path.name for path in clean.glob("*.txt"))
    for name, traces in written.items():
        assert np.loadtxt(clean / name, max_rows=1).size == 2 * len(traces.split())


def test_sloped_capacitances_keep_their_axes(tmp_path):
    tables = csm.parse_csm(fake_csm(tmp_path / "run", sloped=True))
    vi, vo = tables["vi"][:, None], tables["vo"][None, :]
    assert_allclose(tables["cocm"], output_capacitance(vi, vo, True) + miller_capacitance(vi, vo, True), rtol=1e-3)
    assert_allclose(tables["cm"], miller_capacitance(vi, vo, True), rtol=1e-3)
    assert_allclose(tables["ci"], input_capacitance(tables["vi"], True), rtol=1e-3)


# Ramp rows

def truncate(path, stop):
    data = np.loadtxt(path, ndmin=2)
    np.savetxt(path, data[data[:, 0] <= stop], fmt="%.15e")


def test_ramp_that_ends_short_of_the_axis_fails(broken):
    # Stop 10 mV before the falling leg reaches the bottom of the Vi axis
    row = read_meta(broken)["vi_rows"][10]
    margin = read_meta(broken)["vi"][0] - row["low"]
    truncate(broken / row["file"], row["stop"] - (margin + 0.01) / row["slope"])
    with pytest.raises(csm.TableError, match="does not span"):
        csm.parse_csm(broken)


def test_ramp_that_ends_before_its_turn_fails(broken):
    row = read_meta(broken)["vo_rows"][4]
    truncate(broken / row["file"], 0.9 * row["half"])
    with pytest.raises(csm.TableError, match="does not span"):
        csm.parse_csm(broken)


def test_ramp_row_for_a_shorter_axis_fails(broken):
    meta = read_meta(broken)
    row = csm.ramp_row(meta["vi_rows"][3]["fixed"], np.asarray(meta["vi"][1:]), VDD, csm.RAMP_RATE, "vi_003.txt")
    meta["vi_rows"][3] = row
    write_meta(broken, meta)
    write_vi_row(broken, row, 0.0)
    with pytest.raises(csm.TableError, match="does not span"):
        csm.parse_csm(broken)


def test_ramp_time_going_backwards_fails(broken):
    path = broken / "vo_007.txt"
    data = np.loadtxt(path)
    data[[100, 101]] = data[[101, 100]]
    np.savetxt(path, data, fmt="%.15e")
    with pytest.raises(csm.TableError, match="time goes backwards"):
        csm.parse_csm(broken)


@pytest.mark.parametrize("change, message", [
    ("vi row missing", "ramp rows"),
    ("selftest row missing", "ramp rows"),
    ("vo rows out of order", "do not follow"),
])
def test_meta_rows_that_do_not_match_the_axes_fail(broken, change, message):
    meta = read_meta(broken)
    if change == "vi row missing":
        meta["vi_rows"].pop()
    elif change == "selftest row missing":
        meta["vo_rows"].pop()
    else:
        meta["vo_rows"][5], meta["vo_rows"][6] = meta["vo_rows"][6], meta["vo_rows"][5]
    write_meta(broken, meta)
    with pytest.raises(csm.TableError, match=message):
        csm.parse_csm(broken)


# DC rows

@pytest.mark.parametrize("change", ["shifted 2 uV", "last point missing", "meta step"])
def test_dc_row_off_the_expected_sweep_fails(broken, change):
    if change == "meta step":
        meta = read_meta(broken)
        meta["dc_vo"][2] /= 2
        write_meta(broken, meta)
    else:
        data = np.loadtxt(broken / "dc_004.txt")
        if change == "shifted 2 uV":
            data[:, 0] += 2e-6
        else:
            data = data[:-1]
        np.savetxt(broken / "dc_004.txt", data, fmt="%.15e")
    with pytest.raises(csm.TableError, match="expected Vo sweep"):
        csm.parse_csm(broken)


@pytest.mark.parametrize("current, count", [
    (lambda vo: CONDUCTANCE * (vo + 1.0), 0),
    (lambda vo: CONDUCTANCE * (np.abs(vo - 0.9) - 0.3), 2),
], ids=["none", "two"])
def test_dc_row_without_one_zero_crossing_fails(broken, current, count):
    write_dc_row(broken, 12, current)
    with pytest.raises(csm.TableError, match=f"{count} zero crossings"):
        csm.parse_csm(broken)


def test_dc_current_exactly_zero_at_a_sweep_point_is_one_crossing(broken):
    write_dc_row(broken, 12, lambda vo: CONDUCTANCE * (vo - vo[30]))
    assert csm.parse_csm(broken)["vo_static"][12] == pytest.approx(dc_sweep()[30], abs=1e-9)


def test_dc_current_zero_over_several_sweep_points_fails(broken):
    def current(vo):
        flat = CONDUCTANCE * (vo - vo[30])
        flat[29:32] = 0.0
        return flat

    write_dc_row(broken, 12, current)
    with pytest.raises(csm.TableError, match="zero over 3 sweep points"):
        csm.parse_csm(broken)


# Run output

@pytest.mark.parametrize("name", ["dc_003.txt", "vo_010.txt", "vi_020.txt", "selftest_vo.txt"])
def test_missing_output_fails(broken, name):
    (broken / name).unlink()
    with pytest.raises(spice.SpiceError, match="output missing"):
        csm.parse_csm(broken)


@pytest.mark.parametrize("text", [
    "garbage\n",
    "0 1e-3 0 1e-3\n1e-12 1e-3\n",
    "0 1e-3\n1e-12 1e-3\n",
    "0 nan 0 1e-3\n1e-12 1e-3 1e-12 1e-3\n",
    pytest.param("", marks=pytest.mark.filterwarnings("ignore:loadtxt")),
], ids=["text", "ragged", "one trace", "nan", "empty"])
def test_garbled_output_fails(broken, text):
    (broken / "vi_020.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match="vi_020.txt"):
        csm.parse_csm(broken)


# Input pin capacitance

def fake_pincap(folder, rise_charge_sign=1.0, fall_charge_sign=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    edges = []
    for rising, sign in ((True, rise_charge_sign), (False, fall_charge_sign)):
        name = f"pincap_{'rise' if rising else 'fall'}.txt"
        time = np.arange(0.0, 200e-12, 0.1e-12)
        vin = np.interp(time, [0.0, 20e-12, 120e-12], [0.0, 0.0, VDD])
        if not rising:
            vin = VDD - vin
        iin = sign * PIN_CAPACITANCE * np.gradient(vin, time)
        write_traces(folder / name, time, vin, VDD - vin, iin)
        edges.append({"rising": rising, "file": name})
    write_meta(folder, {"purpose": "pincap", "vdd": VDD, "slew": 0.1, "edges": edges})
    return folder


def test_pin_capacitance_is_recovered(tmp_path):
    result = csm.parse_pincap(fake_pincap(tmp_path))
    assert result["rise_capacitance"] == pytest.approx(PIN_CAPACITANCE, rel=1e-3)
    assert result["fall_capacitance"] == pytest.approx(PIN_CAPACITANCE, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(-1.0, 1.0), (1.0, -1.0)], ids=["rise", "fall"])
def test_input_charge_of_the_wrong_sign_fails(tmp_path, rise, fall):
    with pytest.raises(csm.TableError, match="wrong sign"):
        csm.parse_pincap(fake_pincap(tmp_path, rise, fall))


@pytest.mark.parametrize("rise, fall", [(0.0, 1.0), (1.0, 0.0)], ids=["rise", "fall"])
def test_zero_input_charge_fails(tmp_path, rise, fall):
    with pytest.raises(csm.TableError, match="is zero"):
        csm.parse_pincap(fake_pincap(tmp_path, rise, fall))


def test_missing_pincap_output_fails(tmp_path):
    (fake_pincap(tmp_path) / "pincap_fall.txt").unlink()
    with pytest.raises(spice.SpiceError, match="output missing"):
        csm.parse_pincap(tmp_path)
