import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "profile.sv", ROOT / "rtl" / "mash.sv"]
FRAC_BITS = 24


def track(loop, divides, vtune=0.0, phase=0.0, reference_start=None, steps_per_cycle=64):
    """Divider edges and VTUNE of the charge-pump loop with a divide that changes every divider cycle.

    VTUNE is relative to the voltage that holds the VCO at loop.n / loop.tref. divides[k] VCO
    cycles end divider cycle k, phase is the count already made toward divides[0], and the
    reference edges fall at reference_start + k * tref. The filter starts with both capacitors
    at vtune. Returns the divider edges, the reference edges that the run reached, and VTUNE
    averaged over each of those reference cycles.
    """
    divides = np.asarray(divides, dtype=float)
    if divides.ndim != 1 or len(divides) < 2 or not np.all(divides > 0):
        raise ValueError("divides must be a sequence of positive counts")
    dt = loop.tref / steps_per_cycle
    f_lock = loop.n / loop.tref
    icp, r1, c1, c2, kvco = loop.icp, loop.r1, loop.c1, loop.c2, loop.kvco
    v1 = vtune
    time = 0.0
    up = down = False
    index = 0
    next_reference = loop.tref if reference_start is None else reference_start
    divider_edges, reference_edges, vtune_sums = [], [], []
    total = 0.0

    while index < len(divides):
        advance = (f_lock + kvco * vtune) * dt
        events = []
        if phase + advance >= divides[index]:
            events.append((time + dt * (divides[index] - phase) / advance, 0))
            phase += advance - divides[index]
            index += 1
        else:
            phase += advance
        if next_reference < time + dt:
            events.append((max(next_reference, time), 1))
            next_reference += loop.tref

        # detector and pump
        charge, moment = 0.0, time
        for when, source in sorted(events):
            charge += icp * (up - down) * (when - moment)
            moment = when
            if source == 0:
                divider_edges.append(when)
                down = True
            else:
                reference_edges.append(when)
                vtune_sums.append(total)
                up = True
            if up and down:
                up = down = False
        charge += icp * (up - down) * (time + dt - moment)

        # filter
        current = (vtune - v1) / r1
        vtune += (charge - dt * current) / c2
        v1 += dt * current / c1
        total += vtune * dt
        time += dt

    reference_edges = np.array(reference_edges)
    means = np.diff(np.array(vtune_sums)) / loop.tref
    return np.array(divider_edges), reference_edges, means


BENCH = """`timescale 1ns/1ps
module ssc_bench;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        spread_req = 1'b0;
    logic        spread;
    logic [23:0] frac;
    logic [1:0]  p;
    integer      cycles;
    integer      request;
    integer      release_at;
    integer      n;

    profile shape (.clk(clk), .rst_n(rst_n), .spread_req(spread_req), .spread(spread), .frac(frac));
    mash modulator (.clk(clk), .rst_n(rst_n), .spread(spread), .frac(frac), .p(p));

    always #3.75 clk = ~clk;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles missing");
        if (!$value$plusargs("request=%d", request)) $fatal(1, "request missing");
        if (!$value$plusargs("release=%d", release_at)) release_at = -1;
        #1 rst_n = 1'b0;
        #1 $display("reset %b %b %b", spread, frac, p);
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        for (n = 0; n < cycles; n = n + 1) begin
            if (n == request) spread_req = 1'b1;
            if (n == release_at) spread_req = 1'b0;
            @(posedge clk);
            #1 $display("cycle %b %b %b", spread, frac, p);
        end
        $finish;
    end
endmodule
"""


