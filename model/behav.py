from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, spice, spur

ROOT = Path(__file__).resolve().parent.parent
COUNTER = ROOT / "build/behav/behav_div.vvp"

T_REF = 1 / fit.F_REF
FRAC_BITS = 24
FRAC_BOTTOM = 0.97
PRESET_OFFSET = 0.030
PHASE_PRESET = 1e-9
RESET_RELEASE = 2e-9
FIRST_EDGE = 3e-9
# the logic's registered outputs settle this long after their clk_ref edge
OUTPUT_DELAY = 0.3e-9
REF_EDGE = 30e-12
ENABLE_EDGE = 50e-12
# the target bits only shape fdiv's falling edge, which the detector ignores
BIT_EDGE = 100e-12
TARGET_DELAY = 1.5e-9
SOURCE_RESISTANCE = 100
PUMP_EDGE = 30e-12
# FDIV's edge, about 2 ps, and the capacitor behind it make the step shrink there, so that the
# detector's adc_bridge, which sees a crossing only at the next time point, times the edge
FDIV_SHARPNESS = 1000
FDIV_CAPACITANCE = 10e-15
PRESET_RESISTANCE = 2e3
RUN_TIME = 5e-6
SAMPLE_STEP = 0.25e-9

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

# a hundredth of the 7.5 ns period of the oscillator's own output, fdiv
TMAX = 75e-12

# Settled when, over the last WINDOW, the means of the vco's phase error over its thirds agree
# within a hundredth of the preset phase error, and VTUNE, averaged over each reference cycle,
# drifts by less than a twentieth of the preset offset over the window. The vco's phase error is
# the detector's less the divider's own steps, which with the mash swing about 1 ns from cycle to
# cycle. The bounds leave room for the mash's slow wander, about 5 ps and 0.6 mV at tt.
WINDOW = 2e-6
PHASE_BOUND = 0.01 * PHASE_PRESET
SLOPE_BOUND = 0.05 * PRESET_OFFSET * T_REF / WINDOW
SMOOTHING = 32
SETTLE_BAND = 20e-12

MODES = {
    "off": {"spread": 0, "frac": 0.0, "offset": +PRESET_OFFSET},
    "ssc": {"spread": 1, "frac": FRAC_BOTTOM, "offset": -PRESET_OFFSET},
}


def frac_code(frac):
    return min(round(frac * 2**FRAC_BITS), 2**FRAC_BITS - 1)


def mean_division(mode):
    return 4 * (6 if not mode["spread"] else 5 + frac_code(mode["frac"]) / 2**FRAC_BITS)


# initial phase that puts the first fdiv edge at FIRST_EDGE, the target being 1 after reset
def initial_phase(frequency, delay):
    return 1 + (delay - FIRST_EDGE) * frequency / 4


# the first compared reference edge for fdiv's second edge, a divider period after the first, at phase after it
def reference_start(phase, period=T_REF):
    return FIRST_EDGE - phase + period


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


def close_times(ref_start):
    """Preset release with pump enable, and the detector's release, as the logic makes them.

    The logic enables the pump and releases the preset on one rising clk_ref edge and the clear
    on the falling edge after it, half a period before the first compared reference edge.
    """
    return ref_start - T_REF + OUTPUT_DELAY, ref_start - T_REF / 2 + OUTPUT_DELAY


# The reference starts a period before the first compared edge, on the logic's closing edge.
def reference_points(ref_start, vdd, run_time=RUN_TIME):
    points = [(0.0, 0.0)]
    rise = ref_start - T_REF
    while rise < run_time:
        fall = rise + T_REF / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd),
                   (fall + REF_EDGE / 2, 0.0)]
        rise += T_REF
    return points


def quadratic(levels, values):
    """Coefficients (constant first) of the parabola through three points."""
    return [float(value) for value in np.polyfit(levels, values, 2)[::-1]]


