from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import behav, fit, measure, spice
from .behav import MODES, PRESET_OFFSET, T_REF, close_times, mean_division, pump_fit, read_samples, reference_start

# Closes from the clear's release at FDIV phases spread over the reference period, with the band
# error of the preset either side. The excursion that decides a close is over within about 1 us.
CLOSE_PHASES = 10
CLOSE_TIME = 2.5e-6
CLOSE_TAIL = 16
# A close has settled once its error stays within 50 ps, under 1 % of the period and far inside the
# lock detector's width threshold. The last 20 ps take about another microsecond at ss.
CLOSE_BAND = 50e-12
# The loop's slowest pole, about 0.5 us at every corner, bounds how slowly a close may still decay.
# Three tail means that shrink more slowly than that are ringing, not one mode, and Aitken's step
# would throw the end value far off, so the ratio is capped at this pole's.
SLOWEST_POLE = 0.5e-6

# The logic aligns FDIV before it closes: clk_ref taken at each FDIV edge gives the side, and each
# step is one divider period of P = 5 or 7, a Q period, followed by ALIGN_WAIT periods. The release
# follows the crossing by the wait, two synchroniser stages, the enable and half a period.
ALIGN_STEPS = 7
ALIGN_WAIT = 5
ALIGN_LOOK = 2 + ALIGN_WAIT + 1
ALIGN_RELEASE = ALIGN_WAIT - 1 + 2 + 1 + 0.5


def wrapped(lag):
    return (lag + T_REF / 2) % T_REF - T_REF / 2


def aligned_lag(lag, step, drift):
    """FDIV's lag behind REF at the clear's release, as the logic's alignment leaves it.

    lag is the lag when the alignment starts, step the Q period and drift the lag gained each
    divider period by the preset VCO's frequency error.
    """
    lag = wrapped(lag + ALIGN_LOOK * drift)
    late = lag >= 0
    for _ in range(ALIGN_STEPS):
        lag = wrapped(lag + (-step if late else step) + (ALIGN_WAIT + 1) * drift)
        if (lag >= 0) != late:
            break
    return wrapped(lag + ALIGN_RELEASE * drift)


# verdicts of a close

def matched_errors(fdiv_edges, ref_start, release):
    """FDIV edge less reference edge, the k-th divider edge after the release against ref_start + k periods.

    That is the pairing the detector starts from. It holds while every error stays within a period.
    """
    edges = np.asarray(fdiv_edges, dtype=float)
    edges = edges[edges > release]
    if len(edges) < 2 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"{len(edges)} rising divider edges after the release")
    if not -T_REF < edges[0] - ref_start < T_REF:
        raise measure.MeasureError(f"first divider edge {(edges[0] - ref_start) * 1e9:.3f} ns from the first "
                                   "reference edge, a period or more")
    ref_edges = ref_start + T_REF * np.arange(len(edges))
    return ref_edges, edges - ref_edges


def detector_start(times, up, down, release, level):
    """The instant after which the first divider edge is the first one the detector compares.

    That is a quarter period before the first rise of UP or DN after the release, or the release
    itself if later, so a divider edge that the clear's release still swallowed is left out.
    """
    rises = [measure.crossings(times, wave, level) for wave in (up, down)]
    rises = [edges[edges > release] for edges in rises]
    if not len(rises[0]) and not len(rises[1]):
        raise measure.MeasureError("neither UP nor DN rises after the release")
    first = min(edges[0] for edges in rises if len(edges))
    return float(max(release, first - T_REF / 4))


