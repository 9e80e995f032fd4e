"""Corner measurements that the vco, loop and model benches make once between them."""

import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent
# A fault's copy of the project carries its build, so a measurement that the fault leaves
# alone is read back there. The key covers the corner, the model files that the header names,
# the circuit and the code, and .ci/run empties the store before sign-off.
STORE = ROOT / "build" / "shared"
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")


def run_folder(folder):
    """The sign-off run that holds a bench's corner folder (RUN/spec/BENCH/CORNER), or None."""
    folder = Path(folder).resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2]


def circuit_text(text):
    """A netlist's logical lines, without the comments and blank lines that differ between benches."""
    return "\n".join(netlist.logical_lines(text))


def cell_text(text, names):
    """The named subcircuits and every subcircuit under them, in name order; a missing one fails."""
    cells = netlist.subcircuits(text)
    wanted, seen = list(names), set()
    while wanted:
        name = wanted.pop()
        if name in seen:
            continue
        if name not in cells:
            raise KeyError(f"the netlist has no subcircuit {name}")
        seen.add(name)
        for line in cells[name][1]:
            if line.lower().startswith("x") and netlist.instance(line)[2] in cells:
                wanted.append(netlist.instance(line)[2])
    blocks = [[f".subckt {name} {' '.join(cells[name][0])}", *cells[name][1]] for name in sorted(seen)]
    return "\n".join("\n".join(block) for block in blocks)


def digest(parts):
    """One key over text parts, each framed by its length."""
    key = hashlib.sha256()
    for part in parts:
        data = part.encode()
        key.update(f"{len(data)}:".encode() + data)
    return key.hexdigest()[:24]


def header_files(header):
    """The header and every file that its .lib and .include lines name, as text."""
    text = Path(header).read_text()
    files = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".lib", ".include"):
            files.append(Path(words[1].strip("'\"")).read_text(errors="replace"))
    return files


def key(setup, inputs, sources):
    """Key of a measurement: the corner, the models, its inputs and the code that makes it."""
    corner = [f"{name}={os.environ.get(name, '')}" for name in CORNER_VARIABLES]
    corner += [f"vdd={setup['vdd']!r}", f"temp={setup['temp']!r}"]
    code = [(ROOT / path).read_text() for path in sorted(set(sources) | {"model/shared.py"})]
    return digest(corner + header_files(setup["header"]) + list(inputs) + code)


def plain(value):
    """A NumPy scalar as the Python number that JSON writes."""
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not a number")


def once(setup, name, inputs, sources, make, encode=lambda value: value, decode=lambda value: value):
    """make(), or what another bench already made with the same key.

    inputs() gives the texts that the measurement depends on besides the corner and the code.
    The first bench to take the lock makes the measurement and leaves it in the store, and the
    others wait for it and read it back. A measurement that fails leaves nothing, so the next
    bench makes it again. Outside a sign-off bench folder the measurement is made here.
    """
    if "folder" not in setup or run_folder(setup["folder"]) is None:
        return make()
    STORE.mkdir(parents=True, exist_ok=True)
    path = STORE / f"{name}-{key(setup, inputs(), sources)}.json"
    with open(STORE / f"{path.stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            saved = json.loads(path.read_text())
            print(f"{name}: read back from {saved['folder']}", file=sys.stderr, flush=True)
            return decode(saved["value"])
        value = make()
        partial = path.with_suffix(".part")
        saved = {"folder": str(Path(setup["folder"]).resolve()), "value": encode(value)}
        partial.write_text(json.dumps(saved, default=plain))
        partial.replace(path)
        return value
