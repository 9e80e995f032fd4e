# Loop bench: CPU time

The loop bench cost about 90 CPU-minutes a corner when every deck that timed the VCO ran at
3.125 ps and the three closed transistor runs lasted 40 reference cycles each. The whole
transistor PLL costs about 3.5 s of CPU a nanosecond at that step. Four changes bring the
bench down:

| change | effect |
|---|---|
| 6.25 ps maximum step (50 a VCO cycle) in the transistor deck and in the fit's VCO sweep | about 2.3 s of CPU a nanosecond of transistor loop |
| closed runs of 20 reference cycles after a pre-roll of 2, where they had 40 | about 173 ns a run, was about 340 ns |
| open calibration runs of 2 FDIV periods after 10 ns of start-up | 34 ns a run, was 40 ns |
| the vco, div4 and div47 benches run once, and their figures are shared by the fit and the model | no block bench runs twice, and the fit sweeps its band once for both modes |

The bench prints the CPU time of each stage (`cpu_*_s`), summed over its ngspice runs. Every
run below was at tt on the shared machine, loaded by other simulations throughout, which
inflates CPU time by an unknown share.

| run | block benches and fit | pump | transistor runs | behavioural settle | total |
|---|---|---|---|---|---|
| 30 closed cycles, 2 open runs, pump bench before its spur runs | 441 s | 204 s | 1923 s | 1307 s | 3875 s (65 min) |
| 20 closed cycles, 2 open runs, pump bench before its spur runs | 299 s | 175 s | 1302 s | 1149 s | 2925 s (49 min) |
| 20 closed cycles, 3 open runs | 311 s | 72 s | 1310 s | 1090 s | 2783 s (46 min) |
| the same with the VCO, bias and filter cells that followed, settle left out | 342 s | 91 s | 1710 s (open 302 s, closed 1408 s) | not run | 2144 s (36 min) |

The 30 CPU-minute share of the loop bench is not met. The transistor stage alone takes about
22 CPU-minutes at 20 cycles, and the behavioural settle about 18 more (two runs of 5 µs at a
75 ps step with the transistor detector, pump and bias). Fewer closed cycles would weaken the
verdicts. In the model of the tests (0.9 MHz), a C1 of a twentieth of its value (phase
margin 6°) meets every condition of `tx_locked` over 16 cycles and fails it from 20 on.

The warm-up that starts the transistor runs' slow nodes (the VCO, bias, s2c and skew cells
alone for 450 ns) adds 225 CPU-seconds at tt and 217 at ss. The open calibration took four
runs at tt and three at ss.

After the settle moved to a detector and pump fitted to the pump bench, the detector shrank to
34 devices and the divider benches were shortened, the CI rehearsal on a clean clone (8 cores,
31 minutes, 181.5 CPU-minutes for the whole of `.ci/run`) printed these stage times:

| corner | block benches and fit | pump | warm-up | open runs | closed runs | settle | total |
|---|---|---|---|---|---|---|---|
| tt | 263 s | 60 s | 197 s | 262 s | 1085 s | 14 s | 1881 s (31 min) |
| ss | 256 s | 55 s | 183 s | 184 s | 995 s | 15 s | 1687 s (28 min) |
| ff | 265 s | 59 s | 198 s | 274 s | 1135 s | 18 s | 1949 s (32 min) |

The closed transistor runs are now more than half of the bench, and the bench is at its 30
CPU-minute share at ss and about 2 minutes over it at tt and ff.
