"""Charge-pump loop in the time domain: tri-state detector, pump, R1-C1 || C2 filter, VCO and divider.

The loop starts in lock (VTUNE at vt0, the VCO at n / tref, divider edges on reference edges)
and returns the divider-less-reference phase error of each reference cycle.
"""

from dataclasses import dataclass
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


def step_response(loop, kind, size, cycles, steps_per_cycle=400):
    """Phase error (divider edge less reference edge, s) for cycles reference cycles after a step.

    The loop is in lock at reference edge 0. A phase step delays every later reference edge by
    size seconds; a frequency step raises the reference frequency by the fraction size from
    edge 0 on. Element 0 of the result belongs to reference edge 1.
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

    end = reference[-1] + loop.tref
    while time < end and len(divider_edges) <= cycles:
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

    edges = np.array(divider_edges[: cycles + 1])
    if len(edges) < cycles + 1:
        raise RuntimeError("the model loop lost its divider edges")
    return edges[1:] - reference[1:]
