import json
import re
import tomllib
from pathlib import Path

import numpy as np

from . import grids as grids_module
from . import kit

SPEC = Path(__file__).with_name("corners.toml")

UNITS = ["time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"]
THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
]
DEFAULTS = [
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_max_transition", "default_output_pin_cap",
    "default_leakage_power_density",
]
TIMING_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
_CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")


class CornerError(RuntimeError):
    pass


def load_spec(path=SPEC):
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    kit.library_name(spec["kit"])
    return spec


def parse_corner_name(name):
    match = _CORNER_NAME.match(name)
    if match is None:
        raise CornerError(f"corner name '{name}' is not of the form tt_025C_1v80")
    process, minus, temp, volts, decimals = match.groups()
    temperature = -float(temp) if minus else float(temp)
    return process, float(f"{volts}.{decimals}"), temperature


def _text(value):
    return str(value).strip('"')


def _number(header, name, where):
    raw = header.get(name)
    if raw is None:
        raise CornerError(f"{where}: header has no {name}")
    try:
        return float(str(raw).strip('"'))
    except ValueError:
        raise CornerError(f"{where}: {name} is not a number: {raw}") from None


# Present corners

def present_corners(kit_name):
    rows = []
    for path in kit.liberty_files(kit_name):
        header = kit.read_header(path)
        conditions = header.get_groups("operating_conditions")
        if len(conditions) != 1:
            raise CornerError(f"{path}: expected one operating_conditions group, found {len(conditions)}")
        group = conditions[0]
        name = _text(group.args[0])
        process, _, _ = parse_corner_name(name)
        rows.append({
            "file": path.name,
            "library": _text(header.args[0]),
            "corner": name,
            "process": process,
            "process_value": _number(group, "process", path.name),
            "voltage": _number(group, "voltage", path.name),
            "temperature": _number(group, "temperature", path.name),
        })
    return rows


def check_choice(spec, present):
    names = {row["corner"] for row in present}
    points = {(row["process"], row["voltage"], row["temperature"]) for row in present}
    lowest = min(row["voltage"] for row in present)
    highest_temperature = max(row["temperature"] for row in present)
    findings = []
    for corner in spec["corner"]:
        point = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        shipped = corner["name"] in names or point in points
        if corner["new"] and shipped:
            raise CornerError(f"{corner['name']} is meant to be new but the kit ships it")
        if not corner["new"] and not shipped:
            raise CornerError(f"{corner['name']} is meant to be shipped but the kit lacks it")
        if not spec["lowest_temperature"] <= corner["temp"] <= spec["highest_temperature"]:
            raise CornerError(f"{corner['name']}: {corner['temp']} C lies outside "
                              f"{spec['lowest_temperature']} C to {spec['highest_temperature']} C")
        if parse_corner_name(corner["name"]) != point:
            raise CornerError(f"{corner['name']}: name disagrees with process, vdd or temp")
        finding = {
            "corner": corner["name"],
            "absent": not shipped,
            "below_lowest_supply": float(corner["vdd"]) < lowest,
            "above_highest_temperature": float(corner["temp"]) > highest_temperature,
        }
        claim = corner.get("claim")
        if claim is not None and not finding.get(claim, False):
            words = claim.replace("_", " ")
            raise CornerError(f"{corner['name']}: not {words} ({lowest:g} V, {highest_temperature:g} C shipped)")
        findings.append(finding)
    return {"lowest_supply": lowest, "highest_temperature": highest_temperature, "corners": findings}


# Header fields

