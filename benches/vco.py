#!/usr/bin/env python3
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, running, shared, spice  # noqa: E402

T_STEP = fit.T_STEP
WINDOW_EDGE = fit.WINDOW_EDGE
F_CENTRE = fit.TARGET_SEARCH
F_LOCK = fit.TARGET_SPREAD_OFF
F_SPREAD = (3.184e9, 3.200e9)
SUPPLIES = (1.14, 1.20, 1.26)
TEMPERATURES = (-40.0, 125.0)
SETTLE_CELLS = ("vco", "bias")
BANK = ("b3", "b2", "b1", "b0")
KICK = "ikick outn outp pulse(0 5m 0 10p 10p 40p 1)"
WORKERS = 2

# The corner's own state settles first at this band, before the sweep has found the centre.
SETTLE_BAND = 10


@dataclass(frozen=True)
class StopRule:
    """A settle runs `least` and then on in chunks, until the frequency has stayed within
    `tolerance` (Hz) of one value for `quiet` chunks in a row; past `most` it has not settled."""
    least: float
    chunk: float
    most: float
    tolerance: float
    quiet: int


# settle lengths and stop rules
SETTLE_START = StopRule(least=200e-9, chunk=25e-9, most=800e-9, tolerance=100e3, quiet=2)
SETTLE_STATE = StopRule(least=50e-9, chunk=25e-9, most=600e-9, tolerance=100e3, quiet=2)
TRACE_CYCLES = 16
TRACE_WINDOW = 6e-9


@dataclass(frozen=True)
class ApproachRule:
    """A reference runs in chunks and reads the frequency over `cycles` at the end of each. The
    means of the last three groups of `group` chunks give the final frequency of a geometric
    approach, or the last group's mean once it moves less than `floor` (Hz) from the one before.
    An estimate further than `reach` from the last group's mean does not count, because its error
    grows with what is left of the approach. The run stops past `least` once the estimate has
    stayed within `tolerance` of one value for `quiet` chunks in a row; past `most` it has not
    settled."""
    least: float
    chunk: float
    most: float
    tolerance: float
    quiet: int
    group: int
    floor: float
    ratio: float
    reach: float
    cycles: int
    window: float


REFERENCE = ApproachRule(least=350e-9, chunk=25e-9, most=1000e-9, tolerance=50e3, quiet=2, group=3,
                         floor=20e3, ratio=0.85, reach=2e6, cycles=64, window=22e-9)

# A reference at another supply or temperature starts from the corner's own reference at the
# same point, moved by the change of the operating point, and never from a state that a reading
# starts from. It starts near its end, so it stops as soon as the estimate's nine chunks and two
# more agree, from 275 ns on.
REFERENCE_MOVED = ApproachRule(least=250e-9, chunk=25e-9, most=1000e-9, tolerance=50e3, quiet=2, group=3,
                               floor=20e3, ratio=0.85, reach=2e6, cycles=64, window=22e-9)

# The move of the operating point puts the bias nodes of a state at another temperature within
# 0.1 mV of their running values, but not the tail node, which runs tens of mV away. The tail
# jumps most of the way in the first 25 ns and kicks the tail gate through the mirror's
# capacitance, which then takes about 300 ns to recover. A lead-in run records the tail at three
# chunk ends, and the settle starts from the prediction with the tail carried on to its end.
TAIL = "xvco.tail"
GATE_NODES = ("xvco.vg", "xvco.td")
LEAD_IN = 75e-9
LEAD_IN_CHUNK = 25e-9
LEAD_IN_MOVE = 1e-3
LEAD_IN_RATIOS = (0.5, 0.9)

# point reading: the bank and varactor gates settle in about 3 ns after the start
POINT_FROM = 4e-9
POINT_CYCLES = 8
POINT_STOP = 7.5e-9

# The tail current rests on these devices of its reference and fold staying saturated, so the
# tail margin is the least of theirs and the tail's own.
TAIL_STACK = {"xm39": "nmos", "xm61": "pmos", "xm63": "nmos"}

TAIL_STEP = 20e-6
TAIL_STEP_AT = 7.5e-9
TAIL_STOP = 15e-9


@dataclass(frozen=True)
class State:
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.vdd:.2f}v_{self.temp:.0f}c".replace(".", "p").replace("-", "m")


# measurements

def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(values)):
        raise ValueError(f"a value is not finite: {values}")
    return max(values, key=abs)


def neighbour_slope(points):
    """Of the slopes between neighbouring (x, y) points in x, the one of largest magnitude."""
    points = sorted((float(x), float(y)) for x, y in points)
    if len(points) < 2:
        raise ValueError("a slope needs two points")
    steps = [x1 - x0 for (x0, _), (x1, _) in zip(points, points[1:])]
    if min(steps) <= 0:
        raise ValueError(f"two points share x: {points}")
    return largest_magnitude([(y1 - y0) / (x1 - x0) for (x0, y0), (x1, y1) in zip(points, points[1:])])


def settled(trace, rule):
    """Whether a (time, frequency) trace meets the stop rule at its end."""
    if len(trace) < rule.quiet + 1 or trace[-rule.quiet - 1][0] < rule.least - 1e-12:
        return False
    anchor = trace[-rule.quiet - 1][1]
    return all(abs(frequency - anchor) < rule.tolerance for _, frequency in trace[-rule.quiet:])


