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

## Second attempt

The deck saved every node, because `delete all` also removes the `save` given before it. The
save now follows the `delete all`, and a run whose time stands still after `resume` (an aborted
transient) ends the check loop instead of repeating it. Neither changes the CPU time much, and
the bench still costs about 190 CPU-seconds a corner at tt.

A profile of the −40 °C transient alone at tt (to 480 ns, `clk` only, plain ngspice) took 73
CPU-seconds for 41 763 accepted and 3 208 rejected points and 143 k iterations, 64 s of it in
device loading. From the edge to the onset of oscillation near 236 ns the step sits at the 12.5
ps maximum, and afterwards the s2c edges add about 18 % more points. The cost therefore goes with
the maximum step and the simulated time.

| run (tt) | CPU (s) | start at −40 °C (ns) | start at 125 °C (ns) | stops at (ns) |
|---|---|---|---|---|
| kept deck before, `signoff sim` | 186 | 381.78 | 419.82 | 480, 480 |
| 16, 20 or 25 ps maximum step | aborted | | | 246 to 248 at −40 °C |
| profile with `klu` | 76 | | | |
| profile with `reltol=2e-3` (133 k iterations) | 68 | | | |
| profile with `trtol=60` (129 k iterations) | 73 | | | |
| edge at 2 ns, `trtol=60`, `clk` only | 118 | 331.78 | 431.82 | 372, 472 |
| edge at 2 ns, `clk` only, `signoff sim` | 133 | 257.77 | 467.82 | 272, 482 |
| kept deck after, `signoff sim` | 190 | 381.78 | 419.82 | 480, 480 |

A maximum step of 16 ps or more ends in a time step too small as the oscillation builds up, so
the 12.5 ps step stays. The solver and tolerance changes save at most a tenth. Moving the edge
to 2 ns removes 18 ns of idle simulation from each run but changed the stop times, and with them
the start times, by up to 124 ns. The edge stays at 20 ns.

The runs with the edge at 2 ns show that the stop rule is fragile. After the onset the frequency
rises about 1 % above its final value and peaks near 255 ns at −40 °C. Two windows 10 ns apart on
either side of that peak agree to 0.01 %, so the −40 °C run stopped at 272 ns and read 258 ns. The
later stops also depend on which 10 ns grid the checks fall on, because the six-period windows
are noisy at the 0.01 % level. The deck kept here reads the same figures as before only because
its check grid misses the peak. A shorter run needs a stop rule that cannot stop on the peak and
is less sensitive to window noise, and that changes the start times, so it was not made here.
