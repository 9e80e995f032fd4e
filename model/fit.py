import os
from pathlib import Path

import numpy as np

from . import spice

F_REF = 3.2e9 / 24
TARGET_SPREAD_OFF = 3.200e9
TARGET_SEARCH = 3.192e9
WINDOW_EDGE = 0.3
LOOP_BANDWIDTH = 1e6
SPREAD_BOTTOM = 4 * (5 + 0.97) * F_REF
DELAY_FIGURES = {"div4": "q_delay_ps", "div47": "fdiv_delay_ps"}

# the vco bench's step, fifty to a VCO cycle, so that trap detunes the sweep as it does the bench
T_STEP = 6.25e-12
SWEEP_POINTS = 5


def read_points(path):
    """(band, temperature, vtune, frequency in Hz) from the vco bench's points file."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            band, temp, vtune, f_ghz = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not four numbers: {line[:60]!r}") from None
        if band != int(band) or not 0 <= band <= 15 or not 1 < f_ghz < 10:
            raise ValueError(f"{path}:{number}: band or frequency out of range: {line[:60]!r}")
        points.append((int(band), temp, vtune, f_ghz * 1e9))
    if not points:
        raise ValueError(f"no points in {path}")
    return points


def band_points(points, band, temp):
    temps = {t for b, t, _, _ in points if b == band}
    if not temps:
        raise ValueError(f"band {band} has no points")
    nearest = min(temps, key=lambda t: abs(t - temp))
    rows = sorted((v, f) for b, t, v, f in points if b == band and t == nearest)
    return np.array([v for v, _ in rows]), np.array([f for _, f in rows])


def frequency_at(vtune, frequency, v):
    return float(np.interp(v, vtune, frequency))


# the band nearest the target at the preset VTUNE, as the search picks it
def choose_band(points, target, temp, vcentre):
    bands = sorted({b for b, _, _, _ in points})
    return min(bands, key=lambda b: abs(frequency_at(*band_points(points, b, temp), vcentre) - target))


# tuning curve f = f0 + k1 dv + k2 dv^2 + k3 dv^3 with dv = vtune - vcentre
def fit_tuning(vtune, frequency, vcentre):
    dv = np.asarray(vtune) - vcentre
    order = min(3, len(dv) - 1)
    if order < 1:
        raise ValueError("a tuning fit needs two points at least")
    coefficients = np.polynomial.polynomial.polyfit(dv, frequency, order)
    k = list(coefficients) + [0.0] * (4 - len(coefficients))
    residual = frequency - np.polynomial.polynomial.polyval(dv, coefficients)
    return {"f0": k[0], "vcentre": vcentre, "k1": k[1], "k2": k[2], "k3": k[3],
            "fit_err_hz": float(np.max(np.abs(residual)))}


def tuning(fit, v):
    dv = v - fit["vcentre"]
    return fit["f0"] + dv * (fit["k1"] + dv * (fit["k2"] + dv * fit["k3"]))


def kvco(fit, v):
    dv = v - fit["vcentre"]
    return fit["k1"] + dv * (2 * fit["k2"] + dv * 3 * fit["k3"])


# solve tuning(v) = target by bisection between vlow and vhigh
def lock_vtune(fit, target, vlow, vhigh):
    flow, fhigh = tuning(fit, vlow), tuning(fit, vhigh)
    if (flow - target) * (fhigh - target) > 0:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside {flow / 1e9:.4f} to {fhigh / 1e9:.4f} GHz")
    for _ in range(60):
        vmid = 0.5 * (vlow + vhigh)
        if (tuning(fit, vmid) - target) * (flow - target) > 0:
            vlow, flow = vmid, tuning(fit, vmid)
        else:
            vhigh = vmid
    return 0.5 * (vlow + vhigh)


# The cubic is fitted over the window only and may bend back beyond it, so the lock is sought
# inside the window first and 0.2 V beyond each end only when the window does not hold it.
def window_lock(fit, target, vdd):
    try:
        return lock_vtune(fit, target, WINDOW_EDGE, vdd - WINDOW_EDGE)
    except ValueError:
        return lock_vtune(fit, target, WINDOW_EDGE - 0.2, vdd - WINDOW_EDGE + 0.2)


def vco_fixture(band, vtune_source, vdd):
    """The vco with its coil, s2c load and bias, as in the vco bench."""
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vt vtune 0 {vtune_source}
vb3 b3 0 {bits[0] * vdd}
vb2 b2 0 {bits[1] * vdd}
vb1 b1 0 {bits[2] * vdd}
vb0 b0 0 {bits[3] * vdd}

xbias vdd 0 en icp ivco idcc vbp4 bias
xicp icp icp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xidcc idcc idcc vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvco vdd 0 en vtune b3 b2 b1 b0 ivco outp outn vco
xcoil outp outn 0 coil
xs2c vdd 0 outp outn clk s2c
* est. gate load of the skew block input, as in the vco bench
cskew clk 0 12f
"""


