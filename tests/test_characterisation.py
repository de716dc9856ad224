"""Self-tests of the characterisation on the current build (run `make` first)."""

import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

from cornersigma import build, corners, csm, kit, pincap, spice
from cornersigma.waveform import input_edge, pwl_text

CASES = Path(__file__).parent / "cases"


def manifest():
    path = build.BUILD / "manifest.json"
    if not path.is_file():
        pytest.fail("no build: run `make` before these tests")
    return json.loads(path.read_text())


def entries(purpose):
    found = [e for e in manifest() if e["purpose"] == purpose]
    assert found, f"build has no {purpose} runs"
    return found


# Listed misses (signoff/pending, brief:selftest:ramp_rates_at_the_rails): Co + CM at exactly Vo = 0
# or VDD, where the junction capacitances step, differs by more than 1% between the two ramp rates.
# Strictly between the rails these cases must stay within RAMP_RATE_INSIDE. A listed case that passes
# fails.
RAMP_RATE_MISSES = {("tt_025C_1v80", "inv_8", "A"), ("ff_100C_1v20", "o21ai_2", "B1_A10_A21"),
                    ("ff_100C_1v20", "o21ai_2", "B1_A11_A21"), ("ss_125C_1v60", "o21ai_2", "B1_A11_A21")}
RAMP_RATE_INSIDE = 0.005


def listed(cases, rows):
    """Cases as pytest params; a case whose key maps to a pending row is a strict expected failure."""
    return [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {rows[key]}"))
            if key in rows else case for case, key in cases]


def ramp_rates(entry, keep):
    tables = dict(np.load(build.table_path(entry["corner"], entry["cell"], entry["state"])))
    vdd = json.loads((Path(entry["folder"]) / "meta.json").read_text())["vdd"]
    chosen = keep(tables["vo"], vdd)
    return np.max(np.abs(tables["selftest_fast"][chosen] / tables["selftest_slow"][chosen] - 1))


@pytest.mark.parametrize("entry", listed([(e, (e["corner"], e["cell"], e["state"])) for e in entries("csm")],
                                         dict.fromkeys(RAMP_RATE_MISSES, "brief:selftest:ramp_rates_at_the_rails")),
                         ids=lambda e: f"{e['corner']}-{e['cell']}-{e['state']}")
def test_two_ramp_rates_agree(entry):
    assert ramp_rates(entry, lambda vo, vdd: (vo >= 0) & (vo <= vdd)) <= 0.01


@pytest.mark.parametrize("entry", [e for e in entries("csm") if (e["corner"], e["cell"], e["state"]) in RAMP_RATE_MISSES],
                         ids=lambda e: f"{e['corner']}-{e['cell']}-{e['state']}")
def test_listed_ramp_rates_agree_between_the_rails(entry):
    assert ramp_rates(entry, lambda vo, vdd: (vo > 0) & (vo < vdd)) <= RAMP_RATE_INSIDE


def model_charge(tables, trace):
    ci = np.interp(trace["vin"], tables["vi"], tables["ci"])
    cm = RectBivariateSpline(tables["vi"], tables["vo"], tables["cm"], kx=3, ky=3, s=0).ev(trace["vin"], trace["vout"])
    vin, vout = trace["vin"], trace["vout"]
    step_in, step_out = np.diff(vin), np.diff(vout)
    middle = lambda values: 0.5 * (values[1:] + values[:-1])
    return np.sum(middle(ci) * step_in + middle(cm) * (step_in - step_out))


def single_node_model(entry):
    """The single-node CSM run of a pin-capacitance entry's pin in this build, or None."""
    return next((e for e in entries("csm") if e["corner"] == entry["corner"] and e["cell"] == entry["cell"]
                 and e["state"].split("_")[0] == entry["state"]), None)


def charge_row(entry):
    """The pending row of a pin with no single-node model to hold against its charge: its arcs are
    modelled with state nodes (brief:selftest:charge_nodes), or this build leaves them out
    (brief:selftest:charge_left_out)."""
    if single_node_model(entry) is not None:
        return None
    with_nodes = any(e["purpose"] == "csm_nodes" and e["corner"] == entry["corner"] and e["cell"] == entry["cell"]
                     and e["state"].split("_")[0] == entry["state"] for e in manifest())
    return "brief:selftest:charge_nodes" if with_nodes else "brief:selftest:charge_left_out"