def header_fields(header, where):
    fields = {"units": {}, "thresholds": {}, "defaults": {}}
    for name in UNITS:
        if header.get(name) is None:
            raise CornerError(f"{where}: header has no {name}")
        fields["units"][name] = _text(header.get(name))
    load_unit = header.get("capacitive_load_unit")
    if load_unit is None:
        raise CornerError(f"{where}: header has no capacitive_load_unit")
    fields["units"]["capacitive_load_unit"] = [float(load_unit[0]), _text(load_unit[1])]
    if fields["units"]["time_unit"] != "1ns" or fields["units"]["capacitive_load_unit"] != [1.0, "pf"]:
        raise CornerError(f"{where}: units other than ns and pF are not supported")

    for name in THRESHOLDS:
        value = _number(header, name, where)
        if not 0.0 < value < 100.0:
            raise CornerError(f"{where}: {name} = {value} lies outside 0 to 100")
        fields["thresholds"][name] = value
    for edge in ("rise", "fall"):
        lower = fields["thresholds"][f"slew_lower_threshold_pct_{edge}"]
        upper = fields["thresholds"][f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise CornerError(f"{where}: slew thresholds for {edge} are not ordered ({lower}, {upper})")
    derate = _number(header, "slew_derate_from_library", where)
    if not 0.0 < derate <= 1.0:
        raise CornerError(f"{where}: slew_derate_from_library = {derate} lies outside (0, 1]")
    fields["slew_derate"] = derate

    for name in DEFAULTS:
        if header.get(name) is not None:
            fields["defaults"][name] = _number(header, name, where)
    fields["voltage_map"] = []
    for attribute in header.attributes:
        if attribute.name == "voltage_map":
            fields["voltage_map"].append([_text(attribute.value[0]), float(attribute.value[1])])
    if not fields["voltage_map"]:
        raise CornerError(f"{where}: header has no voltage_map")
    fields["delay_model"] = _text(header.get("delay_model"))
    fields["bus_naming_style"] = _text(header.get("bus_naming_style"))

    fields["templates"] = []
    for group in header.get_groups("lu_table_template") + header.get_groups("power_lut_template"):
        template = {"kind": group.group_name, "name": _text(group.args[0]), "variables": [], "indices": []}
        for number in (1, 2, 3):
            variable = group.get(f"variable_{number}")
            if variable is None:
                break
            template["variables"].append(_text(variable))
            template["indices"].append([float(x) for x in group.get_array(f"index_{number}").ravel()])
        fields["templates"].append(template)

    fields["driver_waveform"] = driver_waveform(header, where)
    return fields


def driver_waveform(header, where):
    groups = header.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise CornerError(f"{where}: expected one normalized_driver_waveform, found {len(groups)}")
    group = groups[0]
    slews = group.get_array("index_1").ravel()
    voltages = group.get_array("index_2").ravel()
    times = group.get_array("values")
    if times.shape != (len(slews), len(voltages)):
        raise CornerError(f"{where}: driver waveform values do not match its indices")
    if voltages[0] != 0.0 or voltages[-1] != 1.0 or np.any(np.diff(times, axis=1) <= 0):
        raise CornerError(f"{where}: driver waveform is not a rising edge from 0 to 1")
    return {
        "name": _text(group.get("driver_waveform_name")),
        "template": _text(group.args[0]),
        "slews": [float(x) for x in slews],
        "voltages": [float(x) for x in voltages],
        "times": [[float(x) for x in row] for row in times],
    }


# Index grids

def cell_grids(path, cell):
    group = kit.read_cell(path, cell)
    grids = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in TIMING_TABLES:
                for entry in timing.get_groups(table):
                    grid = {
                        "template": _text(entry.args[0]),
                        "index_1": [float(x) for x in entry.get_array("index_1").ravel()],
                        "index_2": [float(x) for x in entry.get_array("index_2").ravel()],
                    }
                    if table in grids and grids[table] != grid:
                        raise CornerError(f"{path.name}: {cell} {table} grids differ between arcs")
                    grids[table] = grid
    missing = [table for table in TIMING_TABLES if table not in grids]
    if missing:
        raise CornerError(f"{path.name}: {cell} has no {', '.join(missing)} table")
    return grids


def cell_view(path, cell):
    group = kit.read_cell(path, cell)
    pins = []
    for pin in group.get_groups("pin"):
        entry = {"name": _text(pin.args[0]), "direction": _text(pin.get("direction"))}
        for key in ("function", "related_power_pin", "related_ground_pin"):
            if pin.get(key) is not None:
                entry[key] = _text(pin.get(key))
        pins.append(entry)
    pg_pins = []
    for pin in group.get_groups("pg_pin"):
        entry = {"name": _text(pin.args[0])}
        for key in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if pin.get(key) is not None:
                entry[key] = _text(pin.get(key))
        pg_pins.append(entry)
    return {
        "area": float(group.get("area")),
        "cell_footprint": _text(group.get("cell_footprint")) if group.get("cell_footprint") else None,
        "pins": pins,
        "pg_pins": pg_pins,
    }


def table_template(fields, grid):
    """Name of a delay template of the grid's shape, added to the header when the kit has none."""
    shape = (len(grid["index_1"]), len(grid["index_2"]))
    name = f"del_1_{shape[0]}_{shape[1]}"
    known = {t["name"]: t for t in fields["templates"]}
    if name not in known:
        model = known.get(grid["template"])
        if model is None:
            raise CornerError(f"template {grid['template']} is not in the header")
        fields["templates"].append({"kind": model["kind"], "name": name, "variables": list(model["variables"]),
                                    "indices": [list(range(1, n + 1)) for n in shape]})
    return name


# Build

def build(cells, out_path, spec=None, kit_grids_only=False, added_path=grids_module.ADDED):
    """corners.json for the cells. With kit_grids_only the kit's own index grids are used, as
    `make refine-grid` needs before it has chosen the added points."""
    spec = spec or load_spec()
    kit_name = spec["kit"]
    present = present_corners(kit_name)
    choice = check_choice(spec, present)
    corners = []
    added = {} if kit_grids_only else grids_module.added_points(added_path)
    for corner in spec["corner"]:
        path = kit.liberty_file(kit_name, corner["header"])
        header = kit.read_header(path)
        entry = dict(corner)
        entry["header_file"] = path.name
        entry["header_fields"] = header_fields(header, path.name)
        entry["cells"] = {}
        for cell in cells:
            full = f"{kit.library_name(kit_name)}__{cell}"
            kit_grids = cell_grids(path, full)
            if kit_grids_only:
                extra = {"index_1": [], "index_2": []}
            else:
                extra = grids_module.added_for(added, corner["name"], cell, added_path)
            grids = {table: grids_module.merged(grid, extra) for table, grid in kit_grids.items()}
            for grid in grids.values():
                grid["template"] = table_template(entry["header_fields"], grid)
            entry["cells"][cell] = {"name": full, "kit_grids": kit_grids, "grids": grids,
                                    "added_points": {axis: extra.get(axis, []) for axis in ("index_1", "index_2")},
                                    **cell_view(path, full)}
        corners.append(entry)
    data = {"kit": kit_name, "present": present, "choice": choice, "corners": corners,
            "grids": "kit" if kit_grids_only else "refined"}
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(json.dumps(data, indent=1) + "\n")
    return data


def load(path):
    return json.loads(Path(path).read_text())
