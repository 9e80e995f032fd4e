#!/usr/bin/env python3
import importlib
import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import behav, closes, fit, measure, running, shared, spice  # noqa: E402
from model.loop import Loop, fit_gain, gain_error_pct, lock_checks, simulate  # noqa: E402
from model.running import TANK, TIMER, ic_lines, netlist_cells, running_state, tank_start  # noqa: E402

T_REF = 7.5e-9
N_TOTAL = 24
F_VCO = N_TOTAL / T_REF
T_MAX = fit.T_STEP
EDGE = 50e-12
START_NS = 10.0
OPEN_CYCLES = 2
CALIBRATION_RUNS = 5
PERIOD_TOLERANCE = 0.5e-12
JUMP_WINDOW = (6e-9, 10e-9)
JUMP_TOLERANCE = 0.3e-3
PREROLL_CYCLES = 2
CLOSED_CYCLES = 20
SETTLE_CELLS = ("bias", "vco", "cp", "dcc_trim", "dcc_det")
PHASE_STEP = 200e-12
FREQ_STEP = 1e-3
# probe: VTUNE held, the pump's charge at two offsets about the estimate, then REF moved for WIDE
PROBE_SPAN = 40e-12
PROBE_CYCLES = (0, 1)
WIDE_CYCLE = 2
WIDE_STEP = 2.5e-9
# the synchroniser's first flop, with margin over a kit flip-flop's setup and hold
SETUP = 0.2e-9
HOLD = 0.1e-9
BLOCK_BENCHES = {"vco": "benches/vco.py", "div4": "benches/div4.sp", "div47": "benches/div47.sp"}
PUSH_BENCH = "benches/vco_push.py"
# the divide-by-four's delay only places the behavioural settle's phase
MODE_BENCHES = {"model": ("vco", "div47"), "loop": ("vco", "div4", "div47")}
MODES = ("model", "loop")
DELAY_ONLY = (".param delay_only=0", ".param delay_only=1")
# The sequencer waits 267 reference cycles after EN whatever the start, and the vco_start row
# holds the bias and VCO start under 2 us at every corner, so the plant starts the VCO at that
# bound instead of running the start deck again.
START_BOUND_NS = 2000.0
# The closes from the clear's release cost about 5 CPU-s each and run where the VTUNE window is narrowest.
CLOSE_CORNERS = ("ss",)


def corner():
    return spice.command_setup("loop")


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, int, float, np.integer, np.floating)):
            print(f"{name} = {float(value):.6g}", flush=True)


# block benches and fit

