"""Names of the pair's devices in a SPICE netlist, schematic or extracted, as ngspice calls them."""

import re
from pathlib import Path

DEVICE = "sg13_lv_nmos"


class NetlistError(ValueError):
    pass


def _lines(text):
    """Logical lines: continuations joined, comments and inline comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def subcircuits(text, folder, seen=None):
    """{name: (ports, instance lines)} of every .subckt in text and the files it includes."""
    seen = set() if seen is None else seen
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".include":
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else Path(folder) / path
            if path.exists() and path.resolve() not in seen:
                seen.add(path.resolve())
                found.update(subcircuits(path.read_text(), folder, seen))
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends" and current is not None:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and words[0].startswith("x"):
            current[2].append(words)
    return found


def pair_devices(text, folder, top="core", instance="xcore", gate="gp", drains=("dp", "tail")):
    """ngspice names of the NMOS fingers under instance whose gate is the core's port gate.

    Only fingers whose other two terminals are the drain net and the tail count,
    so dummies and the mirror are left out whatever their names.
    """
    cells = subcircuits(text, folder)
    if top not in cells:
        raise NetlistError(f"no .subckt {top} in the netlist")

    top_ports, _ = cells[top]
    top_nets = {port: port for port in top_ports}
    wanted_gate = top_nets.get(gate, f"{instance}.{gate}")
    wanted_ends = {top_nets.get(net, f"{instance}.{net}") for net in drains}
    found = []

    def walk(cell, path, nets):
        ports, lines = cells[cell]
        for words in lines:
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], positional[:-1]
            local = [nets.get(node, f"{path}.{node}") for node in nodes]
            if model == DEVICE and len(local) == 4:
                drain, gate_net, source, _ = local
                if gate_net == wanted_gate and {drain, source} == wanted_ends:
                    found.append(f"n.{path}.{words[0]}.n{DEVICE}")
            elif model in cells:
                inner_ports, _ = cells[model]
                if len(inner_ports) != len(local):
                    raise NetlistError(f"{words[0]} has {len(local)} nodes, {model} has {len(inner_ports)} ports")
                walk(model, f"{path}.{words[0]}", dict(zip(inner_ports, local)))

    walk(top, instance, top_nets)
    if not found:
        raise NetlistError(f"no {DEVICE} with its gate on {gate} between {' and '.join(drains)} in {top}")
    return found


def devices(text, folder, top, instance, nets, models=(DEVICE, "sg13_lv_pmos")):
    """(ngspice path, [terminal nets]) of every device of the given models under instance.

    nets maps top's ports to the names they carry in the bench; inner nets
    become instance.path.net, as ngspice names them.
    """
    cells = subcircuits(text, folder)
    if top not in cells:
        raise NetlistError(f"no .subckt {top} in the netlist")
    ports, _ = cells[top]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no bench net for the port(s) {', '.join(missing)} of {top}")
    found = []

    def walk(cell, path, local_nets):
        for words in cells[cell][1]:
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], positional[:-1]
            local = [local_nets.get(node, f"{path}.{node}") for node in nodes]
            if model in models:
                found.append((f"{path}.{words[0]}", local))
            elif model in cells:
                inner_ports, _ = cells[model]
                if len(inner_ports) != len(local):
                    raise NetlistError(f"{words[0]} has {len(local)} nodes, {model} has {len(inner_ports)} ports")
                walk(model, f"{path}.{words[0]}", dict(zip(inner_ports, local)))

    walk(top, instance, {port: nets[port] for port in ports})
    if not found:
        raise NetlistError(f"no device of {', '.join(models)} in {top}")
    return found