@pytest.mark.parametrize("entry", listed([(e, charge_row(e)) for e in entries("pincap")],
                                         {row: row for row in ("brief:selftest:charge_nodes",
                                                               "brief:selftest:charge_left_out")}),
                         ids=lambda e: f"{e['corner']}-{e['cell']}-{e['state']}")
def test_ci_and_miller_charge_against_pin_charge(entry):
    csm_entry = single_node_model(entry)
    assert csm_entry is not None, f"no single-node model of {entry['cell']} {entry['state']} in this build"
    tables = dict(np.load(build.table_path(entry["corner"], entry["cell"], csm_entry["state"])))
    measured = csm.parse_pincap(entry["folder"])
    for edge in ("rise", "fall"):
        charge = model_charge(tables, measured[f"{edge}_trace"])
        assert charge == pytest.approx(measured[f"{edge}_charge"], rel=0.05)


def test_pin_capacitance_against_a_separate_integral(tmp_path):
    data = corners.load(build.BUILD / "corners.json")
    corner = data["corners"][0]
    cell = corner["cells"]["inv_8"]
    entry = next(e for e in entries("pincap") if e["corner"] == corner["name"] and e["cell"] == "inv_8")
    product = csm.parse_pincap(entry["folder"])
    slew = product["slew"]
    ports = csm.port_map(kit.subckt_ports(data["kit"], cell["name"]), cell, "A", {})
    for edge, rising in (("rise", True), ("fall", False)):
        times, values = input_edge(corner["header_fields"]["driver_waveform"], slew, corner["vdd"], rising,
                                   csm.EDGE_START)
        stop = times[-1] + max(4 * (times[-1] - csm.EDGE_START), 200e-12)
        deck = (CASES / "pincap_integ.sp").read_text().format(
            models=kit.model_library(), process=corner["process"], netlist=kit.spice_netlist(data["kit"]),
            temp=corner["temp"], vdd=corner["vdd"], pwl=pwl_text(times, values), ports=" ".join(ports),
            subckt=cell["name"], step=f"{min(0.2e-12, slew * 1e-9 / 200):.6g}", stop=f"{stop:.6g}")
        folder = spice.stage(deck, tmp_path)
        spice.run(folder)
        log = (folder / "ngspice.log").read_text()
        charge = float(re.search(r"^charge\s*=\s*(\S+)", log, re.M).group(1))
        capacitance = abs(charge) / corner["vdd"]
        assert (charge > 0) == rising
        assert product[f"{edge}_capacitance"] == pytest.approx(capacitance, rel=0.01)


def _smallest_point(corner_index=0):
    from cornersigma import kcl
    data = corners.load(build.BUILD / "corners.json")
    corner = data["corners"][corner_index]
    grid = corner["cells"]["inv_8"]["grids"]["cell_rise"]
    model = kcl.CsmModel.from_tables(dict(np.load(build.table_path(corner["name"], "inv_8", "A"))))

    # Explicit limit C/g at the end of the falling edge, where the output conductance is largest
    vdd = corner["vdd"]
    load = grid["index_2"][0]
    conductance = model.current.ev(vdd, 0.1 * vdd, dy=1)
    limit = (load * 1e-12 + model.cocm.ev(vdd, 0.1 * vdd)) / conductance
    return corner, model, np.array([grid["index_1"][0]]), [load], float(limit)


def test_solver_within_the_arc_bound_at_twice_the_explicit_step():
    # At 2 C/g an explicit step is at its stability edge; trapezoidal stays within the arc bound
    # of the 0.5 ps result (measured 0.2 ps in delay and 1.0 ps in transition at tt_025C_1v80).
    corner, model, slews, loads, limit = _smallest_point()
    assert 2 * limit > 4 * 0.5e-12
    for rising in (True, False):
        fine = build.solve_points(model, corner, slews, loads, rising, not rising)
        large = build.solve_points(model, corner, slews, loads, rising, not rising, step=2 * limit)
        for exact, value in zip(fine, large):
            assert abs(value[0] - exact[0]) <= max(0.05 * exact[0], 2e-3)