def script(path):
    spec = importlib.util.spec_from_file_location(path.stem + "_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The loop and model benches see the same netlist, so a deck that both run is run once a corner.
def shared_deck(setup, deck, name, text=None):
    text = (ROOT / deck).read_text() if text is None else text

    def inputs():
        return [shared.circuit_text(Path(setup["netlist"]).read_text()), text]

    def make():
        return spice.read_figures(spice.run(spice.bench_text(setup, text), setup["folder"], name))

    return shared.once(setup, name, inputs, ("model/spice.py",), make)


# The loop takes only the divide-by-four's delay, which the deck's first run gives.
def delay_deck():
    text = (ROOT / BLOCK_BENCHES["div4"]).read_text()
    if DELAY_ONLY[0] not in text.splitlines():
        raise RuntimeError(f"{BLOCK_BENCHES['div4']} has no line {DELAY_ONLY[0]!r}")
    return text.replace(DELAY_ONLY[0], DELAY_ONLY[1], 1)


# The vco bench is a script: here it settles only the corner's own state, which is all the fit reads.
def block_bench(setup, block):
    path = ROOT / BLOCK_BENCHES[block]
    if path.suffix == ".py":
        return script(path).measure_corner(setup, complete=False)
    if block == "div4":
        return shared_deck(setup, BLOCK_BENCHES[block], "div4_delay", delay_deck())
    return shared_deck(setup, BLOCK_BENCHES[block], block)


def is_block_run(block):
    return lambda path: path.name == block or path.name.startswith(f"{block}_")


def block_benches(setup, blocks):
    with ThreadPoolExecutor(max_workers=len(blocks)) as pool:
        runs = {block: pool.submit(block_bench, setup, block) for block in blocks}
        benches = {block: run.result() for block, run in runs.items()}
    report({f"cpu_{block}_s": spice.cpu_seconds(is_block_run(block)) for block in blocks})
    return benches, fit.read_points(Path(setup["folder"]) / "vco_points.txt")


# The detector's gain at lock is the pump measurement's charge slope around the null, about
# 1.22 times the static pump current, which the transistors' frequency step follows.
def loop_model(pump, fitted, slope):
    """Detector gain (A), filter from the pump measurement, VTUNE load and gain from the fit."""
    missing = [name for name in ("r1_kohm", "c1_pf", "c2_pf") if name not in pump]
    if missing:
        raise RuntimeError(f"the pump measurement gave no {' '.join(missing)}")
    if not slope > 0:
        raise RuntimeError(f"the detector gain {slope} A is not positive")
    tuning = fitted["fits"]["off"]
    return Loop(icp=slope, r1=pump["r1_kohm"] * 1e3, c1=pump["c1_pf"] * 1e-12,
                c2=pump["c2_pf"] * 1e-12 + tuning["cvtune"], kvco=tuning["kvco"], n=N_TOTAL, tref=T_REF)


def detector_gain(spur, pump, vtune, vdd):
    """The pump measurement's charge slope, interpolated to the locked VTUNE."""
    slopes = spur.charge_slopes(pump)
    levels = [fit.WINDOW_EDGE, vdd / 2, vdd - fit.WINDOW_EDGE]
    return float(np.interp(vtune, levels, [slopes[point] for point in ("low", "mid", "high")]))


def model_figures(loop):
    return {"bw_mhz": loop.bandwidth() / 1e6, "pm_deg": loop.phase_margin()}


def fit_text(tuning):
    return json.dumps(tuning, sort_keys=True, default=lambda value: np.asarray(value).tolist())


def pump_measure(setup, spur, tuning):
    """The pump measurement, made once a corner between the loop and model benches."""
    def inputs():
        circuit = shared.circuit_text(Path(setup["netlist"]).read_text())
        return [circuit, (ROOT / spur.DECK).read_text(), fit_text(tuning)]

    sources = ("model/spur.py", "model/fit.py", "model/measure.py", "model/spice.py")
    return shared.once(setup, "pump", inputs, sources, lambda: spur.measure(setup, tuning))


def project_module(name):
    """One of the model's parts that other blocks provide; a missing one stops the bench."""
    return importlib.import_module(f"model.{name}")


# transistor deck

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# Each ramp is centred on its edge time, so that the clock crosses half the supply there.
def clock_points(edges, vdd, stop):
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - EDGE / 2
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + EDGE), 0.0))
    return points


# The divider runs from the tank's start, and an FDIV edge ahead of the first REF edge would hold
# DN for most of a cycle and raise WIDE for the next 15 to 23 ns. The clear is held until a
# quarter period before the first REF edge, as the logic holds it until the loop closes.
def clear_points(edges, vdd, stop):
    if not len(edges):
        return [(0.0, 0.0), (stop, 0.0)]
    release = edges[0] - T_REF / 4
    return [(0.0, vdd), (release, vdd), (release + EDGE, 0.0), (max(stop, release + 2 * EDGE), 0.0)]


def band_pins(band):
    return " ".join("VDD" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))


TRACES = ["v(ref)", "v(fdiv)", "v(xtop.vcoclk)", "v(vt)", "v(xtop.xlf.vz)", "v(xtop.up)", "v(xtop.dn)", "v(wide)", "i(vdd)"]
# the probe holds VTUNE with a source, whose current is the pump's
HELD_TRACES = ["i(vhold)"]


def slow_nodes(cells, cell="snapspread", path="xtop"):
    """Internal nodes of the settle cells under the top instance, by hierarchical name."""
    return running.internal_nodes(cells, cell, path, SETTLE_CELLS)


