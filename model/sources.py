"""Noise of the VCO, the detector and the pump, from .noise at their bias points."""

import math
from pathlib import Path

import numpy as np

from . import measure, running, spice
from .edges import SOURCE_RESISTANCE, all_nets, edge_crossings, edge_noise, switching_nets
from .isf import node_isf, oscillator, sensitivity
from .netlist import flatten, subcircuits, top_instance, vector
from .spectra import F_REF, F_VCO, GRID, LOW_SPAN, NOISE_SPAN, WHITE, NoiseError, at, frozen_copies, run_spectra

# only the detector's slews and bias points are read, as for the forward path
PUMP_STEP = 8e-12
FIRST_EDGE = 1e-9


def core_noise(setup, vco, isf):
    """Core transistors at each instant of the cycle, weighted by the ISF of their drain and source."""
    copies, weights = [], []
    for device in vco.core:
        for m, theta in enumerate(isf["phases"]):
            volts = [isf["volts"][net][m] if net != "0" else 0.0 for net in device.nodes]
            copies.append((device, volts))
            weights.append(float(node_isf(isf, device.nodes[0], theta) - node_isf(isf, device.nodes[2], theta)))
    runs = [(str(k), f"o_{k}", f"vg_{k}", NOISE_SPAN) for k in range(len(copies))]
    spectra = run_spectra(setup, "vco core transistors frozen over the cycle", frozen_copies(copies), runs, "noise_core")

    white, flicker = 0.0, np.zeros_like(GRID)
    per_device = len(isf["phases"])
    for first in range(0, len(copies), per_device):
        amplitude = np.zeros_like(GRID)
        for k in range(first, first + per_device):
            frequency, spectrum = spectra[str(k)]
            floor = float(at(frequency, spectrum, F_VCO))
            white += weights[k] ** 2 * floor / per_device
            amplitude += weights[k] * np.sqrt(np.maximum(at(frequency, spectrum, GRID) - floor, 0.0)) / per_device
        flicker += amplitude ** 2
    return white, flicker


def frozen_vco(vco, cells_text, name):
    """The vco subcircuit without its core transistors, with the tail brought out as a port."""
    cells = subcircuits(cells_text)
    ports, body = cells[name]
    core = {device.name.split(".", 1)[1] for device in vco.core}
    if any("." in label for label in core):
        raise NoiseError("a core transistor sits below the vco's own level")
    tails = [net.split(".", 1)[1] for net in vco.tails]
    kept = [line for line in body if line.split()[0].lower() not in core]
    return "\n".join([f".subckt vco_frozen {' '.join(ports + tails)}", *kept, ".ends vco_frozen"])


def tank_noise(setup, vco, isf, kvco):
    """Everything but the core, held at the cycle's mean voltages, through the ISF's mean and its swing.

    Noise near the carrier reaches the phase through the ISF's swing, and slow noise through its
    mean and through the varactor gates' bias.
    """
    nodes, model = top_instance(vco.fixture, "xvco")
    tail_ports = [f"tail{k}" for k in range(len(vco.tails))]
    fixture = []
    for line in vco.fixture.splitlines():
        if line.split() and line.split()[0].lower() == "xvco":
            line = f"xvco {' '.join(nodes + tail_ports)} vco_frozen"
        fixture.append(line)
    nets = ["outp", "outn"] + tail_ports
    isf_nets = ["outp", "outn"] + vco.tails
    body = [frozen_vco(vco, Path(setup["netlist"]).read_text(), model), *fixture]
    body += [f"vforce{k} {net} 0 dc {isf['means'][source]:.6f}" for k, (net, source) in enumerate(zip(nets, isf_nets))]
    body += ["vnoise nin 0 dc 0 ac 1", "rnoise nin 0 1k"]

    theta = 2 * math.pi * np.arange(256) / 256
    shapes = np.array([node_isf(isf, net, theta) for net in isf_nets])
    means = shapes.mean(axis=1)
    swing = shapes - means[:, None]
    covariance = swing @ swing.T / len(theta)
    values, vectors = np.linalg.eigh(covariance)

    # A slow rise of the varactor gates lowers the VCO as a rise of VTUNE raises it, and the
    # gates and the tail may share a bias, so both go into one output to keep their correlation.
    def weighted(label, weights, gates=0.0):
        terms = [f"({w:.6e})*i(vforce{k})" for k, w in enumerate(weights)]
        terms += [f"({gates:.6e})*{vector(net)}" for net in vco.varactor_gates]
        return f"b{label} {label} 0 v = {' + '.join(terms)}"

    fm = -2 * math.pi * kvco / len(vco.varactor_gates) if vco.varactor_gates else 0.0
    body.append(weighted("olow", means, fm))
    runs = [("low", "olow", "vnoise", LOW_SPAN)]
    for e in range(len(values)):
        body.append(weighted(f"ohigh{e}", vectors[:, e]))
        runs.append((f"high{e}", f"ohigh{e}", "vnoise", f"lin 1 {F_VCO:.6e} {F_VCO:.6e}"))
    spectra = run_spectra(setup, "vco tank, tail and bias frozen at the cycle's mean", body, runs, "noise_tank")

    low = at(*spectra["low"], GRID)
    high = sum(max(values[e], 0.0) * float(spectra[f"high{e}"][1][0]) for e in range(len(values)))
    return low, high


def vco_phase_noise(setup, fitted):
    """Free-running phase noise density of the VCO (rad^2/Hz on GRID) by part, and its ISF."""
    vco = oscillator(setup, fitted["band"], fitted["vtune"])
    state = running.read_state(Path(setup["folder"]) / running.STATE_FILE)
    isf = sensitivity(setup, vco, state)
    white, flicker = core_noise(setup, vco, isf)
    low, high = tank_noise(setup, vco, isf, fitted["kvco"])
    omega2 = (2 * math.pi * GRID) ** 2
    parts = {"core": (white + flicker) / omega2, "tank": (high + low) / omega2}
    return parts, isf



