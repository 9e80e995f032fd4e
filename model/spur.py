"""Reference spur from the fundamental of VTUNE with the pump's net charge nulled, and the VCO's gain."""

import math
from pathlib import Path

import numpy as np

from . import fit, spice
from .measure import read_wrdata

DECK = "benches/pump.sp"
F_REF = fit.F_REF
T_REF = 1 / F_REF
POINTS = ("low", "mid", "high")
STATIC = {"low": "0v3", "mid": "0v6", "high": "top"}
DEAD_ZONE_OFFSET = 10e-12
SAMPLES = 1 << 14
RESIDUAL_SHARE = 0.25
RESIDUAL_FLOOR = 0.05e-15
BENCH_FIGURES = ["icp_ua", "r1_kohm", "c1_pf", "c2_pf", "dz_qp10_fc", "dz_qm10_fc"]
BENCH_FIGURES += [f"q0_fc_{point}" for point in POINTS]
BENCH_FIGURES += [f"icp_{side}_ua_{STATIC[point]}" for point in POINTS for side in ("up", "dn")]


class SpurError(ValueError):
    pass


def levels(vdd):
    """VTUNE at the window ends and mid-window, as the pump bench sets them."""
    return {"low": fit.WINDOW_EDGE, "mid": vdd / 2, "high": vdd - fit.WINDOW_EDGE}


def charge_slopes(figures):
    """Net charge a cycle per second of DIV delay at each point, in A.

    The dead-zone runs give the slope at mid-window, which the static pump current carries to
    the window ends.
    """
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise SpurError(f"the pump bench printed no {' '.join(missing)}")
    middle = (figures["dz_qp10_fc"] - figures["dz_qm10_fc"]) * 1e-15 / (2 * DEAD_ZONE_OFFSET)
    if not middle > 0:
        raise SpurError(f"net charge does not rise with DIV delay ({middle * 1e3:.3g} fC/ps)")
    slopes = {}
    for point in POINTS:
        current = 0.5 * (figures[f"icp_up_ua_{STATIC[point]}"] + figures[f"icp_dn_ua_{STATIC[point]}"])
        if not current > 0:
            raise SpurError(f"no pump current at {point}: {current} uA")
        slopes[point] = middle * current / figures["icp_ua"]
    return slopes


def null_offset(charge, slope):
    """DIV edge less REF edge that cancels a cycle's net charge (C) for a slope in A.

    Net UP charge is positive and needs an earlier DIV, so the offset has the charge's opposite sign.
    """
    if not slope > 0 or not math.isfinite(charge):
        raise SpurError(f"cannot null {charge} C with a slope of {slope} A")
    return -charge / slope


def fundamental(time, value, period, samples=SAMPLES):
    """Amplitude of the component at 1/period over the waveform's last whole period.

    The points may be spaced unevenly. The drift across the period, from charge left after
    nulling, is removed as a straight line before the transform.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise SpurError("time and value must be equal one-dimensional arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not rise")
    if time[-1] - time[0] < period:
        raise SpurError(f"the waveform spans {(time[-1] - time[0]) * 1e9:.3g} ns, less than one period")

    start = time[-1] - period
    grid = start + period * np.arange(samples) / samples
    wave = np.interp(grid, time, value)
    drift = value[-1] - wave[0]
    wave = wave - drift * (grid - start) / period
    return 2 * abs(np.fft.rfft(wave)[1]) / samples


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """First sideband of a sinusoidal FM in dBc: beta = KVCO * Vfund / f_ref, sideband beta / 2."""
    if not amplitude > 0 or not kvco != 0 or not math.isfinite(kvco * amplitude):
        raise SpurError(f"no spur from KVCO {kvco} Hz/V and {amplitude} V")
    return 20 * math.log10(abs(kvco) * amplitude / (2 * f_ref))


def worst(spurs):
    """Name and value of the highest spur."""
    if not spurs:
        raise SpurError("no spur to choose from")
    return max(spurs.items(), key=lambda item: item[1])


def vtune_wave(folder, point):
    wave = read_wrdata(Path(folder) / f"spur_vt_{point}.txt", ["v(vt)"])
    return wave["time"], wave["v(vt)"]


def nulled_deck(setup, offsets):
    """The pump bench's circuit, run once at each point with DIV moved by that point's nulling offset."""
    bench = spice.bench_deck(setup, DECK)
    if "\n.control" not in bench:
        raise SpurError(f"{DECK} has no control block")
    lines = [bench[: bench.index("\n.control")], ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for point, level in levels(setup["vdd"]).items():
        lines += [
            "",
            f"alterparam vtic = {level:.6g}",
            f"alterparam off = {offsets[point]:.6e}",
            "reset",
            "tran 1p 15n 0 20p",
            "meas tran qn integ i(vout) from=7.5n to=15n",
            "let residual = qn*1e15",
            f'echo "residual_fc_{point} = $&residual"',
            f"wrdata spur_vt_{point}.txt v(vt)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(setup, tuning):
    """Pump bench figures with the spur at the three VTUNE points and its worst, spur_dbc."""
    folder = Path(setup["folder"])
    figures = spice.run_bench(setup, DECK, "spur_pump")
    slopes = charge_slopes(figures)
    charges = {point: figures[f"q0_fc_{point}"] * 1e-15 for point in POINTS}
    offsets = {point: null_offset(charges[point], slopes[point]) for point in POINTS}

    residuals = spice.read_figures(spice.run(nulled_deck(setup, offsets), folder, "spur_nulled"))
    result = dict(figures)
    spurs = {}
    for point, level in levels(setup["vdd"]).items():
        name = f"residual_fc_{point}"
        if name not in residuals:
            raise SpurError(f"the nulled run printed no {name}")
        residual = residuals[name] * 1e-15
        if abs(residual) > max(RESIDUAL_SHARE * abs(charges[point]), RESIDUAL_FLOOR):
            raise SpurError(f"nulling left {residual * 1e15:.3g} fC of {charges[point] * 1e15:.3g} fC at {point}")

        amplitude = fundamental(*vtune_wave(folder, point), T_REF)
        gain = fit.kvco(tuning, level)
        spurs[point] = spur_dbc(gain, amplitude)
        result[f"spur_offset_ps_{point}"] = offsets[point] * 1e12
        result[f"spur_residual_fc_{point}"] = residual * 1e15
        result[f"spur_vfund_uv_{point}"] = amplitude * 1e6
        result[f"spur_kvco_mhz_v_{point}"] = gain / 1e6
        result[f"spur_dbc_{point}"] = spurs[point]
    result["spur_dbc"] = worst(spurs)[1]
    return result
