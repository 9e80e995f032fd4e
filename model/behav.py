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
