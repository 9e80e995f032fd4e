"""Edge noise of the switching stages, from their crossings and the noise of the devices that drive them."""

import math
import re
from pathlib import Path

import numpy as np

from . import measure, spice
from .netlist import SUPPLIES, flatten, instance, logical_lines, subcircuits, vector
from .spectra import EDGE_SPAN, F_CK, F_REF, F_VCO, GRID, WHITE, NoiseError, at, frozen_copies, run_spectra

# The forward path is not timed for jitter, only its slews and bias points are read, so it runs
# at fifty steps a VCO cycle.
EDGE_STEP = 6.25e-12
SOURCE_RESISTANCE = 200
TREE_LOAD = 100e-15
MIDDLE_CODE = 64
DRIVE_FLOOR = 1e-6
# how far back from CK's or FDIV's edge the path to it may reach
LOOKBACK = 2 / F_CK


def edge_crossings(time, volts, window, vdd, nets):
    """Crossings of vdd/2 within window of every net that swings most of the supply."""
    found = []
    inside = (time >= window[0]) & (time <= window[1])
    for net in nets:
        value = volts[net]
        if np.ptp(value[inside]) < 0.6 * vdd:
            continue
        for edge in ("rise", "fall"):
            for t in measure.crossings(time, value, vdd / 2, edge):
                if window[0] <= t < window[1]:
                    k = min(max(np.searchsorted(time, t), 1), len(time) - 1)
                    slew = (value[k] - value[k - 1]) / (time[k] - time[k - 1])
                    found.append((net, float(t), abs(float(slew))))
    return found


def level(net, t, time, volts, vdd):
    if net in SUPPLIES:
        return vdd if net == "vdd" else 0.0
    return float(np.interp(t, time, volts[net]))


def edge_weights(slew, drive, vdd):
    """Edge shift for a unit noise current: white (s/A, per root hertz of a one-sided density) and slow (s/A).

    White noise integrated over the half swing before the crossing gives a charge variance of the
    one-sided density times half that time. A slow current moves the edge by itself times the half
    swing over the charging current.
    """
    if not (slew > 0 and math.isfinite(slew) and math.isfinite(drive)):
        raise NoiseError(f"edge with slew {slew} and drive {drive}")
    window = vdd / 2 / slew
    # A net that a coupling capacitor moves past an off switch has next to no drive current and
    # next to no noise, so its drive is floored rather than dividing by zero.
    charging = max(abs(drive), DRIVE_FLOOR)
    return math.sqrt(window / 2) / charging, window / charging


def edge_inputs(devices, nets):
    """Nets that can move each of nets, by kind: "gate" through a device's gate, "pass" through its channel.

    A channel end that is not one of nets is a stack node, and the devices behind it count too.
    """
    inputs = {}
    for net in nets:
        seen, todo, found = {net}, [net], {}
        while todo:
            node = todo.pop()
            for device in devices:
                drain, gate, source = device.nodes[:3]
                if node not in (drain, source):
                    continue
                found.setdefault(gate, "gate")
                other = source if node == drain else drain
                if other in SUPPLIES or other in seen:
                    continue
                if other in nets:
                    found.setdefault(other, "pass")
                else:
                    seen.add(other)
                    todo.append(other)
        inputs[net] = {name: kind for name, kind in found.items() if name != net and name not in SUPPLIES}
    return inputs


def timing_path(crossings, inputs, net, t):
    """The crossings that time one edge, from that edge back to the first stage.

    Each stage's edge is taken to follow the last crossing of its inputs before it, as a timing
    analysis takes the latest arrival. A latch partner that the stage itself drives through a gate
    is passed over while another input has crossed. The path ends at a net outside inputs, which
    is left out.
    """
    by_net = {}
    for crossing in crossings:
        by_net.setdefault(crossing[0], []).append(crossing)
    start = [c for c in by_net.get(net, []) if abs(c[1] - t) < 1e-13]
    if len(start) != 1:
        raise NoiseError(f"no single crossing of {net} at {t * 1e9:.4f} ns")
    path = start
    while path[-1][0] in inputs:
        stage, time = path[-1][:2]
        feedback = {name for name, kind in inputs[stage].items()
                    if kind == "gate" and inputs.get(name, {}).get(stage) == "gate"}
        earlier = {name: [c for c in by_net.get(name, []) if c[1] < time] for name in inputs[stage]}
        forward = [c for name, found in earlier.items() if name not in feedback for c in found]
        candidates = forward or [c for found in earlier.values() for c in found]
        if not candidates:
            break
        path.append(max(candidates, key=lambda c: c[1]))
    return [c for c in path if c[0] in inputs]