def test_solver_stable_at_ten_times_the_explicit_step():
    from cornersigma import kcl
    corner, model, slews, loads, limit = _smallest_point()
    vdd = corner["vdd"]
    edges = [input_edge(corner["header_fields"]["driver_waveform"], s, vdd, True, csm.EDGE_START) for s in slews]
    ramp = kcl.Ramp(np.array([e[0] for e in edges]), np.array([e[1] for e in edges]))
    time, vi, vo = kcl.solve(model, ramp, np.asarray(loads) * 1e-12, vdd, False, np.array([vdd]), step=10 * limit)
    assert 10 * limit > 2 * kcl.STEP
    assert np.all(np.isfinite(vo)) and vo.min() >= model.vo[0] and vo.max() <= model.vo[-1]
    assert abs(vo[-1, 0]) <= kcl.SETTLE * vdd


@pytest.mark.parametrize("entry", entries("pincap_delay"), ids=lambda e: f"{e['corner']}-{e['cell']}")
def test_written_pin_capacitance_is_the_balance_on_the_written_tables(entry):
    """The written values are the balance of the deck's arrivals on the cell's own written delay tables."""
    from liberty.parser import parse_liberty
    measured = pincap.parse(entry["folder"])
    solved = json.loads((build.BUILD / "nldm" / entry["corner"] / f"{entry['cell']}.json").read_text())
    cell = corners.load(build.BUILD / "corners.json")
    cell = next(c for c in cell["corners"] if c["name"] == entry["corner"])["cells"][entry["cell"]]
    library = parse_liberty((build.BUILD / "lib" / entry["corner"] / f"{entry['cell']}.lib").read_text())
    pins = {str(p.args[0]).strip('"'): p for p in library.get_groups("cell")[0].get_groups("pin")}
    for name, edges in measured["pins"].items():
        tables = build.receiver_tables(cell, name, solved["arcs"])
        assert tables is not None
        found = {}
        for edge, conditions in edges.items():
            ladder = measured["ladder"][edge]
            found[edge] = pincap.choose(conditions, measured["ladder"]["caps"], ladder["times"],
                                        ladder["transitions"], measured["input"][edge],
                                        pincap.table_delay(solved["grid"], tables, conditions),
                                        solved["grid"]["index_1"])["capacitance"] * 1e12
        assert found["rise"] != pytest.approx(found["fall"], rel=1e-3)
        assert float(pins[name]["rise_capacitance"]) == pytest.approx(found["rise"], rel=1e-5)
        assert float(pins[name]["fall_capacitance"]) == pytest.approx(found["fall"], rel=1e-5)
        assert float(pins[name]["capacitance"]) == pytest.approx(0.5 * (found["rise"] + found["fall"]), rel=1e-5)


