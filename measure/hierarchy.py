import re
from pathlib import Path

GROUND = {"0", "gnd"}


def netlist_lines(path, depth=0):
    """Lines of a SPICE file with its .include files in place and continuations joined."""
    path = Path(path)
    if depth > 4:
        raise ValueError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise ValueError(f"{path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", raw)
        if include:
            target = Path(include.group(1))
            lines += netlist_lines(target if target.is_absolute() else path.parent / target, depth + 1)
        elif raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    """Each .subckt's ports, instance lines and other element lines, by lower-case name."""
    cells, current = {}, None
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subckt {fields[1]} opens inside {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            cells[current] = (ports, [], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append([field.lower() for field in fields])
        elif current is not None and not keyword.startswith((".", "+")):
            cells[current][2].append([field.lower() for field in fields])
    if current is not None:
        raise ValueError(f"subckt {current} has no .ends")
    return cells


def _instance(fields):
    """Nodes and cell of an X line, without its parameters."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise ValueError(f"instance {fields[0]} has no cell")
    return names[:-1], names[-1]


def devices(cells, top_cell, top_nodes, prefix, device):
    """Every instance of `device` below top_cell, with its nodes as ngspice names them.

    Returns (path, local names, flat names) for each, where path lists the
    instance names from the top and the names are those of the device's own pins.
    """
    found = []

    def walk(cell, nodes, path):
        ports, instances, elements = cells[cell]
        # A device written as a primitive (an extraction's Q line) would escape the
        # walk, so it is refused rather than left out of the count.
        for fields in elements:
            if any(device in field for field in fields[1:]):
                raise ValueError(f"{'.'.join(path)}: {fields[0]} names {device} but is no subckt instance")
        if len(nodes) != len(ports):
            raise ValueError(f"{'.'.join(path)}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        binding = dict(zip(ports, nodes))

        def flat(net):
            if net in GROUND:
                return "0"
            return binding.get(net, ".".join(path + [net]))

        for fields in instances:
            local, child = _instance(fields)
            if child == device:
                found.append((path + [fields[0]], local, [flat(net) for net in local]))
            elif child in cells:
                walk(child, [flat(net) for net in local], path + [fields[0]])

    if top_cell not in cells:
        raise ValueError(f"no subckt {top_cell}")
    walk(top_cell, [node.lower() for node in top_nodes], [prefix.lower()])
    return found


def top_instances(lines, cells):
    """X lines of a deck outside any .subckt whose cell the netlist defines."""
    found, depth, control = [], 0, False
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            nodes, cell = _instance([field.lower() for field in fields])
            if cell in cells:
                found.append((fields[0].lower(), cell, nodes))
    return found


def collector_emitter_pairs(lines, device="npn13g2"):
    """Distinct collector and emitter nets of every `device` in a deck, with a label and a count each.

    lines is the whole deck with its netlist, as netlist_lines gives it.
    """
    cells = subcircuits(lines)
    found = []
    for name, cell, nodes in top_instances(lines, cells):
        found += devices(cells, cell, nodes, name, device)
    if not found:
        raise ValueError(f"no {device} in the deck")
    pairs = {}
    for path, local, nodes in found:
        if len(nodes) < 3:
            raise ValueError(f"{'.'.join(path)}: {device} with {len(nodes)} pins")
        key = (nodes[0], nodes[2])
        if key not in pairs:
            owner = [name[1:] if name.startswith("x") else name for name in path[1:-1]]
            label = "_".join(owner + [local[0], local[2]])
            pairs[key] = [re.sub(r"[^a-z0-9_]", "_", label), 0]
        pairs[key][1] += 1
    return [(label, collector, emitter, count) for (collector, emitter), (label, count) in pairs.items()]
