#!/usr/bin/env python3
"""Loop bench: fit and settle the behavioural loop, then run the whole transistor loop from lock."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import behav, fit, measure, spice  # noqa: E402
from model.loop import Loop, step_response  # noqa: E402

T_REF = 7.5e-9
N_TOTAL = 24
F_VCO = N_TOTAL / T_REF
T_MAX = 3.125e-12
EDGE = 50e-12
START_NS = 10.0
PREROLL_CYCLES = 2
CLOSED_CYCLES = 40
LOCK_CYCLES = 10
PHASE_STEP = 200e-12
FREQ_STEP = 1e-3


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: run under signoff, {' '.join(missing)} not set")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


# transistor deck

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_points(edges, vdd, stop):
    """A reference clock of 50 % duty from rising-edge times, with real edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    return points


def band_pins(band):
    return " ".join("VDD" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))


def transistor_deck(setup, name, vtune, band, reference_edges, close_at, stop):
    vdd = setup["vdd"]
    cpen = [(0.0, 0.0), (stop, 0.0)] if close_at is None else [(0.0, 0.0), (close_at, 0.0), (close_at + EDGE, vdd), (stop, vdd)]
    text = f"""* transistor loop {name}
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/div47.sp
.include {ROOT}/cells/dcc.sp
.include {ROOT}/cells/snapspread.sp
Vdd VDD 0 {vdd}

* reference, 50 ohm source
Vref refsrc 0 {pwl(clock_points(reference_edges, vdd, stop))}
Rref refsrc ref 50

* logic outputs: pump enable, spread off (P = 6), middle trim code
Vcpen cpensrc 0 {pwl(cpen)}
Rcpen cpensrc cpen 200
xtop VDD 0 VDD ref {band_pins(band)} VDD 0 cpen 0 0
+ VDD 0 0 0 0 0 0 0 0 outp outn ck ckb d fdiv vt snapspread
xcoil outp outn 0 coil

.ic v(vt)={vtune:.6f} v(outp)={vdd / 2 + 0.2:.3f} v(outn)={vdd / 2 - 0.2:.3f}
* the whole loop's operating point fails gmin and source stepping without a shunt; 1 Gohm loads no node
.options method=trap rshunt=1e9
.tran 1p {stop:.6e} 0 {T_MAX:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(ref) v(fdiv) v(xtop.vcoclk) v(vt) i(vdd)
.endc
.end
"""
    return text


def transistor_run(setup, name, **deck):
    spice.run(transistor_deck(setup, name, **deck), setup["folder"], name)
    columns = ["v(ref)", "v(fdiv)", "v(xtop.vcoclk)", "v(vt)", "i(vdd)"]
    wave = measure.read_wrdata(setup["folder"] / f"{name}.txt", columns)
    half = setup["vdd"] / 2
    return {
        "time": wave["time"],
        "ref": measure.crossings(wave["time"], wave["v(ref)"], half),
        "fdiv": measure.crossings(wave["time"], wave["v(fdiv)"], half),
        "vco": measure.crossings(wave["time"], wave["v(xtop.vcoclk)"], half),
        "vt": wave["v(vt)"],
        "idd": wave["i(vdd)"],
    }


def calibrate(setup, band, vtune, kvco):
    """VTUNE that puts the open loop's FDIV on the reference period, and that run's FDIV edges."""
    stop = (START_NS + 4 * T_REF * 1e9) * 1e-9
    for attempt in range(3):
        if attempt:
            vtune += (F_VCO - N_TOTAL / period) / kvco
        run = transistor_run(setup, f"open{attempt}", vtune=vtune, band=band,
                             reference_edges=[], close_at=None, stop=stop)
        edges = run["fdiv"][run["fdiv"] > START_NS * 1e-9]
        if len(edges) < 3:
            raise RuntimeError(f"open run {attempt}: FDIV has {len(edges)} edges after start-up")
        period = np.mean(np.diff(edges))
        if abs(period - T_REF) < 0.5e-12:
            break
    return vtune, edges


def closed_runs(setup, band, vtune, first_edge):
    """Pre-roll and three closed runs from the same state: no step, phase step, frequency step."""
    total = PREROLL_CYCLES + CLOSED_CYCLES + 1
    close_at = first_edge + (PREROLL_CYCLES - 0.5) * T_REF
    stop = first_edge + (total + 0.5) * T_REF
    plain = first_edge + np.arange(total) * T_REF
    after = np.arange(total) >= PREROLL_CYCLES
    phase = np.where(after, plain + PHASE_STEP, plain)
    last_plain = first_edge + (PREROLL_CYCLES - 1) * T_REF
    frequency = np.where(after, last_plain + (np.arange(total) - PREROLL_CYCLES + 1) * T_REF / (1 + FREQ_STEP), plain)
    runs = {"none": plain, "phase": phase, "frequency": frequency}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {kind: pool.submit(transistor_run, setup, f"closed_{kind}", vtune=vtune, band=band,
                                     reference_edges=list(edges), close_at=close_at, stop=stop)
                   for kind, edges in runs.items()}
        return {kind: future.result() for kind, future in futures.items()}, close_at


