"""Impulse sensitivity of the transistor VCO from charge kicks and current steps in one transient."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, measure, running, spice
from .netlist import SUPPLIES, flatten, subcircuits, top_instance, vector
from .spectra import F_VCO, NoiseError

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

# The kicks leave a slow common-mode settling that the line fits miss, so the mean sensitivity of
# the tail and of the tank node, which sets the upconversion of their low-frequency noise, comes
# from current pulses after the kicks. The frequency during a pulse is read against the frequencies
# before and after it, which takes out the bias network's own slow drift. The tank node is pulsed
# with both signs and the two readings averaged, because they differ by about 10 %.
TAIL_STEP = 20e-6
TANK_STEP = 20e-6
STEP_SETTLE = 3e-9
STEP_WINDOW = 3e-9
STEP_EDGE = 100e-12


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
    return frequency_and_centre(rises, falls, start, stop)[0]


def frequency_and_centre(rises, falls, start, stop):
    """Frequency from the zero crossings between start and stop, and the mean time of those crossings."""
    crossings = np.sort(np.concatenate([rises, falls]))
    crossings = crossings[(crossings > start) & (crossings < stop)]
    if len(crossings) < 4:
        raise NoiseError(f"too few crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    index = np.round((crossings - crossings[0]) / np.median(np.diff(crossings)))
    return 1 / (2 * line_fit(index, crossings)[1]), float(np.mean(crossings))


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
class Step:
    """A current pulse that leaves source and enters node from start for STEP_SETTLE + STEP_WINDOW."""
    label: str
    source: str
    node: str
    current: float
    start: float


def step_plan(tails, first):
    """Pulses after the kicks, one after the other, each read against the quiet windows either side.

    Each tail is pulsed first, then the tank node with both signs, then a current taken from each
    tail into the tank node with both signs, which checks the pair's weight, the difference of the
    two means.
    """
    plan = [(tail, "0", tail, TAIL_STEP) for tail in tails]
    plan += [("tank+", "0", "outp", TANK_STEP), ("tank-", "0", "outp", -TANK_STEP)]
    for tail in tails:
        plan += [(f"{tail}>outp+", tail, "outp", TANK_STEP), (f"{tail}>outp-", tail, "outp", -TANK_STEP)]
    pitch = 2 * (STEP_SETTLE + STEP_WINDOW)
    return [Step(label, source, node, current, first + k * pitch) for k, (label, source, node, current) in enumerate(plan)]


def step_source(label, step):
    on, off = step.start, step.start + STEP_SETTLE + STEP_WINDOW
    return (f"{label} {step.source} {step.node} pwl(0 0 {on:.6e} 0 {on + STEP_EDGE:.6e} {step.current:.3e} "
            f"{off:.6e} {step.current:.3e} {off + STEP_EDGE:.6e} 0)")


def step_mean(rises, falls, step):
    """Mean sensitivity (rad/C) from the frequency shift that a pulse causes."""
    on, span = step.start, STEP_SETTLE + STEP_WINDOW
    windows = [(on - STEP_WINDOW, on), (on + STEP_SETTLE, on + span), (on + span + STEP_SETTLE, on + 2 * span)]
    (before, early), (during, middle), (after, late) = (frequency_and_centre(rises, falls, *w) for w in windows)
    # The line fits read each window at the mean time of its crossings, which can lie half a
    # cycle from the window's centre, so the drift is interpolated to the middle reading's time.
    baseline = before + (after - before) * (middle - early) / (late - early)
    return 2 * math.pi * (during - baseline) / step.current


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

    quiet = times[-1] + SKIP_CYCLES * period
    steps = step_plan(vco.tails, quiet + STEP_WINDOW)
    stop = steps[-1].start + 2 * (STEP_SETTLE + STEP_WINDOW)
    extra = [step_source(f"istep{k}", step) for k, step in enumerate(steps)]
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
    tails = {tail: Isf.fit(theta[targets == tail], gain[targets == tail], min(3, (TAIL_KICKS - 1) // 3))
             for tail in vco.tails}
    readings = {step.label: step_mean(rises, falls, step) for step in steps}
    kicked_mean = tank.mean
    tank.coefficients[0] = (readings["tank+"] + readings["tank-"]) / 2
    for tail in vco.tails:
        tails[tail].coefficients[0] = readings[tail]
    pairs = {tail: {"model": tank.mean - tails[tail].mean, "up": readings[f"{tail}>outp+"],
                    "down": readings[f"{tail}>outp-"]} for tail in vco.tails}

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
            "period": measured_period, "kicked_mean": kicked_mean, "pairs": pairs}


def pair_figures(pairs):
    """The pulsed tail-to-tank difference against the modelled one (rad/fC and %), for each tail."""
    figures = {}
    for k, pair in enumerate(pairs.values()):
        model, readings = pair["model"], (pair["up"], pair["down"])
        if not all(math.isfinite(value) for value in (model, *readings)) or model == 0:
            raise NoiseError(f"pair check on tail {k}: {model}, {readings}")
        errors = [100 * (reading / model - 1) for reading in readings]
        figures[f"isf_pair{k}_model_rad_fc"] = model * 1e-15
        figures[f"isf_pair{k}_up_rad_fc"] = readings[0] * 1e-15
        figures[f"isf_pair{k}_down_rad_fc"] = readings[1] * 1e-15
        figures[f"isf_pair{k}_err_pct"] = 100 * (sum(readings) / 2 / model - 1)
        figures[f"isf_pair{k}_worst_err_pct"] = max(errors, key=abs)
    return figures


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