def approach_estimate(means, rule):
    """Final frequency from the chunk means so far, or None while they do not approach it geometrically."""
    size = rule.group
    if len(means) < 3 * size:
        return None
    early, middle, late = [sum(means[len(means) - size * (3 - index):][:size]) / size for index in range(3)]
    near, far = late - middle, middle - early
    if abs(near) < rule.floor:
        return late
    if far == 0 or not 0 < near / far < rule.ratio:
        return None
    ratio = near / far
    rest = near * ratio / (1 - ratio)
    return late + rest if abs(rest) <= rule.reach else None


def approach_settled(trace, rule):
    """The estimate at the end of a (time, chunk mean) trace if the rule stops there, else None."""
    anchor, quiet, estimate = None, 0, None
    for index in range(len(trace)):
        estimate = approach_estimate([frequency for _, frequency in trace[:index + 1]], rule)
        if estimate is None:
            anchor, quiet = None, 0
        elif anchor is not None and abs(estimate - anchor) < rule.tolerance:
            quiet += 1
        else:
            anchor, quiet = estimate, 0
    if not trace or trace[-1][0] < rule.least - 1e-12 or quiet < rule.quiet:
        return None
    return estimate


def gate_offset_mv(values):
    """Tail gate less diode node (mV) from an operating point's printed gate and diode voltages."""
    for name in ("gate", "diode"):
        if name not in values:
            raise spice.SimulationError(f"the operating point gave no {name} voltage")
    gate, diode = values["gate"][-1], values["diode"][-1]
    if not (np.isfinite(gate) and np.isfinite(diode)):
        raise spice.SimulationError(f"the gate or diode voltage is not a number: {gate}, {diode}")
    return (gate - diode) * 1e3


def carried_on(records, nodes, move=LEAD_IN_MOVE, ratios=LEAD_IN_RATIOS):
    """The last of three records, with each of nodes that moved by at least `move` and then
    approached its end geometrically carried on to that end."""
    if len(records) != 3:
        raise ValueError(f"{len(records)} records, three are needed")
    first, middle, last = records
    state = dict(last)
    for node in nodes:
        far, near = middle[node] - first[node], last[node] - middle[node]
        if not (np.isfinite(far) and np.isfinite(near)):
            raise ValueError(f"{node} is not a number in a record")
        if abs(far) < move:
            continue
        ratio = near / far
        if ratios[0] < ratio < ratios[1]:
            state[node] = last[node] + near * ratio / (1 - ratio)
    return state


def choose_centre(low, high, target=F_CENTRE):
    """Band whose window centre lies nearest the target, kept one band inside the bank."""
    if sorted(low) != list(range(16)) or sorted(high) != list(range(16)):
        raise ValueError("the centre needs both window ends of all 16 bands")
    centre = min(range(16), key=lambda band: abs((low[band] + high[band]) / 2 - target))
    return min(max(centre, 1), 14)


def candidate_bands(mids, centre, target=F_CENTRE):
    """Bands the search can choose: mid-window within three quarters of a band step of the target."""
    step = (mids[centre - 1] - mids[centre + 1]) / 2
    if not np.isfinite(step):
        raise ValueError(f"a mid-window frequency is not a number: {mids}")
    # a bank whose bands do not fall in frequency leaves the search nothing to choose
    if step <= 0:
        return [], step
    return [band for band in (centre - 1, centre, centre + 1) if abs(mids[band] - target) <= 0.75 * step], step


def bank_order_errors(low, high):
    """Neighbouring bands, at either window end, whose frequency does not fall as the code rises."""
    if sorted(low) != list(range(16)) or sorted(high) != list(range(16)):
        raise ValueError("the bank order needs both window ends of all 16 bands")
    values = list(low.values()) + list(high.values())
    if not all(np.isfinite(values)):
        raise ValueError(f"a band frequency is not a number: {values}")
    return sum(int(ends[band + 1] >= ends[band]) for ends in (low, high) for band in range(15))


def band_edges(low, high):
    """Lowest and highest frequency over the bank and the least overlap of neighbouring bands."""
    overlap = min(high[band + 1] - low[band] for band in range(15))
    return min(low.values()), max(high.values()), overlap


def tune_margin(candidates, low, high, temperature, supply, spread=F_SPREAD):
    """Least tuning left over the candidates, from the worst temperature end less the supply drift.

    low and high hold the corner's window ends by band, temperature and supply a list of the
    same for each drift point. Returns the margin and the largest supply drift.
    """
    if not candidates:
        return -1e9, 0.0
    margins, drift = [], 0.0
    for band in candidates:
        margin_low = min([spread[0] - low[band]] + [spread[0] - ends[0][band] for ends in temperature])
        margin_high = min([high[band] - spread[1]] + [ends[1][band] - spread[1] for ends in temperature])
        drift_low = max([0.0] + [ends[0][band] - low[band] for ends in supply])
        drift_high = max([0.0] + [high[band] - ends[1][band] for ends in supply])
        margins += [margin_low - drift_low, margin_high - drift_high]
        drift = max(drift, drift_low, drift_high)
    return min(margins), drift


def lock_point(vlow, vmid, vhigh, flow, fmid, fhigh, target=F_LOCK):
    """VTUNE and gain at the target, from a parabola through the window ends and mid-window."""
    half = vmid - vlow
    if not half > 0 or abs(vhigh - vmid - half) > 1e-9:
        raise ValueError("the three VTUNE points must be evenly spaced")
    slope = (fhigh - flow) / (2 * half)
    curve = (fhigh - 2 * fmid + flow) / (2 * half * half)
    if abs(curve) > 1e-3:
        offset = (-slope + np.sqrt(slope * slope + 4 * curve * (target - fmid))) / (2 * curve)
    else:
        offset = (target - fmid) / slope
    return vmid + offset, slope + 2 * curve * offset


