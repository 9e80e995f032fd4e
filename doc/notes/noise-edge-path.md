# Noise budget: edge noise counted on the path to one edge

## Failure

The forward path's edge noise (s2c, skew, divide-by-four, trim and CK buffer) added the variance
of every VDD/2 crossing of every switching net in one CK period and took the sum as the noise of
one rising CK edge. At tt that was 84 crossings, among them four s2c and skew cycles with both
edges and CK's own falling edge. The term led the budget at 0.36 of 0.60 ps at tt. The feedback
divider's term summed the 48 crossings of a whole FDIV period the same way (0.23 ps at tt).

## Cause

A rising CK edge is timed only by the crossings on its own path from the tank. The other
crossings in the period belong to other edges, whose noise is independent of it.

## Fix

The budget now traces the last rising edge of CK, and of FDIV, back through the stages. At each
net it takes the last crossing of the net's inputs before the net's own crossing, as a timing
analysis takes the latest arrival. A net's inputs are the gates of the devices on it and on the
stack nodes behind them, and the nets that a pass device connects it to. A latch partner that
the net drives back through a gate is passed over while another input has crossed, so a pass
gate into a weak latch times its output and not the faster partner. The path ends at a net that
the stages do not drive (the s2c input for CK, Q for FDIV), and a path that reaches back more
than two CK periods fails. The crossings on the path keep their frozen-device noise as before,
and their variances add. The paths are written to `noise_paths.txt` in the bench's folder, and
the bench prints their length and span (`out_path_crossings`, `out_path_ps`,
`div_path_crossings`, `div_path_ps`).

At tt the path to CK holds 17 crossings over 979 ps: three in s2c (B, C and VCOCLK), CLKB from
the skew stage, four in the divide-by-four (P180, QA, QB, Q), six in the trim and three in the
buffer. The path to FDIV holds
two, FDIV and the first cell's YM, which follow Q's rising edge.

The detector's edge noise still sums the crossings of one reference cycle, because both edges
of UP and DN set the pump's charge.

## Result

Model bench, `signoff sim signoff/snapspread.toml model` at each corner. The figures before are
those of the clean-clone CI run of 2c68384. The jitter after also holds the VCO's change in
"Noise budget: the tank node's mean sensitivity from current pulses".

| figure | tt | ss | ff |
|---|---|---|---|
| jitter, before (ps) | 0.60 | 0.84 | 0.49 |
| jitter, after (ps) | 0.435 | 0.596 | 0.379 |
| s2c to CK edges, before (ps) | 0.36 | not recorded | not recorded |
| s2c to CK edges, after (ps) | 0.164 | 0.242 | 0.114 |
| feedback divider edges, before (ps) | 0.23 | not recorded | not recorded |
| feedback divider edges, after (ps) | 0.042 | 0.068 | 0.026 |
| crossings counted for CK, before and after | 84, 17 | 76, 17 | 84, 17 |
| crossings counted for FDIV, before and after | 48, 2 | 48, 2 | 48, 2 |
| span of the path to CK (ps) | 979 | 1267 | 738 |

The counts before were read from each run's own forward waveform with the former selection.
After the change the detector's edges lead the budget at tt (0.238 ps), ahead of the VCO
(0.213 ps, core 0.151 and tank 0.150) and the pump (0.180 ps). At ss the detector leads too
(0.382 ps), and at ff the VCO does (0.286 ps).
