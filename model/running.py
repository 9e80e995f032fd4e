"""Running state of the oscillator and its bias, and the .ic lines that start another deck there."""

from pathlib import Path

import numpy as np

from . import measure

TANK = ["outp", "outn"]
REF_PERIOD = 7.5e-9
KICK = 0.2
COIL_Q = 10.0

# A vco whose bias filters have a start-up bypass holds it closed while its node TIMER is low.
TIMER = "tmr"
HOLD_OHMS = 5


def hold_line(instance="xvco"):
    """The resistor that holds the bypass of the vco at instance closed."""
    return f"rhold {instance}.{TIMER} 0 {HOLD_OHMS}"


def netlist_cells(paths):
    """Ports and element lines of every subcircuit in the files, in lower case and without parameters."""
    cells, current = {}, None
    for path in paths:
        lines = []
        for line in Path(path).read_text().lower().splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if words[0] == ".subckt":
                current = cells[words[1]] = {"ports": set(words[2:]), "elements": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                current["elements"].append(words)
    return cells


def terminals(words):
    kind = words[0][0]
    return words[1:-1] if kind == "x" else words[1:3] if kind in "rcl" else words[1:5] if kind == "m" else []


def internal_nodes(cells, cell, path, settle_cells):
    """Internal nodes of the settle cells at and under the instance path, by hierarchical name."""
    nodes = set()
    for words in cells[cell]["elements"]:
        if words[0][0] == "x" and words[-1] in cells:
            nodes |= internal_nodes(cells, words[-1], f"{path}.{words[0]}", settle_cells)
        elif cell in settle_cells:
            nodes |= {f"{path}.{node}" for node in terminals(words) if node not in cells[cell]["ports"] and node != "0"}
    return nodes


def nodes_beside(cells, cell, ports):
    """Internal nodes of cell that share an element with one of the ports (for example the bank bits)."""
    ports = {port.lower() for port in ports}
    found = set()
    for words in cells[cell]["elements"]:
        nodes = terminals(words)
        if ports & set(nodes):
            found |= {node for node in nodes if node not in cells[cell]["ports"] and node != "0"}
    return found


def running_means(wave, nodes, start, stop):
    return {node: measure.window_mean(wave["time"], wave[f"v({node})"], start, stop) for node in nodes}


def running_state(wave, nodes, period=REF_PERIOD):
    """Node means and the tank's differential amplitude over the last period."""
    stop = wave["time"][-1]
    inside = wave["time"] >= stop - period
    amplitude = float(np.ptp(wave["v(outp)"][inside] - wave["v(outn)"][inside]) / 2)
    return running_means(wave, nodes, stop - period, stop) | {"amplitude": amplitude}


# The operating point holds the coil as a short, so the kick sets its current to the kick
# voltage over its series resistance. A kick of the running amplitude over Q starts the tank at
# its zero crossing with its running current, about its running common mode (near 0.41 V at
# tt). A 0.2 V kick about half the supply put five times that current in the coil, and the
# overshoot took about 40 mV off VB, which then needed hundreds of ns to recover.
def tank_start(start, vdd):
    if "amplitude" not in start:
        return f"v(outp)={vdd / 2 + KICK:.4f} v(outn)={vdd / 2 - KICK:.4f}"
    centre = (start["outp"] + start["outn"]) / 2
    kick = start["amplitude"] / COIL_Q / 2
    return f"v(outp)={centre + kick:.4f} v(outn)={centre - kick:.4f}"


def ic_lines(values):
    """.ic of every hierarchical node in values; the tank and the amplitude are left to tank_start."""
    pairs = [f"v({node})={value:.6f}" for node, value in sorted(values.items()) if "." in node]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return ".ic " + "\n+ ".join(lines) if lines else ""


# The vco bench leaves the corner's own running state in its folder, so that a later deck in the
# same folder (the noise model's impulse sensitivity) starts from it and not from a kick.
STATE_FILE = "vco_state.txt"
STATE_HEADER = "# running state of the vco and its bias, written by the vco bench: node volts"


def check_tank(values, where):
    missing = [name for name in TANK + ["amplitude"] if name not in values]
    if missing:
        raise ValueError(f"{where} holds no {' '.join(missing)}")


def write_state(path, values):
    """Writes node voltages and the tank's amplitude, one name and value a line."""
    check_tank(values, "the running state")
    lines = [STATE_HEADER] + [f"{name} {float(value):.9g}" for name, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_state(path):
    """The state that write_state left; a missing file, a garbled line or a missing tank fails."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no running state at {path}: the vco bench has not run in this folder")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != STATE_HEADER:
        raise ValueError(f"{path} does not start with the running state's header")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected a name and a value, read {line!r}")
        value = float(words[1])
        if not np.isfinite(value):
            raise ValueError(f"{path}:{number}: {words[0]} is not a number")
        values[words[0]] = value
    check_tank(values, path)
    return values


def start_lines(values):
    """.ic lines of a state's nodes and its tank, started at its zero crossing."""
    return f"{ic_lines(values)}\n.ic {tank_start(values, 0.0)}"