# The slow nodes of the tank's bias (VB behind 10 pF, the regulator's X, the tail gate filter)
# take 350 to 450 ns to settle after start-up. The vco bench has settled them at the corner, on
# the chosen band at mid-window, and at tt they lay within 0.1 mV of a 450 ns run of the
# oscillator and its bias at the loop's VTUNE, so the calibration starts from that state.
def warm_start(setup, nodes):
    """The vco and bias cell's running state that the vco bench left in the folder, named as in the loop deck."""
    state = running.read_state(Path(setup["folder"]) / running.STATE_FILE)
    # the timer starts at its operating point, where the bypass has released
    state.pop(f"xvco.{TIMER}", None)
    named = {node if node in TANK + ["amplitude"] else f"xtop.{node}": value for node, value in state.items()}
    started = {node: value for node, value in named.items() if node in nodes or node == "amplitude"}
    if not any(node.startswith("xtop.xvco.") for node in started):
        raise RuntimeError("the vco bench's running state holds no node of the loop's vco")
    return started


def transistor_deck(setup, name, vtune, jump, band, reference_edges, close_at, stop, start, nodes=(), held=False):
    vdd = setup["vdd"]
    cpen = [(0.0, 0.0), (stop, 0.0)] if close_at is None else [(0.0, 0.0), (close_at, 0.0), (close_at + EDGE, vdd), (stop, vdd)]
    clear = clear_points(reference_edges, vdd, stop)
    if held:
        hold = f"* VTUNE held at C1\nVhold vt 0 {vtune:.6f}"
        start_vt = ""
    else:
        hold = ""
        start_vt = f"v(vt)={vtune - jump:.6f} "
    traces = TRACES + (HELD_TRACES if held else []) + [f"v({node})" for node in nodes]
    return f"""* transistor loop {name}
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/div47.sp
.include {ROOT}/cells/dcc.sp
.include {ROOT}/cells/snapspread.sp
Vdd VDD 0 {vdd}

* reference, 50 ohm source
Vref refsrc 0 {pwl(clock_points(reference_edges, vdd, stop))}
Rref refsrc ref 50

* logic outputs: pump enable, detector clear, spread off (P = 6), middle trim code
Vcpen cpensrc 0 {pwl(cpen)}
Rcpen cpensrc cpen 200
Vclr clrsrc 0 {pwl(clear)}
Rclr clrsrc clr 200
xtop VDD 0 VDD ref {band_pins(band)} VDD 0 cpen clr 0 0
+ VDD 0 0 0 0 0 0 0 0 outp outn ck ckb d wide fdiv vt snapspread
xcoil outp outn 0 coil
{hold}

* VTUNE starts below C1 by the step that the tank's start-up puts on it
.ic {start_vt}v(xtop.xlf.vz)={vtune:.6f} {tank_start(start, vdd)}

* slow nodes at their running values
{ic_lines(start)}

* the whole loop's operating point fails gmin and source stepping without a shunt; 1 Gohm loads no node
.options method=trap rshunt=1e9
.tran 1p {stop:.6e} 0 {T_MAX:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {' '.join(traces)}
.endc
.end
"""


def transistor_run(setup, name, nodes=(), held=False, **deck):
    spice.run(transistor_deck(setup, name, nodes=nodes, held=held, **deck), setup["folder"], name)
    traces = TRACES + (HELD_TRACES if held else []) + [f"v({node})" for node in nodes]
    wave = measure.read_wrdata(setup["folder"] / f"{name}.txt", traces)
    half = setup["vdd"] / 2
    return {
        "running": running_state(wave, nodes) if nodes else {},
        "time": wave["time"],
        "ref": measure.crossings(wave["time"], wave["v(ref)"], half),
        "fdiv": measure.crossings(wave["time"], wave["v(fdiv)"], half),
        "vco": measure.crossings(wave["time"], wave["v(xtop.vcoclk)"], half),
        "vt": wave["v(vt)"],
        "vz": wave["v(xtop.xlf.vz)"],
        "up": measure.pulse_widths(wave["time"], wave["v(xtop.up)"], half),
        "dn": measure.pulse_widths(wave["time"], wave["v(xtop.dn)"], half),
        "wide": wave["v(wide)"],
        "idd": wave["i(vdd)"],
        "hold": wave["i(vhold)"] if held else None,
    }