def judge(runs, close_at, vdd, kvco_sign):
    """tx_locked, power and the step sequences from the closed runs."""
    quiet = runs["none"]
    start = close_at - T_REF / 2
    preroll = measure.phase_errors(quiet["ref"], quiet["fdiv"], start - PREROLL_CYCLES * T_REF, PREROLL_CYCLES)
    drift = abs(preroll[-1] - preroll[0]) / max(1, PREROLL_CYCLES - 1)

    errors = {kind: measure.phase_errors(run["ref"], run["fdiv"], close_at, CLOSED_CYCLES) for kind, run in runs.items()}
    step = {kind: errors[kind] - errors["none"] for kind in ("phase", "frequency")}

    fdiv = quiet["fdiv"][quiet["fdiv"] > close_at - T_REF][: LOCK_CYCLES + 1]
    counts = measure.counts_per_period(fdiv, quiet["vco"])
    counts_ok = len(counts) == LOCK_CYCLES and bool(np.all(counts == N_TOTAL))

    phase_shrinks = abs(step["phase"][-1]) < 0.9 * abs(step["phase"][0])
    vt_gap = np.interp(runs["frequency"]["time"][-1], runs["frequency"]["time"], runs["frequency"]["vt"]) \
        - np.interp(quiet["time"][-1], quiet["time"], quiet["vt"])
    toward = np.sign(vt_gap) == kvco_sign

    window = quiet["time"] > close_at
    power = -vdd * np.trapezoid(quiet["idd"][window], quiet["time"][window]) / np.ptp(quiet["time"][window])

    return {
        "preroll_drift_ps": drift * 1e12,
        "tx_counts_min": int(counts.min()) if len(counts) else 0,
        "tx_counts_max": int(counts.max()) if len(counts) else 0,
        "tx_phase_err_first_ps": step["phase"][0] * 1e12,
        "tx_phase_err_last_ps": step["phase"][-1] * 1e12,
        "tx_vt_step_mv": vt_gap * 1e3,
        "tx_locked": int(counts_ok and phase_shrinks and toward and drift < 1e-12),
        "tx_power_mw": power * 1e3,
    }, step


def compare(step, parameters):
    """Gaps between the transistors' and the model's step sequences."""
    loop = Loop(**parameters, n=N_TOTAL, tref=T_REF)
    gaps = {}
    for kind, size, name in (("phase", PHASE_STEP, "phase_step_err_pct"), ("frequency", FREQ_STEP, "freq_step_err_pct")):
        model = step_response(loop, kind, size, CLOSED_CYCLES)
        open_loop = measure.open_loop_response(kind, size, T_REF, CLOSED_CYCLES)
        gaps[name] = measure.step_gap_pct(step[kind], model, open_loop)
    gaps["model_bw_mhz"] = loop.bandwidth() / 1e6
    gaps["model_pm_deg"] = loop.phase_margin()
    return gaps


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def loop_parameters(setup, fitted):
    """Pump current and filter from the pump bench at this corner, oscillator gain from the fit."""
    pump = spice.run_bench(setup, "benches/pump.sp", "model_pump")
    missing = [name for name in ("icp_ua", "r1_kohm", "c1_pf", "c2_pf") if name not in pump]
    if missing:
        raise RuntimeError(f"the pump bench printed no {' '.join(missing)}")
    tuning = fitted["fits"]["off"]
    return {"icp": pump["icp_ua"] * 1e-6, "r1": pump["r1_kohm"] * 1e3, "c1": pump["c1_pf"] * 1e-12,
            "c2": pump["c2_pf"] * 1e-12 + tuning["cvtune"], "kvco": fitted["kvco"]}


def main():
    setup = corner()
    stage = os.environ.get("LOOP_STAGE", "all")
    fitted = fit.fit_corner(setup)
    report(fitted["figures"])
    if stage == "fit":
        return

    with ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(behav.settle_both, setup, fitted)
        parameters = pool.submit(loop_parameters, setup, fitted) if stage == "all" else None
        if stage == "all":
            vtune, edges = calibrate(setup, fitted["band"], fitted["vtune"], fitted["kvco"])
            runs, close_at = closed_runs(setup, fitted["band"], vtune, edges[0])
        report(settled.result())
    if stage == "behav":
        return

    figures, step = judge(runs, close_at, setup["vdd"], np.sign(fitted["kvco"]))
    report(figures)
    report(compare(step, parameters.result()))


if __name__ == "__main__":
    main()