def pump_fit(figures, vdd):
    """The pump bench's detector and pump as currents in VTUNE for the behavioural settle.

    UP and DN pulses of the reset width drive their currents, scaled to the charge slope measured
    at mid-window so that the loop gain is the transistors'. While both pulses are on, an extra
    current brings the charge of a cycle with DIV on REF to the bench's.
    """
    slopes = spur.charge_slopes(figures)
    reset = figures.get("reset_ps", float("nan")) * 1e-12
    if not PUMP_EDGE < reset < T_REF / 4:
        raise spur.SpurError(f"reset width {reset * 1e12:.4g} ps is not between the pump edge and a quarter period")
    overlap = reset - PUMP_EDGE / 3
    currents = {"up": [], "dn": [], "both": []}
    for point in spur.POINTS:
        label = spur.STATIC[point]
        scale = slopes[point] / (0.5e-6 * (figures[f"icp_up_ua_{label}"] + figures[f"icp_dn_ua_{label}"]))
        up = figures[f"icp_up_ua_{label}"] * 1e-6 * scale
        down = figures[f"icp_dn_ua_{label}"] * 1e-6 * scale
        currents["up"].append(up)
        currents["dn"].append(down)
        currents["both"].append((figures[f"q0_fc_{point}"] * 1e-15 - (up - down) * reset) / overlap)
    levels = list(spur.levels(vdd).values())
    return {"reset": reset, **{name: quadratic(levels, values) for name, values in currents.items()}}


def polynomial(coefficients, node="v(vtune)"):
    return "(" + " + ".join(f"{value:.6e}" + f"*{node}" * power for power, value in enumerate(coefficients)) + ")"


def pwl(points):
    pairs = [f"{time:.9e} {value:.6g}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)) + ")"


def settle_deck(header, netlist, corner, tuning, pump, delay, mode, vpre, ref_start, run_time=RUN_TIME):
    vdd = corner["vdd"]
    code = frac_code(mode["frac"])
    frac_nodes = " ".join("one" if (code >> bit) & 1 else "zero" for bit in reversed(range(FRAC_BITS)))
    spread_node = "one" if mode["spread"] else "zero"
    phase0 = initial_phase(fit.tuning(tuning, vpre), delay)
    enable, release = close_times(ref_start)
    return f"""behavioural loop settle, spread {'on' if mode['spread'] else 'off'}, band {tuning['band']}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vvpre vpre 0 {vpre:.6f}
vpreset preset 0 pwl 0 {vdd} {enable:.6e} {vdd} {enable + ENABLE_EDGE:.6e} 0
vcpen cpensrc 0 pwl 0 0 {enable:.6e} 0 {enable + ENABLE_EDGE:.6e} {vdd}
rcpen cpensrc cpen {SOURCE_RESISTANCE}
vclr clrsrc 0 pwl 0 {vdd} {release:.6e} {vdd} {release + ENABLE_EDGE:.6e} 0
rclr clrsrc clr {SOURCE_RESISTANCE}
vrst rst 0 pwl 0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {vdd}
vref refsrc 0 {pwl(reference_points(ref_start, vdd, run_time))}
rref refsrc ref {SOURCE_RESISTANCE}

* oscillator, divide-by-four and divide-by-P
nvco vdd 0 vtune s5a s4a s3a s2a s1a s0a fdivsrc vco
.model vco vco_behav f0={tuning['f0']:.6e} vcentre={tuning['vcentre']} k1={tuning['k1']:.6e}
+ k2={tuning['k2']:.6e} k3={tuning['k3']:.6e} delay={delay:.6e} phase0={phase0:.9f} sharpness={FDIV_SHARPNESS}
cdiv fdivsrc 0 {FDIV_CAPACITANCE}
rdiv fdivsrc fdiv {SOURCE_RESISTANCE}
* varactor load
cvtune vtune 0 {tuning['cvtune']:.4e}

* mash and the count of the next edge, moved after fdiv has been high for TARGET_DELAY
aadc [fdivsrc rst] [fdivd rstd] adc
.model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
adiv [{frac_nodes} {spread_node} rstd fdivd] [s5 s4 s3 s2 s1 s0] counter
.model counter d_cosim simulation="ivlng" sim_args=["{COUNTER}"] delay={TARGET_DELAY}
adac [s5 s4 s3 s2 s1 s0] [s5a s4a s3a s2a s1a s0a] dac
.model dac dac_bridge out_low=0 out_high={vdd} t_rise={BIT_EDGE} t_fall={BIT_EDGE}

* detector, flip-flops with d high cleared when both are set or while CLR is high, and the pump fitted to its bench
aref [ref clr] [refd clrd] refadc
.model refadc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
aup one refd zero reset up null flop
adn one fdivd zero reset dn null flop
* d_dff adds its rise and fall delays to the clock and reset delays, 1 ns each unless set
.model flop d_dff clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
aclear [up dn] clear both
.model both d_and rise_delay={pump['reset'] - 1e-12:.6e} fall_delay=1e-12
areset [clear clrd] reset either
.model either d_or rise_delay=1e-12 fall_delay=1e-12
apump [up dn] [upa dna] pumpdac
.model pumpdac dac_bridge out_low=0 out_high=1 t_rise={PUMP_EDGE} t_fall={PUMP_EDGE}
bpump 0 vtune i=v(cpen)/{vdd}*(v(upa)*{polynomial(pump['up'])} - v(dna)*{polynomial(pump['dn'])}
+ + v(upa)*v(dna)*{polynomial(pump['both'])})
bpreset vtune vpre i=v(preset)/{vdd}*(v(vtune)-v(vpre))/{PRESET_RESISTANCE}
xlf vtune 0 lf

.ic v(vtune)={vpre:.6f}
.option method=trap

.control
set num_threads=1
set wr_singlescale
save v(vtune) v(fdiv) v(ref) v(upa) v(dna)
tran {SAMPLE_STEP} {run_time:.6e} 0 {TMAX}
wrdata fdiv.txt v(fdiv)
wrdata edges.txt v(ref) v(upa) v(dna)
linearize v(vtune)
wrdata vtune.txt v(vtune)
.endc
.end
"""


