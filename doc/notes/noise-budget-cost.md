# Noise budget: CPU time

The noise budget cost about 120 CPU-s at tt inside the model bench. Each of its decks from that
run was replayed alone with ngspice to split the cost:

| run | CPU (s) |
|---|---|
| impulse sensitivity (20 kicks, then the tail pulse, 58 ns at 1.5625 ps) | 64.0 |
| forward path from the tank to CK and FDIV (15 ns at 3.125 ps) | 35.2 |
| detector and pump in lock (17.5 ns at 4 ps) | 10.6 |
| `.noise` and operating point decks, nine of them | 5.4 |

## Changes

The forward path now runs at fifty steps a VCO cycle (6.25 ps). Its run fell to 22.5 s, the
divider's share moved by +0.73 % and the output path's by −0.003 %. At 12.5 ps the two moved by
+3.1 % and +1.8 %, which is too much.

The detector run now stops 0.05 reference periods after the cycle that is read, at 1.8 periods
instead of 2.2, and runs at 8 ps. The shorter stop alone left every figure unchanged. With the
8 ps step the run costs 5.1 s, and the detector's share moved by +0.18 %, the pump's by +0.04 %
and the reset width by +0.06 %.

The impulse sensitivity run now keeps only the traces it writes out, which saves 2 to 4 % of its
time and leaves the waveform the same to the last digit.

These comparisons were made with a script that called the budget with the tt fit's lock point
and a loop built from the bench's printed filter and pump current, so its shares differ slightly
from the bench's. Only the differences between runs were read from it.

## Result

`signoff sim` of the model bench at tt, before and after:

| figure | before | after |
|---|---|---|
| jitter (ps) | 2.43231 | 2.43263 |
| VCO (ps) | 2.33731 | 2.33731 |
| detector edges (ps) | 0.457203 | 0.458019 |
| feedback divider (ps) | 0.231883 | 0.233577 |
| output path (ps) | 0.377274 | 0.377263 |
| pump (ps) | 0.161327 | 0.161399 |
| R1 (ps) | 0.139706 | 0.139706 |
| reference (ps) | 0.0494651 | 0.0494651 |
| cpu_noise_s | 122.6 | 98.6 and 101.7 |

The machine was shared in both runs, and in the later ones the vco bench took 15 % more CPU than
before, so CPU figures from different runs differ by that much. The three largest decks of the
later run, replayed alone, took 61.2 s (impulse sensitivity), 25.2 s (forward path) and 5.4 s
(detector), against 64.0, 35.2 and 10.6 s before.

## Why the impulse sensitivity run was kept

The kick layout cannot be shortened without moving the estimate. With the same 20 kicks, closer
spacing or fewer cycles left out after each kick gave these changes from the present layout
(6 cycles apart, 3 left out):

| spacing, cycles left out | CPU (s) | jitter | VCO core | VCO tank and tail | tail mean | tank ISF rms |
|---|---|---|---|---|---|---|
| 5, 3 | 52.0 | −0.37 % | +19.6 % | −0.50 % | −0.84 % | −4.2 % |
| 5, 2 | 54.3 | −0.52 % | +17.8 % | −0.65 % | −1.12 % | −9.7 % |
| 4, 2 | 46.7 | −1.56 % | +9.2 % | −1.76 % | −3.0 % | −3.1 % |

The VCO core's share moves by 10 to 20 % with the kicks' placement, because 12 tank and 8 tail
kicks leave the ISF's harmonics uncertain at about that level. That term is small (0.15 ps of
2.43 ps), but its figure is not settled to better than that.

The tail pulse cannot be cut either. Read from the present run with 2.5 ns settling and windows
instead of 3 ns, the tail's mean sensitivity moves by −3 %, because the VCO still drifts by about
0.15 MHz/ns when the pulse starts (about 46 ns into the run). A separate run at fifty steps a
cycle would have to reach the same drift first, and 61 ns at 6.25 ps costs as many time points
as the 15 ns of the pulse at 1.5625 ps, so moving the pulse out does not save time.

The budget therefore stays near 95 to 100 CPU-s a corner, above the 60 s that the model bench's
share would need. A cheaper budget needs a kick layout whose ISF is settled first, so that a
shorter one can be shown to agree with it.
