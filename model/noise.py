"""Random jitter at CK estimated from .noise at the circuit's bias points and the VCO's impulse sensitivity function."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, measure, running, spice

F_REF = fit.F_REF
N_TOTAL = 24
F_VCO = N_TOTAL * F_REF
F_CK = F_VCO / 4
BAND = (1e4, 50e6)
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)
BOLTZMANN = 1.380649e-23

# The reference is not simulated. A crystal oscillator is assumed, -140 dBc/Hz at 10 kHz
# falling 20 dB a decade to a -155 dBc/Hz floor.
REF_DBC_10K = -140.0
REF_FLOOR_DBC = -155.0

# impulse sensitivity run
STEPS_PER_CYCLE = 200
T_STEP = 1 / (F_VCO * STEPS_PER_CYCLE)
KICK_CHARGE = 10e-15
KICK_RISE = 2e-12
KICK_FLAT = 4e-12
SETTLE_CYCLES = 20
KICK_SPACING = 6
SKIP_CYCLES = 3
TANK_KICKS = 12
TAIL_KICKS = 8
INSTANTS = 16

# The tail's kicks leave a slow common-mode settling that the line fits miss, so the tail's mean
# sensitivity, which sets the upconversion of its low-frequency noise, comes from a current pulse.
# The frequency during the pulse is read against the mean of the frequencies before and after
# it, which takes out the bias network's own slow drift.
TAIL_STEP = 20e-6
STEP_SETTLE = 3e-9
STEP_WINDOW = 3e-9

# edge noise runs
# Neither the forward path nor the detector is timed for jitter, only their slews and bias points
# are read, so the forward path runs at fifty steps a VCO cycle and the detector at 8 ps.
EDGE_STEP = 6.25e-12
PUMP_STEP = 8e-12
FIRST_EDGE = 1e-9
SOURCE_RESISTANCE = 200
TREE_LOAD = 100e-15
MIDDLE_CODE = 64
WHITE = 1e9
DRIVE_FLOOR = 1e-6

NOISE_SPAN = "dec 1 1e3 1e10"
LOW_SPAN = "dec 5 1e3 1e9"
EDGE_SPAN = "dec 2 1e3 1e9"

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUPPLIES = ("0", "vdd")


class NoiseError(RuntimeError):
    pass


# netlist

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


# frozen device copies

def frozen_copies(copies, output=True):
    """Deck lines for device copies, each a (device, voltages) pair; copy k's drain current is v(o_k)."""
    lines = []
    for k, (device, volts) in enumerate(copies):
        for terminal, value in zip("dgsb", volts):
            noise_input = " ac 1" if terminal == "g" else ""
            lines.append(f"v{terminal}_{k} {terminal}_{k} 0 dc {value:.6f}{noise_input}")
        lines.append(f"x{k} d_{k} g_{k} s_{k} b_{k} {device.model} {device.params}")
        if output:
            lines.append(f"h_{k} o_{k} 0 vd_{k} 1")
    return lines


def read_rows(text, key):
    """The numbers echoed on the lines that start with key, by the word that follows it."""
    rows = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if len(words) >= 2 and words[0] == key:
            try:
                rows[words[1]] = np.array([float(word) for word in words[2:]])
            except ValueError:
                raise NoiseError(f"garbled {key} line: {line[:80]!r}") from None
    return rows


def spectra_deck(setup, title, body, runs):
    """A deck that runs noise analyses and echoes each run's spectrum; runs are (key, output, input, span)."""
    control = ["set num_threads=1"]
    for key, output, source, span in runs:
        control += [f"noise v({output}) {source} {span}", "setplot noise1",
                    f'echo "spectrum {key} $&onoise_spectrum"', f'echo "frequency {key} $&frequency"', "destroy all"]
    return "\n".join([title, f".include {Path(setup['header']).resolve()}",
                      f".include {Path(setup['netlist']).resolve()}", *body,
                      ".control", *control, ".endc", ".end"]) + "\n"


