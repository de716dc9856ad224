from . import kit


class GroupError(RuntimeError):
    pass


def device_lines(lines):
    """(name, nodes, line) of each device line: the words between the name and the model."""
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3:
            raise GroupError(f"device line '{line}' has no nodes")
        found.append((words[0], words[1:-1], line))
    return found


def device_groups(lines, held, swept):
    """Groups of devices that share a node no source holds, through any terminal.

    `held` names every node held by a source (ports, side inputs and state nodes), `swept` the held
    nodes that are table axes, in axis order. Each group gives its devices in netlist order, its free
    nodes, the held nodes it touches and its swept axes (indices into `swept`). A group that touches
    three or more swept nodes is flagged, because planes of two axes cannot represent it."""
    held, swept = set(held), list(swept)
    missing = [node for node in swept if node not in held]
    if missing:
        raise GroupError(f"swept nodes {missing} are not held")
    devices = device_lines(lines)

    # Union of devices through their free nodes
    parent = list(range(len(devices)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    first = {}
    for k, (_, nodes, _) in enumerate(devices):
        for node in nodes:
            if node in held:
                continue
            if node in first:
                parent[root(k)] = root(first[node])
            else:
                first[node] = k

    members = {}
    for k in range(len(devices)):
        members.setdefault(root(k), []).append(k)
    groups = []
    for indices in sorted(members.values()):
        nodes = [node for k in indices for node in devices[k][1]]
        touched = {node for node in nodes if node in held}
        axes = [axis for axis, node in enumerate(swept) if node in touched]
        groups.append({
            "devices": [devices[k][0] for k in indices],
            "lines": [devices[k][2] for k in indices],
            "free": sorted({node for node in nodes if node not in held}),
            "held": sorted(touched),
            "axes": axes,
            "flagged": len(axes) >= 3,
        })
    return groups


def arc_state_groups(kit_name, cell_name, pin, output, state_nodes):
    """Device groups of an arc-state: the input, the output and the state nodes are the swept
    axes (in that order), and every port of the cell is held."""
    ports, lines = kit.subckt(kit_name, cell_name)
    inner = kit.internal_nodes(kit_name, cell_name)
    unknown = [node for node in state_nodes if node not in inner]
    if unknown:
        raise GroupError(f"{cell_name}: {', '.join(unknown)} is not an internal node")
    return device_groups(lines, list(ports) + list(state_nodes), [pin, output] + list(state_nodes))


def parts(groups):
    """Groups with the same swept axes merged into one measured part, in order of first appearance.
    Groups that touch no swept node carry no table current and are dropped."""
    merged = {}
    for group in groups:
        if not group["axes"]:
            continue
        key = tuple(group["axes"])
        part = merged.setdefault(key, {"axes": list(key), "devices": [], "lines": [], "held": set(),
                                       "flagged": group["flagged"]})
        part["devices"] += group["devices"]
        part["lines"] += group["lines"]
        part["held"] |= set(group["held"])
    return [{**part, "held": sorted(part["held"])} for part in merged.values()]
