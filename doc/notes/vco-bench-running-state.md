# VCO bench: every point from its own running state

## Failure

The vco bench read every point 1.2 ns after a kick from the operating point. The VCO's slow
nodes (VB behind 10 pF and the regulator's sense node X, the tail gate and the tail, the bias
cell) reach their running values only after 300 to 450 ns. Band 10 at VTUNE 0.6 V read
3.1816 GHz at 1.2 ns and 3.2274 GHz after 480 ns at tt, with VB 18 mV higher and the tail
70 mV lower. The band ends, the overlap, the tuning margin, the pushing, the tail margin, KVCO
and the fit all came from a state that the chip never runs in, and the transistor loop locked
at VTUNE 0.506 V where the fit put 0.630 V.

A run of the bench's fixture at tt (band 10, VTUNE 0.6 V, 600 ns) shows where the time goes.
The tail gate VG is pulled down about 14 mV through the mirror's gate-drain capacitance when the
tail falls with the swing, and returns through its 4.2 kΩ with an apparent time constant near
85 ns, the tail following it.

| time after the kick (ns) | 2 | 20 | 100 | 200 | 300 | 400 | 595 |
|---|---|---|---|---|---|---|---|
| VCO (MHz) | 3189.8 | 3201.9 | 3220.2 | 3226.9 | 3229.0 | 3229.5 | 3229.7 |
| VB (mV) | 924.9 | 933.3 | 946.4 | 945.6 | 944.9 | 944.8 | 944.8 |
| VG, tail gate (mV) | 747.6 | 750.7 | 758.0 | 760.4 | 761.2 | 761.4 | 761.4 |
| tail (mV) | 864.2 | 845.7 | 815.8 | 806.1 | 803.4 | 802.6 | 802.3 |

## Bench

The bench is now `benches/vco.py`, a command bench that writes small decks, runs them through
`model/spice.py` and prints `name = number`. VB and the tail gate move with supply and
temperature, so each state of supply and temperature gets its own settle:

| state | supply | temperature | points read from it |
|---|---|---|---|
| the corner's own | the corner's | the corner's | both window ends of the 16 bands, mid-window of the centre band and its neighbours, the centre band at the fit's five VTUNE points, tank, supply and tail figures, the tail step |
| pushing | 1.14, 1.20, 1.26 V, less the corner's own | the corner's | the centre band at mid-window, both window ends of the candidate bands and the centre band |
| drift | the corner's | −40 °C and 125 °C, less the corner's own | both window ends of the candidate bands and the centre band |

The corner's own state settles from the operating point and the bench's kick at band 10 and
mid-window, and the bank is swept from it to find the band chosen for 3.192 GHz. That band is
settled at mid-window from the first state, and every other state settles at the same point
from it, with every node moved by the change of its operating point between the two states. A
move of supply is then within 0.1 MHz at the start. A move of temperature is not, because the
swing and with it the mean charges change, and those states need about 400 ns.

A settle runs 25 ns chunks after a least length and stops once the frequency over 16 cycles has
stayed within 50 kHz of one value for two chunks in a row (`StopRule` in `benches/vco.py`, with
the lengths, for the start from the operating point, the start from a running state and the
references). The least length of 200 ns from the operating point lies past the start-up
overshoot about 20 ns after the oscillation starts. The settle records every node of the vco
and bias instances at the tank's last falling zero crossing (VCO bench: a start from node
means is not the running state). Each point starts from that record by `.ic`, with the bank's
nodes and a bias filter timer `tmr` left to the operating point and the tank kicked at its
running amplitude over Q, and is read over 8 cycles from 4 ns on. Every run that times the VCO
keeps the 6.25 ps maximum step.

`settle_err_mhz` compares readings with references. A reference is the same point settled on
its own from the operating point and the kick, under the same stop rule with its own least
length. The references are both window ends of the chosen band in the corner's state, and, for
each other state, the chosen band's window end that leaves less tuning at the corner's state.
No reference lies at a settle point, where the difference would be nil by construction.

When the vco cell has an internal node `tmr` (the start-up timer of filtered VB and tail gate
bias), every settle, operating point and reference holds it at ground through 5 Ω, so the
bypass stays closed and the filtered nodes settle with the unfiltered time constants. The
points leave `tmr` to the operating point, which puts it at its released value, and start the
filtered nodes at their settled values.