def edge_path(devices, nets, target, time, volts, edge, vdd):
    """Crossings of nets that time the edge of target at time edge, looking back LOOKBACK."""
    if target not in nets:
        raise NoiseError(f"{target} is not a switching net")
    driven = {n for d in devices for n in (d.nodes[0], d.nodes[2])}
    external = sorted({n for d in devices for n in d.nodes} - driven - set(SUPPLIES))
    window = (edge - LOOKBACK, edge + EDGE_STEP)
    found = edge_crossings(time, volts, window, vdd, sorted(nets) + external)
    path = timing_path(found, edge_inputs(devices, nets), target, edge)
    if path[-1][1] < window[0] + 1 / F_VCO:
        raise NoiseError(f"the path to {target} reaches back past {LOOKBACK * 1e9:.2f} ns")
    return path


def edge_noise(setup, devices, crossings, time, volts, rate, name):
    """Timing noise density (s^2/Hz on GRID) of edges that repeat at rate, from a set of crossings.

    The devices that drive a net are frozen at the crossing. Their white noise current,
    integrated over the half swing before the crossing, shifts the edge by its charge over the
    net's charging current, which the frozen devices give at the operating point. Edges sampled
    once a period spread that variance over half the rate. Flicker is slow beside the half swing,
    so it moves the edge by its current times the half swing over the charging current.
    """
    vdd = setup["vdd"]
    copies, owners = [], []
    for c, (net, t, slew) in enumerate(crossings):
        for device in devices:
            ends = [end for end in (0, 2) if device.nodes[end] == net]
            if len(ends) != 1:
                continue
            levels = [level(n, t, time, volts, vdd) for n in device.nodes]
            copies.append((device, levels))
            owners.append((c, "vd" if ends[0] == 0 else "vs"))
    if not copies:
        raise NoiseError(f"{name}: no switching net has a transistor on it")

    body = frozen_copies(copies, output=False) + ["vnoise nin 0 dc 0 ac 1", "rnoise nin 0 1k"]
    probes = " ".join(f"i({source}_{k})" for k, (_, source) in enumerate(owners))
    deck = "\n".join([f"{name} operating point", f".include {Path(setup['header']).resolve()}",
                      f".include {Path(setup['netlist']).resolve()}", *body,
                      ".control", "set num_threads=1", "op", f"print {probes}", ".endc", ".end"]) + "\n"
    text = spice.run(deck, setup["folder"], f"{name}_op")
    currents = np.zeros(len(owners))
    found = np.zeros(len(owners), bool)
    pattern = re.compile(r"^\s*i\((v[ds])_(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            k = int(match.group(2))
            currents[k], found[k] = float(match.group(3)), True
    if not found.all():
        raise NoiseError(f"{name}: {int((~found).sum())} currents missing from the operating point")

    drive = np.zeros(len(crossings))
    for (c, _), current in zip(owners, currents):
        drive[c] += current

    white, slow = zip(*(edge_weights(crossings[c][2], drive[c], vdd) for c, _ in owners))
    for label, weights in (("owhite", white), ("oslow", slow)):
        terms = " + ".join(f"({w:.6e})*i(vd_{k})" for k, w in enumerate(weights))
        body.append(f"b{label} {label} 0 v = {terms}")
    runs = [("white", "owhite", "vnoise", f"lin 1 {WHITE:.3e} {WHITE:.3e}"), ("slow", "oslow", "vnoise", EDGE_SPAN)]
    spectra = run_spectra(setup, f"{name} edge noise", body, runs, f"{name}_noise")
    variance = float(spectra["white"][1][0])
    flicker = np.maximum(at(*spectra["slow"], GRID) - float(at(*spectra["slow"], WHITE)), 0.0)
    return 2 * variance / rate + flicker


def forward_deck(setup, amplitude, common, stop):
    vdd = setup["vdd"]
    code = " ".join("vdd" if MIDDLE_CODE >> bit & 1 else "0" for bit in range(6, -1, -1))
    sine = f"{amplitude:.4f}*sin({2 * math.pi * F_VCO:.6e}*time)"
    return f"""forward path from the tank, s2c to ck and fdiv
.include {Path(setup['header']).resolve()}
.include {Path(setup['netlist']).resolve()}
.include {spice.ROOT / 'cells' / 'div47.sp'}

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vdd vdd idcc vbp4 bias

* tank at its own amplitude, with its parallel resistance split over the two ends
btankp tankp 0 v = {common:.4f} + {sine}
btankn tankn 0 v = {common:.4f} - {sine}
rtankp tankp inp {SOURCE_RESISTANCE}
rtankn tankn inn {SOURCE_RESISTANCE}

xs2c vdd 0 inp inn vcoclk s2c
xskew vdd 0 vcoclk clk clkb skew
xdiv4 vdd 0 clk clkb vbp4 q div4
xdiv47 vdd 0 q vdd 0 fdiv div47
xpfd vdd 0 0 fdiv up upb dn dnb 0 pfd
xtrim vdd 0 q {code} idcc trimmed dcc_trim
xbuf vdd 0 trimmed ck ckb ckbuf
cck ck 0 {TREE_LOAD:.3e}
cckb ckb 0 {TREE_LOAD:.3e}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {EDGE_STEP:.4e} {stop:.6e} 0 {EDGE_STEP:.4e}
wrdata noise_forward.txt {{nets}}
.endc
.end
"""


def switching_nets(devices, loads, outputs):
    """Nets that the devices drive and that a gate or a named output takes, leaving out stack nodes."""
    driven = {n for d in devices for n in (d.nodes[0], d.nodes[2])}
    taken = {d.nodes[1] for d in loads} | set(outputs)
    return sorted((driven & taken) - set(SUPPLIES))


def all_nets(devices):
    return sorted({n for d in devices for n in d.nodes} - set(SUPPLIES))


def write_paths(path, paths):
    lines = [f"{label} {net} {t * 1e9:.4f} {slew:.4e}" for label, crossings in paths.items() for net, t, slew in crossings]
    Path(path).write_text("\n".join(lines) + "\n")


def forward_noise(setup, amplitude, common):
    """Edge noise of the stages from the tank to CK and of the feedback divider, as timing densities.

    The stages that the feedback shares with CK (s2c, skew, divide-by-four) count at CK with no
    loop shaping, which overstates them inside the loop bandwidth.
    """
    deck = forward_deck(setup, amplitude, common, 2 / F_REF)
    cells = subcircuits(Path(setup["netlist"]).read_text() + (spice.ROOT / "cells" / "div47.sp").read_text())
    outside, inside, loads = [], [], []
    for line in logical_lines(deck):
        if line.lower().startswith("x"):
            label, nodes, model, _ = instance(line)
            found = flatten(cells, model, nodes, label + ".")
            loads += found
            if model == "div47":
                inside += found
            elif model not in ("pfd", "bias"):
                outside += found
    nets = sorted(set(all_nets(outside + inside)) | {"ck", "fdiv"})
    spice.run(deck.replace("{nets}", " ".join(vector(n) for n in nets)), setup["folder"], "noise_forward")
    wave = measure.read_wrdata(Path(setup["folder"]) / "noise_forward.txt", [vector(n) for n in nets])
    time = wave["time"]
    volts = {n: wave[vector(n)] for n in nets}
    vdd = setup["vdd"]
    ck = measure.crossings(time, volts["ck"], vdd / 2, "rise")
    fdiv = measure.crossings(time, volts["fdiv"], vdd / 2, "rise")
    if len(ck) < 3 or len(fdiv) < 2:
        raise NoiseError(f"forward run: {len(ck)} CK and {len(fdiv)} FDIV edges")
    if not 0.9 < (fdiv[-1] - fdiv[-2]) * F_REF < 1.1:
        raise NoiseError(f"FDIV period {(fdiv[-1] - fdiv[-2]) * 1e9:.3f} ns, not the reference's")

    # only the crossings that time the last rising edge of CK and of FDIV
    paths = {}
    for label, group, target, edges, outputs in (("out", outside, "ck", ck, ["ck"]), ("div", inside, "fdiv", fdiv, [])):
        paths[label] = edge_path(group, switching_nets(group, loads, outputs), target, time, volts, edges[-1], vdd)
    write_paths(Path(setup["folder"]) / "noise_paths.txt", paths)
    out = edge_noise(setup, outside, paths["out"], time, volts, F_CK, "noise_out")
    div = edge_noise(setup, inside, paths["div"], time, volts, F_REF, "noise_div")
    return out, div, paths