def sweep_deck(header, netlist, band, vtunes, vdd):
    steps = " ".join(f"{v:.4f}" for v in vtunes)
    return f"""behavioural fit, vco tuning sweep of band {band}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

{vco_fixture(band, vtunes[0], vdd)}
* start-up kick, as in the vco bench
ikick outn outp pulse(0 5m 0 10p 10p 40p 1)
.option method=trap

.control
set num_threads=1
foreach v {steps}
  alter vt dc = $v
  tran {T_STEP:.4g} 12n 0 {T_STEP:.4g}
  let vd = v(outp) - v(outn)
  meas tran t1 when vd=0 rise=15
  meas tran t2 when vd=0 rise=35
  let f = 20 / (t2 - t1)
  echo "point $v $&f"
  destroy all
end
.endc
.end
"""


def vtune_deck(header, netlist, band, vtune, vdd):
    return f"""behavioural fit, vco tuning input capacitance of band {band}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

{vco_fixture(band, f"{vtune:.4f} ac 1", vdd)}
.control
set num_threads=1
ac lin 1 {LOOP_BANDWIDTH} {LOOP_BANDWIDTH}
let c = -imag(i(vt)) / (2 * pi * {LOOP_BANDWIDTH})
echo "cvtune $&c"
.endc
.end
"""


# capacitance at VTUNE near the loop bandwidth, at the bias point of the stopped vco
def vtune_capacitance(header, netlist, band, vtune, vdd, folder):
    text = spice.run(vtune_deck(header, netlist, band, vtune, vdd), folder, f"cvtune_band{band}")
    values = [float(line.split()[1]) for line in text.splitlines() if line.startswith("cvtune ")]
    if len(values) != 1 or not 0 < values[0] < 1e-9:
        raise RuntimeError(f"no VTUNE capacitance from band {band}: {values}")
    return values[0]


def sweep_band(header, netlist, band, vdd, folder, count=SWEEP_POINTS):
    vtunes = np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, count)
    text = spice.run(sweep_deck(header, netlist, band, vtunes, vdd), folder, f"sweep_band{band}")
    swept = [tuple(map(float, line.split()[1:3])) for line in text.splitlines() if line.startswith("point ")]
    if len(swept) != count:
        raise RuntimeError(f"sweep of band {band} gave {len(swept)} of {count} points")
    return np.array([v for v, _ in swept]), np.array([f for _, f in swept])


# The vco bench gives each band at the window's ends only, so the chosen band is swept once
# more for a cubic.
def band_curve(points, band, temp, vdd, header, netlist, folder):
    vtune, frequency = band_points(points, band, temp)
    if len(vtune) < SWEEP_POINTS:
        vtune, frequency = sweep_band(header, netlist, band, vdd, folder)
    return vtune, frequency


# Each bench gives its delay modulo its input period, which moves only the phase that the loop
# settles at.
def divider_delay(benches):
    delay = 0.0
    for block, figure in DELAY_FIGURES.items():
        if figure not in benches.get(block, {}):
            raise RuntimeError(f"the {block} bench printed no {figure}")
        delay += benches[block][figure] * 1e-12
    return delay


def corner_temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def fit_corner(setup, benches, points):
    """Band, tuning curve, gain and VTUNE load for spread off and for the bottom of the spread.

    benches holds the figures that the block benches printed at this corner and
    points the vco bench's points; both are kept in the result for the model's other parts.
    """
    folder = Path(setup["folder"])
    vdd = setup["vdd"]
    temp = setup.get("temp", corner_temperature())

    # The search aims at 3.192 GHz in both modes, so a band chosen with spread off still holds the
    # spread when it is switched on later.
    band = choose_band(points, TARGET_SEARCH, temp, vdd / 2)
    vtune, frequency = band_curve(points, band, temp, vdd, setup["header"], setup["netlist"], folder / "fit")
    fits = {}
    for mode, lock in (("off", TARGET_SPREAD_OFF), ("ssc", SPREAD_BOTTOM)):
        tuning = fit_tuning(vtune, frequency, vdd / 2)
        tuning["band"] = band
        tuning["vlock"] = window_lock(tuning, lock, vdd)
        tuning["kvco"] = kvco(tuning, tuning["vlock"])
        tuning["cvtune"] = vtune_capacitance(setup["header"], setup["netlist"], band, tuning["vlock"],
                                             vdd, folder / f"fit_{mode}")
        fits[mode] = tuning

    figures = {}
    for mode, tuning in fits.items():
        figures[f"fit_{mode}_band"] = tuning["band"]
        figures[f"fit_{mode}_vlock_v"] = tuning["vlock"]
        figures[f"fit_{mode}_kvco_mhz_v"] = tuning["kvco"] / 1e6
        figures[f"fit_{mode}_err_mhz"] = tuning["fit_err_hz"] / 1e6
        figures[f"fit_{mode}_cvtune_pf"] = tuning["cvtune"] * 1e12
    off = fits["off"]
    return {"figures": figures, "band": off["band"], "vtune": off["vlock"], "kvco": off["kvco"],
            "fits": fits, "temp": temp, "benches": benches, "points": points}
