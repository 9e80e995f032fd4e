# Behavioural settle: CPU time against its verdict

Each settle run costs 460 to 690 s of CPU at every corner, 16 to 23 minutes for the two modes
against an aim of 4. The figures were taken on a machine shared by several simulations, so they
vary by about 20 % from run to run.

| corner | mode | maximum step (ps) | time points | CPU (s) |
|---|---|---|---|---|
| ss | f = 0.97, detector started in DN | 75 | 105,491 | 526 |
| ss | f = 0.97 | 75 | not kept | 501 |
| ss | f = 0.97 | 200 | 75,122 | 520 |
| ss | spread off | 75 | not kept | 486 |
| tt | f = 0.97 | 75 | 109,759 | 650 |
| tt | spread off | 200 | 75,439 | 463 |
| ff | spread off | 75 | not kept | 646 |
| tt | both, side by side | 75 | not kept | 1375 |

## Where the time goes

Nearly all of it is the evaluation of the 151 PSP devices of the bias, detector and pump, 4 to 7
ms a time point. In the tt run at 200 ps, 14,800 points were spent at the maximum step and about
60,000 around the edges: about 39 a cycle at the reference's rising edge, where the detector
and the pump switch, 16 at its falling edge and 12 where the target bits change. The bits now
switch in 100 ps instead of 10 ps, because they only shape FDIV's falling edge. A maximum step
of 200 ps instead of 75 ps removed 29 % of the points but did not lower the CPU time measurably,
so the step stays at 75 ps.

## Why 5 us

The verdict needs the last 2 us to start after the slow tail of the loop zero has decayed, and
spread off has the longer tail (1.9 us to settle within 20 ps in the loop model, against 0.5 us
with spread). In the loop model with the MASH, the thirds of spread off read 0.9 ps at 5 us, 6.6 ps at
4 us and 48 ps at 3 us at typical values, and 2.8, 14.0 and 70 ps with ICP at 0.8 times
typical and R1 and C1 about 10 % higher. The ss run with spread, judged again on its first 4 and 3 us, reads 2.7 ps at 5 us, 6.8 ps at
4 us and 15.1 ps at 3 us. A run of 4 us would therefore pass at some corners only by a
margin smaller than the spread between corners, and the runs stay at 5 us.

Reaching 4 minutes for both runs would take fewer than 30 time points a reference cycle, under
half of what the edges take now. That needs a detector with fewer devices (it holds 84 of the
151) or a loop whose slow tail is shorter, so that a shorter run carries the same verdict.

The settle deck now holds a detector and pump fitted to the pump bench in place of the
transistors, and both runs together take 15 to 20 CPU-seconds a corner (see "Behavioural
settle: detector and pump fitted to the pump bench").
