from dataclasses import dataclass, replace
import math

import numpy as np


@dataclass
class Loop:
    icp: float          # pump current, A
    r1: float           # series resistor, ohm
    c1: float           # series capacitor, F
    c2: float           # shunt capacitor, F
    kvco: float         # oscillator gain, Hz/V
    n: float            # total divide
    tref: float         # reference period, s

    def open_loop_gain(self, f):
        """Loop gain at frequency f: Kpd * Z(s) * Kvco / (N s), with Kpd = Icp / 2 pi."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        z = (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)))
        return self.icp / (2 * math.pi) * z * 2 * math.pi * self.kvco / (self.n * s)

    def bandwidth(self):
        """Unity-gain frequency of the open loop, Hz."""
        low, high = 1e3, 1e9
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.open_loop_gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return middle

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop_gain(self.bandwidth())))


def simulate(loop, kind, size, cycles, steps_per_cycle=400):
    """Phase errors and the mean VTUNE of the last reference period after a step.

    The phase error is the divider edge less the reference edge, in seconds, for reference edges
    1 to cycles. VTUNE is relative to the lock point. The loop is in lock at reference edge 0.
    A phase step delays every later reference edge by size seconds; a frequency step raises the
    reference frequency by the fraction size from edge 0 on.
    """
    if kind == "phase":
        reference = np.arange(cycles + 1) * loop.tref + np.where(np.arange(cycles + 1) > 0, size, 0.0)
    elif kind == "frequency":
        reference = np.arange(cycles + 1) * loop.tref / (1 + size)
    elif kind == "none":
        reference = np.arange(cycles + 1) * loop.tref
    else:
        raise ValueError(f"step kind must be phase, frequency or none, not {kind!r}")

    dt = loop.tref / steps_per_cycle
    f_lock = loop.n / loop.tref
    vtune, v1 = 0.0, 0.0                 # filter voltages relative to the lock point
    phase = 0.0                           # VCO cycles since the last divider edge
    time = 0.0
    up = down = False
    next_reference = 1                    # edge 0 coincides with the first divider edge
    divider_edges = [0.0]
    window_start = reference[-1] - loop.tref
    vtune_area = 0.0

    end = reference[-1] + loop.tref
    while time < end and (len(divider_edges) <= cycles or time < reference[-1]):
        # oscillator and divider, at the frequency of the step's start
        frequency = f_lock + loop.kvco * vtune
        advance = frequency * dt
        events = []
        if phase + advance >= loop.n:
            events.append((time + dt * (loop.n - phase) / advance, "divider"))
            phase += advance - loop.n
        else:
            phase += advance
        if next_reference <= cycles and reference[next_reference] < time + dt:
            events.append((max(reference[next_reference], time), "reference"))
            next_reference += 1

        # detector and pump: charge of each part of the step
        charge, moment = 0.0, time
        for when, source in sorted(events):
            charge += loop.icp * (up - down) * (when - moment)
            moment = when
            if source == "divider":
                divider_edges.append(when)
                down = True
            else:
                up = True
            if up and down:
                up = down = False
        charge += loop.icp * (up - down) * (time + dt - moment)

        # filter
        i_r1 = (vtune - v1) / loop.r1
        vtune += (charge - dt * i_r1) / loop.c2
        v1 += dt * i_r1 / loop.c1
        time += dt
        overlap = min(time, reference[-1]) - max(time - dt, window_start)
        if overlap > 0:
            vtune_area += vtune * overlap

    edges = np.array(divider_edges[: cycles + 1])
    if len(edges) < cycles + 1:
        raise RuntimeError("the model loop lost its divider edges")
    return edges[1:] - reference[1:], vtune_area / (reference[-1] - window_start)


def step_response(loop, kind, size, cycles, steps_per_cycle=400):
    """Phase error (divider edge less reference edge, s) for reference edges 1 to cycles after a step."""
    return simulate(loop, kind, size, cycles, steps_per_cycle)[0]


def scaled(loop, gain):
    """The loop with its gain ICP KVCO scaled and its filter, so its zero, as it was."""
    return replace(loop, icp=loop.icp * gain)


# The gain is fitted on a log scale, so that a factor and its inverse weigh alike.
FIT_STEP = 0.02
FIT_ITERATIONS = 30
FIT_LIMIT = math.log(50)
MIN_CYCLES = 8


def fit_gain(loop, kind, size, sequence):
    """Loop gain factor that makes the model's step response fit a phase-error sequence.

    Least squares over the whole sequence (one element for each reference edge from edge 1) by
    Gauss-Newton. Raises where the sequence is not finite, too short, or fits no loop within a
    factor of 50.
    """
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or len(sequence) < MIN_CYCLES:
        raise ValueError(f"a fit needs a sequence of {MIN_CYCLES} cycles or more")
    if not np.all(np.isfinite(sequence)):
        raise ValueError("the sequence holds a value that is not finite")

    def residual(theta):
        return step_response(scaled(loop, math.exp(theta)), kind, size, len(sequence)) - sequence

    theta = 0.0
    for _ in range(FIT_ITERATIONS):
        error = residual(theta)
        slope = (residual(theta + FIT_STEP) - error) / FIT_STEP
        if not slope @ slope > 0:
            raise ValueError(f"the {kind} step does not depend on the loop gain")
        delta = -(slope @ error) / (slope @ slope)
        theta = float(np.clip(theta + delta, -FIT_LIMIT, FIT_LIMIT))
        if abs(delta) < 1e-5 or abs(theta) >= FIT_LIMIT:
            break
    if abs(theta) >= FIT_LIMIT:
        raise ValueError(f"no loop within a factor of 50 in gain fits the {kind} step")
    error = residual(theta)
    return {"gain": math.exp(theta), "rms": float(np.sqrt(np.mean(error ** 2)))}


def gain_error_pct(fitted):
    """Relative deviation of the fitted loop gain from the model's own."""
    return 100 * abs(fitted["gain"] - 1)


# lock on transistors
QUIET_SPAN = 10e-12
PHASE_END_SHARE = 0.2
VTUNE_SHARE = 0.3
DRIFT_LIMIT = 1e-12


def lock_checks(counts, quiet, phase, phase_model, phase_step, vtune_shift, vtune_model, drift, n):
    """The conditions of a held lock on transistors, each true or false, and all of them together.

    counts are the VCO cycles of every FDIV period of the closed runs, quiet the phase errors of
    the run without a step, phase and phase_model the phase-step sequences of the transistors and
    the model, vtune_shift and vtune_model the VTUNE that the frequency step added at the last
    cycle, and drift the open pre-roll's drift a cycle.
    """
    counts = np.asarray(counts)
    quiet = np.asarray(quiet, dtype=float)
    if len(counts) == 0 or len(quiet) < 2 or len(phase) == 0 or len(phase) != len(phase_model):
        raise ValueError("lock checks need counts, two quiet cycles and equal phase sequences")
    values = [*quiet, phase[-1], phase_model[-1], vtune_shift, vtune_model, drift]
    if not np.all(np.isfinite(values)) or vtune_model == 0:
        raise ValueError("lock checks need finite values and a model VTUNE shift")
    checks = {
        "counts": bool(np.all(counts == n)),
        "quiet": bool(np.ptp(quiet) < QUIET_SPAN),
        "phase_end": bool(abs(phase[-1] - phase_model[-1]) <= PHASE_END_SHARE * abs(phase_step)),
        "vtune": bool(abs(vtune_shift - vtune_model) <= VTUNE_SHARE * abs(vtune_model)),
        "drift": bool(abs(drift) < DRIFT_LIMIT),
    }
    checks["locked"] = all(checks.values())
    return checks
