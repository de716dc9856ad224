import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

KITS = {"sky130hd": "sky130_fd_sc_hd"}


class KitError(RuntimeError):
    pass


def library_name(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this project knows {', '.join(sorted(KITS))}")
    return KITS[kit]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def liberty_dir(kit):
    return pdk_root() / "libs.ref" / library_name(kit) / "lib"


def spice_netlist(kit):
    path = pdk_root() / "libs.ref" / library_name(kit) / "spice" / f"{library_name(kit)}.spice"
    if not path.is_file():
        raise KitError(f"kit SPICE netlist missing: {path}")
    return path


def model_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"device model library missing: {path}")
    return path


def liberty_file(kit, corner):
    path = liberty_dir(kit) / f"{library_name(kit)}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty file missing: {path}")
    return path


def liberty_files(kit):
    folder = liberty_dir(kit)
    files = sorted(folder.glob(f"{library_name(kit)}__*.lib"))
    if not files:
        raise KitError(f"no Liberty files for kit '{kit}' in {folder}")
    return files


_CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.M)


def _header_text(path):
    # The header is everything before the first cell group; read only that far
    # because the files are 13 MB to 70 MB.
    chunks = []
    with open(path) as handle:
        for line in handle:
            if _CELL_START.match(line):
                return "".join(chunks) + "}\n"
            chunks.append(line)
    raise KitError(f"{path}: no cell group found")


def read_header(path):
    try:
        return parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as exc:
        raise KitError(f"{path}: header does not parse: {exc}") from exc


def _cell_text(path, cell):
    with open(path) as handle:
        text = handle.read()
    start = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if start is None:
        raise KitError(f"{path}: cell {cell} not found")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():index + 1]
    raise KitError(f"{path}: cell {cell} is not closed")


def read_cell(path, cell):
    body = _cell_text(path, cell)
    try:
        library = parse_liberty('library ("cell") {\n' + body + "\n}\n")
    except Exception as exc:
        raise KitError(f"{path}: cell {cell} does not parse: {exc}") from exc
    return library.get_group("cell")


def subckt_ports(kit_name, cell):
    netlist = spice_netlist(kit_name)
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), re.I)
    with open(netlist) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                return match.group(1).split()
    raise KitError(f"{netlist}: no subcircuit {cell}")


def subckt(kit_name, cell):
    """Ports and device lines of a cell's subcircuit in the kit netlist."""
    netlist = spice_netlist(kit_name)
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % re.escape(cell), re.I | re.M | re.S)
    match = pattern.search(netlist.read_text())
    if match is None:
        raise KitError(f"{netlist}: no subcircuit {cell}")
    lines = [line.strip() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise KitError(f"{netlist}: subcircuit {cell} has continuation lines, which are not read")
    return match.group(1).split(), lines


def internal_nodes(kit_name, cell):
    """Nodes of a cell's devices that are not ports, in netlist order."""
    ports, lines = subckt(kit_name, cell)
    nodes = []
    for line in lines:
        words = [word for word in line.split()[1:] if "=" not in word]
        if len(words) < 2:
            raise KitError(f"{cell}: device line '{line}' has no nodes")
        for node in words[:-1]:
            if node not in ports and node not in nodes:
                nodes.append(node)
    return nodes


def exposed_subckt(kit_name, cell, nodes):
    """A copy of a cell's subcircuit with internal nodes added to its ports, devices unchanged."""
    ports, lines = subckt(kit_name, cell)
    unknown = [node for node in nodes if node not in internal_nodes(kit_name, cell)]
    if unknown:
        raise KitError(f"{cell}: {', '.join(unknown)} is not an internal node")
    name = f"{cell}_nodes"
    text = "\n".join([f".subckt {name} {' '.join(ports + list(nodes))}", *lines, ".ends"]) + "\n"
    return name, ports + list(nodes), text
