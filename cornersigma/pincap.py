"""Input pin capacitance matched to a driver's delay"""
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import kit, spice
from .csm import EDGE_START, TableError, port_map
from .waveform import crossings, input_edge, pwl_text

DRIVER = "sky130_fd_sc_hd__buf_1"
DRIVER_SLEW = 0.1
COPIES = 4

# Each copy drives this many copies of the cell. A rising inv_8 input draws more charge before the
# driver's 50% point the lighter its own load, so we write the mean over open outputs and two gates.
FANOUTS = (0, 2)

# Capacitors behind the ladder drivers (F), for the four copies together: 0.5 fF to 30 fF a pin
LADDER = 4 * np.geomspace(0.5e-15, 30e-15, 16)

# The falling input starts this long after the rising one, at 1.8 V; it scales with (1.8 / VDD)^2
HALF_AT_1V8 = 4e-9

# ngspice's largest step. Over the four CI cells at the three corners every capacitance at 4 ps was
# within 0.07% of a run at 2 ps.
MAX_STEP = 4e-12

# Settled means within this share of the swing from the rail, before the falling input and at the stop
SETTLED = 0.02


def half_period(vdd):
    return HALF_AT_1V8 * (1.8 / vdd) ** 2


def _instance(name, subckt, ports, nets):
    """One subcircuit line; ports that nets does not name go to the rails (power and bulk)."""
    wired = []
    for port in ports:
        if port in nets:
            wired.append(nets[port])
        elif port in ("VPWR", "VPB"):
            wired.append("vpwr")
        elif port in ("VGND", "VNB"):
            wired.append("vgnd")
        else:
            raise TableError(f"{subckt}: port {port} has no net")
    return f"x{name} {' '.join(wired)} {subckt}"


def render(corner, cell, kit_name, sides):
    """Deck and meta of every input pin of a cell at one corner; sides maps each input pin to its side
    state (the first sensitizing one, as for the charge deck)."""
    vdd = corner["vdd"]
    driver_ports = kit.subckt_ports(kit_name, DRIVER)
    driver_output = "X"
    ports = kit.subckt_ports(kit_name, cell["name"])
    output = [p["name"] for p in cell["pins"] if p["direction"] == "output"]
    if len(output) != 1:
        raise TableError(f"{cell['name']}: expected one output pin, found {output}")
    half = half_period(vdd)
    driver = corner["header_fields"]["driver_waveform"]
    rise_t, rise_v = input_edge(driver, DRIVER_SLEW, vdd, True, EDGE_START)
    fall_t, fall_v = input_edge(driver, DRIVER_SLEW, vdd, False, EDGE_START + half)
    pwl = pwl_text(np.concatenate([rise_t, fall_t[1:]]), np.concatenate([rise_v, fall_v[1:]]))

    lines, traced, pins = [], [], []
    for pin, side in sides.items():
        side_nets = {name: "vpwr" if value else "vgnd" for name, value in side.items()}
        for fanout in FANOUTS:
            net = f"{pin.lower()}_f{fanout}"
            lines.append(f"* {pin}, {COPIES} copies, each driving {fanout} copies")
            lines.append(_instance(f"d_{net}", DRIVER, driver_ports, {"A": "src", driver_output: net}))
            for k in range(COPIES):
                out = f"{net}_y{k}"
                wiring = dict(zip(ports, port_map(ports, cell, pin, side)))
                nets = {port: {"in": net, "out": out}.get(value, side_nets.get(port, value))
                        for port, value in wiring.items()}
                lines.append(_instance(f"r_{net}_{k}", cell["name"], ports, nets))
                for j in range(fanout):
                    nets = {port: {"in": out, "out": f"{out}_l{j}"}.get(value, side_nets.get(port, value))
                            for port, value in wiring.items()}
                    lines.append(_instance(f"l_{net}_{k}_{j}", cell["name"], ports, nets))
            traced.append(net)
        pins.append(pin)
    lines.append(f"* ladder: {DRIVER} into {LADDER.size} capacitors")
    for k, value in enumerate(LADDER):
        net = f"ladder{k}"
        lines.append(_instance(f"d_{net}", DRIVER, driver_ports, {"A": "src", driver_output: net}))
        lines.append(f"c{net} {net} 0 {value:.6g}")
        traced.append(net)
    context = {"cell": cell["name"], "corner": corner["name"], "process": corner["process"], "vdd": vdd,
               "temp": corner["temp"], "models": str(kit.model_library()), "netlist": str(kit.spice_netlist(kit_name)),
               "pwl": pwl, "lines": lines, "traced": traced, "step": MAX_STEP, "stop": EDGE_START + 2 * half,
               "file": "pincap_delay.txt", "driver": DRIVER, "copies": COPIES, "fanouts": list(FANOUTS)}
    meta = {"purpose": "pincap_delay", "vdd": vdd, "half": half, "pins": pins, "fanouts": list(FANOUTS),
            "copies": COPIES, "ladder": LADDER.tolist(), "traced": traced, "file": "pincap_delay.txt",
            "thresholds": {edge: corner["header_fields"]["thresholds"][f"output_threshold_pct_{edge}"]
                           for edge in ("rise", "fall")}}
    return spice.render("pincap.sp.j2", **context), meta


