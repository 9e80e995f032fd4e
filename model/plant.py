"""The analog side of the PLL as the control logic sees it, for closed-loop runs of the RTL."""

import bisect
import copy
import math
from dataclasses import dataclass

from .loop import Loop

F_REF = 3.2e9 / 24
SEARCH_TARGET = 3.192e9
# one count of a 384-cycle gate, the search's resolution
RESOLUTION = 1 / 384


class Bands:
    """Tuning curve of each band at one temperature, from the vco bench's points."""

    def __init__(self, points, temp):
        self.curves = {}
        for band in sorted({b for b, _, _, _ in points}):
            temps = {t for b, t, _, _ in points if b == band}
            nearest = min(temps, key=lambda t: abs(t - temp))
            rows = sorted((v, f) for b, t, v, f in points if b == band and t == nearest)
            if len(rows) < 2 or len({v for v, _ in rows}) != len(rows):
                raise ValueError(f"band {band} needs two points at distinct VTUNE at least")
            self.curves[band] = ([v for v, _ in rows], [f for _, f in rows])
        if sorted(self.curves) != list(range(16)):
            raise ValueError(f"points cover bands {sorted(self.curves)}, not 0 to 15")

    # piecewise linear, extended by the end segments
    def frequency(self, band, vtune):
        vtunes, frequencies = self.curves[band]
        index = min(max(bisect.bisect_right(vtunes, vtune), 1), len(vtunes) - 1)
        v0, v1 = vtunes[index - 1], vtunes[index]
        f0, f1 = frequencies[index - 1], frequencies[index]
        return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)

    def gain(self, band, vtune):
        return (self.frequency(band, vtune + 1e-3) - self.frequency(band, vtune - 1e-3)) / 2e-3


@dataclass
class Duty:
    """Corrector seen from the logic: duty linear in the trim code and a comparator with an offset.

    Percentages are of the CK period. The detector follows the duty with one time constant.
    """

    duty_in: float = 50.0
    step: float = 0.1          # duty per trim code, %
    offset: float = 0.0        # comparator offset referred to the duty, %
    tau: float = 6.2e-9        # detector time constant, s: 4.9 % of a step left after 18.75 ns
    seen: float = None
    time: float = 0.0

    def duty(self, code):
        return self.duty_in + self.step * (code - 64)

    def follow(self, time, code):
        target = self.duty(code)
        if self.seen is None:
            self.seen = target
        else:
            self.seen = target + (self.seen - target) * math.exp(-(time - self.time) / self.tau)
        self.time = time

    # A high duty sets D. CHOP swaps the inputs, so the offset changes sign and D inverts.
    def decide(self, chop):
        difference = self.seen - 50.0
        return int(difference + self.offset > 0) if not chop else int(-difference + self.offset > 0)