# The tank's start-up lifts VTUNE by a few mV in its first 6 ns while C1 holds, and the two
# then share charge through R1 for about 60 ns, which a closed run would read as a frequency
# step. Each open run measures that lift so that the next starts VTUNE below C1 by it.
def calibrate(setup, band, vtune, kvco, start, nodes):
    """VTUNE and its start-up lift that put the open loop's FDIV on the reference period.

    Every run after the first has REF on the previous run's FDIV edges, for the detector's skew,
    and starts the slow nodes where the previous run left them. The last run's start is returned
    for the closed runs, which must retrace it up to their pre-roll.
    """
    stop = START_NS * 1e-9 + (OPEN_CYCLES + 1.2) * T_REF
    jump = 0.0
    reference = []
    previous = None
    for attempt in range(CALIBRATION_RUNS):
        run = transistor_run(setup, f"open{attempt}", nodes=nodes, vtune=vtune, jump=jump, band=band,
                             reference_edges=reference, close_at=None, stop=stop, start=start)
        edges = run["fdiv"][run["fdiv"] > START_NS * 1e-9]
        if len(edges) < OPEN_CYCLES + 1:
            raise RuntimeError(f"open run {attempt}: FDIV has {len(edges)} edges after start-up")
        period = (edges[OPEN_CYCLES] - edges[0]) / OPEN_CYCLES
        left = measure.window_mean(run["time"], run["vt"] - run["vz"], *JUMP_WINDOW)
        if reference and abs(period - T_REF) < PERIOD_TOLERANCE and abs(left) < JUMP_TOLERANCE:
            moved = max(abs(value - start[node]) for node, value in run["running"].items()
                        if node.startswith("xtop.xvco.") and node in start)
            return vtune, jump, edges, detector_skew(run), attempt + 1, start, moved
        seen = measure.window_mean(run["time"], run["vt"], edges[0], edges[OPEN_CYCLES])
        frequency = N_TOTAL / period
        vtune = seen + (F_VCO - frequency) / secant_gain(previous, (seen, frequency), kvco)
        previous = (seen, frequency)
        jump += left
        reference = list(edges[: OPEN_CYCLES + 1])
        start = {**start, **run["running"]}
    raise RuntimeError(f"FDIV period {period * 1e12:.1f} ps and VTUNE {left * 1e3:.2f} mV off C1 "
                       f"after {CALIBRATION_RUNS} open runs")


# The fit's KVCO can be 20 % off the whole loop's, so from the second run on the gain is taken
# from the last two runs where they lie far enough apart and near the fit's.
def secant_gain(previous, latest, kvco):
    if previous is None or abs(latest[0] - previous[0]) < 1e-3:
        return kvco
    gain = (latest[1] - previous[1]) / (latest[0] - previous[0])
    return gain if 0.5 * kvco < gain < 2 * kvco else kvco


def detector_skew(run):
    """UP width less DN width less FDIV's delay behind REF, the mean over an open run's cycles."""
    skews = []
    for edge in run["ref"]:
        up = run["up"][1][np.abs(run["up"][0] - edge) < T_REF / 2]
        down = run["dn"][1][np.abs(run["dn"][0] - edge) < T_REF / 2]
        divider = run["fdiv"][np.abs(run["fdiv"] - edge) < T_REF / 2]
        if len(up) == len(down) == len(divider) == 1:
            skews.append(up[0] - down[0] - (divider[0] - edge))
    if not skews:
        raise measure.MeasureError("no whole UP and DN pulse pair in the open run")
    return float(np.mean(skews))


def reference_plan(first_edge, offset):
    """Reference edges of the three closed runs, placed so that FDIV trails each by the static offset."""
    count = PREROLL_CYCLES + CLOSED_CYCLES
    index = np.arange(count)
    plain = first_edge - offset + index * T_REF
    after = index >= PREROLL_CYCLES
    last_plain = plain[PREROLL_CYCLES - 1]
    return {
        "none": plain,
        "phase": np.where(after, plain + PHASE_STEP, plain),
        "frequency": np.where(after, last_plain + (index - PREROLL_CYCLES + 1) * T_REF / (1 + FREQ_STEP), plain),
    }


def closed_runs(setup, band, vtune, jump, first_edge, offset, start):
    plan = reference_plan(first_edge, offset)
    close_at = plan["none"][PREROLL_CYCLES - 1] + T_REF / 2
    stop = max(edges[-1] for edges in plan.values()) + T_REF / 2
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        futures = {kind: pool.submit(transistor_run, setup, f"closed_{kind}", vtune=vtune, jump=jump, band=band,
                                     reference_edges=list(edges), close_at=close_at, stop=stop, start=start)
                   for kind, edges in plan.items()}
        return {kind: future.result() for kind, future in futures.items()}, close_at