def swallowed_edges(times, up, down, ref_edges, fdiv_edges, level):
    """Reference edges that find UP already high and divider edges that find DN high.

    The detector drops each such edge, so every one is a cycle slip.
    """
    times, up, down = (np.asarray(values, dtype=float) for values in (times, up, down))
    if times.ndim != 1 or up.shape != times.shape or down.shape != times.shape or len(times) < 2:
        raise measure.MeasureError("UP, DN and time must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise measure.MeasureError("a time, UP or DN value is not finite")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("time does not rise")
    inside = [np.asarray(edges, dtype=float) for edges in (ref_edges, fdiv_edges)]
    inside = [edges[(edges >= times[0]) & (edges <= times[-1])] for edges in inside]
    if not len(inside[0]) or not len(inside[1]):
        raise measure.MeasureError("no reference or divider edge inside the waveform")
    return int(np.sum(np.interp(inside[0], times, up) > level) + np.sum(np.interp(inside[1], times, down) > level))


def window_excursion(times, vtune, start, low, high):
    """Lowest and highest VTUNE from start on, and 1 when both lie inside low to high."""
    times, vtune = np.asarray(times, dtype=float), np.asarray(vtune, dtype=float)
    if times.shape != vtune.shape or not np.all(np.isfinite(vtune)):
        raise measure.MeasureError("VTUNE and time differ in length or hold a value that is not finite")
    after = vtune[times >= start]
    if len(after) < 2:
        raise measure.MeasureError(f"fewer than two VTUNE points after {start * 1e9:.3f} ns")
    lowest, highest = float(after.min()), float(after.max())
    return lowest, highest, int(low <= lowest and highest <= high)


def final_value(errors, tail):
    """The value that the last errors approach, by Aitken's extrapolation over the means of the last
    three runs of tail errors, with their ratio no slower than the loop's slowest pole, or the last
    mean where those do not decay steadily."""
    errors = np.asarray(errors, dtype=float)
    first, second, last = (float(np.mean(errors[len(errors) - k * tail:len(errors) - (k - 1) * tail or None]))
                           for k in (3, 2, 1))
    earlier, later = second - first, last - second
    if earlier == 0 or not 0 < later / earlier < 1:
        return last
    ratio = min(later / earlier, np.exp(-tail * T_REF / SLOWEST_POLE))
    return last + later * ratio / (1 - ratio)


def close_settle(ref_edges, errors, band=CLOSE_BAND, tail=CLOSE_TAIL):
    """First reference edge from which every error stays within band of the value they approach.

    The loop's last pole is slow beside a short run, so that value is extrapolated. settled is 0
    when the last tail errors are not all within the band.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3 * tail or len(ref_edges) != len(errors) or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{len(errors)} errors for {len(ref_edges)} edges, at least {3 * tail} needed")
    away = np.nonzero(np.abs(errors - final_value(errors, tail)) > band)[0]
    index = away[-1] + 1 if len(away) else 0
    settled = int(index <= len(errors) - tail)
    return float(ref_edges[min(index, len(errors) - 1)]), settled


# closes from the clear's release over the reference period

def close_phases(count=CLOSE_PHASES):
    """FDIV lags behind REF when the alignment starts, evenly over the period, and one either side
    of the falling REF edge, where the alignment's first look changes side."""
    even = -T_REF / 2 + (np.arange(count - 2) + 0.5) * T_REF / (count - 2)
    return [float(phase) for phase in np.concatenate((even, [T_REF / 2 - 20e-12, -T_REF / 2 + 20e-12]))]


def band_offsets(tuning, vdd):
    """Preset less lock VTUNE either side: the corner's own band error at mid-supply, or PRESET_OFFSET if larger.

    The search picks its band at the mid-supply preset, so the corner's lock VTUNE sets the band
    error that its close starts from.
    """
    vlock = fit.window_lock(tuning, mean_division(MODES["off"]) * fit.F_REF, vdd)
    offset = max(PRESET_OFFSET, abs(vdd / 2 - vlock))
    return +offset, -offset


def close_run(setup, corner, tuning, pump, delay, phase, offset, name):
    folder = Path(setup["folder"]) / f"close_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    mode = MODES["off"]
    vdd = corner["vdd"]
    vlock = fit.window_lock(tuning, mean_division(mode) * fit.F_REF, vdd)
    frequency = fit.tuning(tuning, vlock + offset)
    period = mean_division(mode) / frequency
    aligned = aligned_lag(phase, 4 / frequency, period - T_REF)
    ref_start = reference_start(aligned, period)
    enable, release = close_times(ref_start)

    if not behav.COUNTER.is_file():
        raise RuntimeError(f"no behavioural counter {behav.COUNTER}: build it first")
    deck = behav.settle_deck(setup["header"], setup["netlist"], corner, tuning, pump, delay, mode, vlock + offset,
                             ref_start, CLOSE_TIME)
    log = spice.run(deck, folder, "close")
    if "mismatched XSPICE/co-simulator" in log:
        raise RuntimeError(f"the counter did not load in {folder}")

    fdiv_edges = measure.crossings(*read_samples(folder / "fdiv.txt"), vdd / 2)
    times, reference, up, down = read_samples(folder / "edges.txt", 3)
    ref_edges, errors = matched_errors(fdiv_edges, ref_start, detector_start(times, up, down, release, 0.5))
    references = measure.crossings(times, reference, vdd / 2)
    slips = swallowed_edges(times, up, down, references[references > release], fdiv_edges[fdiv_edges > release], 0.5)
    lowest, highest, inside = window_excursion(*read_samples(folder / "vtune.txt"), enable,
                                               fit.WINDOW_EDGE, vdd - fit.WINDOW_EDGE)
    settled_at, settled = close_settle(ref_edges, errors)
    np.savetxt(folder / "phase_error.txt", np.column_stack((ref_edges, errors)))
    return {"phase_ns": phase * 1e9, "offset_mv": offset * 1e3, "aligned_ns": aligned * 1e9,
            "initial_err_ns": errors[0] * 1e9,
            "largest_err_ns": float(np.max(np.abs(errors))) * 1e9, "slipped": int(slips > 0),
            "vtune_min_v": lowest, "vtune_max_v": highest, "inside": inside,
            "settle_us": (settled_at - release) * 1e6, "settled": settled}


def close_line(run):
    return (f"close from {run['phase_ns']:+.3f} ns, preset {run['offset_mv']:+.0f} mV: aligned "
            f"{run['aligned_ns']:+.3f} ns, first error "
            f"{run['initial_err_ns']:+.3f} ns, slipped {run['slipped']}, VTUNE {run['vtune_min_v']:.3f} to "
            f"{run['vtune_max_v']:.3f} V inside {run['inside']}, settled {run['settled']} after {run['settle_us']:.2f} us")


def close_sweep(setup, fitted, pump_figures, delay):
    """Closes at every phase of close_phases with the preset either side of the lock VTUNE.

    close_failures counts the closes that slipped, left the window or did not settle in the run.
    """
    corner = {"name": setup["name"], "vdd": setup["vdd"], "temp": fitted["temp"]}
    pump = pump_fit(pump_figures, setup["vdd"])
    tuning = fitted["fits"]["off"]
    plan = [(phase, offset) for offset in band_offsets(tuning, setup["vdd"]) for phase in close_phases()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(close_run, setup, corner, tuning, pump, delay, phase, offset, f"{index:02d}")
                   for index, (phase, offset) in enumerate(plan)]
        runs = [future.result() for future in futures]
    lines = [close_line(run) for run in runs]
    (Path(setup["folder"]) / "closes.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)
    failed = [run for run in runs if run["slipped"] or not run["inside"] or not run["settled"]]
    return {"close_count": len(runs),
            "close_failures": len(failed),
            "close_slips": sum(run["slipped"] for run in runs),
            "close_outside": sum(1 - run["inside"] for run in runs),
            "close_unsettled": sum(1 - run["settled"] for run in runs),
            "close_settle_us_max": max(run["settle_us"] for run in runs),
            "close_vtune_min_v": min(run["vtune_min_v"] for run in runs),
            "close_vtune_max_v": max(run["vtune_max_v"] for run in runs),
            "close_err_ns_max": max(run["largest_err_ns"] for run in runs),
            "cpu_close_s": spice.cpu_seconds(lambda path: path.parent.name.startswith("close_"))}