def match(times, ladder, target, what):
    """The load (F) at which the driver's crossing time equals target, by monotone cubic interpolation
    of the ladder's crossing times over its capacitors. Fails outside the ladder or on a ladder whose
    times do not grow with the load."""
    times, ladder = np.asarray(times, dtype=float), np.asarray(ladder, dtype=float)
    if times.size != ladder.size or times.size < 2 or not np.all(np.isfinite(times)):
        raise TableError(f"{what}: {times.size} ladder times for {ladder.size} capacitors")
    if np.any(np.diff(ladder) <= 0) or np.any(np.diff(times) <= 0):
        raise TableError(f"{what}: the ladder's crossing times do not grow with its load")
    if not times[0] <= target <= times[-1]:
        raise TableError(f"{what}: crossing at {target * 1e9:.4f} ns lies outside the ladder's "
                         f"{times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
    curve = PchipInterpolator(ladder, times)
    k = int(np.clip(np.searchsorted(times, target), 1, times.size - 1))
    if target in (times[k - 1], times[k]):
        return float(ladder[k - 1] if target == times[k - 1] else ladder[k])
    return float(brentq(lambda c: curve(c) - target, ladder[k - 1], ladder[k], xtol=1e-21, rtol=1e-12))


def parse(folder, meta=None):
    """{pin: {edge: {"fanout_0": C, "fanout_2": C, "capacitance": mean}}} in F, per copy."""
    folder = Path(folder)
    meta = meta or json.loads((folder / "meta.json").read_text())
    vdd, half, traced = meta["vdd"], meta["half"], meta["traced"]
    ladder = np.asarray(meta["ladder"])
    time, traces = spice.read_wrdata(folder / meta["file"], len(traced))
    column = {net: k for k, net in enumerate(traced)}
    falling_start = EDGE_START + half
    windows = {"rise": (0.0, falling_start), "fall": (falling_start, time[-1] * (1 + 1e-9))}
    result = {}
    for edge, (start, stop) in windows.items():
        rising = edge == "rise"
        level = vdd * meta["thresholds"][edge] / 100
        end = np.searchsorted(time, stop) - 1
        at = {}
        for net in traced:
            trace = traces[:, column[net]]
            final = trace[end]
            if abs(final - (vdd if rising else 0.0)) > SETTLED * vdd:
                raise TableError(f"{folder}: {net} sits at {final:.4g} V at {time[end] * 1e9:.3f} ns, not settled "
                                 f"after the {edge} edge")
            inside = (time >= start) & (time < stop)
            found = crossings(time[inside], trace[inside], level)
            if found.size != 1:
                raise TableError(f"{folder}: {net} crosses {level:.4g} V {found.size} times on the {edge} edge")
            at[net] = found[0]
        ladder_times = [at[f"ladder{k}"] for k in range(ladder.size)]
        for pin in meta["pins"]:
            found = {}
            for fanout in meta["fanouts"]:
                net = f"{pin.lower()}_f{fanout}"
                load = match(ladder_times, ladder, at[net], f"{folder}: {pin} fan-out {fanout} {edge}")
                found[f"fanout_{fanout}"] = load / meta["copies"]
            found["capacitance"] = float(np.mean([found[f"fanout_{f}"] for f in meta["fanouts"]]))
            result.setdefault(pin, {})[edge] = found
    return result
