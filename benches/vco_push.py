#!/usr/bin/env python3
import copy
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import measure, running, shared, spice  # noqa: E402
import vco  # noqa: E402

STEP = 20e-3
EDGE = 1e-9
STEP_AT = 10e-9
WINDOW = (50e-9, 200e-9)
SUPPLY_RANGE = (1.14, 1.26)
F_LOW = vco.F_SPREAD[0]
STOP = STEP_AT + WINDOW[1] + 0.5e-9
# only the averaging window and a nanosecond before it are written out
SAVE_FROM = STEP_AT + WINDOW[0] - 1e-9
TRACES = ["vd", "v(vdd)"]
SOURCES = ("benches/vco_push.py",) + vco.OWN_SOURCES


# measurements

def step_directions(vdd, step=STEP, limits=SUPPLY_RANGE):
    """Signed supply steps from vdd that stay inside the limits, the rise first."""
    steps = [sign * step for sign in (1, -1) if limits[0] - 1e-9 <= vdd + sign * step <= limits[1] + 1e-9]
    if not steps:
        raise ValueError(f"no step of {step * 1e3:.0f} mV from {vdd} V stays inside {limits}")
    return steps


def direction(step):
    return "up" if step > 0 else "down" if step < 0 else "none"


def vtune_at(points, target):
    """VTUNE at which (vtune, frequency) points reach the target, linear between neighbours."""
    points = sorted((float(vtune), float(frequency)) for vtune, frequency in points)
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError(f"the curve needs two or more finite points: {points}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 != f1 and min(f0, f1) <= target <= max(f0, f1):
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise ValueError(f"the curve does not reach {target / 1e9:.4f} GHz")


def window_reading(wave, start, stop):
    """Mean frequency of the tank and mean supply at the cell over start to stop."""
    time = wave["time"]
    if time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"the record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    rises = measure.crossings(time, wave["vd"], 0.0, "rise")
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < 2:
        raise measure.MeasureError(f"{len(inside)} rising crossings between {start:g} and {stop:g} s")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return frequency, measure.window_mean(time, wave["v(vdd)"], start, stop)


def step_reading(wave):
    return window_reading(wave, STEP_AT + WINDOW[0], STEP_AT + WINDOW[1])


def fast_slope(base, stepped, step):
    """Frequency change per volt that the supply at the cell moved, from the (frequency, supply)
    readings of a run without the step and one with it."""
    values = [*base, *stepped]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a reading is not a number: {values}")
    change = stepped[1] - base[1]
    if change * step <= 0 or abs(change) < abs(step) / 4:
        raise ValueError(f"the supply at the cell moved {change * 1e3:+.3f} mV for a step of {step * 1e3:+.0f} mV")
    return (stepped[0] - base[0]) / change


def fast_figure(slopes):
    """The slope of largest magnitude, with its sign."""
    return vco.largest_magnitude(list(slopes.values()))


# decks

def supply_line(vdd, step):
    return f"vdd vdd 0 pwl(0 {vdd} {STEP_AT:.4e} {vdd} {STEP_AT + EDGE:.4e} {vdd + step:.4f})"


# EN and the bank's high bits follow the step (vco.fixture's supply), because the logic that
# drives them shares the supply. With them held at their levels, tt read -92 against -103 MHz/V.


def step_deck(bench, name, start, nodes, band, vtune, step):
    state = bench.own
    fixture = vco.fixture(state.vdd, band, vtune, hold=False, supply=supply_line(state.vdd, step))
    body = fixture + "\n\n" + vco.start_lines(start, nodes)
    control = f"""option temp = {state.temp}
tran {vco.T_STEP:.4e} {STOP:.4e} {SAVE_FROM:.4e} {vco.T_STEP:.4e}
set wr_singlescale
set wr_vecnames
let vd = v(outp) - v(outn)
wrdata {name}.txt {' '.join(TRACES)}"""
    return vco.deck(bench.setup, f"supply step {name}", body, control)


def read_step(path):
    return step_reading(measure.read_wrdata(path, TRACES))


def run_step(bench, name, start, nodes, band, vtune, step):
    bench.run(name, step_deck(bench, name, start, nodes, band, vtune, step))
    return read_step(bench.folder / f"{name}.txt")


# The own state was settled with the start-up bypass held. Its timer and the logic behind it are
# left to the operating point, which puts them at their released levels, and every other node
# starts at its held running value.
def released_nodes(bench, band, vtune):
    """Nodes that the operating point moves by more than half the supply when the bypass releases."""
    if not bench.hold:
        return set()
    free = copy.copy(bench)
    free.hold = False
    held = bench.operating_point("vco_push_op_held", bench.own, band, vtune)
    released = free.operating_point("vco_push_op_free", bench.own, band, vtune)
    moved = {node for node in held if abs(released[node] - held[node]) > bench.own.vdd / 2}
    if f"xvco.{running.TIMER}" not in moved:
        raise spice.SimulationError("the timer is at the same level with the bypass held and released")
    return moved


def measure_steps(bench):
    own = vco.shared_own_state(bench)
    figures = vco.own_figures(bench, own)
    centre = own["centre"]
    curve = [(vtune, frequency) for (band, vtune), frequency in own["readings"].items() if band == centre]
    points = {"lock": figures["vtune_lock_v"], "low": vtune_at(curve, F_LOW)}
    released = released_nodes(bench, centre, points["lock"])
    nodes = [node for node in bench.started if node not in released]
    steps = step_directions(bench.own.vdd)

    jobs = {(point, step): (lambda vtune=vtune, step=step, name=f"vco_push_{point}_{direction(step)}":
                            run_step(bench, name, own["start"], nodes, centre, vtune, step))
            for point, vtune in points.items() for step in [0.0] + steps}
    done = vco.pool_map(jobs)

    slopes = {f"{point}_{direction(step)}": fast_slope(done[point, 0.0], done[point, step], step)
              for point in points for step in steps}
    result = {"pushing_fast_mhz_per_v": fast_figure(slopes) / 1e6, "push_band": centre}
    for point, vtune in points.items():
        result[f"push_{point}_vtune_v"] = vtune
        result[f"push_{point}_ghz"] = done[point, 0.0][0] / 1e9
        for step in steps:
            label = f"{point}_{direction(step)}"
            result[f"push_{label}_mhz_per_v"] = slopes[label] / 1e6
            result[f"push_{label}_dvdd_mv"] = (done[point, step][1] - done[point, 0.0][1]) * 1e3
    folder = bench.folder.resolve()
    result["push_steps_cpu_s"] = spice.cpu_seconds(lambda path: path.parent == folder and path.name.startswith("vco_push"))
    return result


# The model bench takes the same figure for its supply-noise term, so the first bench to reach a
# corner makes it for both.
def shared_steps(bench):
    def cells():
        return [shared.cell_text(Path(bench.setup["netlist"]).read_text(), vco.OWN_CELLS)]

    return shared.once(bench.setup, "vco_push", cells, SOURCES, lambda: measure_steps(bench))


def fast_pushing(setup):
    """Frequency change per volt of a fast supply step at the corner, the largest in magnitude (Hz/V)."""
    return shared_steps(vco.Bench(setup))["pushing_fast_mhz_per_v"] * 1e6


def main():
    setup = spice.command_setup("vco_push")
    bench = vco.Bench(setup)
    figures = dict(shared_steps(bench))
    folder = bench.folder.resolve()
    figures["cpu_s"] = spice.cpu_seconds(lambda path: path.parent == folder and path.name.startswith("vco"))
    # a figure that is not a number is left out, so that its row fails as missing
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {float(value):.6g}", flush=True)


if __name__ == "__main__":
    main()
