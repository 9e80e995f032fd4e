"""Edge times, cycle counts and phase-error sequences from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays by name.

    The scale (time, or a swept source) is the first column and must rise. Names match without
    regard to case, as ngspice prints some vectors in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = [title.lower() for title in lines[0].split()]
    if not header or any(_is_number(title) for title in header):
        raise MeasureError(f"{path}: first line is not a vector-name header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns where the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not rise")

    columns = {header[0]: data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between time points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time or value is not finite")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, value, level):
    """Start and width of every whole high pulse, from a rising crossing of level to the next falling one."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    ends = np.searchsorted(falls, rises)
    whole = ends < len(falls)
    return rises[whole], falls[ends[whole]] - rises[whole]


def counts_per_period(divider_edges, fast_edges):
    """Fast-clock edges in each divider period [edge k, edge k+1)."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if len(divider_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    if np.any(np.diff(divider_edges) <= 0) or np.any(np.diff(fast_edges) <= 0):
        raise MeasureError("edge times do not rise")
    return np.diff(np.searchsorted(fast_edges, divider_edges))


def phase_errors(reference_edges, divider_edges, start, count):
    """Divider edge less reference edge, for the first count reference edges from start.

    Each reference edge is paired with the nearest divider edge, which must lie within
    half a reference period of it; otherwise the loop has slipped and this raises.
    """
    reference = np.asarray(reference_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    reference = reference[reference >= start][:count]
    if len(reference) < count:
        raise MeasureError(f"only {len(reference)} reference edges after {start:g} s, {count} needed")
    if len(divider) == 0:
        raise MeasureError("no divider edges")

    period = np.median(np.diff(reference)) if count > 1 else math.inf
    nearest = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    before, after = divider[nearest - 1], divider[nearest]
    paired = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    if len(divider) == 1:
        paired = np.full_like(reference, divider[0])
    errors = paired - reference
    if np.any(np.abs(errors) > period / 2):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasureError(f"a divider edge lies {worst * 1e12:.0f} ps from its reference edge: not in lock")
    return errors


def drift_per_cycle(errors):
    """Least-squares slope of a phase-error sequence, per reference cycle."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasureError("drift needs two or more cycles")
    cycle = np.arange(len(errors))
    return np.polyfit(cycle, errors, 1)[0]


def window_mean(time, value, start, stop):
    """Time average of value over start to stop, by the trapezoid rule on the samples inside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    if not np.all(np.isfinite(value[inside])):
        raise MeasureError("a value in the window is not finite")
    return float(np.trapezoid(value[inside], time[inside]) / np.ptp(time[inside]))


def window_charge(time, current, start, stop):
    """Integral of current over start to stop, with the ends interpolated between samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and current must be equal one-dimensional arrays of two or more points")
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    if not np.all(np.isfinite(values)):
        raise MeasureError("a current in the window is not finite")
    return float(np.trapezoid(values, points))


def charge_null(offsets, charges):
    """Offset at which the net charge per cycle is nil, and the charge's slope, by a straight line.

    The line is fitted by least squares to two or more cycles at distinct offsets.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise MeasureError("the null needs equal lists of two or more offsets and charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    if np.ptp(offsets) <= 0:
        raise MeasureError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if abs(slope) * np.ptp(offsets) <= 1e-9 * np.max(np.abs(charges)):
        raise MeasureError("the charge does not change with the offset")
    return float(-intercept / slope), float(slope)


def high_spans(time, value, level):
    """Starts and ends of the spans where value is at or above level; an open span ends the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if value[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    if value[-1] >= level:
        falls = np.concatenate((falls, [time[-1]]))
    if len(rises) != len(falls):
        raise MeasureError("rises and falls do not pair")
    return rises, falls


def sampled_edges(spans, edges, setup, hold):
    """The clock edges at which a span is high from setup before the edge to hold after it."""
    starts, ends = (np.asarray(part, dtype=float) for part in spans)
    edges = np.asarray(edges, dtype=float)
    covered = [np.any((starts <= edge - setup) & (ends >= edge + hold)) for edge in edges]
    return edges[np.array(covered, dtype=bool)] if len(edges) else edges