def tail_fm(before, after, step=TAIL_STEP):
    """Frequency change (kHz) per uA more tail current, from a step of current out of the tail node."""
    if not step > 0:
        raise ValueError("the step must take current out of the tail")
    return (after - before) / 1e3 / (-step * 1e6)


def gate_shift(offset_mv, gm, fm_khz_per_ua):
    """Frequency shift (Hz) of a reading taken with the tail gate on the diode node, once the gate
    sits offset_mv above it: the PMOS tail loses gm times the offset, which tail_fm turns into Hz."""
    values = [offset_mv, gm, fm_khz_per_ua]
    if not all(np.isfinite(values)):
        raise ValueError(f"a gate offset, tail gm or tail_fm is not a number: {values}")
    if not gm > 0:
        raise ValueError(f"the tail's transconductance must be positive, not {gm}")
    current_ua = -gm * offset_mv * 1e3
    return fm_khz_per_ua * current_ua * 1e3


def gate_shifts(points, fm_khz_per_ua):
    """Shift (Hz) of each state's readings from its (offset mV, gm S), and the largest with its sign."""
    shifts = {state: gate_shift(offset, gm, fm_khz_per_ua) for state, (offset, gm) in points.items()}
    return shifts, largest_magnitude(shifts.values())


def shifted(readings, shift):
    return {point: frequency + shift for point, frequency in readings.items()}


# ngspice output

PRINTED = re.compile(r"^([a-z_]\w*)\s*=\s*([-+0-9.e]+)\s*$", re.IGNORECASE | re.MULTILINE)


def device_vector(name, kind, parameter):
    return f"@n.xvco.{name}.nsg13_lv_{kind}[{parameter}]"


def least_margin(margins):
    """The name and value of the least of the margins (name to volts); none, or one not a number, fails."""
    if not margins:
        raise ValueError("no stack margins")
    bad = [name for name, value in margins.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"no margin for {' '.join(bad)}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def printed(text):
    """Every `name = number` line of a log, in order, as lists by name."""
    values = {}
    for name, value in PRINTED.findall(text):
        values.setdefault(name.lower(), []).append(float(value))
    return values


def last(values, name):
    if name not in values:
        raise spice.SimulationError(f"the log gave no {name}")
    return values[name][-1]


def read_trace(text):
    values = printed(text)
    times, frequencies = values.get("trace_time", []), values.get("trace_hz", [])
    if not times or len(times) != len(frequencies):
        raise spice.SimulationError(f"{len(times)} trace times and {len(frequencies)} frequencies")
    return list(zip(times, frequencies))


def read_state(text, nodes):
    values = printed(text)
    state = {node: last(values, f"s_{index}") for index, node in enumerate(nodes)}
    return state | {"amplitude": last(values, "amplitude")}


# decks

def bit_levels(band, vdd):
    return [vdd * (band >> bit & 1) for bit in (3, 2, 1, 0)]


def fixture(vdd, band, vtune, hold, supply=None):
    """The vco and its loads at one point; a supply source line, when given, drives VDD instead,
    and EN and the bank's high bits follow it, as the logic on the same supply does."""
    levels = bit_levels(band, vdd)
    if supply is None:
        lines = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}"]
        lines += [f"vtune vtune 0 {vtune:.6f}"] + [f"v{bit} {bit} 0 {level}" for bit, level in zip(BANK, levels)]
    else:
        lines = [supply, "ven en vdd 0", f"vtune vtune 0 {vtune:.6f}"]
        lines += [f"v{bit} {bit} vdd 0" if level else f"v{bit} {bit} 0 {level}" for bit, level in zip(BANK, levels)]
    lines += ["",
              "* bias, pump and corrector sinks returned to vdd",
              "xbias vdd 0 en vdd ibias vdd vbp4 bias",
              "xvco vdd 0 en vtune b3 b2 b1 b0 ibias outp outn vco",
              "xcoil outp outn 0 coil",
              "xs2c vdd 0 outp outn clk s2c",
              "* est. gate load of the skew block input",
              "cskew clk 0 12f"]
    if hold:
        lines += ["", "* start-up bypass held closed", running.hold_line()]
    return "\n".join(lines)


def deck(setup, title, body, control):
    return f"""* vco bench: {title}
.include {Path(setup['header']).resolve()}
.include {Path(setup['netlist']).resolve()}

{body}
.option method=trap

.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
"""


def start_lines(start, nodes):
    """.ic of the started nodes and the tank, or the kick from the operating point."""
    if start is None:
        return KICK
    return running.start_lines(started_state(start, nodes))


def started_state(start, nodes):
    """The started nodes of a settled state, with its tank and amplitude."""
    return {node: start[node] for node in list(nodes) + running.TANK + ["amplitude"]}


# A measure keeps its result to the seven digits that it prints, so an edge time late in a
# settle resolves only 0.1 ps. The span between two edges is measured directly instead.
def frequency_lines(name, start, cycles):
    return f"""let vd = v(outp) - v(outn)
meas tran span trig vd val=0 rise=1 td={start} targ vd val=0 rise={cycles + 1} td={start}
let {name} = {cycles}/span
print {name}"""


def trace_lines(window, cycles):
    """The frequency over the last cycles of the run so far, printed as trace_time and trace_hz."""
    return f"""  let vd = v(outp) - v(outn)
  let trace_time = time[length(time) - 1]
  let window_start = trace_time - {window}
  meas tran span trig vd val=0 rise=1 td=$&window_start targ vd val=0 rise={cycles + 1} td=$&window_start
  let trace_hz = {cycles}/span
  print trace_time
  print trace_hz"""


