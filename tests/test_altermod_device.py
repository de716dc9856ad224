# Drain current of inv_8's devices under the project's altermod lines, against the drawn size and delvto
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest
from jinja2 import Environment, StrictUndefined

from cornersigma import corners, kit, pending, spice, variation

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_025C_1v80"
TOLERANCE = 0.02
STEP_SECONDS = 600

# X of each group. Drawn L can only grow, because 0.15 um is the lmin of both bins. W = 1.0 um is
# the wmax of the pfet's bin (phighvt_model.40) and the wmin of the next, so W shrinks.
X = {"lint": 1.0, "wint": 1.0, "vth0": 1.0}

# The kit subcircuit derives delvto, nrd, nrs and the model's rsh from drawn l and w. Its mismatch
# terms are scaled by MC_MM_SWITCH, which is 0 in section tt, but the pfet's delvto keeps
# -0.0025/l + 4e-4/(l w), and on both devices rsh and nrd (whose product is the diffusion
# resistance) fall with w. A Lint or Wint shift through altermod moves none of these. The held
# copies take the nominal copy's delvto and diffusion resistance by alter, which sets instance
# parameters only, so the reference never goes through altermod. With the kit terms left free, the
# nfet's Wint misses by 5.6%, the pfet's Lint by 5.4% and its Wint by 7.4%. The nfet's Lint still
# agrees, because its delvto is zero at tt and its resistance does not depend on l.
HELD = ("delvto", "nrd", "nrs")
PENDING_KEY = "brief:variation:drawn_size_terms"
FREE_MISSES = {("nfet", "wint"), ("pfet", "lint"), ("pfet", "wint")}

_CURRENT = re.compile(r"^i\(vd_(\w+)\)\s+=\s+(\S+)\s*$")
_SIZE = re.compile(r"^(\d+(?:\.\d*)?(?:e[+-]?\d+)?)u$")


class Session:
    """ngspice in pipe mode, so the models load once and the altermod values can be worked out from
    the nominal values that the same run prints. Every send is followed by a numbered idle echo, so a
    phase whose marker never comes fails as soon as ngspice is back at its prompt."""

    def __init__(self, folder):
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.lines = queue.Queue()
        self.transcript = []
        self.sent = 0
        threading.Thread(target=self._read, daemon=True).start()
        self.send("")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def until(self, marker):
        found = []
        while True:
            try:
                line = self.lines.get(timeout=STEP_SECONDS)
            except queue.Empty:
                pytest.fail(f"ngspice printed no '{marker}' within {STEP_SECONDS} s")
            if line is None:
                pytest.fail(f"ngspice ended before '{marker}':\n" + "\n".join(self.transcript[-20:]))
            self.transcript.append(line)
            if line.strip() == marker:
                return "\n".join(found)
            if line.strip() == f"cornersigma idle {self.sent}":
                pytest.fail(f"ngspice went back to its prompt without '{marker}':\n" + "\n".join(found[-20:]))
            found.append(line)

    def send(self, text):
        self.sent += 1
        self.process.stdin.write(f'{text}echo "cornersigma idle {self.sent}"\n')
        self.process.stdin.flush()

    def finish(self, folder):
        self.process.stdin.close()
        returncode = self.process.wait(timeout=STEP_SECONDS)
        while (line := self.lines.get(timeout=STEP_SECONDS)) is not None:
            self.transcript.append(line)
        (folder / "ngspice.log").write_text("\n".join(self.transcript) + "\n")
        spice.check_log(folder, returncode)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def cell_devices():
    """Subcircuit and drawn W and L (deck units, um under the kit's scale) of the cell's first nfet
    and first pfet."""
    _, lines = kit.subckt("sky130hd", CELL)
    found = {}
    for line in lines:
        words = line.split()
        subckt = [word for word in words if "=" not in word][-1]
        kind = "nfet" if "nfet" in subckt else "pfet" if "pfet" in subckt else None
        if kind is None or kind in found:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        drawn = {key: _SIZE.match(sizes.get(key, "")) for key in ("w", "l")}
        if not all(drawn.values()):
            pytest.fail(f"{CELL}: device line '{line}' gives no w=<number>u and l=<number>u")
        found[kind] = (subckt, float(drawn["w"].group(1)) * 1e-6, float(drawn["l"].group(1)) * 1e-6)
    if set(found) != {"nfet", "pfet"}:
        pytest.fail(f"{CELL}: the kit netlist holds no nfet or no pfet")
    return found


