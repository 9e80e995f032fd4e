"""Random jitter at CK estimated from .noise at the circuit's bias points and the VCO's impulse sensitivity function."""

import math
import numbers
from pathlib import Path

import numpy as np

from .edges import forward_noise
from .isf import pair_figures
from .sources import pump_noise, vco_phase_noise
from .spectra import BAND, BOLTZMANN, F_CK, F_REF, F_VCO, GRID, NoiseError, at

# The reference is not simulated. A crystal oscillator is assumed, -140 dBc/Hz at 10 kHz
# falling 20 dB a decade to a -155 dBc/Hz floor.
REF_DBC_10K = -140.0
REF_FLOOR_DBC = -155.0
# The VCO's supply is assumed to come from a quiet on-chip regulator, white over the band.
SUPPLY_NOISE = 100e-9


def reference_phase_noise(f):
    """The assumed crystal oscillator, as a one-sided phase noise density (rad^2/Hz)."""
    f = np.asarray(f, dtype=float)
    ssb = 10 ** (REF_DBC_10K / 10) * (1e4 / f) ** 2 + 10 ** (REF_FLOOR_DBC / 10)
    return 2 * ssb


def supply_phase_noise(pushing, f, density=SUPPLY_NOISE):
    """Free-running VCO phase noise (rad^2/Hz) of a supply noise density (V/sqrt(Hz)) through the pushing (Hz/V)."""
    if isinstance(pushing, bool) or not isinstance(pushing, numbers.Real) or not math.isfinite(pushing):
        raise NoiseError(f"the VCO's fast pushing must be a finite number of Hz/V, not {pushing!r}")
    if not density >= 0 or not math.isfinite(density):
        raise NoiseError(f"the supply noise density must be finite and not negative, not {density!r}")
    return (pushing * density) ** 2 / np.asarray(f, dtype=float) ** 2


def vco_transfer(loop, f):
    """VCO phase to output phase: high-pass."""
    return 1 / (1 + loop.open_loop_gain(f))


def reference_transfer(loop, f):
    """Reference phase to VCO phase: low-pass with a gain of N in band."""
    gain = loop.open_loop_gain(f)
    return loop.n * gain / (1 + gain)


def r1_transfer(loop, f):
    """R1 noise voltage to VCO phase (rad/V)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    divider = (1 / (s * loop.c2)) / (loop.r1 + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    return divider * 2 * math.pi * loop.kvco / s * vco_transfer(loop, f)


def timing_from_phase(phase, carrier):
    """Phase noise density (rad^2/Hz) at a carrier as timing noise density (s^2/Hz)."""
    return np.asarray(phase, dtype=float) / (2 * math.pi * carrier) ** 2


def integrated_jitter(f, timing, band=BAND):
    """RMS jitter (s) of a one-sided timing noise density over band, trapezoids on a log grid."""
    f = np.asarray(f, dtype=float)
    timing = np.asarray(timing, dtype=float)
    if f.shape != timing.shape or f.ndim != 1 or len(f) < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays")
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(timing)) or np.any(timing < 0):
        raise NoiseError("frequencies must rise and densities be finite and not negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the density covers {f[0]:.3g} to {f[-1]:.3g} Hz, not the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(timing, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid))


def jitter_from_ssb(f, dbc_per_hz, carrier, band=BAND):
    """RMS jitter (s) of a single-sideband phase noise given in dBc/Hz."""
    phase = 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)
    return integrated_jitter(f, timing_from_phase(phase, carrier), band)


def total(shares):
    """Root sum of squares of independent shares."""
    values = list(shares)
    if not values or any(not math.isfinite(v) or v < 0 for v in values):
        raise NoiseError(f"shares must be finite and not negative: {values}")
    return math.sqrt(sum(v * v for v in values))


def at_ck(parts, loop):
    """Timing noise density at CK (s^2/Hz on GRID) of each source through its path."""
    in_band = np.abs(reference_transfer(loop, GRID)) ** 2
    high_pass = np.abs(vco_transfer(loop, GRID)) ** 2
    result = {}
    for name, density in parts["vco"].items():
        result[f"vco_{name}"] = timing_from_phase(density * high_pass, F_VCO)
    kpd = loop.icp / (2 * math.pi)
    result["pump"] = timing_from_phase(parts["pump"] / kpd ** 2 * in_band, F_VCO)
    result["r1"] = timing_from_phase(parts["r1"] * np.abs(r1_transfer(loop, GRID)) ** 2, F_VCO)
    result["ref"] = timing_from_phase(reference_phase_noise(GRID) * in_band, F_VCO)
    for name in ("pfd", "div"):
        reference_phase = (2 * math.pi * F_REF) ** 2 * parts[name]
        result[name] = timing_from_phase(reference_phase * in_band, F_VCO)
    result["out"] = parts["out"]
    return result


def supply_at_ck(pushing, loop, density=SUPPLY_NOISE):
    """Timing noise density at CK (s^2/Hz on GRID) of the supply noise, high-passed as the VCO's own."""
    phase = supply_phase_noise(pushing, GRID, density) * np.abs(vco_transfer(loop, GRID)) ** 2
    return timing_from_phase(phase, F_VCO)


