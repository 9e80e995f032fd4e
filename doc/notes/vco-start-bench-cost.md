# VCO start bench: CPU time

## Failure

The start bench runs two transients, at −40 °C and at 125 °C, each until its frequency has
settled. At a 6.25 ps step with every vector saved it cost about 350 CPU-seconds a corner,
while the block benches other than the loop, model, dcc and logic benches have 20
CPU-minutes together in CI.

## Cause

Each transient must cover the bias start, the growth of the oscillation and the slow settling
of VB, 400 to 480 ns after the enable edge. Before the clock runs the step sits at the maximum
step. Once the tank oscillates, the clean edges of the s2c output hold the step near the
truncation-error limit, and a transient there costs about 0.4 CPU-s a nanosecond at tt.

## Fix

The deck now saves only `clk`, runs with a maximum step of 12.5 ps and uses `trtol=25`. The
coarser integration runs the tank up to 0.6 % slow, but the bench compares every six-period
window with the same run's own settled frequency, so the detuning cancels. The fixed 6.25 ps
step still holds for every deck that compares or fits frequencies.

## Result

`signoff sim build/work/vco2.toml vco2_start --corner tt -j 1`, the old cells:

| deck | CPU (s) | start at −40 °C (ns) | start at 125 °C (ns) |
|---|---|---|---|
| 6.25 ps, every vector | about 350 | 356 | 422 |
| 12.5 ps, `clk` only | 298 | 366 | 410 |
| 25 ps, `clk` only | stopped at 707 in the 125 °C run | | |
| 12.5 ps, `clk` only, `trtol=25` | 226 | 402 | 398 |

With the tail reference of the second pushing attempt in the VCO
(`signoff sim build/work/vco2-cells.toml vco_start --corner X -j 1`), the kept deck reads:

| corner | CPU (s) | start at −40 °C (ns) | start at 125 °C (ns) | `vco_start_ns` |
|---|---|---|---|---|
| tt | 238 | 382 | 420 | 420 |
| ss | 228 | 324 | 476 | 476 |
| ff | 248 | 372 | 458 | 458 |

The 25 ps step was slower, because the step controller rejected and retried steps once the
tank ran. The last row was kept. The bench still costs about twice the 120 CPU-seconds a
corner that the block budget allows for it, and the remaining time is the oscillating
part of the two transients. Shortening the run further would need a shorter settling of VB,
not a coarser integration.