def next_chunk(rule):
    """Ends the run at rule.most (done = 2) or resumes it for one more chunk."""
    return f"""    if stopat >= {rule.most}
      let done = 2
    else
      delete all
      let stopat = stopat + {rule.chunk}
      stop when time > $&stopat
      resume
    end"""


def settle_control(state, rule, dump):
    lines = [f"""option temp = {state.temp}
let quiet = 0
let anchor = 0
let done = 0
let stopat = {rule.least}
stop when time > $&stopat
tran {T_STEP:.4e} {rule.most:.4e} 0 {T_STEP:.4e}
while done = 0
{trace_lines(TRACE_WINDOW, TRACE_CYCLES)}
  if abs(trace_hz - anchor) < {rule.tolerance}
    let quiet = quiet + 1
  else
    let quiet = 0
    let anchor = trace_hz
  end
  if quiet >= {rule.quiet}
    let done = 1
  else
{next_chunk(rule)}
  end
end
delete all"""]
    if dump:
        lines.append(crossing_lines(dump))
    return "\n".join(lines)


def crossing_lines(dump, record=None):
    """Amplitude and every dumped node at the tank's last falling zero crossing, printed as
    amplitude and s_N, or under the record's name when one is given."""
    amplitude = f"{record}_amplitude" if record else "amplitude"
    lines = [f"""let vd = v(outp) - v(outn)
meas tran crossing when vd=0 fall=last
let window_start = crossing - {TRACE_WINDOW}
meas tran top max vd from=$&window_start to=$&crossing
meas tran bottom min vd from=$&window_start to=$&crossing
let {amplitude} = (top - bottom)/2
print {amplitude}"""]
    for index, node in enumerate(dump):
        lines.append(f"meas tran s_{index} find v({node}) at=$&crossing")
        if record:
            lines.append(f"let {record}_{index} = s_{index}")
        lines.append(f"print {record or 's'}_{index}")
    return "\n".join(lines)


def lead_in_control(state, length, dump):
    first = length - 2 * LEAD_IN_CHUNK
    return f"""option temp = {state.temp}
let records = 0
let stopat = {first:.4e}
stop when time > $&stopat
tran {T_STEP:.4e} {length:.4e} 0 {T_STEP:.4e}
while records < 3
{crossing_lines(dump, "lead")}
  let records = records + 1
  if records < 3
    delete all
    let stopat = stopat + {LEAD_IN_CHUNK}
    stop when time > $&stopat
    resume
  end
end
delete all"""


def read_records(text, nodes):
    """The three records of a lead-in run, each with every node and the amplitude."""
    values = printed(text)
    names = [f"lead_{index}" for index in range(len(nodes))] + ["lead_amplitude"]
    counts = {len(values.get(name, [])) for name in names}
    if counts != {3}:
        raise spice.SimulationError(f"a lead-in gave {sorted(counts)} records, not 3")
    return [{node: values[f"lead_{index}"][record] for index, node in enumerate(nodes)}
            | {"amplitude": values["lead_amplitude"][record]} for record in range(3)]


def reference_control(state, rule, dump=()):
    size = rule.group

    def group(first):
        return "(" + " + ".join(f"mean_{index}" for index in range(first, first + size)) + f")/{size}"

    history = [f"let mean_{index} = 0" for index in range(3 * size)]
    shift = [f"  let mean_{index} = mean_{index - 1}" for index in range(3 * size - 1, 0, -1)]
    return "\n".join([f"option temp = {state.temp}", *history] + [f"""let means = 0
let quiet = 0
let anchor = 0
let anchored = 0
let done = 0
let stopat = {rule.chunk}
stop when time > $&stopat
tran {T_STEP:.4e} {rule.most:.4e} 0 {T_STEP:.4e}
while done = 0
{trace_lines(rule.window, rule.cycles)}"""] + shift + [f"""  let mean_0 = trace_hz
  let means = means + 1
  let valid = 0
  if means >= {3 * size}
    let late = {group(0)}
    let middle = {group(size)}
    let early = {group(2 * size)}
    let near = late - middle
    let far = middle - early
    if abs(near) < {rule.floor}
      let estimate = late
      let valid = 1
    else
      if abs(far) > 0
        let ratio = near/far
        if ratio > 0
          if ratio < {rule.ratio}
            let rest = near*ratio/(1 - ratio)
            if abs(rest) <= {rule.reach}
              let estimate = late + rest
              let valid = 1
            end
          end
        end
      end
    end
  end
  if valid = 1
    if anchored = 1
      if abs(estimate - anchor) < {rule.tolerance}
        let quiet = quiet + 1
      else
        let quiet = 0
        let anchor = estimate
      end
    else
      let quiet = 0
      let anchor = estimate
      let anchored = 1
    end
  else
    let quiet = 0
    let anchored = 0
  end
  if quiet >= {rule.quiet}
    if stopat >= {rule.least}
      let done = 1
    end
  end
  if done = 0
{next_chunk(rule)}
  end
end
delete all"""] + ([crossing_lines(dump)] if dump else []))


