"""Input pin capacitance balanced between a driver's delay and its receivers' delay.

A gate input draws its Miller charge while its own output moves, so the capacitor that gives a driver its
delay into real pins depends on the receivers' own loads, and a capacitor that gives the driver its delay
gives it too fast an output transition for the stage that follows. One deck a cell and corner measures
both: the kit's buf_1 drives four copies of each input pin, loaded by the first, middle and last load of
the cell's own delay table in five mixes (CONDITIONS), and a ladder of capacitors. The written value is
the capacitor at which the worst relative error over ten arrivals is least: the driver's output (a path
that ends on the pins) and copy 0's output (a path that goes on through them) in each mix, the second as
OpenSTA times it, the ladder driver's delay and transition into the capacitor followed by the cell's own
delay table at that transition and copy 0's load."""
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import kit, spice
from .csm import EDGE_START, TableError, port_map
from .nldm import LookupError_, lookup
from .waveform import crossings, input_edge, pwl_text

DRIVER = "sky130_fd_sc_hd__buf_1"
DRIVER_SLEW = 0.1
COPIES = 4

# Capacitors behind the ladder drivers (F), for the four copies together: 0.5 fF to 30 fF a pin
LADDER = 4 * np.geomspace(0.5e-15, 30e-15, 16)

# The falling input starts this long after the rising one. The slowest output to settle within 2% of
# a rail, in the decks of the four CI cells at the three corners, was buf_1's into the last load of its
# own table, 10.6 ns after the rising edge at ss_125C_1v60
HALF = 12e-9

# ngspice's largest step. On the deck of commit 21f0986 (buf_1 into open copies and into copies that each
# drove two more) every delay-matched capacitance of the four CI cells at the three corners at 4 ps was
# within 0.07% of a run at 2 ps; the deck of five load mixes has not been run at 2 ps.
MAX_STEP = 4e-12

# Settled means within this share of the swing from the rail, before the falling input and at the stop
SETTLED = 0.02


# Loads behind the copies, as places on the cell's own load axis (0 first, 1 middle, 2 last): copy 0,
# whose output is the arrival through the pins, and the other three. Light neighbours draw their Miller
# charge early and slow the net under copy 0 most; the neighbours' load sets the driver's own delay.
CONDITIONS = ((0, 0), (1, 0), (2, 0), (1, 1), (2, 2))