def run_spectra(setup, title, body, runs, name):
    text = spice.run(spectra_deck(setup, title, body, runs), setup["folder"], name)
    return read_spectra(text, [key for key, *_ in runs], name)


def read_spectra(text, keys, name):
    """Power spectra (frequency, density) by key from a log of echoed noise densities."""
    spectra, frequencies = read_rows(text, "spectrum"), read_rows(text, "frequency")
    result = {}
    for key in keys:
        if key not in spectra or key not in frequencies or len(spectra[key]) != len(frequencies[key]):
            raise NoiseError(f"{name}: no spectrum {key} in the log")
        if not np.all(np.isfinite(spectra[key])) or np.any(spectra[key] < 0):
            raise NoiseError(f"{name}: spectrum {key} is not a noise density")
        result[key] = (frequencies[key], spectra[key] ** 2)
    return result


def at(frequency, spectrum, f):
    """A power spectrum interpolated on log scales."""
    floor = np.maximum(spectrum, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(floor)))


# impulse sensitivity function

@dataclass
class Isf:
    """Phase shift for a unit charge (rad/C) as a Fourier series in the oscillation's phase."""
    coefficients: np.ndarray

    @classmethod
    def fit(cls, theta, shift, harmonics):
        theta = np.asarray(theta, dtype=float)
        shift = np.asarray(shift, dtype=float)
        if theta.shape != shift.shape or theta.ndim != 1 or len(theta) < 2 * harmonics + 1:
            raise NoiseError(f"{len(theta)} kicks cannot fit {harmonics} harmonics")
        if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(shift))):
            raise NoiseError("a kick's phase or shift is not finite")
        coefficients, *_ = np.linalg.lstsq(cls.basis(theta, harmonics), shift, rcond=None)
        return cls(coefficients)

    @staticmethod
    def basis(theta, harmonics):
        columns = [np.ones_like(theta)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(k * theta), np.sin(k * theta)]
        return np.stack(columns, axis=-1)

    def __call__(self, theta):
        theta = np.asarray(theta, dtype=float)
        return self.basis(theta, (len(self.coefficients) - 1) // 2) @ self.coefficients

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(math.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def line_fit(index, times):
    slope, intercept = np.polyfit(index, times, 1)
    return intercept, slope


def kick_shifts(rises, falls, kicks, period, skip=SKIP_CYCLES, end=math.inf):
    """Phase (rad, 0 at a rising crossing) and phase shift (rad, advance positive) of every kick.

    Zero crossings between kicks lie on straight lines of half-period steps once the kick's
    amplitude disturbance has died away. Each kick's shift is the gap at its instant between the
    line before it and the line after it. The stretch before the first kick needs two cycles.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    crossings = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(crossings)
    crossings, rising = crossings[order], rising[order]

    first = (crossings > kicks[0] - 3 * period) & (crossings < kicks[0] - 0.05 * period)
    starts = crossings[first & rising]
    if first.sum() < 4 or len(starts) == 0:
        raise NoiseError("too few crossings before the first kick")
    origin = starts[0]
    index = np.round((crossings[first] - origin) / np.median(np.diff(crossings[first])))
    lines = [line_fit(index, crossings[first])]

    ends = list(kicks[1:]) + [end]
    for kick, until in zip(kicks, ends):
        window = (crossings > kick + skip * period) & (crossings < until - 0.05 * period)
        if window.sum() < 4:
            raise NoiseError(f"too few settled crossings after the kick at {kick * 1e9:.3f} ns")
        intercept, slope = lines[-1]
        index = np.round((crossings[window] - intercept) / slope)
        lines.append(line_fit(index, crossings[window]))

    theta, shift = [], []
    for kick, before, after in zip(kicks, lines[:-1], lines[1:]):
        position = (kick - before[0]) / before[1]
        gap = (after[0] + after[1] * position) - (before[0] + before[1] * position)
        theta.append(math.pi * (position % 2))
        shift.append(-math.pi * gap / before[1])
    return np.array(theta), np.array(shift)


def frequency_between(rises, falls, start, stop):
    """Mean frequency from the zero crossings between start and stop."""
    crossings = np.sort(np.concatenate([rises, falls]))
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if len(crossings) < 4:
        raise NoiseError(f"too few crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    index = np.round((crossings - crossings[0]) / np.median(np.diff(crossings)))
    return 1 / (2 * line_fit(index, crossings)[1])


def kick_times(start, count, spacing, period):
    """Kick instants that step through the cycle, one kick every spacing cycles."""
    step = spacing + 1 / count + 1 / (7 * count)
    return start + period * step * np.arange(count)


def kick_source(label, node, times, charge):
    current = charge / (KICK_FLAT + KICK_RISE)
    points = ["0 0"]
    for t in times:
        begin = t - KICK_FLAT / 2 - KICK_RISE
        points += [f"{begin:.6e} 0", f"{begin + KICK_RISE:.6e} {current:.6g}",
                   f"{begin + KICK_RISE + KICK_FLAT:.6e} {current:.6g}", f"{begin + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return f"{label} 0 {node} pwl({' '.join(points)})"


@dataclass
class Oscillator:
    """The transistor VCO as the noise model sees it."""
    fixture: str
    devices: list
    core: list
    tails: list
    varactor_gates: list


def oscillator(setup, band, vtune):
    fixture = fit.vco_fixture(band, vtune, setup["vdd"])
    nodes, model = top_instance(fixture, "xvco")
    cells = subcircuits(Path(setup["netlist"]).read_text())
    devices = flatten(cells, model, nodes, "xvco.")
    tank = {"outp", "outn"}
    if not tank <= set(nodes):
        raise NoiseError("the fixture's vco does not drive outp and outn")
    core = [device for device in devices if {device.nodes[0], device.nodes[2]} & tank]
    if not core:
        raise NoiseError("no transistor drives the tank")
    tails = sorted({node for device in core for node in (device.nodes[0], device.nodes[2])} - tank - set(SUPPLIES))
    if any(not tail.startswith("xvco.") for tail in tails):
        raise NoiseError(f"a tail node is a port of the vco: {tails}")
    gates = sorted({d.nodes[1] for d in devices if d.nodes[0] == d.nodes[2]} - tank)
    return Oscillator(fixture, devices, core, tails, gates)


# The kicks need the oscillator in its running state: 20 cycles after a start from the operating
# point the tank's amplitude and the bias nodes still move, and the lines that the crossings
# follow between kicks bend. The deck starts from the vco bench's settled state with the bias
# filters' bypass held, as the bench reads its points.
def isf_deck(setup, vco, kicks, stop, nets, extra, state):
    sources = [kick_source(f"ikick{k}", node, times, KICK_CHARGE) for k, (node, times) in enumerate(kicks.items()) if len(times)]
    sources += extra
    return f"""impulse sensitivity of the vco, charge kicks
.include {Path(setup['header']).resolve()}
.include {Path(setup['netlist']).resolve()}

{vco.fixture}
* kicks
{chr(10).join(sources)}

* running state
{running.start_lines(state)}
{hold_line(vco)}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(vector(net) for net in nets)}
tran {T_STEP:.4e} {stop:.6e} 0 {T_STEP:.4e}
wrdata noise_isf.txt {' '.join(vector(net) for net in nets)}
.endc
.end
"""


def interleave(groups):
    """Labels of groups of kicks spread evenly through the run, each group over the whole cycle."""
    ranked = [((k + 0.5) / count, order, label) for order, (label, count) in enumerate(groups) for k in range(count)]
    return [label for _, _, label in sorted(ranked)]


def largest_gap(theta):
    """Largest gap (rad) between neighbouring phases around the cycle."""
    ordered = np.sort(np.mod(np.asarray(theta, dtype=float), 2 * math.pi))
    if len(ordered) < 2:
        return 2 * math.pi
    return float(max(np.max(np.diff(ordered)), ordered[0] + 2 * math.pi - ordered[-1]))


# The kicks are timed for F_VCO. A VCO 1 % off it walks them through about a fifth of the cycle,
# and the fitted ISF is then an extrapolation, so such a run fails.
def check_cover(theta, node, spacings=3):
    gap = largest_gap(theta)
    if gap > spacings * 2 * math.pi / max(len(theta), 1):
        raise NoiseError(f"the kicks on {node} leave {gap:.2f} rad of the cycle uncovered: "
                         "the vco does not run near F_VCO")


def hold_line(vco):
    """A resistor that holds a vco's start-up bypass closed, or nothing for a vco without one."""
    timer = f"xvco.{running.TIMER}"
    if any(timer in [node.lower() for node in device.nodes] for device in vco.devices):
        return running.hold_line()
    return ""


def sensitivity(setup, vco, state):
    """The ISF of the tank node outp and of each tail, with one settled cycle of the core's nets,
    from the running state."""
    period = 1 / F_VCO
    start = SETTLE_CYCLES * period
    targets = np.array(interleave([("outp", TANK_KICKS)] + [(tail, TAIL_KICKS) for tail in vco.tails]))
    times = kick_times(start, len(targets), KICK_SPACING, period)
    kicks = {node: times[targets == node] for node in ["outp"] + vco.tails}

    # one current pulse into each tail in turn, after the kicks
    quiet = times[-1] + SKIP_CYCLES * period
    span = STEP_SETTLE + STEP_WINDOW
    starts = quiet + STEP_WINDOW + 2 * span * np.arange(len(vco.tails))
    extra = [f"istep{k} 0 {tail} pwl(0 0 {on:.6e} 0 {on + 100e-12:.6e} {TAIL_STEP:.3e} {on + span:.6e} {TAIL_STEP:.3e} "
             f"{on + span + 100e-12:.6e} 0)" for k, (tail, on) in enumerate(zip(vco.tails, starts))]
    stop = quiet + STEP_WINDOW + 2 * span * len(vco.tails)
    nets = sorted({n for device in vco.core for n in device.nodes if n != "0"} | {"outp", "outn"})
    spice.run(isf_deck(setup, vco, kicks, stop, nets, extra, state), setup["folder"], "noise_isf")
    wave = measure.read_wrdata(Path(setup["folder"]) / "noise_isf.txt", [vector(net) for net in nets])
    time = wave["time"]
    differential = wave["v(outp)"] - wave["v(outn)"]
    rises = measure.crossings(time, differential, 0.0, "rise")
    falls = measure.crossings(time, differential, 0.0, "fall")
    theta, shift = kick_shifts(rises, falls, times, period, end=quiet + STEP_WINDOW)
    gain = shift / KICK_CHARGE

    for node in ["outp"] + vco.tails:
        check_cover(theta[targets == node], node)
    tank = Isf.fit(theta[targets == "outp"], gain[targets == "outp"], min(5, (TANK_KICKS - 1) // 3))
    tails = {}
    for k, (tail, on) in enumerate(zip(vco.tails, starts)):
        tails[tail] = Isf.fit(theta[targets == tail], gain[targets == tail], min(3, (TAIL_KICKS - 1) // 3))
        before = frequency_between(rises, falls, on - STEP_WINDOW, on)
        during = frequency_between(rises, falls, on + STEP_SETTLE, on + span)
        after = frequency_between(rises, falls, on + span + STEP_SETTLE, on + 2 * span)
        tails[tail].coefficients[0] = 2 * math.pi * (during - (before + after) / 2) / TAIL_STEP

    # one settled cycle before the first kick
    settled = rises[rises < times[0] - 0.5 * period]
    if len(settled) < 2:
        raise NoiseError("no settled cycle before the first kick")
    cycle_start, measured_period = settled[-2], settled[-1] - settled[-2]
    phases = 2 * math.pi * np.arange(INSTANTS) / INSTANTS
    instants = cycle_start + measured_period * phases / (2 * math.pi)
    fine = cycle_start + measured_period * np.arange(64) / 64
    volts = {net: np.interp(instants, time, wave[vector(net)]) for net in nets}
    means = {net: float(np.mean(np.interp(fine, time, wave[vector(net)]))) for net in nets}
    means["amplitude"] = float(np.ptp(np.interp(fine, time, wave["v(outp)"])) / 2)
    return {"tank": tank, "tails": tails, "phases": phases, "volts": volts, "means": means,
            "period": measured_period}


def node_isf(isf, net, theta):
    if net in SUPPLIES:
        return np.zeros_like(theta)
    if net == "outp":
        return isf["tank"](theta)
    if net == "outn":
        return isf["tank"](theta + math.pi)
    if net in isf["tails"]:
        return isf["tails"][net](theta)
    raise NoiseError(f"no sensitivity for net {net}")


# oscillator noise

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


# edge noise of switching stages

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

    # A net that a coupling capacitor moves past an off switch has next to no drive current and
    # next to no noise, so its drive is floored rather than dividing by zero.
    white, slow = [], []
    for c, _ in owners:
        net, t, slew = crossings[c]
        window = vdd / 2 / slew
        charging = max(abs(drive[c]), DRIVE_FLOOR)
        white.append(math.sqrt(window / 2) / charging)
        slow.append(window / charging)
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
    ck_window = (ck[-2], ck[-1])
    fdiv_window = (fdiv[-2], fdiv[-1])
    if not 0.9 < (fdiv_window[1] - fdiv_window[0]) * F_REF < 1.1:
        raise NoiseError(f"FDIV period {(fdiv_window[1] - fdiv_window[0]) * 1e9:.3f} ns, not the reference's")
    out = edge_noise(setup, outside, edge_crossings(time, volts, ck_window, vdd, switching_nets(outside, loads, ["ck"])),
                     time, volts, F_CK, "noise_out")
    div = edge_noise(setup, inside, edge_crossings(time, volts, fdiv_window, vdd, switching_nets(inside, loads, [])),
                     time, volts, F_REF, "noise_div")
    return out, div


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


# loop shaping and integration

def reference_phase_noise(f):
    """The assumed crystal oscillator, as a one-sided phase noise density (rad^2/Hz)."""
    f = np.asarray(f, dtype=float)
    ssb = 10 ** (REF_DBC_10K / 10) * (1e4 / f) ** 2 + 10 ** (REF_FLOOR_DBC / 10)
    return 2 * ssb


def vco_transfer(loop, f):
    """VCO phase to output phase: high-pass."""
    return 1 / (1 + loop.open_loop_gain(f))


def reference_transfer(loop, f):
    """Reference phase to VCO phase: low-pass with a gain of N in band."""
    gain = loop.open_loop_gain(f)
    return loop.n * gain / (1 + gain)


def r1_transfer(loop, f):
    """R1 noise voltage to VCO phase (rad/V)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    divider = (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    return divider * 2 * math.pi * loop.kvco / s * vco_transfer(loop, f)


def timing_from_phase(phase, carrier):
    """Phase noise density (rad^2/Hz) at a carrier as timing noise density (s^2/Hz)."""
    return np.asarray(phase, dtype=float) / (2 * math.pi * carrier) ** 2


def integrated_jitter(f, timing, band=BAND):
    """RMS jitter (s) of a one-sided timing noise density over band, trapezoids on a log grid."""
    f = np.asarray(f, dtype=float)
    timing = np.asarray(timing, dtype=float)
    if f.shape != timing.shape or f.ndim != 1 or len(f) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(timing)) or np.any(timing < 0):
        raise NoiseError("frequencies must rise and densities be finite and not negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the density covers {f[0]:.3g} to {f[-1]:.3g} Hz, not the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(timing, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid))


def jitter_from_ssb(f, dbc_per_hz, carrier, band=BAND):
    """RMS jitter (s) of a single-sideband phase noise given in dBc/Hz."""
    phase = 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)
    return integrated_jitter(f, timing_from_phase(phase, carrier), band)


def total(shares):
    """Root sum of squares of independent shares."""
    values = list(shares)
    if not values or any(not math.isfinite(v) or v < 0 for v in values):
        raise NoiseError(f"shares must be finite and not negative: {values}")
    return math.sqrt(sum(v * v for v in values))


def at_ck(parts, loop):
    """Timing noise density at CK (s^2/Hz on GRID) of each source through its path."""
    in_band = np.abs(reference_transfer(loop, GRID)) ** 2
    high_pass = np.abs(vco_transfer(loop, GRID)) ** 2
    result = {}
    for name, density in parts["vco"].items():
        result[f"vco_{name}"] = timing_from_phase(density * high_pass, F_VCO)
    kpd = loop.icp / (2 * math.pi)
    result["pump"] = timing_from_phase(parts["pump"] / kpd ** 2 * in_band, F_VCO)
    result["r1"] = timing_from_phase(parts["r1"] * np.abs(r1_transfer(loop, GRID)) ** 2, F_VCO)
    result["ref"] = timing_from_phase(reference_phase_noise(GRID) * in_band, F_VCO)
    for name in ("pfd", "div"):
        reference_phase = (2 * math.pi * F_REF) ** 2 * parts[name]
        result[name] = timing_from_phase(reference_phase * in_band, F_VCO)
    result["out"] = parts["out"]
    return result


def budget(setup, fitted, loop):
    """Jitter at CK (ps) from 10 kHz to 50 MHz with spread off, and each source's share."""
    folder = Path(setup["folder"])
    temp = setup.get("temp", fitted.get("temp"))
    if temp is None:
        raise NoiseError("no temperature for the resistor noise")
    cvtune = fitted["fits"]["off"]["cvtune"]

    vco, isf = vco_phase_noise(setup, fitted)
    out, div = forward_noise(setup, isf["means"]["amplitude"], isf["means"]["outp"])
    pump, pfd, reset = pump_noise(setup, fitted["vtune"], cvtune)
    r1 = 4 * BOLTZMANN * (temp + 273.15) * loop.r1 * np.ones_like(GRID)
    parts = {"vco": vco, "pump": pump, "pfd": pfd, "r1": r1, "div": div, "out": out}
    densities = at_ck(parts, loop)

    shares = {name: integrated_jitter(GRID, density) * 1e12 for name, density in densities.items()}
    figures = {"jitter_ps": total(shares.values())}
    figures["jitter_vco_ps"] = total(v for k, v in shares.items() if k.startswith("vco_"))
    for name, value in shares.items():
        figures[f"jitter_{name}_ps"] = value
    free = sum(vco.values())
    figures["vco_pn_1mhz_dbc"] = float(10 * math.log10(at(GRID, free, 1e6) / 2))
    figures["isf_tank_rms_rad_fc"] = isf["tank"].rms * 1e-15
    for k, tail in enumerate(isf["tails"].values()):
        figures[f"isf_tail{k}_mean_rad_fc"] = tail.mean * 1e-15
    figures["tank_amp_v"] = isf["means"]["amplitude"]
    figures["reset_ps"] = reset * 1e12
    save(folder / "noise_budget.txt", densities, free)
    return figures


def save(path, densities, free):
    """Densities by source as a table for the plots: SSB phase noise at CK in dBc/Hz."""
    names = list(densities)
    rows = [GRID] + [10 * np.log10(np.maximum(densities[n], 1e-300) * (2 * math.pi * F_CK) ** 2 / 2) for n in names]
    rows.append(10 * np.log10(np.maximum(free, 1e-300) / 16 / 2))
    header = "frequency " + " ".join(names) + " vco_free"
    np.savetxt(path, np.array(rows).T, header=header, comments="", fmt="%.6e")


def read_budget(path):
    """The saved densities by column name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no budget file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[0] != "frequency":
        raise NoiseError(f"{path}: no header")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise NoiseError(f"{path}: rows do not match the header")
    return {name: data[:, k] for k, name in enumerate(names)}