def copies_of(devices, sigma):
    copies = []
    for kind, (subckt, width, length) in devices.items():
        longer, narrower = length * (1 + X["lint"] * sigma), width * (1 - X["wint"] * sigma)
        sizes = {"nominal": (width, length), "lint": (width, length), "wint": (width, length),
                 "vth0": (width, length), "delvto": (width, length), "long": (width, longer),
                 "long_held": (width, longer), "narrow": (narrower, length), "narrow_held": (narrower, length)}
        for role, (w, l) in sizes.items():
            copies.append({"name": f"{kind[0]}_{role}", "kind": kind, "role": role, "subckt": subckt, "w": w, "l": l,
                           "instance": f"m.x{kind[0]}_{role}.m{subckt}"})
    return copies


def deck_text(**context):
    environment = Environment(undefined=StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return environment.from_string((CASES / "altermod_device.sp.j2").read_text()).render(**context)


def currents(text, copies):
    found = {}
    for line in text.splitlines():
        match = _CURRENT.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pytest.fail(f"current line '{line.strip()}' holds no number")
    missing = [copy["name"] for copy in copies if copy["name"] not in found]
    if missing:
        pytest.fail(f"no drain current printed for {', '.join(missing)}")
    return found


def held_lines(copy, nominal, instances, values):
    """alter lines that give a resized copy the nominal copy's delvto and diffusion resistance. The
    copy's model carries its own rsh, so nrd and nrs are scaled to keep rsh times nrd and nrs."""
    rsh_ratio = values[instances[nominal]["model"]]["rsh"] / values[instances[copy]["model"]]["rsh"]
    lines = [f"alter @{copy}[delvto] = {values[nominal]['delvto']:.12g}"]
    for parameter in ("nrd", "nrs"):
        lines.append(f"alter @{copy}[{parameter}] = {values[nominal][parameter] * rsh_ratio:.12g}")
    return lines


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    process, vdd, temp = corners.parse_corner_name(CORNER)
    spread = variation.spread()
    sigma = spread / 3
    copies = copies_of(cell_devices(), sigma)
    deck = deck_text(phase="deck", models=kit.model_library(), process=process, temp=temp, vdd=vdd, copies=copies)
    folder = spice.stage(deck, tmp_path_factory.mktemp("altermod_device"))
    started = time.monotonic()

    session = Session(folder)
    try:
        # listing and nominal currents
        listed = session.until("cornersigma listed")
        instances = variation.parse_listing(listed)
        before = currents(listed, copies)
        missing = [copy["instance"] for copy in copies if copy["instance"] not in instances]
        if missing:
            pytest.fail(f"the listing holds no {', '.join(missing)}")

        # nominal values of every model copy and instance
        models = sorted(instance["model"] for instance in instances.values())
        session.send(deck_text(phase="values", models=models, parameters=variation.CHANGED + ["rsh"],
                               instances=sorted(instances), extras=HELD))
        values = variation.parse_values(session.until("cornersigma valued"), models)
        for name, wanted in [(model, ["rsh"]) for model in models] + [(name, HELD) for name in instances]:
            absent = [parameter for parameter in wanted if parameter not in values.get(name, {})]
            if absent:
                pytest.fail(f"the run printed no {', '.join(absent)} for {name}")

        # altermod on one group a copy, drawn size and delvto on the others
        commands = []
        for kind in ("nfet", "pfet"):
            named = {copy["role"]: copy["instance"] for copy in copies if copy["kind"] == kind}
            nominal = named["nominal"]
            for j, group in enumerate(variation.PARAMETERS):
                if group in X:
                    x = [X[group] if k == j else 0.0 for k in range(len(variation.PARAMETERS))]
                    commands += variation.altermod_lines({named[group]: instances[named[group]]}, values, x, spread)
            for role in ("long_held", "narrow_held"):
                commands += held_lines(named[role], nominal, instances, values)

            # BSIM4 adds delvto to the signed vth0 of either type, so the pfet's shift is negative
            threshold = values[instances[nominal]["model"]]["vth0"] * X["vth0"] * sigma
            commands.append(f"alter @{named['delvto']}[delvto] = {values[named['delvto']]['delvto'] + threshold:.12g}")
        session.send(deck_text(phase="shift", commands=commands, copies=copies))
        after = currents(session.until("cornersigma done"), copies)
        session.finish(folder)
    finally:
        session.stop()
    return {"copies": copies, "instances": instances, "before": before, "after": after, "sigma": sigma,
            "seconds": time.monotonic() - started}


def change(measured, kind, role):
    """Change of the drain current's magnitude from the nominal copy."""
    after = measured["after"]
    return abs(after[f"{kind[0]}_{role}"]) - abs(after[f"{kind[0]}_nominal"])


def report(measured, kind, group, altered, reference, route):
    nominal = abs(measured["after"][f"{kind[0]}_nominal"])
    error = (altered - reference) / reference
    return (f"{kind} {group} at X = {X[group]:+g}: Id {nominal * 1e6:.4f} uA moves {altered * 1e6:+.5f} uA by altermod "
            f"and {reference * 1e6:+.5f} uA by {route}, error {error * 100:+.3g}% (ngspice {measured['seconds']:.1f} s)")


def test_copies_agree_before_the_shift_and_resized_copies_keep_their_bin(measured):
    before, after, instances, sigma = measured["before"], measured["after"], measured["instances"], measured["sigma"]
    for copy in measured["copies"]:
        nominal = next(c for c in measured["copies"] if c["kind"] == copy["kind"] and c["role"] == "nominal")
        listed, reference = instances[copy["instance"]], instances[nominal["instance"]]
        assert listed["model"].split(":")[-1] == reference["model"].split(":")[-1], copy["name"]

        # show prints six digits
        longer, narrower = 1 + X["lint"] * sigma, 1 - X["wint"] * sigma
        assert listed["l"] / reference["l"] == pytest.approx(longer if "long" in copy["role"] else 1, rel=1e-5)
        assert listed["w"] / reference["w"] == pytest.approx(narrower if "narrow" in copy["role"] else 1, rel=1e-5)
        if copy["w"] == nominal["w"] and copy["l"] == nominal["l"]:
            assert before[copy["name"]] == pytest.approx(before[nominal["name"]], rel=1e-9), copy["name"]
    for name in ("n_nominal", "p_nominal"):
        assert after[name] == pytest.approx(before[name], rel=1e-9), name


# Every copy sits at |Vgs| = |Vds| = VDD, in saturation, with the body on its source
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("group, role, route", [pytest.param("lint", "long_held", "drawn L", id="lint"),
                                                pytest.param("wint", "narrow_held", "drawn W", id="wint"),
                                                pytest.param("vth0", "delvto", "delvto", id="vth0")])
def test_altermod_moves_the_current_as_the_device_change_does(measured, kind, group, role, route):
    altered, reference = change(measured, kind, group), change(measured, kind, role)
    message = report(measured, kind, group, altered, reference, route)
    assert abs(reference) > 0.002 * abs(measured["after"][f"{kind[0]}_nominal"]), message
    assert abs(altered - reference) <= TOLERANCE * abs(reference), message


@pytest.mark.parametrize("kind, group", [
    pytest.param(kind, group, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {PENDING_KEY}"))
    if (kind, group) in FREE_MISSES else (kind, group)
    for kind in ("nfet", "pfet") for group in ("lint", "wint")])
def test_altermod_against_the_kit_subcircuit_resized(measured, kind, group):
    role, route = {"lint": ("long", "drawn L, kit terms free"), "wint": ("narrow", "drawn W, kit terms free")}[group]
    altered, reference = change(measured, kind, group), change(measured, kind, role)
    assert abs(altered - reference) <= TOLERANCE * abs(reference), report(measured, kind, group, altered, reference,
                                                                          route)


def test_the_listed_miss_is_on_the_pending_list():
    assert PENDING_KEY in {row["key"] for row in pending.read()}