def receiver_loads(cell):
    """The first, middle and last load (pF) of the cell's delay table."""
    axis = [float(v) for v in cell["grids"]["cell_rise"]["index_2"]]
    if len(axis) < 3 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{cell['name']}: load axis {axis} is not three or more growing loads")
    return [axis[0], axis[len(axis) // 2], axis[-1]]


def half_period(vdd):
    """The time between the rising and the falling input (s), the same at every supply."""
    return HALF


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
    loads = [load * 1e-12 for load in receiver_loads(cell)]
    half = half_period(vdd)
    driver = corner["header_fields"]["driver_waveform"]
    rise_t, rise_v = input_edge(driver, DRIVER_SLEW, vdd, True, EDGE_START)
    fall_t, fall_v = input_edge(driver, DRIVER_SLEW, vdd, False, EDGE_START + half)
    pwl = pwl_text(np.concatenate([rise_t, fall_t[1:]]), np.concatenate([rise_v, fall_v[1:]]))

    lines, traced, pins = [], ["src"], []
    for pin, side in sides.items():
        side_nets = {name: "vpwr" if value else "vgnd" for name, value in side.items()}
        wiring = dict(zip(ports, port_map(ports, cell, pin, side)))
        for k, (own, others) in enumerate(CONDITIONS):
            net = f"{pin.lower()}_l{k}"
            lines.append(f"* {pin}, {COPIES} copies, copy 0 into {loads[own] * 1e15:.6g} fF and the others into "
                         f"{loads[others] * 1e15:.6g} fF")
            lines.append(_instance(f"d_{net}", DRIVER, driver_ports, {"A": "src", driver_output: net}))
            for j in range(COPIES):
                out = f"{net}_y{j}"
                nets = {port: {"in": net, "out": out}.get(value, side_nets.get(port, value))
                        for port, value in wiring.items()}
                lines.append(_instance(f"r_{net}_{j}", cell["name"], ports, nets))
                lines.append(f"c{out} {out} 0 {loads[others if j else own]:.6g}")
            traced += [net, f"{net}_y0"]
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
               "file": "pincap_delay.txt", "driver": DRIVER, "copies": COPIES,
               "loads": [f"{load * 1e15:.6g} fF" for load in loads]}
    context["conditions"] = len(CONDITIONS)
    fields = corner["header_fields"]
    meta = {"purpose": "pincap_delay", "vdd": vdd, "half": half, "pins": pins,
            "loads": [loads[own] for own, _ in CONDITIONS], "others": [loads[o] for _, o in CONDITIONS],
            "copies": COPIES, "ladder": LADDER.tolist(), "traced": traced, "file": "pincap_delay.txt",
            "thresholds": dict(fields["thresholds"]), "derate": fields["slew_derate"]}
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


def _crossing(time, trace, level, what):
    found = crossings(time, trace, level)
    if found.size != 1:
        raise TableError(f"{what} crosses {level:.4g} V {found.size} times")
    return float(found[0])


def parse(folder, meta=None):
    """The measured arrivals of one deck, in seconds and farads:
    {"ladder": {"caps": per copy, EDGE: {"times", "transitions"}}, "input": {EDGE: t},
     "pins": {PIN: {EDGE: [{"load", "net", "out", "out_rising", "matched"} for each load]}}}.
    EDGE is the edge of the driven net; "net" is the driver's crossing, "out" a copy's, "matched" the
    ladder capacitor (per copy) with the driver's crossing."""
    folder = Path(folder)
    meta = meta or json.loads((folder / "meta.json").read_text())
    vdd, half, traced, thresholds = meta["vdd"], meta["half"], meta["traced"], meta["thresholds"]
    ladder = np.asarray(meta["ladder"])
    time, traces = spice.read_wrdata(folder / meta["file"], len(traced))
    column = {net: k for k, net in enumerate(traced)}
    falling_start = EDGE_START + half
    windows = {"rise": (0.0, falling_start), "fall": (falling_start, time[-1] * (1 + 1e-9))}
    result = {"ladder": {"caps": (ladder / meta["copies"]).tolist()}, "input": {}, "pins": {}}
    for edge, (start, stop) in windows.items():
        rising = edge == "rise"
        inside = (time >= start) & (time < stop)
        end = np.searchsorted(time, stop) - 1
        level = lambda name, which: vdd * thresholds[f"{name}_pct_{which}"] / 100

        def settled(net):
            """The net's final level on this edge: True high, False low; fails between the rails."""
            final = traces[end, column[net]]
            for high in (True, False):
                if abs(final - (vdd if high else 0.0)) <= SETTLED * vdd:
                    return high
            raise TableError(f"{folder}: {net} sits at {final:.4g} V at {time[end] * 1e9:.3f} ns, not settled "
                             f"after the {edge} edge")

        def at(net, name, which):
            return _crossing(time[inside], traces[inside, column[net]], level(name, which),
                             f"{folder}: {net} on the {edge} edge")

        def driven(net):
            if settled(net) != rising:
                raise TableError(f"{folder}: {net} ends at the wrong rail after the {edge} edge")
            return at(net, "output_threshold", edge)

        result["input"][edge] = at("src", "input_threshold", edge)
        times, transitions = [], []
        for k in range(ladder.size):
            net = f"ladder{k}"
            times.append(driven(net))
            lower, upper = at(net, "slew_lower_threshold", edge), at(net, "slew_upper_threshold", edge)
            transitions.append(abs(upper - lower) / meta["derate"])
        result["ladder"][edge] = {"times": times, "transitions": transitions}
        for pin in meta["pins"]:
            found = []
            for k, load in enumerate(meta["loads"]):
                net = f"{pin.lower()}_l{k}"
                out = f"{net}_y0"
                t_net = driven(net)
                out_rising = settled(out)
                found.append({"load": load, "others": meta["others"][k], "net": t_net, "out_rising": out_rising,
                              "out": at(out, "output_threshold", "rise" if out_rising else "fall"),
                              "matched": match(times, ladder, t_net, f"{folder}: {pin} load {k} {edge}")
                              / meta["copies"]})
            result["pins"].setdefault(pin, {})[edge] = found
    return result


def errors(conditions, caps, times, transitions, t_in, delay):
    """Relative error (1 = 100%) of every arrival as a function of the written capacitance (F, per copy):
    the driver's crossing into the capacitor against its crossing into the pins, and that crossing plus
    the cell's table delay at the ladder's transition and the copy's load against the copy's crossing.
    delay(k, transition_ns) is the table delay (ns) at load k, or None where the cell has no table for the
    pin; then only the driver's crossings count."""
    caps = np.asarray(caps, dtype=float)
    at, slew = PchipInterpolator(caps, times), PchipInterpolator(caps, transitions)
    for k, condition in enumerate(conditions):
        for name in ("net", "out"):
            if not condition[name] > t_in:
                raise TableError(f"load {k}: the {name} crossing is not after the input's")

    def of(c):
        found = []
        for k, condition in enumerate(conditions):
            t_net = float(at(c))
            found.append((t_net - condition["net"]) / (condition["net"] - t_in))
            if delay is not None:
                t_out = t_net + delay(k, float(slew(c)) * 1e9) * 1e-9
                found.append((t_out - condition["out"]) / (condition["out"] - t_in))
        return found
    return of


def choose(conditions, caps, times, transitions, t_in, delay=None, axis=None):
    """The capacitance (F, per copy) whose worst relative error over the arrivals of errors() is least,
    with that worst error (1 = 100%) and every error at it. The driver's crossings grow with the
    capacitance, and the copies' do wherever the table's delay grows with the transition; the search takes
    the capacitance where the largest and the least error are equal and opposite. axis is the table's
    transition axis (ns): the capacitances searched keep the ladder's transition on it. Fails where the
    balance lies outside the ladder."""
    caps, times, transitions = (np.asarray(v, dtype=float) for v in (caps, times, transitions))
    if not (caps.size == times.size == transitions.size >= 2) or not np.all(np.isfinite(times)) \
            or not np.all(np.isfinite(transitions)):
        raise TableError(f"{times.size} ladder times and {transitions.size} transitions for {caps.size} capacitors")
    if np.any(np.diff(caps) <= 0) or np.any(np.diff(times) <= 0) or np.any(np.diff(transitions) <= 0):
        raise TableError("the ladder's crossing times or transitions do not grow with its load")
    low, high = caps[0], caps[-1]
    if delay is not None and axis is not None:
        slew = PchipInterpolator(caps, transitions * 1e9)
        # a part in 1e9 inside the axis, so that the root's own tolerance does not step off it
        first, last = axis[0] * (1 + 1e-9), axis[-1] * (1 - 1e-9)
        if transitions[0] * 1e9 < first:
            low = brentq(lambda c: slew(c) - first, caps[0], caps[-1], xtol=1e-24)
        if transitions[-1] * 1e9 > last:
            high = brentq(lambda c: slew(c) - last, caps[0], caps[-1], xtol=1e-24)
    of = errors(conditions, caps, times, transitions, t_in, delay)
    balance = lambda c: max(of(c)) + min(of(c))
    if balance(low) > 0 or balance(high) < 0:
        raise TableError(f"the balance lies outside the ladder's {low * 1e15:.4g} to {high * 1e15:.4g} fF")
    best = float(brentq(balance, low, high, xtol=1e-21, rtol=1e-12))
    found = of(best)
    return {"capacitance": best, "worst": max(abs(e) for e in found), "errors": found}


def table_delay(grid, tables, conditions):
    """delay(k, transition_ns) for choose(): the cell's delay table for the copy's output edge at the
    copy's load of condition k."""
    def delay(k, transition_ns):
        edge = "rise" if conditions[k]["out_rising"] else "fall"
        try:
            return float(lookup(grid["index_1"], grid["index_2"], tables[f"cell_{edge}"], transition_ns,
                                conditions[k]["load"] * 1e12))
        except LookupError_ as exc:
            raise TableError(f"load {k}: {exc}") from None
    return delay