def last_period_mean(run):
    """Mean VTUNE over the last reference period of a closed run."""
    end = run["ref"][-1]
    return measure.window_mean(run["time"], run["vt"], end - T_REF, end)


def judge(runs, close_at, vdd, loop):
    quiet = runs["none"]
    start = close_at - T_REF / 2
    preroll = measure.phase_errors(quiet["ref"], quiet["fdiv"], start - PREROLL_CYCLES * T_REF, PREROLL_CYCLES)
    drift = measure.drift_per_cycle(preroll)

    errors = {kind: measure.phase_errors(run["ref"], run["fdiv"], close_at, CLOSED_CYCLES) for kind, run in runs.items()}
    step = {kind: errors[kind] - errors["none"] for kind in ("phase", "frequency")}
    counts = np.concatenate([measure.counts_per_period(run["fdiv"][run["fdiv"] > start], run["vco"])
                             for run in runs.values()])

    phase_model, _ = simulate(loop, "phase", PHASE_STEP, CLOSED_CYCLES)
    _, vt_model = simulate(loop, "frequency", FREQ_STEP, CLOSED_CYCLES)
    vt_shift = last_period_mean(runs["frequency"]) - last_period_mean(quiet)
    checks = lock_checks(counts, errors["none"], step["phase"], phase_model, PHASE_STEP,
                         vt_shift, vt_model, drift, N_TOTAL)

    power = -vdd * measure.window_mean(quiet["time"], quiet["idd"], close_at, quiet["time"][-1])
    wide = max(float(np.max(run["wide"][run["time"] >= close_at])) for run in runs.values())

    figures = {
        "preroll_drift_ps": drift * 1e12,
        "tx_counts_min": int(counts.min()),
        "tx_counts_max": int(counts.max()),
        "tx_quiet_first_ps": errors["none"][0] * 1e12,
        "tx_quiet_span_ps": np.ptp(errors["none"]) * 1e12,
        "tx_phase_err_last_ps": step["phase"][-1] * 1e12,
        "model_phase_err_last_ps": phase_model[-1] * 1e12,
        "tx_vt_step_mv": vt_shift * 1e3,
        "model_vt_step_mv": vt_model * 1e3,
        "tx_locked": int(checks["locked"]),
        "tx_power_mw": power * 1e3,
        "tx_wide_max_v": wide,
    }
    figures.update({f"tx_check_{name}": int(value) for name, value in checks.items() if name != "locked"})
    return figures, step


def compare(step, loop):
    """Loop gain fitted to each transistor step, against the model's own."""
    figures = {}
    for kind, size, short in (("phase", PHASE_STEP, "phase"), ("frequency", FREQ_STEP, "freq")):
        fitted = fit_gain(loop, kind, size, step[kind])
        figures[f"{short}_fit_gain"] = fitted["gain"]
        figures[f"{short}_fit_rms_ps"] = fitted["rms"] * 1e12
        figures[f"{short}_step_err_pct"] = gain_error_pct(fitted)
    return figures


def static_offset(pump, vtune, vdd, skew):
    """FDIV less REF at which the pump's net charge is nil in the loop, at the locked VTUNE.

    The pump measurement gives the DIV delay that nulls the charge on its own clock sources, and
    the UP and DN widths with DIV on REF. The loop's detector sees other edges, so the null is
    moved by the difference of UP less DN widths between that bench and the open run (skew).
    """
    names = [f"spur_offset_ps_{point}" for point in ("low", "mid", "high")] + ["reset_ps", "reset_dn_ps"]
    missing = [name for name in names if name not in pump]
    if missing:
        raise RuntimeError(f"the pump measurement gave no {' '.join(missing)}")
    levels = [fit.WINDOW_EDGE, vdd / 2, vdd - fit.WINDOW_EDGE]
    null = np.interp(vtune, levels, [pump[name] for name in names[:3]]) * 1e-12
    bench_skew = (pump["reset_ps"] - pump["reset_dn_ps"]) * 1e-12
    return float(null + bench_skew - skew)


def probe_plan(first_edge, estimate):
    """REF edges of the probe: one each at the estimate less and plus PROBE_SPAN, one moved 2.5 ns
    early, and the edge that must sample WIDE."""
    offsets = np.array([-PROBE_SPAN, PROBE_SPAN, WIDE_STEP, 0.0]) + estimate
    return first_edge + np.arange(len(offsets)) * T_REF - offsets


