"""ngspice in batch mode for the model, the fit and the command benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BEHAVIOURAL = ROOT / "build" / "va" / "vco_behav.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"^\s*(error|fatal|.*failed!|.*simulation\(s\) aborted)", re.MULTILINE | re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# CPU seconds of every run in this process, by the path of its deck less .sp
USAGE = {}
_usage_lock = threading.Lock()

# at most three ngspice runs at once from one bench, however its stages are threaded
_slots = threading.BoundedSemaphore(3)


def cpu_seconds(select=lambda path: True):
    """CPU time of the runs so far whose path (folder / name) select accepts."""
    with _usage_lock:
        return sum(seconds for path, seconds in USAGE.items() if select(path))


def kit_osdi():
    # the kit's file names its libraries through $PDK, which points at another kit on this machine
    paths = []
    for line in (KIT / ".spiceinit").read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            paths.append(path.replace("$PDK_ROOT/$PDK/libs.tech/ngspice", str(KIT)))
    if not paths:
        raise SimulationError(f"no osdi lines in {KIT / '.spiceinit'}")
    return paths


def environment(folder):
    """Environment for one run in folder: signoff's start-up file where signoff set one, else our own."""
    variables = dict(os.environ)
    if "SPICE_USERINIT_DIR" in variables:
        return variables
    lines = ["set num_threads=1", "set norefvalue", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in kit_osdi()]
    if BEHAVIOURAL.is_file():
        lines.append(f"osdi '{BEHAVIOURAL}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    variables["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())
    return variables


def run(deck, folder, name):
    """Runs deck as folder/name.sp and returns its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with _slots, open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment(folder))
        # wait4 rather than wait, for this run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _usage_lock:
        USAGE[folder.resolve() / name] = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    failed = FAILED.search(text)
    if process.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {process.returncode}"
        raise SimulationError(f"ngspice failed in {log}: {reason}")
    return text


def command_setup(bench):
    """The corner that signoff hands a command bench through its environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: run under signoff, {' '.join(missing)} not set")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def read_figures(text):
    """The name = number lines of a log, as a bench prints its figures."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_text(setup, text):
    """A plain bench deck's text with the corner's header and netlist, as signoff would run it."""
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    includes = [f".include {Path(setup['header']).resolve()}", f".include {Path(setup['netlist']).resolve()}"]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def bench_deck(setup, deck):
    """A plain bench deck with the corner's header and netlist, as signoff would run it."""
    return bench_text(setup, (ROOT / deck).read_text())


def run_bench(setup, deck, name):
    """Runs a bench deck in the corner's folder and returns the figures that it printed."""
    return read_figures(run(bench_deck(setup, deck), setup["folder"], name))