class Plant:
    """VCO bands, divider, detector, pump and filter, advanced between the logic's clock edges.

    Times are in seconds. The filter is solved exactly for a constant pump current, and the VCO
    phase is integrated in sub-steps of at most 0.5 ns.
    """

    SUBSTEP = 0.5e-9

    # wide_ns is the corner's lockdet threshold, from the generated tests/cases/lockdet_thresholds.csv
    def __init__(self, bands, loop: Loop, vdd, start_ns=100.0, vpreset=None, *, wide_ns):
        self.bands = bands
        self.loop = loop
        self.vdd = vdd
        self.start = start_ns * 1e-9
        self.vpreset = vdd / 2 if vpreset is None else vpreset
        self.wide_limit = wide_ns * 1e-9
        self.tau = loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
        self.ref_period = 1 / F_REF
        self.fdiv_override = None       # FDIV frequency as a multiple of the reference, 0 stops it

        self.time = 0.0
        self.v1 = self.v2 = self.vpreset
        self.phase = 0.0
        self.target = 24.0
        self.enabled_at = None
        self.enable = False
        self.cp_en = False
        self.preset = True
        self.band = 0
        self.up = self.down = False
        self.up_at = self.down_at = 0.0
        self.clear = False
        self.wide = False
        self.errors = []                # (time, FDIV edge less reference edge) of each detector cycle

    # inputs from the logic
    def set_controls(self, enable, cp_en, preset, band):
        if enable and not self.enable:
            self.enabled_at = self.time
        self.enable = enable
        self.cp_en = cp_en
        self.preset = preset
        self.band = band

    # the detector's clear holds both flip-flops reset and makes it ignore every edge
    def set_clear(self, clear):
        self.clear = clear
        if clear:
            self.up = self.down = False
            self.wide = False

    def set_modulus(self, p):
        self.target = 4.0 * (4 + p)

    def running(self):
        return self.enable and self.enabled_at is not None and self.time >= self.enabled_at + self.start

    def vco_frequency(self, vtune=None):
        if self.fdiv_override is not None:
            return self.fdiv_override * F_REF * 24
        if not self.running():
            return 0.0
        vtune = self.v2 if vtune is None else vtune
        return max(self.bands.frequency(self.band, min(max(vtune, 0.0), self.vdd)), 0.0)

    def current(self):
        if self.preset or not self.cp_en:
            return 0.0
        return self.loop.icp * (int(self.up) - int(self.down))

    # filter state after dt at constant current
    def filter_after(self, dt, current):
        c1, c2 = self.loop.c1, self.loop.c2
        charge = c1 * self.v1 + c2 * self.v2 + current * dt
        settled = current * self.tau / c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-dt / self.tau)
        v2 = (charge + c1 * difference) / (c1 + c2)
        v1 = v2 - difference
        # the pump saturates at the rails
        shift = min(max(v2, 0.0), self.vdd) - v2
        return v1 + shift, v2 + shift

    def advance(self, end):
        """Moves the plant to time end, or to the FDIV edge before it; returns that edge's time or None."""
        if self.fdiv_override is None and not self.running() and self.enable:
            wake = self.enabled_at + self.start
            if wake < end:
                self.settle_to(wake)
        if self.vco_frequency() == 0.0:
            self.settle_to(end)
            return None

        # open loop at the preset voltage: constant frequency
        if self.preset or self.fdiv_override is not None:
            frequency = self.vco_frequency()
            reach = self.time + (self.target - self.phase) / frequency
            if reach <= end:
                self.settle_to(reach)
                self.phase = 0.0
                return reach
            self.phase += frequency * (end - self.time)
            self.settle_to(end)
            return None

        current = self.current()
        while self.time < end:
            dt = min(self.SUBSTEP, end - self.time)
            f_start = self.vco_frequency()
            v1, v2 = self.filter_after(dt, current)
            gained = 0.5 * (f_start + self.vco_frequency(v2)) * dt
            if self.phase + gained >= self.target:
                # edge inside this sub-step, placed by the mean rate
                needed = (self.target - self.phase) / gained * dt
                self.v1, self.v2 = self.filter_after(needed, current)
                self.time += needed
                self.phase = 0.0
                return self.time
            self.phase += gained
            self.v1, self.v2 = v1, v2
            self.time += dt
        self.time = end
        return None

    def settle_to(self, when):
        current = self.current()
        if not self.preset:
            self.v1, self.v2 = self.filter_after(when - self.time, current)
        else:
            self.v1 = self.v2 = self.vpreset
        self.time = when

    # detector: a tri-state PFD whose reset ends both pulses
    def reference_edge(self, when):
        if self.clear:
            return
        if self.down:
            self.close_cycle(when, self.down_at - when)
        elif not self.up:
            self.up, self.up_at = True, when
        self.watch(when)

    def divider_edge(self, when):
        if self.clear:
            return
        if self.up:
            self.close_cycle(when, when - self.up_at)
        elif not self.down:
            self.down, self.down_at = True, when
        self.watch(when)

    def close_cycle(self, when, error):
        self.up = self.down = False
        self.errors.append((when, error))
        self.wide = abs(error) > self.wide_limit

    # The width flag also rises while one pulse has been open longer than the limit.
    def watch(self, when):
        opened = self.up_at if self.up else (self.down_at if self.down else None)
        if opened is not None and when - opened > self.wide_limit:
            self.wide = True


def expected_bands(plant, ratio=1.0):
    target = SEARCH_TARGET * ratio
    frequencies = {band: plant.bands.frequency(band, plant.vpreset) for band in range(16)}
    best = min(abs(f - target) for f in frequencies.values())
    return {band for band, f in frequencies.items() if abs(f - target) <= best + RESOLUTION * target}


def duty_reference(duty):
    """The corrector bench's search: binary from the top bit, CHOP inverted after each decision."""
    model = copy.copy(duty)
    code, step, chop = 0, 64, 0
    while step >= 1:
        trial = code + step
        model.seen = model.duty(trial)
        if not model.decide(chop) ^ chop:
            code = trial
        step //= 2
        chop ^= 1
    return code


# mean VCO frequency over blocks of 128 FDIV cycles, so the pump's ripple averages out
def spread_depth(periods, block=128):
    if not periods or len(periods) < 4 * block:
        return None
    means = []
    for first in range(0, len(periods) - block, block):
        start, end = periods[first][0], periods[first + block][0]
        cycles = sum(target for _, target in periods[first + 1:first + block + 1])
        means.append(cycles / (end - start))
    return round((1 - min(means) / max(means)) * 100, 3)