class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.folder = Path(setup["folder"])
        self.own = State(setup["vdd"], setup["temp"])
        self.vlow = WINDOW_EDGE
        self.vhigh = setup["vdd"] - WINDOW_EDGE
        self.vmid = (self.vlow + self.vhigh) / 2
        cells = running.netlist_cells([setup["netlist"]])
        for cell in SETTLE_CELLS:
            if cell not in cells:
                raise spice.SimulationError(f"the netlist has no {cell} cell")
        nodes = running.internal_nodes(cells, "vco", "xvco", SETTLE_CELLS) | \
            running.internal_nodes(cells, "bias", "xbias", SETTLE_CELLS)
        bank = {f"xvco.{node}" for node in running.nodes_beside(cells, "vco", BANK)}
        timer = f"xvco.{running.TIMER}"
        self.hold = timer in nodes
        # The state holds every node, and starts all but the bank's, which follow the band, and
        # the timer's, which the operating point puts at its released value.
        self.nodes = sorted(nodes) + running.TANK
        self.started = sorted(nodes - bank - {timer})
        self.own_points = {}
        self.own_lock = threading.Lock()

    def run(self, name, text):
        return spice.run(text, self.folder, name)

    def lead_in(self, name, state, band, vtune, start):
        """The start with its tail node carried on from a lead-in run."""
        body = fixture(state.vdd, band, vtune, self.hold) + "\n\n" + start_lines(start, self.started)
        text = self.run(name, deck(self.setup, f"lead-in {name}", body, lead_in_control(state, LEAD_IN, self.nodes)))
        return start | {TAIL: carried_on(read_records(text, self.nodes), [TAIL])[TAIL]}

    def settle(self, name, state, band, vtune, start, rule, lead_in=False):
        """Settles the fixture at one point, from the operating point (start None) or a state,
        after a lead-in if asked."""
        if lead_in:
            start = self.lead_in(f"{name}_lead", state, band, vtune, start)
        body = fixture(state.vdd, band, vtune, self.hold) + "\n\n" + start_lines(start, self.started)
        text = self.run(name, deck(self.setup, f"settle {name}", body, settle_control(state, rule, self.nodes)))
        trace = read_trace(text)
        if not settled(trace, rule):
            raise spice.SimulationError(f"{name}: the frequency still moved after {trace[-1][0] * 1e9:.0f} ns")
        length = trace[-1][0] + (LEAD_IN if lead_in else 0.0)
        return read_state(text, self.nodes) | {"frequency": trace[-1][1], "length": length}

    def approach(self, name, state, band, vtune, start=None, rule=REFERENCE, lead_in=False):
        """A reference from the operating point and the kick (start None) or from a state, after a
        lead-in if asked: the end of its approach, its length, and its state at its last crossing."""
        if lead_in:
            start = self.lead_in(f"{name}_lead", state, band, vtune, start)
        body = fixture(state.vdd, band, vtune, self.hold) + "\n\n" + start_lines(start, self.started)
        control = reference_control(state, rule, self.nodes)
        text = self.run(name, deck(self.setup, f"reference {name}", body, control))
        trace = read_trace(text)
        estimate = approach_settled(trace, rule)
        if estimate is None:
            raise spice.SimulationError(f"{name}: the approach was not steady after {trace[-1][0] * 1e9:.0f} ns")
        length = trace[-1][0] + (LEAD_IN if lead_in else 0.0)
        return read_state(text, self.nodes) | {"frequency": estimate, "length": length}

    def check_gate_nodes(self):
        missing = [node for node in GATE_NODES if node not in self.nodes]
        if missing:
            raise spice.SimulationError(f"the vco cell has no node {' or '.join(missing)}")

    def gate_point(self, name, state, band, vtune):
        """Tail gate less diode node (mV) and the tail's transconductance (S) at a state, from an
        operating point with the start-up bypass open."""
        self.check_gate_nodes()
        body = fixture(state.vdd, band, vtune, hold=False)
        control = [f"option temp = {state.temp}", "op", f"let gate = v({GATE_NODES[0]})",
                   f"let diode = v({GATE_NODES[1]})", f"let tail_gm = {device_vector('xm2', 'pmos', 'gm')}",
                   "print gate", "print diode", "print tail_gm"]
        values = printed(self.run(name, deck(self.setup, f"gate offset {name}", body, "\n".join(control))))
        return gate_offset_mv(values), last(values, "tail_gm")

    def operating_point(self, name, state, band, vtune):
        body = fixture(state.vdd, band, vtune, self.hold)
        control = [f"option temp = {state.temp}", "op"]
        control += [f"let s_{index} = v({node})\nprint s_{index}" for index, node in enumerate(self.nodes)]
        values = printed(self.run(name, deck(self.setup, f"operating point {name}", body, "\n".join(control))))
        return {node: last(values, f"s_{index}") for index, node in enumerate(self.nodes)}

    def predicted(self, name, start, state, band, vtune):
        """The own running state moved by the change of the operating point to another state."""
        with self.own_lock:
            if key(band, vtune) not in self.own_points:
                self.own_points[key(band, vtune)] = self.operating_point(f"{name}_op_own", self.own, band, vtune)
        base = self.own_points[key(band, vtune)]
        moved = self.operating_point(f"{name}_op", state, band, vtune)
        return {node: value + moved[node] - base[node] if node in moved else value for node, value in start.items()}

    def points(self, name, state, start, points, centre=None):
        """Frequency of each (band, vtune) from the started state; the centre point also gives the
        tank, supply and tail figures."""
        body = fixture(state.vdd, *points[0], self.hold) + "\n\n" + start_lines(start, self.started)
        control = [f"option temp = {state.temp}"]
        if centre is not None:
            saves = [device_vector("xm2", "pmos", parameter) for parameter in ("vdss", "ids")]
            saves += [device_vector(device, kind, parameter) for device, kind in TAIL_STACK.items() for parameter in ("vds", "vdss")]
            control.append("save all " + " ".join(saves))
        for index, (band, vtune) in enumerate(points):
            control += [f"alter v{bit} dc = {level}" for bit, level in zip(BANK, bit_levels(band, state.vdd))]
            control += [f"alter vtune dc = {vtune:.6f}",
                        f"tran {T_STEP:.4e} {POINT_STOP:.4e} 0 {T_STEP:.4e}",
                        frequency_lines(f"point_{index}", POINT_FROM, POINT_CYCLES)]
            if centre is not None and key(band, vtune) == key(*centre):
                window = f"from={POINT_FROM} to={POINT_STOP}"
                control += [f"meas tran tank_peak max vd {window}",
                            f"meas tran tank_cm avg v(outp) {window}",
                            f"meas tran supply_current avg i(vdd) {window}",
                            f"meas tran tail_voltage avg v(xvco.tail) {window}",
                            f"meas tran tail_vdsat avg {device_vector('xm2', 'pmos', 'vdss')} {window}",
                            f"meas tran tail_current avg {device_vector('xm2', 'pmos', 'ids')} {window}",
                            "print tank_peak", "print tank_cm", "print supply_current",
                            "print tail_voltage", "print tail_vdsat", "print tail_current"]
                for device, kind in TAIL_STACK.items():
                    control += [f"let stack_{device} = abs({device_vector(device, kind, 'vds')}) - abs({device_vector(device, kind, 'vdss')})",
                                f"meas tran margin_{device} avg stack_{device} {window}", f"print margin_{device}"]
            control.append("destroy all")
        values = printed(self.run(name, deck(self.setup, f"points {name}", body, "\n".join(control))))
        readings = {key(band, vtune): last(values, f"point_{index}") for index, (band, vtune) in enumerate(points)}
        extras = {}
        if centre is not None:
            names = ["tank_peak", "tank_cm", "supply_current", "tail_voltage", "tail_vdsat", "tail_current"]
            names += [f"margin_{device}" for device in TAIL_STACK]
            extras = {label: last(values, label) for label in names}
        return readings, extras

    def tail_step(self, name, start, band, vtune):
        state = self.own
        body = fixture(state.vdd, band, vtune, self.hold) + "\n\n" + start_lines(start, self.started)
        body += (f"\n\n* current out of the tail node\n"
                 f"istep xvco.tail 0 pwl(0 0 {TAIL_STEP_AT:.4e} 0 {TAIL_STEP_AT + 50e-12:.4e} {TAIL_STEP})")
        control = [f"option temp = {state.temp}",
                   f"tran {T_STEP:.4e} {TAIL_STOP:.4e} 0 {T_STEP:.4e}",
                   frequency_lines("before", POINT_FROM, POINT_CYCLES),
                   frequency_lines("after", TAIL_STEP_AT + POINT_FROM, POINT_CYCLES)]
        values = printed(self.run(name, deck(self.setup, f"tail step {name}", body, "\n".join(control))))
        return tail_fm(last(values, "before"), last(values, "after"))


