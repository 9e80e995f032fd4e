"""Transistors of a flattened netlist, with nets named as ngspice names them."""

import re
from dataclasses import dataclass

from .spectra import NoiseError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUPPLIES = ("0", "vdd")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Bodies of the netlist's subcircuits by lower-case name, as (ports, lines)."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([port.lower() for port in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def instance(line):
    """(name, nodes, model, parameters) of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3 or len(positional) != words.index(positional[-1]) + 1:
        raise NoiseError(f"cannot read instance {line[:60]!r}")
    params = " ".join(words[len(positional):])
    return positional[0].lower(), [node.lower() for node in positional[1:-1]], positional[-1].lower(), params


def flatten(cells, name, nodes, prefix):
    """MOS devices of a subcircuit instance, with nets named as ngspice names them."""
    if name not in cells:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    ports, body = cells[name]
    if len(ports) != len(nodes):
        raise NoiseError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))

    def net(node):
        if node in mapping:
            return mapping[node]
        return "0" if node in ("0", "gnd") else prefix + node

    devices = []
    for line in body:
        if not line.lower().startswith("x"):
            continue
        label, terminals, model, params = instance(line)
        if MOS.match(model):
            if len(terminals) != 4:
                raise NoiseError(f"{prefix}{label}: a MOS needs four nodes")
            devices.append(Device(prefix + label, [net(t) for t in terminals], model, params))
        elif model in cells:
            devices += flatten(cells, model, [net(t) for t in terminals], prefix + label + ".")
    return devices


def top_instance(text, label):
    """Nodes and subcircuit of a top-level instance in a deck."""
    for line in logical_lines(text):
        if line.split()[0].lower() == label:
            _, nodes, model, _ = instance(line)
            return nodes, model
    raise NoiseError(f"no instance {label}")


def vector(net):
    return f"v({net})"