@pytest.mark.parametrize("corner_index", [0, 1, 2])
def test_written_capacitance_against_a_second_simulation(tmp_path, corner_index):
    """A second simulation of inv_8 A's written capacitances: a deck written apart from the product's
    template, measured by ngspice's own .meas. buf_1 into four pins, as capacitors of the written rise and
    fall values, against buf_1 into four real pins whose outputs carry the first and the last load of the
    table. Each relative error must equal the product's own figure for the same arrival (the driver's
    crossing of conditions (0, 0) and (2, 2)) within 0.5 points, and the real delays must order as the
    Miller charge says: on the rising edge the light copies are the slower. A swapped edge moves the
    capacitor's delay by more than 10%, a factor of 2 by far more."""
    from liberty.parser import parse_liberty
    data = corners.load(build.BUILD / "corners.json")
    corner = data["corners"][corner_index]
    cell, vdd = corner["cells"]["inv_8"], corner["vdd"]
    library = parse_liberty((build.BUILD / "lib" / corner["name"] / "inv_8.lib").read_text())
    [pin] = [p for p in library.get_groups("cell")[0].get_groups("pin") if str(p.args[0]).strip('"') == "A"]
    written = {edge: float(pin[f"{edge}_capacitance"]) * 1e-12 for edge in ("rise", "fall")}
    chosen = json.loads(build.choice_path(corner["name"], "inv_8").read_text())["A"]
    first, _, last = pincap.receiver_loads(cell)
    half = pincap.half_period(vdd)
    driver = corner["header_fields"]["driver_waveform"]
    rise_t, rise_v = input_edge(driver, 0.1, vdd, True, csm.EDGE_START)
    fall_t, fall_v = input_edge(driver, 0.1, vdd, False, csm.EDGE_START + half)
    buf_ports, inv_ports = kit.subckt_ports(data["kit"], pincap.DRIVER), kit.subckt_ports(data["kit"], cell["name"])

    def wire(ports, nets):
        return " ".join(nets.get(p, "vpwr" if p in ("VPWR", "VPB") else "vgnd") for p in ports)

    lines = [f"xd_{net} {wire(buf_ports, {'A': 'src', 'X': net})} {pincap.DRIVER}"
             for net in ("light", "heavy", "crise", "cfall")]
    for k in range(4):
        for net, load in (("light", first), ("heavy", last)):
            lines.append(f"x{net}{k} {wire(inv_ports, {'A': net, 'Y': f'{net}_y{k}'})} {cell['name']}")
            lines.append(f"c{net}{k} {net}_y{k} 0 {load}p")
    deck = (CASES / "pincap_delay_check.sp").read_text().format(
        models=kit.model_library(), process=corner["process"], netlist=kit.spice_netlist(data["kit"]),
        temp=corner["temp"], vdd=vdd, half=vdd / 2, instances="\n".join(lines),
        pwl=pwl_text(np.concatenate([rise_t, fall_t[1:]]), np.concatenate([rise_v, fall_v[1:]])),
        rise_load=f"{4 * written['rise']:.6g}", fall_load=f"{4 * written['fall']:.6g}", step="2p",
        stop=f"{csm.EDGE_START + 2 * half:.6g}")
    folder = spice.stage(deck, tmp_path)
    spice.run(folder)
    log = (folder / "ngspice.log").read_text()
    found = {name: float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.M).group(1))
             for name in ("light_rise", "heavy_rise", "cap_rise", "light_fall", "heavy_fall", "cap_fall")}
    for edge in ("rise", "fall"):
        # errors() lists the driver's and the copy's arrival for each condition in turn
        product = chosen[edge]["errors"]
        for name, index in (("light", 0), ("heavy", 8)):
            mine = (found[f"cap_{edge}"] - found[f"{name}_{edge}"]) / found[f"{name}_{edge}"]
            assert mine == pytest.approx(product[index], abs=0.005)
    assert found["light_rise"] > found["heavy_rise"]
    assert written["rise"] > 1.05 * written["fall"]


def test_listed_rows_are_on_the_pending_list():
    from cornersigma import pending
    keys = {row["key"] for row in pending.read()}
    used = {"brief:selftest:ramp_rates_at_the_rails"} | {charge_row(e) for e in entries("pincap")} - {None}
    assert used <= keys


def test_one_monte_carlo_draw_against_its_own_deck():
    """The second simulation of the altermod loop: the second of two draws of inv_8 at tt_025C_1v80, at the
    table centre, from one run of both draws against the same draw in a deck of its own, within 0.01 ps."""
    from cornersigma import variation
    data = corners.load(build.BUILD / "corners.json")
    corner = next(c for c in data["corners"] if c["name"] == "tt_025C_1v80")
    [job] = variation.monte_carlo_jobs(data, build.load_arcs(), ["inv_8@tt_025C_1v80"])
    for part, meta in zip(job.parts, job.metas):
        part["edges"], meta["edges"], meta["points"] = part["edges"][-1:], meta["edges"][-1:], meta["points"][-1:]
    [listing] = variation.list_jobs([job], 1)
    samples = variation.draws(2, "monte_carlo")
    [entry] = variation.render_draws([job], [listing], samples, variation.spread())
    spice.run_all([entry["folder"]], workers=1, progress=False)
    run = variation.draw_results(entry["folder"], corner)

    lines = variation.altermod_lines(listing["instances"], listing["model_values"], samples[1], variation.spread())
    notes = ["the second draw on its own", variation.x_note(samples[1]),
             f"nominal listing {listing['listing']} values {listing['values']}"]
    own = spice.stage(job.text("sample", notes=notes, altermod=lines), build.RUNS)
    (own / "meta.json").write_text(json.dumps({"parts": job.metas}) + "\n")
    spice.run_all([own], workers=1, progress=False)
    for part, result in zip(job.metas, run):
        alone = variation.edge_results(own, part, corner)[0]
        assert result["delay"][1, 0] == pytest.approx(alone["delay"], abs=0.01)
        assert result["transition"][1, 0] == pytest.approx(alone["transition"], abs=0.01)
        assert abs(result["delay"][1, 0] - result["delay"][0, 0]) > 0.1