def key(band, vtune):
    return band, round(vtune, 4)


def pool_map(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def own_state(bench):
    """Settles the corner's own state, sweeps the bank from it and reads the centre band."""
    vlow, vmid, vhigh = bench.vlow, bench.vmid, bench.vhigh
    first = bench.settle("vco_settle", bench.own, SETTLE_BAND, vmid, None, SETTLE_START)
    ends = [(band, vtune) for band in range(16) for vtune in (vlow, vhigh)]
    readings, _ = bench.points("vco_ends", bench.own, first, ends)
    centre = choose_centre({b: readings[key(b, vlow)] for b in range(16)},
                           {b: readings[key(b, vhigh)] for b in range(16)})

    # The centre band gets its own settle when the first one ran at another band.
    start = first
    curve = list(np.linspace(vlow, vhigh, fit.SWEEP_POINTS))
    mids = [(centre, vtune) for vtune in curve] + [(centre - 1, vmid), (centre + 1, vmid)]
    if centre != SETTLE_BAND:
        start = bench.settle("vco_centre", bench.own, centre, vmid, first, SETTLE_STATE)
        mids += [(band, vtune) for band in (centre - 1, centre + 1) for vtune in (vlow, vhigh)]
    else:
        mids = [point for point in mids if key(*point) not in readings]
    more, extras = bench.points("vco_mid", bench.own, start, mids, centre=(centre, vmid))
    readings.update(more)

    # The fit picks its band by the mid-window frequency, which can name the centre's neighbour.
    rows = [(band, bench.own.temp, vtune, frequency) for (band, vtune), frequency in readings.items()]
    fitted = fit.choose_band(rows, F_CENTRE, bench.own.temp, vmid)
    missing = [(fitted, vtune) for vtune in curve if key(fitted, vtune) not in readings]
    if missing:
        readings.update(bench.points("vco_fit", bench.own, start, missing)[0])
    return {"first": first, "start": start, "centre": centre, "readings": readings, "extras": extras}


def own_figures(bench, own):
    vlow, vmid, vhigh = bench.vlow, bench.vmid, bench.vhigh
    readings, centre, extras = own["readings"], own["centre"], own["extras"]
    low = {band: readings[key(band, vlow)] for band in range(16)}
    high = {band: readings[key(band, vhigh)] for band in range(16)}
    fmin, fmax, overlap = band_edges(low, high)
    mids = {band: readings[key(band, vmid)] for band in (centre - 1, centre, centre + 1)}
    _, step = candidate_bands(mids, centre)
    vlock, gain = lock_point(vlow, vmid, vhigh, low[centre], mids[centre], high[centre])
    vdd = bench.own.vdd
    vsd = vdd - extras["tail_voltage"]
    margins = {"xm2": vsd - extras["tail_vdsat"]} | {name: extras[f"margin_{name}"] for name in TAIL_STACK}
    _, margin = least_margin(margins)
    return {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_mhz": overlap / 1e6,
        "tail_margin_mv": margin * 1e3,
        "tail_vsd_mv": vsd * 1e3,
        "tail_vdsat_mv": extras["tail_vdsat"] * 1e3,
        "tail_current_ma": extras["tail_current"] * 1e3,
        "centre_band": centre,
        "band_step_mhz": step / 1e6,
        "kvco_mhz_per_v": (high[centre] - low[centre]) / (vhigh - vlow) / 1e6,
        "kvco_lock_mhz_per_v": gain / 1e6,
        "vtune_lock_v": vlock,
        "tank_amp_diff_v": extras["tank_peak"],
        "tank_cm_v": extras["tank_cm"],
        "vco_power_mw": -extras["supply_current"] * vdd * 1e3,
        "settle_ns": own["first"]["length"] * 1e9,
    } | {f"stack_margin_{name}_mv": value * 1e3 for name, value in margins.items()}


def drift_states(own):
    """Pushing states at the corner's temperature, its own supply among them, and drift states at its supply."""
    supplies = [State(vdd, own.temp) for vdd in sorted(set(SUPPLIES) | {own.vdd})]
    temperatures = [State(own.vdd, temp) for temp in TEMPERATURES]
    return supplies, temperatures


def other_state(bench, own, state, centre, bands, pushing):
    vlow, vmid, vhigh = bench.vlow, bench.vmid, bench.vhigh
    label = state.label
    start = bench.predicted(f"vco_{label}", own["start"], state, centre, vmid)
    lead_in = state.temp != bench.own.temp
    settle = bench.settle(f"vco_{label}_settle", state, centre, vmid, start, SETTLE_STATE, lead_in)
    points = [(band, vtune) for band in bands for vtune in (vlow, vhigh)]
    if pushing:
        points.append((centre, vmid))
    readings, _ = bench.points(f"vco_{label}_points", state, settle, points)
    return {"settle": settle, "readings": readings}


def moved_reference(bench, name, state, band, vtune, root):
    """The reference at another state, from the corner's own reference at the same point."""
    start = bench.predicted(f"vco_ref_{name}", root.result(), state, band, vtune)
    return bench.approach(f"vco_ref_{name}", state, band, vtune, start, REFERENCE_MOVED, state.temp != bench.own.temp)


def full(bench, own, figures):
    vlow, vmid, vhigh = bench.vlow, bench.vmid, bench.vhigh
    readings, centre = own["readings"], own["centre"]
    low = {band: readings[key(band, vlow)] for band in range(16)}
    high = {band: readings[key(band, vhigh)] for band in range(16)}
    mids = {band: readings[key(band, vmid)] for band in (centre - 1, centre, centre + 1)}
    candidates, _ = candidate_bands(mids, centre)
    bands = sorted(set(candidates) | {centre})
    supplies, temperatures = drift_states(bench.own)
    others = [state for state in supplies + temperatures if state != bench.own]

    # Each state other than the corner's own is checked at the centre band's window end
    # that leaves less tuning.
    binding = vlow if F_SPREAD[0] - low[centre] < high[centre] - F_SPREAD[1] else vhigh
    checks = {"window_low": (bench.own, vlow), "window_high": (bench.own, vhigh)}
    for state in others:
        kind = "supply" if state in supplies else "temp"
        value = f"{state.vdd:.2f}".replace(".", "p") if kind == "supply" else f"{state.temp:.0f}".replace("-", "m")
        checks[f"{kind}_{value}"] = (state, binding)

    roots = {"window_low", "window_high"}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(bench.approach, f"vco_ref_{name}", state, centre, vtune)
                   for name, (state, vtune) in checks.items() if name in roots}
        futures |= {state: pool.submit(other_state, bench, own, state, centre, bands, state in supplies)
                    for state in others}
        futures["tail"] = pool.submit(bench.tail_step, "vco_tail", own["start"], centre, vmid)
        futures |= {("gate", state): pool.submit(bench.gate_point, f"vco_gate_{state.label}", state, centre, vmid)
                    for state in [bench.own] + others}
        # submitted last, so that the root each one waits for is already running
        root_of = {vtune: futures[name] for name, (_, vtune) in checks.items() if name in roots}
        futures |= {name: pool.submit(moved_reference, bench, name, state, centre, vtune, root_of[vtune])
                    for name, (state, vtune) in checks.items() if name not in roots}
        done = {name: future.result() for name, future in futures.items()}

    by_state = {bench.own: readings} | {state: done[state]["readings"] for state in others}
    pushing = neighbour_slope([(state.vdd, by_state[state][key(centre, vmid)]) for state in supplies])

    # Every reading holds the bypass closed, so VG sits on TD there. Each state's readings are
    # moved by the offset that the gate takes with the bypass open, through the tail's gm at the
    # operating point and the own state's tail_fm. One point at the centre band and mid-window
    # serves every reading of a state, and tail_fm is read at the own state only.
    shifts, largest_shift = gate_shifts({state: done[("gate", state)] for state in by_state}, done["tail"])
    gated = {state: shifted(by_state[state], shifts[state]) for state in by_state}
    temperature = [({b: gated[s][key(b, vlow)] for b in bands}, {b: gated[s][key(b, vhigh)] for b in bands})
                   for s in temperatures if s != bench.own]
    supply = [({b: gated[s][key(b, vlow)] for b in bands}, {b: gated[s][key(b, vhigh)] for b in bands})
              for s in supplies if s != bench.own]
    own_low = {band: gated[bench.own][key(band, vlow)] for band in range(16)}
    own_high = {band: gated[bench.own][key(band, vhigh)] for band in range(16)}
    margin, drift = tune_margin(candidates, own_low, own_high, temperature, supply)

    errors = {name: by_state[state][key(centre, vtune)] - done[name]["frequency"]
              for name, (state, vtune) in checks.items()}
    figures |= {
        "tune_margin_mhz": margin / 1e6,
        "pushing_mhz_per_v": pushing / 1e6,
        "supply_drift_mhz": drift / 1e6,
        "settle_err_mhz": largest_magnitude(errors.values()) / 1e6,
        "tail_fm_khz_per_ua": done["tail"],
        "gate_offset_mv": done[("gate", bench.own)][0],
        "gate_drift_mhz": largest_shift / 1e6,
        "candidates": len(candidates),
        "reference_ns_max": max(done[name]["length"] for name in checks) * 1e9,
        "state_settle_ns_max": max(done[state]["settle"]["length"] for state in others) * 1e9,
    }
    figures |= {f"settle_err_{name}_mhz": error / 1e6 for name, error in errors.items()}
    figures |= {f"pushing_{state.label}_mhz": by_state[state][key(centre, vmid)] / 1e6 for state in supplies}
    extra = [(state.temp, band, vtune, by_state[state][key(band, vtune)])
             for state in temperatures if state != bench.own for band in bands for vtune in (vlow, vhigh)]
    return figures, extra


