# VCO tuning margin at ff against the varactor bias

## Failure

`vco.tune_margin_mhz` reads −32.3 MHz at ff in the clean-clone CI run of commit 156c356, where
the band chosen at −40 °C must still reach 3.200 GHz at 125 °C (doc/notes/vco-tuning-margin-ff-hot.md).
This attempt asked whether a different law for the varactor gate bias VB, in its offset and its
temperature coefficient, can recover the margin without a new tank.

## Runs

Scratch runs with the vco bench's own functions on that CI run's netlists: each state settled
at its band's mid-window with the bypass held, then VB forced by an ideal source at its settled
value plus an offset, five VTUNE points across the window read from the settled state, and the
bench's 20 µA tail step at mid-window.

| state | VB (V) | VTUNE 0.30 / mid / top (MHz) | tail sensitivity (kHz/µA) |
|---|---|---|---|
| ff −40 °C 1.26 V, band 13 | 0.679 | 3123.9 / 3210.8 / 3221.7 | −150.6 |
| | 0.779 (own) | 3095.5 / 3192.9 / 3220.1 | −74.1 |
| | 0.879 | 3074.5 / 3168.4 / 3218.4 | +31.2 |
| | 0.979 | 3065.1 / 3139.7 / 3214.4 | +133.2 |
| ff 125 °C 1.26 V, band 13 | 0.737 | 3051.6 / 3133.0 / 3171.5 | −148.2 |
| | 0.837 (own) | 3038.3 / 3110.5 / 3168.4 | −65.1 |
| | 0.937 | 3030.7 / 3086.0 / 3159.2 | +24.3 |
| tt 27 °C 1.20 V, band 11 | 0.859 (own) | 3109.2 / 3192.8 / 3244.0 | −64.8 |
| | 0.959 | 3095.2 / 3166.4 / 3235.5 | −4.9 |
| tt −40 °C, band 11 | 0.831 (own) | 3130.5 / 3224.8 / 3261.3 | −61.4 |
| tt 125 °C, band 11 | 0.887 (own) | 3083.0 / 3149.9 / 3213.0 | −56.4 |
| ss 125 °C 1.14 V, band 9 | 0.939 (own) | 3131.4 / 3193.4 / 3258.2 | −51.1 |
| | 1.139 | 3117.5 / 3145.3 / 3217.0 | −5.9 |

The ss −40 °C state did not settle within the 800 ns of the first settle and has no row.

## Analysis

From −40 to 125 °C every band falls by about 50 to 80 MHz at mid-window, 29 MHz of it at the
bottom of the window where the varactor is fully inverted, so the fixed capacitance drifts as
well as the varactor's threshold. At ff the window's top end lies on the flat part of the C-V
curve at −40 °C, and at 125 °C band 13 tops out near 3172 MHz whatever VB is. Whatever the
bias law, the band that the search chooses at −40 °C must therefore be the one whose 125 °C top
clears 3.200 GHz. Band 12 tops out near 3197 MHz at 125 °C, which leaves about −3 MHz even with
VB about 0.12 V higher at −40 °C and 0.07 V lower at 125 °C than today. That law needs about
−0.9 mV/K on VB and puts the ff −40 °C state near +50 kHz/µA of tail sensitivity. Raising VB at
ss is not open, because the VB feed keeps only 47 mV over its saturation voltage at ss, 125 °C
and 1.14 V (operating-point runs of the cell).

The runs also place the tail current's null (no frequency change with tail current) about
0.07 V above the own VB at ff and 0.11 V above it at tt. It follows VB's own positive
temperature coefficient of about 0.35 mV/K, so centring VB on the null does not reduce the drift.

## Outcome

No change to VB. These runs kept the tail current's own rise with temperature, which turned
out to be the larger part of the drift. Holding the tail current over temperature recovered
the margin (doc/notes/vco-tail-current-drift-hot.md).