The model and loop benches run the same script on the corner's own state only, which is all
that the fit reads. `vco_points.txt` now holds the centre band at five VTUNE points, so the fit
takes its cubic from settled points and runs no sweep of its own.

## Results

The figures are from `signoff sim signoff/snapspread.toml vco --corner X`, one run at each
corner with the cells as committed. The earlier figures are the old deck's at tt and the
README's at ss and ff.

| figure | tt, old deck | tt | ss, old deck | ss | ff, old deck | ff |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 2.965 | 2.9963 | 2.930 | 2.9525 | 3.003 | 3.0414 |
| `fmax_ghz` | 3.6681 | 3.7540 | 3.661 | 3.7211 | 3.664 | 3.7644 |
| `overlap_mhz` | 88.2 | 101.7 | 68.4 | 76.1 | 96.0 | 112.2 |
| `tune_margin_mhz` | 36.1 | 28.5 | 14.9 | 7.6 | 34.9 | −17.1 |
| `supply_drift_mhz` | 0.87 | 0.82 | | 10.0 | | 1.0 |
| `pushing_mhz_per_v` | −17.95 | −27.7 | −136.5 | −95.4 | 10.4 | 6.3 |
| `tail_margin_mv` | 188.5 | 260.0 | 73.1 | 142.0 | 318.7 | 389.9 |
| `centre_band` | 10 | 11 | | 10 | | 12 |
| `kvco_lock_mhz_per_v` | 208 | 238.6 | | 263.4 | | 268.4 |
| `vtune_lock_v` | 0.677 | 0.614 | | 0.699 | | 0.535 |
| `tail_fm_khz_per_ua` | | −53.3 | | −39.6 | | −65.8 |
| `settle_err_mhz` | | +1.48 | | +1.10 | | −1.78 |
| CPU (s) | 35 | 938 | | 816 | | 816 |

The old deck's pushing took its points at 0.95 and 1.05 of the corner's supply, so at ss it
reached down to 1.083 V. The rows that fail are `pushing` at ss (VCO pushing at ss from the
settled states) and `tune_margin` at ff (VCO tuning margin at ff from the settled states).
Every band reads 30 to 90 MHz higher than before. At tt the band chosen for 3.192 GHz is now
11, whose 3.2 GHz point lies at 0.614 V. Band 10, which the loop bench's transistor run used,
reaches 3.2 GHz near 0.48 V in the new readings, against 0.506 V in that run.

`settle_err_mhz` by point, bench reading less reference (MHz):

| point | tt | ss | ff |
|---|---|---|---|
| window bottom, corner's state | −1.30 | −0.63 | −1.78 |
| window top, corner's state | +1.48 | +0.96 | +1.52 |
| 1.14 V | −1.25 | | −1.74 |
| 1.20 V | | +1.08 | −1.74 |
| 1.26 V | −1.31 | +1.10 | |
| −40 °C | −0.84 | +0.40 | |
| 125 °C | −0.92 | | −1.16 |

The other states are checked at the window bottom at tt and ff and at the top at ss. The
error is mostly the VTUNE step from the settle's mid-window to a window end, whose own
running state differs in VB and the tail by a few mV. A point read at its own settle point
reads within 0.1 MHz of the settle's last frequency.

## Cost

The CPU time is that of the bench's ngspice runs at one corner, with two runs at once. At
tt the runs cover about 5.1 µs of simulated time, at 0.19 s/ns:

| runs | simulated time at tt (ns) |
|---|---|
| the corner's state from the operating point | 525 |
| the centre band from the corner's state | 100 |
| 1.14 and 1.26 V from the corner's state | 175 and 100 |
| −40 and 125 °C from the corner's state | 425 and 425 |
| six references | 2925 |
| 53 points and the tail step | 415 |

The bench costs 15.6 CPU-minutes at tt and 13.6 at ss and ff, above its 10. The references
take more than half, and no reference can be shorter than the tail gate's recovery, about
6 time constants of 85 ns for 0.1 MHz. The vco cell with filtered bias nodes and a start-up
bypass will settle every one of these runs in tens of ns with the bypass held closed. The stop
rules and least lengths are the `StopRule` constants in `benches/vco.py`.

The model and loop benches settle only the corner's state and read its points. From the same
runs' share of those decks that is about 3 CPU-minutes a corner, against 35 s for the old
deck; the reduced mode was not run on its own.

The planted bank fault (B3 and B0 swapped) still fails `vco_overlap`: a copy of the project
with the patch read −183.3 MHz at tt and the bench ran to its end.
