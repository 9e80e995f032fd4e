# Lock detector: placed in the loop, with its threshold carried to the plant

The lock detector's width leaf was not placed in the top cell, so WIDE never reached the
logic's `updn_wide`, and the plant behind the logic bench flagged a fixed 2.0 ns. A check that
WIDE stays low in integer-N runs cannot fail, because the errors there are under 0.25 ns. The
case that can trip the leaf is spread at f = 0.97 at ff, where the MASH moves FDIV by up to
1.256 ns and the ramp and the static phase add about 80 ps, so UP and DN differ by about
1.33 ns.

## Fix

The leaf is placed on UP and DN in the top cell and drives the WIDE port. The transistor
loop's decks trace WIDE, and the closed runs print its highest value after the loop closes
(`tx_wide_max_v`).

The divider runs from the tank's start-up, so its first edge (3.8 ns at tt) comes about a
period ahead of the first REF edge, and a free detector holds DN until that REF edge. In the
first open run at tt, which has no REF and a detector whose operating point had UP high, WIDE
was high from the start to the end of the 34 ns run. The decks now hold the detector's clear
until a quarter of a period before the first REF edge, as the logic holds it until the loop
closes. In the open runs with REF that followed, WIDE stayed below 1 µV.

A short transistor run (the probe) starts from the loop's settled slow nodes with VTUNE held
at its locked value. After its two cycles for the static phase (see the note on the static
phase), REF comes 2.5 ns early for one cycle and then returns. WIDE must rise only after that
early edge and must be high from 0.2 ns before the next REF edge to 0.1 ns after it, which is
the synchroniser's first flip-flop with margin on its setup and hold (`tx_wide_seen`, row
`lockdet_loop`). The run ends 1 ns after that edge, so `tx_wide_ns` is the time WIDE was high
up to the end of the run, not the whole hold.

The lockdet bench gained a cycle at +1.35 ns and one at −1.35 ns, the spread's swing with
margin, which must not flag. The threshold was not resized: 1.35 ns does not flag at ff or at
the ff 125 °C 1.14 V crossing, and 2.5 ns flags at ss and at ss −40 °C. The margins are thin
at both ends (0.12 ns above 1.35 ns at ff, 0.04 ns below 2.5 ns for the slower sign at ss
−40 °C), because the threshold spreads by about 1.65 to 1 over corners.

Each corner's threshold (the lower of the two signs) is written by `model/thresholds.py` from
the lockdet bench into the fixture `tests/cases/lockdet_thresholds.csv`, whose first line
names its generator. The plant takes the threshold as a required argument and has no default.

## Runs

Lockdet bench, run by `signoff sim` on the schematic:

| corner | threshold (ns) | upper sign (ns) | shortest hold (ns) | wrong decisions | CPU of the sim command (s) |
|---|---|---|---|---|---|
| tt | 1.85 | 1.88 | 19.0 | 0 | 24.1 |
| ss | 2.34 | 2.38 | 22.5 | 0 | 26.3 |
| ff | 1.47 | 1.49 | 15.5 | 0 | 25.0 |
| ff, 125 °C, 1.14 V | 1.57 | 1.58 | 16.4 | 0 | 22.8 |
| ss, −40 °C | 2.42 | 2.46 | 19.3 | 0 | 22.1 |

The last two rows are crossing runs outside CI. The bench's run is 226 ns, where it was
211 ns before the two cycles at ±1.35 ns.

Probe and closed runs of the loop bench:

| corner | WIDE rise after the early REF edge (ns) | WIDE high to the run's end (ns) | seen | highest WIDE in the closed runs (V) | probe CPU (s) |
|---|---|---|---|---|---|
| tt | 2.39 | 8.61 | 1 | 7.5e-8 | 77.7 |
| ss | 3.11 | 7.89 | 1 | 8.4e-7 | 63.6 |
| ff | 1.85 | 9.15 | 1 | 4.9e-8 | 68.6 |
