# Loop bench: VCO frequency still moving after start-up

With the VCO cell whose tail and VB come from the pump reference and a shunt regulator, the
transistor deck's VCO keeps changing its frequency for tens of nanoseconds after the kick
that starts it, at a fixed VTUNE. The open calibration runs measure FDIV over two periods
from 10 ns on, and the closed runs then see the rest of the drift as a frequency ramp that the
1 MHz loop cannot follow in 20 cycles.

| corner | FDIV period less 7.5 ns, three periods from 10 ns (last open run) | outcome |
|---|---|---|
| tt | +2.6, −3.5, −8.7 ps, reaching −30 ps about 120 ns after start-up | `tx_locked` 0, pre-roll drift 2.7 ps a cycle, and the run without a step moved by 473 ps |
| ss | +2.9, +0.6, −1.4 ps, levelling off at −11.9 ps about 150 ns after start-up | `tx_locked` 0, the run without a step moved by 178 ps |
| ff | +5.2, −6.6, −16.6 ps | the calibration did not converge in four runs, and the bench stopped |

At ss VTUNE stayed between 559.0 and 559.3 mV from 28 ns on while the VCO rose by about
6.3 MHz, so the drift is the oscillator's own. At tt it is about 13 MHz, and VTUNE in the run
without a step fell by about 30 mV as the loop followed it. With the VCO before that change, the same deck
at tt moved FDIV by less than 0.2 ps a period over the same window (`preroll_drift_ps`
−0.07) and `tx_locked` was 1.

The drift comes from the oscillator's start-up from its operating point, which the
sequencer's 2 µs of VCO start hides in the chip but the transistor deck does not. The deck
cannot wait 150 ns of start-up within its CPU share, so it now starts the slow nodes at their
running values.

## Fix

The VCO, bias cell, s2c and skew run alone for 450 ns at the calibration's first VTUNE, at
about a fifth of the whole loop's cost a nanosecond. At tt the VCO there moved by 0.74 MHz
from 300 to 445 ns and by 0.1 MHz over the last 45 ns, with the tail node the last to settle.

| node at tt | 20 ns | 100 ns | 200 ns | 445 ns |
|---|---|---|---|---|
| VB (mV) | 914.7 | 948.6 | 946.6 | 944.8 |
| VG, tail gate (mV) | 750.0 | 757.8 | 760.2 | 761.2 |
| tail (mV) | 850.8 | 818.4 | 808.6 | 804.6 |
| X, regulator (mV) | 322.4 | 331.0 | 326.5 | 325.2 |
| VCO (MHz) | 3209.9 | 3226.0 | 3233.4 | 3236.7 |

Every internal node of the vco, bias, cp, dcc_trim and dcc_det cells is started by `.ic` at
its mean over the last reference cycle of the run before. The warm-up gives the first open
run its VCO and bias nodes, each open run hands all of them to the next, and the closed runs
start from exactly the state of the last open run, so that they retrace it up to their
pre-roll. The node list is read from the netlists of the corner, so it follows the cells.

The tank's kick had to change too. The operating point holds the coil as a short, so a kick
of ±0.2 V about half the supply put 100 mA in the coil, five times its running current. The
tank overshot to 1.18 V and −0.24 V, the common mode fell from 0.6 to 0.41 V through the
varactors' 2 pF, and VB lost about 40 mV (ss, first trial) and recovered over hundreds of ns.
The kick is now the running differential amplitude over the coil's Q, about the running
common mode, which starts the tank at its zero crossing with its running current.

With the node starts but the old kick, the tt open runs still lost 2.5 to 3.5 mV of VB in their
first 10 ns and their FDIV period moved by 0.2 to 0.4 ps a cycle, and the fourth open run
ended 1.4 ps off the reference period because the fit's KVCO was about 20 % below the whole
loop's (about 300 MHz/V between runs). From the second open run the VTUNE step now takes its
gain from the last two runs, and up to five runs are allowed.


## Result

Loop bench runs at tt and ss with the vco cell before its 20 kΩ tail-reference resistor
(`signoff sim signoff/snapspread.toml loop`):

| figure | tt | ss |
|---|---|---|
| open runs | 4 | 3 |
| last open run, FDIV period less 7.5 ns (ps) | −0.72, −0.28, +0.03, +0.37 | −0.30, −0.06, +0.09 |
| `preroll_drift_ps` | −0.24 | −0.02 |
| `tx_quiet_span_ps` | 25.7 (was 473) | 19.9 (was 178) |
| `phase_step_err_pct` | 6.0 | 7.7 |
| `freq_step_err_pct` | 10.7 | 2.5 |
| `tx_power_mw` | 5.26 | 4.71 |
| `tx_locked` | 0 | 0 |
| warm-up CPU (s) | 225 | 217 |

The ramp is gone, but the run without a step still fails its 10 ps bound. Its error rises
smoothly from −20.7 to +4.6 ps at tt and from −30.8 to −11.3 ps at ss, flattening towards the
end, while C1 moves by less than 0.1 mV. VB still loses 2.5 to 3 mV within 2 ns of every
start, because the MOS varactors' mean charge in oscillation is not their charge at the mean
voltage, but it is not the cause. The tt run without a step, rerun alone with VB started
2.7 mV higher, moved by 22.8 ps, against 25.7 ps. The error behaves as the loop settling to a
static phase about 25 ps later than the planned offset (−20.5 ps at tt, −32.4 ps at ss), so
the offset from the pump measurement and the open run's detector skew is the next thing to
check. That was not done.