def write_points(path, temp, readings, extra=()):
    rows = [(band, temp, vtune, frequency) for (band, vtune), frequency in sorted(readings.items())]
    rows += [(band, point_temp, vtune, frequency) for point_temp, band, vtune, frequency in extra]
    with open(path, "w") as output:
        output.write("# band temp vtune f_ghz\n")
        for band, point_temp, vtune, frequency in rows:
            output.write(f"{band} {point_temp:g} {vtune:.4f} {frequency / 1e9:.7f}\n")


# The loop and model benches fit the loop to the corner's own state, which this bench settles
# too, so the first of the three to reach it at a corner makes it for the others.
OWN_CELLS = ("bias", "vco", "coil", "s2c")
OWN_SOURCES = ("benches/vco.py", "model/fit.py", "model/measure.py", "model/running.py", "model/spice.py")


def encode_own(own):
    return {**own, "readings": [[band, vtune, frequency] for (band, vtune), frequency in own["readings"].items()]}


def decode_own(saved):
    readings = {(int(band), float(vtune)): frequency for band, vtune, frequency in saved["readings"]}
    return {**saved, "centre": int(saved["centre"]), "readings": readings}


def shared_own_state(bench):
    def cells():
        return [shared.cell_text(Path(bench.setup["netlist"]).read_text(), OWN_CELLS)]

    return shared.once(bench.setup, "vco_own", cells, OWN_SOURCES, lambda: own_state(bench), encode_own, decode_own)