def probe_run(setup, band, vtune, first_edge, estimate, start):
    plan = probe_plan(first_edge, estimate)
    run = transistor_run(setup, "probe", held=True, vtune=vtune, jump=0.0, band=band, reference_edges=list(plan),
                         close_at=START_NS * 0.5e-9, stop=plan[-1] + 1e-9, start=start)
    return run, plan


def probe_cycle(run, planned):
    """REF edge, FDIV edge and the VCO edges that span exactly 24 VCO periods around one probe cycle."""
    reference = run["ref"][np.abs(run["ref"] - planned) < T_REF / 4]
    divider = run["fdiv"][np.abs(run["fdiv"] - planned) < T_REF / 2]
    if len(reference) != 1 or len(divider) != 1:
        raise measure.MeasureError(f"the probe cycle at {planned * 1e9:.2f} ns has {len(reference)} REF "
                                   f"and {len(divider)} FDIV edges, not one each")
    vco = run["vco"][run["vco"] >= reference[0] - T_REF / 2]
    if len(vco) <= N_TOTAL:
        raise measure.MeasureError(f"the probe ends within the cycle at {planned * 1e9:.2f} ns")
    return reference[0], divider[0], vco[0], vco[N_TOTAL]


# The window spans whole VCO periods, so the tank's ripple through the varactors into VTUNE
# cancels and only the pump's net charge is left.
def static_phase(run, plan):
    """FDIV less REF at which the pump's net charge per cycle into the held VTUNE is nil, and its slope."""
    offsets, charges = [], []
    for cycle in PROBE_CYCLES:
        reference, divider, first, last = probe_cycle(run, plan[cycle])
        inside = [(starts >= first) & (starts < last) for starts, _ in (run["up"], run["dn"])]
        pulses = [np.count_nonzero(part) for part in inside]
        if pulses != [1, 1]:
            raise measure.MeasureError(f"probe cycle {cycle} has {pulses[0]} UP and {pulses[1]} DN pulses")
        widest = max(float(widths[part][0]) for (_, widths), part in zip((run["up"], run["dn"]), inside))
        if widest > T_REF / 4:
            raise measure.MeasureError(f"probe cycle {cycle} has a pulse of {widest * 1e9:.2f} ns")
        offsets.append(divider - reference)
        charges.append(measure.window_charge(run["time"], run["hold"], first, last))
    null, slope = measure.charge_null(offsets, charges)
    if not slope > 0:
        raise measure.MeasureError(f"the pump's charge falls as FDIV lags REF ({slope * 1e6:.1f} uA)")
    return null, slope, offsets


def wide_figures(run, plan, vdd):
    """WIDE after the probe's REF moved 2.5 ns, and whether the synchroniser's first flop samples it."""
    spans = measure.high_spans(run["time"], run["wide"], vdd / 2)
    leading = plan[WIDE_CYCLE]
    early = spans[0] < leading
    after = ~early
    sampled = measure.sampled_edges(spans, run["ref"][run["ref"] > leading], SETUP, HOLD)
    rise = spans[0][after][0] if np.any(after) else None
    return {
        "tx_wide_before": int(np.any(early)),
        "tx_wide_rise_ns": (rise - leading) * 1e9 if rise is not None else -1.0,
        "tx_wide_ns": float(np.sum(spans[1][after] - spans[0][after])) * 1e9,
        "tx_wide_seen": int(len(sampled) > 0 and not np.any(early)),
    }


