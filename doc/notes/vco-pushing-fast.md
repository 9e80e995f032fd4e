# VCO pushing by fast supply steps

## Failure

The pushing row takes every supply from its own settled state, so it sees the supply only below
the tail filter's 5 kHz corner. The vco_push bench steps the supply by 20 mV from the corner's
running state with the start-up bypass open and reads the VCO 50 to 200 ns after the step. On
the cell with the wide tail (16896 µm / 2 µm, R_T 150 kΩ) it read:

| corner | steps | lock VTUNE (MHz/V) | 3.184 GHz (MHz/V) | `pushing_fast_mhz_per_v` | steps, CPU-s |
|---|---|---|---|---|---|
| tt, 27 °C, 1.20 V | up, down | −103.4, −103.5 | −96.5, −96.4 | −103.5 | 357 |
| ss, 125 °C, 1.14 V | up | −70.6 | −61.5 | −70.6 | 243 |
| ff, −40 °C, 1.26 V | down | −144.0 | −139.6 | −144.0 | 251 |

Against the ±30 MHz/V of the settled row, the fast figure is missed at every corner. The shift
is flat over the window. Read in 25 ns parts at the lock VTUNE, it spans 0.33, 0.10 and
0.54 MHz/V at tt, ss and ff.

## Measurement

The bench starts from the running state that the vco bench settles once a corner with the
bypass held. The timer and the logic behind it take their released levels from the operating
point, and every other vco and bias node starts at its running value, the tail gate VG among
them. Each run holds the band chosen for 3.192 GHz, at the lock VTUNE (3.200 GHz) or at the VTUNE
for 3.184 GHz, which is interpolated between the own state's readings of that band. The supply
steps at 10 ns with a 1 ns edge. EN and the bank's high bits follow it, because the logic that
drives them shares the supply. Every stepped run is compared with a run without the step from
the same start.

The frequency is the count of rising zero crossings of OUTP − OUTN in the window over their
span, and the supply change is the window mean of the cell's VDD node in the two runs. Steps
go up and down where both stay inside 1.14 to 1.26 V, so tt takes both and ss and ff take only
the step toward 1.20 V. The figure is the slope of largest magnitude, with its sign. A run of
210 ns at the 6.25 ps step costs about 57 CPU-s, and the own state is shared with the vco, loop
and model benches. The model bench takes the same figure for its supply-noise term through
`fast_pushing`.

## Checks

The checks below were run at tt on the lock VTUNE's up step, from copies of the bench's decks.

| deck | 50 to 200 ns (MHz/V) |
|---|---|
| bench | −103.4 |
| EN and bank bits held at 1.20 V | −92.1 |
| bypass held (5 Ω from `tmr` to ground), run to 810 ns | −49.9 |
| maximum step 12.5 ps | −112.3, at 64 CPU-s a run |

With the bypass held, the shift decays from −68 MHz/V at 50 to 100 ns to −0.5 MHz/V from
550 ns on, with a time constant of about 100 ns. The late figure compares with the settled
row's −5.8 MHz/V, which is the steeper of two 60 mV slopes at mid-window, each from a state
settled to within 100 kHz. So the held bypass reaches the settled figure, but not within the
window. The coarser step moves the figure by 9 % and costs more CPU, so the bench keeps
6.25 ps. These checks were not run at ss and ff.

## Cause

The tail gate's capacitance returns mostly to VDD, but part of it, the gate-drain overlap,
returns to TAIL, so VG follows VDD by about 97 % above the filter's corner. The tail's
source-gate voltage then rises with every supply step, and the weak-inversion tail adds
current (snapspread design review, RV-17). The supply term of XR40 acts on the tail only through
R_T, below 5 kHz. With R_T shorted by the held bypass, the frequency still takes about 100 ns
to recover, so shorting R_T alone would not meet the row within the window.

## Fix

VG must follow VDD within about 1 % at MHz with the filters kept. The tail gate node was
redesigned for it: a narrow tail at L 4 µm, 500 pF of cap_cmim from VG to VDD and R_T of
8.3 kΩ (VCO tail gate node with a folded reference and a boosted bypass). On that cell, single
`signoff sim` runs of the bench read:

| corner | lock VTUNE (MHz/V) | 3.184 GHz (MHz/V) | `pushing_fast_mhz_per_v` | steps, CPU-s |
|---|---|---|---|---|
| tt | −20.4 up, −21.9 down | −18.9 up, −20.0 down | −21.9 | 396 |
| ss | −21.7 up | −18.1 up | −21.7 | 268 |
| ff | −23.3 down | −22.0 down | −23.3 | 276 |

The row `pushing_fast` holds the figure within ±30 MHz/V at tt, ss and ff, the settled row's
limit. Of the remaining figure, the closed bank switches' gates take a large share, because
the bank's high bits follow the supply.