def read_samples(path, count=1):
    """Time and count value columns of a wrdata file with one time column.

    ngspice writes a point twice where a digital event sets a breakpoint, so of points at the
    same time the last is kept.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise measure.MeasureError(f"{path}: not {count + 1} finite columns over rising time")
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    if len(data) < 2:
        raise measure.MeasureError(f"{path}: fewer than two time points")
    return tuple(data[:, column] for column in range(count + 1))


# phase error at each reference edge from ref_start on: fdiv's edge less the reference's
def phase_errors(arrival, ref_start):
    arrival = arrival[arrival > ref_start - T_REF / 2]
    cycle = np.round((arrival - ref_start) / T_REF).astype(int)
    keep = np.concatenate(([True], np.diff(cycle) > 0))
    ref_edges = ref_start + cycle[keep] * T_REF
    return ref_edges, arrival[keep] - ref_edges


# the divider's own steps, sum of (P - mean P) output periods, so that what remains is the vco's phase
def divider_steps(ref_edges, errors, mode):
    mean_p = mean_division(mode) / 4
    period = T_REF / mean_p
    counts = np.round(np.diff(ref_edges + errors) / period).astype(int)
    return counts, np.concatenate(([0.0], np.cumsum(counts - mean_p))) * period


def cycle_means(times, values, ref_edges):
    bounds = np.searchsorted(times, ref_edges)
    return np.array([values[start:stop].mean() for start, stop in zip(bounds[:-1], bounds[1:])])


def moving_mean(values, length):
    return np.convolve(values, np.ones(length) / length, mode="valid")


def judge(ref_edges, vco_phase, vtune_cycle):
    last = ref_edges >= ref_edges[-1] - WINDOW
    means = [float(np.mean(third)) for third in np.array_split(vco_phase[last], 3)]
    phase_spread = max(means) - min(means)
    window_vtune = vtune_cycle[last[:-1]]
    slope = float(np.polyfit(np.arange(len(window_vtune)), window_vtune, 1)[0])

    smooth = moving_mean(vco_phase, SMOOTHING)
    away = np.nonzero(np.abs(smooth - means[-1]) > SETTLE_BAND)[0]
    settle_time = ref_edges[away[-1] + SMOOTHING - 1] if len(away) else ref_edges[0]

    return {"settled": int(phase_spread < PHASE_BOUND and abs(slope) < SLOPE_BOUND),
            "phase_spread_ps": phase_spread * 1e12,
            "vtune_slope_uv": slope * 1e6,
            "vtune_v": float(np.mean(window_vtune)),
            "settle_us": settle_time * 1e6}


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


def updn_differences(times, up, down, level, start=0.0):
    """Start and UP width less DN width of each detector cycle from start on.

    UP and DN end together at the shared reset, so each UP pulse is paired with the DN pulse that
    ends nearest to it, within a quarter period.
    """
    up_starts, up_widths = measure.pulse_widths(times, up, level)
    down_starts, down_widths = measure.pulse_widths(times, down, level)
    if not len(up_starts) or not len(down_starts):
        raise measure.MeasureError("no whole UP or DN pulse")
    down_ends = down_starts + down_widths
    starts, differences = [], []
    for begin, width in zip(up_starts, up_widths):
        nearest = int(np.argmin(np.abs(down_ends - (begin + width))))
        if abs(down_ends[nearest] - begin - width) < T_REF / 4 and min(begin, down_starts[nearest]) >= start:
            starts.append(min(begin, down_starts[nearest]))
            differences.append(width - down_widths[nearest])
    if not differences:
        raise measure.MeasureError("no UP pulse pairs with a DN pulse")
    return np.array(starts), np.array(differences)


def settle_run(setup, corner, tuning, pump, delay, mode_name):
    mode = MODES[mode_name]
    folder = Path(setup["folder"]) / f"behav_{mode_name}"
    folder.mkdir(parents=True, exist_ok=True)

    target = mean_division(mode) * fit.F_REF
    vlock = fit.window_lock(tuning, target, corner["vdd"])
    vpre = vlock + mode["offset"]
    ref_start = reference_start(PHASE_PRESET)

    # d_cosim only warns when it cannot load the counter, and the oscillator then divides by 64
    if not COUNTER.is_file():
        raise RuntimeError(f"no behavioural counter {COUNTER}: build it first")
    deck = settle_deck(setup["header"], setup["netlist"], corner, tuning, pump, delay, mode, vpre, ref_start)
    log = spice.run(deck, folder, "settle")
    if "mismatched XSPICE/co-simulator" in log:
        raise RuntimeError(f"the counter did not load in {folder}")

    fdiv_edges = measure.crossings(*read_samples(folder / "fdiv.txt"), corner["vdd"] / 2)
    if len(fdiv_edges) < RUN_TIME / T_REF / 2:
        raise RuntimeError(f"fdiv gave {len(fdiv_edges)} edges in {folder}")
    ref_edges, errors = phase_errors(fdiv_edges, ref_start)
    counts, steps = divider_steps(ref_edges, errors, mode)
    times, vtune = read_samples(folder / "vtune.txt")
    vtune_cycle = cycle_means(times, vtune, ref_edges)
    np.savetxt(folder / "phase_error.txt", np.column_stack((ref_edges, errors, errors - steps)))

    result = judge(ref_edges, errors - steps, vtune_cycle)
    result.update({"band": tuning["band"], "vlock_fit_v": vlock, "vpre_v": vpre,
                   "initial_err_ps": errors[0] * 1e12, "n_mean": 4 * float(np.mean(counts))})

    # the lock detector sees UP less DN, over the whole run after the close and in the last window
    times, _, up, down = read_samples(folder / "edges.txt", 3)
    release = close_times(ref_start)[1]
    starts, differences = updn_differences(times, up, down, 0.5, release)
    result["updn_max_ns"] = float(np.max(np.abs(differences))) * 1e9
    result["updn_lock_max_ns"] = float(np.max(np.abs(differences[starts >= starts[-1] - WINDOW]))) * 1e9
    return result


# both settling runs from the corner's fit and pump bench; behav_settled is 1 when both settle
def settle_both(setup, fitted, pump_figures, delay):
    corner = {"name": setup["name"], "vdd": setup["vdd"], "temp": fitted["temp"]}
    pump = pump_fit(pump_figures, setup["vdd"])
    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        futures = {name: pool.submit(settle_run, setup, corner, fitted["fits"][name], pump, delay, name) for name in MODES}
        runs = {name: future.result() for name, future in futures.items()}
    figures = {}
    settled = 1
    for name, run in runs.items():
        settled &= run["settled"]
        figures.update({f"behav_{name}_{key}": value for key, value in run.items()})
    return {"behav_settled": settled, **figures}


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

    if not COUNTER.is_file():
        raise RuntimeError(f"no behavioural counter {COUNTER}: build it first")
    deck = settle_deck(setup["header"], setup["netlist"], corner, tuning, pump, delay, mode, vlock + offset,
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