def transistor_loop(setup, fitted, pump):
    tuning = fitted["fits"]["off"]
    files = [setup["netlist"]] + [ROOT / "cells" / f"{name}.sp" for name in ("div47", "dcc", "snapspread")]
    nodes = sorted(slow_nodes(netlist_cells(files))) + TANK
    warm = warm_start(setup, nodes)
    vtune, jump, edges, skew, attempts, start, moved = calibrate(setup, tuning["band"], tuning["vlock"],
                                                                 tuning["kvco"], warm, nodes)
    estimate = static_offset(pump.result(), vtune, setup["vdd"], skew)
    probe, plan = probe_run(setup, tuning["band"], vtune, edges[0], estimate, start)
    offset, slope, offsets = static_phase(probe, plan)
    runs, close_at = closed_runs(setup, tuning["band"], vtune, jump, edges[0], offset, start)
    return runs, close_at, {"tx_vtune_v": vtune, "tx_vtune_lift_mv": jump * 1e3, "tx_open_runs": attempts,
                            "tx_detector_skew_ps": skew * 1e12, "tx_static_offset_ps": estimate * 1e12,
                            "tx_static_phase_ps": offset * 1e12, "tx_probe_gain_ua": slope * 1e6,
                            "tx_probe_low_ps": offsets[0] * 1e12, "tx_probe_high_ps": offsets[1] * 1e12,
                            **wide_figures(probe, plan, setup["vdd"]),
                            "tx_started_nodes": len(start), "tx_start_moved_mv": moved * 1e3,
                            "cpu_probe_s": spice.cpu_seconds(lambda path: path.name == "probe")}


# modes

def is_settle_run(path):
    return path.parent.name.startswith("behav_")


def is_pump_run(path):
    return path.name.startswith("spur_")


def is_noise_run(path):
    return path.name.startswith("noise_")


def is_open_run(path):
    return path.name.startswith("open")


def is_closed_run(path):
    return path.name.startswith("closed_")


def run_model(setup, fitted):
    spur, noise, ssc, lock = (project_module(name) for name in ("spur", "noise", "ssc", "lock"))
    pump = pump_measure(setup, spur, fitted["fits"]["off"])
    loop = loop_model(pump, fitted, detector_gain(spur, pump, fitted["vtune"], setup["vdd"]))
    report(model_figures(loop))
    report(pump)
    pushing = script(ROOT / PUSH_BENCH).fast_pushing(setup)
    report(noise.budget(setup, fitted, loop, pushing))
    report(ssc.spread(setup, fitted, loop, fitted["benches"]["div47"]))
    report(lock.lock_time(setup, fitted, loop, START_BOUND_NS))
    report({"cpu_spur_s": spice.cpu_seconds(is_pump_run), "cpu_noise_s": spice.cpu_seconds(is_noise_run)})


def run_loop(setup, fitted):
    spur = project_module("spur")
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump = pool.submit(pump_measure, setup, spur, fitted["fits"]["off"])
        transistors = pool.submit(transistor_loop, setup, fitted, pump)
        runs, close_at, calibration = transistors.result()
        slope = detector_gain(spur, pump.result(), calibration["tx_vtune_v"], setup["vdd"])
        loop = loop_model(pump.result(), fitted, slope)
    report(calibration)
    report({"model_detector_gain_ua": slope * 1e6,
            "fit_vtune_err_mv": (fitted["vtune"] - calibration["tx_vtune_v"]) * 1e3})
    figures, step = judge(runs, close_at, setup["vdd"], loop)
    report(figures)
    report(compare(step, loop))
    report({f"model_{name}": value for name, value in model_figures(loop).items()})
    delay = fit.divider_delay(fitted["benches"])
    report({"fit_divider_delay_ps": delay * 1e12})
    report(behav.settle_both(setup, fitted, pump.result(), delay))
    if setup["name"] in CLOSE_CORNERS:
        report(closes.close_sweep(setup, fitted, pump.result(), delay))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in MODES:
        sys.exit(f"loop: mode must be one of {', '.join(MODES)}, not {mode}")
    setup = corner()
    benches, points = block_benches(setup, MODE_BENCHES[mode])
    fitted = fit.fit_corner(setup, benches, points)
    report(fitted["figures"])
    cpu = {"cpu_blocks_fit_s": spice.cpu_seconds()}

    # make fit stops here
    if os.environ.get("LOOP_STAGE") != "fit":
        if mode == "model":
            run_model(setup, fitted)
        else:
            run_loop(setup, fitted)
            cpu["cpu_pump_s"] = spice.cpu_seconds(is_pump_run)
            cpu["cpu_settle_s"] = spice.cpu_seconds(is_settle_run)
            cpu["cpu_open_s"] = spice.cpu_seconds(is_open_run)
            cpu["cpu_closed_s"] = spice.cpu_seconds(is_closed_run)
    cpu["cpu_total_s"] = spice.cpu_seconds()
    report(cpu)


if __name__ == "__main__":
    main()