def build_profile(folder, sources=None):
    """Compiles the profile and mash with their bench into folder; a missing simulator fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog and vvp are needed for the spread profile")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "ssc_bench.sv"
    bench.write_text(BENCH)
    program = folder / "ssc_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), *map(str, sources or SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return program


def parse_profile(text, cycles):
    """(spread, frac, p) arrays of the bench's cycle lines, and the reset line's values."""
    reset, rows = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or "$finish" in line or line.startswith("VCD"):
            continue
        if words[0] not in ("reset", "cycle") or len(words) != 4:
            raise measure.MeasureError(f"profile line {number}: {line[:60]!r}")
        try:
            values = (int(words[1], 2), int(words[2], 2), int(words[3], 2))
        except ValueError:
            raise measure.MeasureError(f"profile line {number}: unknown bits in {line[:60]!r}") from None
        if len(words[2]) != FRAC_BITS or len(words[3]) != 2:
            raise measure.MeasureError(f"profile line {number}: wrong widths in {line[:60]!r}")
        if words[0] == "reset":
            reset = values
        else:
            rows.append(values)
    if reset is None:
        raise measure.MeasureError("the profile bench printed no reset line")
    if len(rows) != cycles:
        raise measure.MeasureError(f"the profile bench printed {len(rows)} cycles of {cycles}")
    spread, frac, p = (np.array(column) for column in zip(*rows))
    return {"reset": reset, "spread": spread, "frac": frac, "p": p}


def run_profile(program, cycles, request=4, release=None):
    arguments = [f"+cycles={cycles}", f"+request={request}"]
    if release is not None:
        arguments.append(f"+release={release}")
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise RuntimeError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_profile(result.stdout, cycles)


def turning_crossings(times, values, smoothing=1e-6):
    """Times at which values pass half-way between its extremes, one for each leg.

    The values are first smoothed over smoothing seconds. A leg counts once it reaches the
    quarter level beyond half-way, so ripple at the half-way level gives no extra crossing, and
    the last crossing of each leg is taken.
    """
    length = max(1, int(round(smoothing / np.median(np.diff(times)))))
    if 4 * length > len(values):
        raise measure.MeasureError("the record is shorter than four smoothing lengths")
    values = np.convolve(values, np.ones(length) / length, mode="valid")
    times = times[length // 2: length // 2 + len(values)]
    low, high = np.percentile(values, [1, 99])
    level = 0.5 * (low + high)
    zone = np.where(values < low + 0.25 * (high - low), -1, np.where(values > high - 0.25 * (high - low), 1, 0))
    marked = np.nonzero(zone)[0]
    if len(marked) == 0:
        raise measure.MeasureError("the frequency has no legs")
    changes = marked[1:][np.diff(zone[marked]) != 0]
    edges = []
    for index in changes:
        kind = "rise" if zone[index] > 0 else "fall"
        found = measure.crossings(times[: index + 1], values[: index + 1], level, kind)
        edges.append(found[-1])
    return np.array(edges)


def leg_lines(times, values, turns):
    """Slope and intercept of a straight line through the middle four fifths of each leg."""
    lines = []
    for start, stop in zip(turns[:-1], turns[1:]):
        inside = (times > start + 0.1 * (stop - start)) & (times < stop - 0.1 * (stop - start))
        if np.count_nonzero(inside) < 8:
            raise measure.MeasureError("a leg holds too few points for its line")
        lines.append(np.polyfit(times[inside], values[inside], 1))
    return lines


def meeting_points(lines):
    """Time and value where each pair of consecutive legs meets."""
    points = []
    for (slope, intercept), (next_slope, next_intercept) in zip(lines[:-1], lines[1:]):
        if slope * next_slope >= 0:
            raise measure.MeasureError("two consecutive legs do not turn")
        meet = (next_intercept - intercept) / (slope - next_slope)
        points.append((meet, intercept + slope * meet, slope > 0))
    return points


def depth_and_rate(times, frequency):
    """Depth (% of the top) and rate (Hz) of a triangle spread from the VCO frequency against time.

    Straight lines are fitted to the middle four fifths of each leg, and the turns are where
    consecutive lines meet, so neither the MASH's ripple nor the rounding of the turns biases
    the figures. The legs are first bounded half-way between crossings of the half-way level and
    then, in a second pass, by the turns that the first pass found. The record must hold five
    turns, two whole periods.
    """
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if times.ndim != 1 or times.shape != frequency.shape or len(times) < 16:
        raise measure.MeasureError("times and frequency must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequency))) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("times must rise and every value must be finite")

    edges = turning_crossings(times, frequency)
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} half-way crossings, too few for two periods")
    middles = 0.5 * (edges[:-1] + edges[1:])
    turns = np.concatenate(([max(times[0], edges[0] - (middles[0] - edges[0]))], middles,
                            [min(times[-1], edges[-1] + (edges[-1] - middles[-1]))]))
    for _ in range(2):
        points = meeting_points(leg_lines(times, frequency, turns))
        turns = np.concatenate(([turns[0]], [meet for meet, _, _ in points], [turns[-1]]))

    if len(points) < 5:
        raise measure.MeasureError(f"{len(points)} turns, two whole periods need 5")
    tops = [value for _, value, top in points if top]
    bottoms = [value for _, value, top in points if not top]
    count = (len(points) - 1) // 2 * 2
    period = 2 * (points[count][0] - points[0][0]) / count
    top, bottom = float(np.mean(tops)), float(np.mean(bottoms))
    return 100 * (top - bottom) / top, 1 / period


# spread asked for a few cycles after reset, then three periods of 4160 FDIV cycles
REQUEST = 4
CYCLES = REQUEST + 3 * 4160 + 200


def spread(setup, fitted, loop, div47):
    """Spread depth and rate of the RTL profile and MASH run through the loop model.

    The division sequence comes from the RTL in Icarus, built in the corner's folder, and the
    loop model turns it into the VCO frequency of each reference cycle. A divider that miscounts
    a modulus change at this corner (div47's count_errors) fails the depth.
    """
    if "count_errors" not in div47:
        raise measure.MeasureError("the div47 figures hold no count_errors")
    folder = Path(setup["folder"]) / "ssc"
    program = build_profile(folder)
    profile = run_profile(program, CYCLES, request=REQUEST)
    if not np.any(profile["spread"]):
        raise measure.MeasureError("the profile never switched spread on")

    divides = 4 * (4 + profile["p"])
    _, reference_edges, vtune = track(loop, divides)
    times = reference_edges[:-1] + loop.tref / 2
    frequency = loop.n / loop.tref + loop.kvco * vtune
    depth, rate = depth_and_rate(times, frequency)
    np.savetxt(folder / "ssc_frequency.txt", np.column_stack((times, frequency)),
               header="time_s vco_hz, generated by model/ssc.py from the RTL profile through the loop model")

    errors = int(div47["count_errors"])
    return {
        "ssc_depth_pct": 0.0 if errors else depth,
        "ssc_depth_loop_pct": depth,
        "ssc_rate_khz": rate / 1e3,
        "ssc_divider_errors": errors,
        "ssc_vtune_low_v": fitted["vtune"] + float(vtune.min()),
        "ssc_vtune_high_v": fitted["vtune"] + float(vtune.max()),
    }