def budget(setup, fitted, loop, pushing):
    """Jitter at CK (ps) from 10 kHz to 50 MHz with spread off, and each source's share.

    The supply's share, through the VCO's fast pushing (Hz/V), is reported on its own and left
    out of the total because its density is assumed.
    """
    folder = Path(setup["folder"])
    temp = setup.get("temp", fitted.get("temp"))
    if temp is None:
        raise NoiseError("no temperature for the resistor noise")
    cvtune = fitted["fits"]["off"]["cvtune"]

    vco, isf = vco_phase_noise(setup, fitted)
    out, div, paths = forward_noise(setup, isf["means"]["amplitude"], isf["means"]["outp"])
    pump, pfd, reset = pump_noise(setup, fitted["vtune"], cvtune)
    r1 = 4 * BOLTZMANN * (temp + 273.15) * loop.r1 * np.ones_like(GRID)
    parts = {"vco": vco, "pump": pump, "pfd": pfd, "r1": r1, "div": div, "out": out}
    densities = at_ck(parts, loop)
    supply = supply_at_ck(pushing, loop)

    shares = {name: integrated_jitter(GRID, density) * 1e12 for name, density in densities.items()}
    figures = {"jitter_ps": total(shares.values())}
    figures["jitter_vco_ps"] = total(v for k, v in shares.items() if k.startswith("vco_"))
    for name, value in shares.items():
        figures[f"jitter_{name}_ps"] = value
    free = sum(vco.values())
    figures["jitter_supply_ps"] = integrated_jitter(GRID, supply) * 1e12
    figures["vco_pn_1mhz_dbc"] = float(10 * math.log10(at(GRID, free, 1e6) / 2))
    figures["isf_tank_rms_rad_fc"] = isf["tank"].rms * 1e-15
    figures["isf_tank_mean_rad_fc"] = isf["tank"].mean * 1e-15
    figures["isf_tank_kick_mean_rad_fc"] = isf["kicked_mean"] * 1e-15
    for k, tail in enumerate(isf["tails"].values()):
        figures[f"isf_tail{k}_mean_rad_fc"] = tail.mean * 1e-15
    figures.update(pair_figures(isf["pairs"]))
    for name, crossings in paths.items():
        figures[f"{name}_path_crossings"] = len(crossings)
        figures[f"{name}_path_ps"] = (crossings[0][1] - crossings[-1][1]) * 1e12
    figures["tank_amp_v"] = isf["means"]["amplitude"]
    figures["reset_ps"] = reset * 1e12
    save(folder / "noise_budget.txt", {**densities, "supply": supply}, free)
    return figures


def save(path, densities, free):
    """Densities by source as a table for the plots: SSB phase noise at CK in dBc/Hz."""
    names = list(densities)
    rows = [GRID] + [10 * np.log10(np.maximum(densities[n], 1e-300) * (2 * math.pi * F_CK) ** 2 / 2) for n in names]
    rows.append(10 * np.log10(np.maximum(free, 1e-300) / 16 / 2))
    header = "frequency " + " ".join(names) + " vco_free"
    np.savetxt(path, np.array(rows).T, header=header, comments="", fmt="%.6e")


def read_budget(path):
    """The saved densities by column name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no budget file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[0] != "frequency":
        raise NoiseError(f"{path}: no header")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseError(f"{path}: not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise NoiseError(f"{path}: rows do not match the header")
    return {name: data[:, k] for k, name in enumerate(names)}
