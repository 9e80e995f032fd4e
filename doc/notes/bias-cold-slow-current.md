# Bias currents at the slow and cold crossing

## Failure

The bias cell first took the divider's load reference (VBP4) and the trim's starving current
(IDCC) from the constant-gm core. At ss and −40 °C both blocks failed. The divide-by-four did
not divide at 3.2 GHz (Divide-by-four: slow and cold crossing), and the trim bench found no code
that kept CK toggling for a 45 % input. A code trimmed at ss and 125 °C stopped CK at −40 °C.

## Cause

At ss and −40 °C the core pair falls into weak inversion, where the constant-gm current follows
the thermal voltage over R rather than 1/(βR²). Operating points of the bias cell alone, with
IDCC into a copy of the trim's input diode, read these currents (µA):

| corner | VBP4 reference, −40 °C | 125 °C | IDCC, −40 °C | 125 °C |
|---|---|---|---|---|
| ss, 1.14 V | 17.5 | 31.2 | 5.96 | 10.6 |
| tt, 1.20 V | 22.7 | 38.7 | 7.71 | 13.2 |
| ff, 1.26 V | 29.0 | 48.0 | 9.83 | 16.3 |

The pump reference PZ, a PMOS source-gate voltage over rppd, moves by under 8 % over the same
range (ICP 21.3 and 19.8 µA at ss, 24.3 and 22.7 µA at ff), and ICP and IVCO were left on it
unchanged.

## What each block needs

Both needs were found with an ideal current in place of the mirror, in scratch copies of the
benches' own netlists.

The divider's reference (XMB) was replaced by a current sink in the div4 bench at ss on the
extracted cell, with the grid refined to 0.1 or 0.05 GHz. The upper edge stops rising above
about 31 µA at both ends, and cold the ring is about 0.1 GHz slower at the same current.

| reference (µA) | upper edge at 125 °C (GHz) | upper edge at −40 °C (GHz) |
|---|---|---|
| 17.5 | no division at 3.2 | no division at 3.2 |
| 24 | 3.2 | 3.2 |
| 27 | | 3.35 |
| 31.2 | 3.55 | 3.45 |
| 38 | 3.55 | 3.45 |
| 45 | | 3.45 |

The lower edge stayed at the grid's 2.8 GHz in every run.

IDCC was replaced by a sink in the trim bench, every run at 1.14 V. The range goes as one over
the current, and the same current gives a longer range cold, because the ramps' trip points
rise. The figures are range (ps) and largest step (ps).

| IDCC (µA) | ss 125 °C | ss −40 °C | ff −40 °C | ff 125 °C | tt 27 °C | tt 125 °C |
|---|---|---|---|---|---|---|
| 8 | 162.7, 3.03 | 184.4, 3.35 | 133.9, 2.14 | 125.9, 2.11 | 151.7, 2.55 | 143.5, 2.43 |
| 10.6 | 118.7, 2.16 | 135.9, 2.44 | 98.1, 1.62 | 90.5, 1.50 | 110.5, 1.82 | 103.2, 1.72 |
| 13 | 94.3, 1.71 | 108.3, 1.98 | 78.2, 1.28 | 71.2, 1.15 | 87.6, 1.44 | 81.3, 1.36 |

The step limit of 3 ps asks for at least about 8.6 µA at ss −40 °C, and the range of 80 ps for at
most about 12 µA at ff 125 °C and 1.14 V. A constant 10.6 µA already holds a trimmed code to 1.0 to 1.8 % of
duty at the other end of the range, because the delay outside the ramps moves too.

## Fix

| device | was | now |
|---|---|---|
| XMB | three constant-gm units (6 µm, L 1 µm, from NB) | two pump reference units (16 µm in two fingers, L 2 µm, from PZ) |
| XMD | one constant-gm unit (2 µm, L 1 µm, from NB) | one 8 µm finger at L 4 µm from PZ |

The mixed option, one constant-gm unit and one pump reference unit on VBP4, gave 23.4 µA at ss
−40 °C against 27.7 µA at 125 °C, short of the 31 µA that the ring needs cold, so it was not
kept. For IDCC, L of 4 µm gave ranges down to 87.0 ps at ff and steps up to 2.26 ps at ss in
the same scratch runs at 1.14 V, and 4.5 µm 96.5 ps and 2.50 ps. The 4.5 µm device was tried
first, because it split the margin between the two limits more evenly, but at 9.3 µA at ss and
125 °C it moved the corrector bench at ss: a 55 % input trimmed to 49.34 % (0.66 % off, against
0.00 % before), and with mismatch 5 of the 60 values missed 1 % (1.40 % at worst, 55 % input,
sample 5). The slower falling edge of the trim's output moves the duty that the detector
balances away from the duty at half the supply. At L 4 µm (10.2 µA there) the nominal results
were back within 0.11 %. The long mirror's current rises by about 13 % from 125 to −40 °C at ss,
so it follows part of the ramps' change with temperature.

Operating points of the bias cell as changed (µA):

| corner | VBP4 reference, −40 °C | 125 °C | IDCC, −40 °C | 125 °C |
|---|---|---|---|---|
| ss, 1.14 V | 34.6 | 34.2 | 11.52 | 10.21 |
| tt, 1.20 V | 38.0 | 37.3 | 11.91 | 10.71 |
| ff, 1.26 V | 41.6 | 40.8 | 12.35 | 11.28 |
| ff, 1.14 V | 39.4 | 39.0 | 11.83 | 10.86 |

ICP and IVCO read the same as before to the last digit printed (19.79 and 98.93 µA at ss
125 °C, 22.21 and 111.05 µA at tt). The results of the two benches are in Divide-by-four: slow
and cold crossing and Duty trim at both ends of the temperature range.
