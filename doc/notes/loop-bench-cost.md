# Loop bench: CPU time

The loop bench cost about 90 CPU-minutes a corner when every deck that timed the VCO ran at
3.125 ps and the three closed transistor runs lasted 40 reference cycles each. The whole
transistor PLL costs about 3.5 s of CPU a nanosecond at that step. Four changes bring the
bench down:

| change | effect |
|---|---|
| 6.25 ps maximum step (50 a VCO cycle) in the transistor deck and in the fit's VCO sweep | about 2.3 s of CPU a nanosecond of transistor loop on the shared machine |
| closed runs of 20 reference cycles after a pre-roll of 2, where they had 40 | 173 ns a run, was about 340 ns |
| open calibration runs of 2 FDIV periods after 10 ns of start-up | 34 ns a run, was 40 ns |
| the vco, div4 and div47 benches run once, and their figures are shared by the fit and the model | no block bench runs twice, and the fit sweeps its band once for both modes |

The bench prints the CPU time of each stage (`cpu_*_s`), summed over its ngspice runs. The
table gives them for the runs behind the figures in the README. The machine was shared by
other simulations throughout, which inflates CPU time by an unknown share.

| corner | block benches and fit | pump | open runs | closed runs | behavioural settle | total |
|---|---|---|---|---|---|---|
| tt | | | | | | |

The 30 CPU-minute share of the loop bench is not met. The transistor stage alone takes about
22 CPU-minutes at 20 cycles, and the behavioural settle about 18 more (two runs of 5 µs at a
75 ps step with the transistor detector, pump and bias). Fewer closed cycles do not help the
verdicts: at 16 cycles a C1 of a twentieth of its value (phase margin 6°) meets every
condition of `tx_locked` in the model, and it is caught from 20 cycles on.