def measure_corner(setup, complete=True):
    """Runs the bench at one corner; without complete, only the corner's own state, for the fit."""
    bench = Bench(setup)
    if complete:
        bench.check_gate_nodes()
    own = shared_own_state(bench)
    running.write_state(bench.folder / running.STATE_FILE, started_state(own["start"], bench.started))
    figures = own_figures(bench, own)
    extra = []
    if complete:
        figures, extra = full(bench, own, figures)
    write_points(bench.folder / "vco_points.txt", bench.own.temp, own["readings"], extra)
    figures["cpu_s"] = spice.cpu_seconds(lambda path: path.parent == bench.folder.resolve() and path.name.startswith("vco"))
    return figures


# The bank's order shows as well 4 ns after a kick from the operating point, where every band
# reads some tens of MHz low by about the same amount, at a twentieth of the settled sweep's cost.
def measure_bank(setup):
    """Order of the 16 bands at both window ends, read from the operating point."""
    bench = Bench(setup)
    ends = [(band, vtune) for band in range(16) for vtune in (bench.vlow, bench.vhigh)]
    readings, _ = bench.points("vco_bank", bench.own, None, ends)
    low = {band: readings[key(band, bench.vlow)] for band in range(16)}
    high = {band: readings[key(band, bench.vhigh)] for band in range(16)}
    steps = [low[band] - low[band + 1] for band in range(15)] + [high[band] - high[band + 1] for band in range(15)]
    return {"bank_order_errors": bank_order_errors(low, high), "bank_step_min_mhz": min(steps) / 1e6,
            "cpu_s": spice.cpu_seconds(lambda path: path.name.startswith("vco"))}


MODES = {"full": measure_corner, "bank": measure_bank}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "full"
    if mode not in MODES:
        sys.exit(f"vco: mode must be one of {', '.join(MODES)}, not {mode}")
    setup = spice.command_setup("vco_bank" if mode == "bank" else "vco")
    # a figure that is not a number is left out, so that its row fails as missing
    for name, value in MODES[mode](setup).items():
        if np.isfinite(value):
            print(f"{name} = {float(value):.6g}", flush=True)


if __name__ == "__main__":
    main()