# detector and pump

def pump_deck(setup, vtune, cvtune, stop, nets):
    vdd = setup["vdd"]
    period = 1 / F_REF
    # both flip-flops start reset, on whichever of these nets the detector has
    start = {"xpfd.qu": 0, "xpfd.qd": 0, "xpfd.qub": vdd, "xpfd.qdb": vdd, "xpfd.rstb": vdd, "xpfd.clr": vdd}
    cleared = " ".join(f"v({net})={value}" for net, value in start.items() if net in nets)
    cleared = f".nodeset {cleared}" if cleared else ""
    return f"""detector and pump in lock, reference and feedback edges together
.include {Path(setup['header']).resolve()}
.include {Path(setup['netlist']).resolve()}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vvpre vpre 0 {vtune:.4f}
vref refs 0 pulse(0 {vdd} {FIRST_EDGE:.3e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rref refs ref {SOURCE_RESISTANCE}
vdiv divs 0 pulse(0 {vdd} {FIRST_EDGE:.3e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rdiv divs fdiv {SOURCE_RESISTANCE}
xbias vdd 0 en icp ivco idcc vbp4 bias
xlv ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=21u pd=21u
xld idcc idcc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
cvbp vbp4 vdd 200f
xpfd vdd 0 ref fdiv up upb dn dnb 0 pfd
xcp vdd 0 vdd up upb dn dnb icp 0 vpre vt cp
xlf vt 0 lf
cvar vt 0 {cvtune:.4e}

{cleared}
.nodeset v(xbias.nb)=0.45 v(xbias.pb)=0.6
.ic v(vt)={vtune:.4f} v(xlf.vz)={vtune:.4f} v(xcp.dump)={vtune:.4f}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {PUMP_STEP:.4e} {stop:.6e} 0 {PUMP_STEP:.4e}
wrdata noise_pump.txt {{nets}}
.endc
.end
"""


def pump_noise_deck(setup, vtune):
    vdd = setup["vdd"]
    return [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
            "xbias vdd 0 en icp ivco idcc vbp4 bias",
            "xlv ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=21u pd=21u",
            "xld idcc idcc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u",
            f"vvpre vpre 0 {vtune:.4f}",
            "* both sources on, as in lock during the reset pulse",
            "xcp vdd 0 vdd vdd 0 vdd 0 icp 0 vpre out cp",
            f"vout out 0 dc {vtune:.4f}", "hout oout 0 vout 1",
            "vnoise nin 0 dc 0 ac 1", "rnoise nin 0 1k",
            ".nodeset v(xbias.nb)=0.45 v(xbias.pb)=0.6"]


def detector_window(period):
    """The second reference cycle, which the detector's edges are read from, and the run's stop."""
    if not period > 0:
        raise NoiseError(f"reference period {period}")
    window = (FIRST_EDGE + 0.75 * period, FIRST_EDGE + 1.75 * period)
    return window, window[1] + 0.05 * period


def pump_noise(setup, vtune, cvtune):
    """Pump output current noise scaled by its on-time, the reset width, and the detector's edge noise."""
    cells = subcircuits(Path(setup["netlist"]).read_text())
    detector = flatten(cells, "pfd", ["vdd", "0", "ref", "fdiv", "up", "upb", "dn", "dnb", "0"], "xpfd.")
    period = 1 / F_REF
    window, stop = detector_window(period)
    nets = sorted(set(all_nets(detector)) | {"ref", "fdiv", "up", "dn"})
    deck = pump_deck(setup, vtune, cvtune, stop, nets).replace("{nets}", " ".join(vector(n) for n in nets))
    spice.run(deck, setup["folder"], "noise_pump_tran")
    wave = measure.read_wrdata(Path(setup["folder"]) / "noise_pump.txt", [vector(n) for n in nets])
    time, vdd = wave["time"], setup["vdd"]
    volts = {n: wave[vector(n)] for n in nets}
    widths = []
    for pin in ("up", "dn"):
        rises = [t for t in measure.crossings(time, volts[pin], vdd / 2, "rise") if window[0] <= t < window[1]]
        falls = [t for t in measure.crossings(time, volts[pin], vdd / 2, "fall") if t > (rises[0] if rises else math.inf)]
        if not rises or not falls:
            raise NoiseError(f"no {pin.upper()} pulse in the second reference cycle")
        widths.append(falls[0] - rises[0])
    reset = float(np.mean(widths))
    if not 0 < reset < 0.5 * period:
        raise NoiseError(f"reset width {reset * 1e12:.0f} ps")

    crossings = edge_crossings(time, volts, window, vdd, switching_nets(detector, detector, ["up", "upb", "dn", "dnb"]))
    detector_edges = edge_noise(setup, detector, crossings, time, volts, F_REF, "noise_pfd")

    runs = [("pump", "oout", "vnoise", LOW_SPAN)]
    spectra = run_spectra(setup, "pump output noise, both sources on", pump_noise_deck(setup, vtune), runs, "noise_pump")
    return gated(*spectra["pump"], reset / period), detector_edges, reset


def gated(frequency, spectrum, share):
    """Density on GRID of a noise current that flows for a share of every reference period.

    White noise charges each pulse independently, so it scales with the share. Flicker is slow
    beside the pulse and gives each pulse the same charge, so it scales with the share squared.
    """
    if not 0 < share < 1:
        raise NoiseError(f"on-time share {share}")
    floor = float(at(frequency, spectrum, WHITE))
    flicker = np.maximum(at(frequency, spectrum, GRID) - floor, 0.0)
    return floor * share + flicker * share ** 2
