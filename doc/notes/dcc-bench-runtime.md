# Corrector bench: run time

The corrector bench with the two-pass search ran 740 ns of transient in 45 000 accepted time
steps and took 105 s of CPU at tt (`signoff sim` with one worker, 45 % input). The duty rows
need 69 runs of it, about two hours of CPU against a share of 20 minutes.

Device evaluation takes nine tenths of the time (`rusage`: 42.6 s of 47.9 s in the matrix
load), and each time step needs about 3.7 Newton iterations, so the cost goes with the
number of transistors times the number of time steps. The changes, in the order they were
measured:

| change | effect |
|---|---|
| 7 decisions of 3 reference cycles in place of 14 of 7, first sample after one decision | 740 ns to 162 ns of transient |
| three-section detector (see its settling note) | allows the 3-cycle decision |
| CMPCLK pulsed once a decision | one latch regeneration a decision instead of one a cycle |
| Q from a smooth source in place of a pulse | 15 % fewer iterations, no breakpoints on every CK edge |
| one cap_cmim a trim bit in place of 127 unit caps | 120 fewer subcircuits on the trimmed node |
| bias cell left out, IDCC as a current source | 25 fewer transistors, about 25 % a step |
| maximum step 25 ps and reltol 2e-3 | 20 % fewer iterations |

A maximum step of 40 ps was also tried. At a fixed code it moved the measured CK duty by
0.55 % and the detector's VP - VN by 2.5 mV against a run at 5 ps and reltol 1e-4, while 20 ps
moved them by 0.02 % and 0.17 mV, and 25 ps with reltol 2e-3 by 0.07 % and 0.18 mV. Tighter
truncation tolerances (trtol 0.5 to 2) with larger steps cost more iterations than they
saved.

The bench now takes 12.5 to 17.3 s of CPU a run at tt, ss and ff with a load average of 4 to
7 on the 8 cores, and 15.9 to 23.0 s at a load of 9. The whole ss pass with 30 mismatch
samples (63 runs) took 1060 s, 16.8 s a run, so the 69 runs of the duty rows come to about
19 CPU-minutes on a loaded machine. The bias cell is simulated in the trim bench instead,
which runs once a corner in 33 to 35 s.

## Shorter first decision

Device evaluation still sets the cost. In a `perf` profile of the bench at tt, PSP evaluation
took about four fifths of the CPU time, and the bench runs at about 150 Newton iterations a
nanosecond of transient, with or without comparator clocks. The cost therefore goes with the
transient length, the maximum step and the number of PSP devices (95, 22 of them in the bias
cell).

The first decision is now shorter. The bench starts from `.ic` near the settled state, so the
first sample is taken 8.75 ns after the start instead of 18.75 ns (`lead`, a whole number of
CK periods). At 45 and 55 % inputs the first D has more than 100 mV of margin, and at 50 % either
answer ends within one code of the balance. The untrimmed duty is read in the CK cycle just
before the first sample. The transient is 152.45 ns instead of 162.45 ns.

| run | before | after |
|---|---|---|
| tt, 45/50/55 % nominal, CPU | 63.2 s | 59.7 s (56.4 s repeated) |
| ss, 45/50/55 % nominal, CPU | 53.1 s | 45.8 s |
| ss, with 30 mismatch samples (63 runs), CPU | 1526 s on a loaded machine (buffer balance note) | 1010 s at a load of about 4 |
| tt, 50 %, iterations and time points | 24 340 and 6681 | 22 877 and 6278 |

The CPU figures are from `/usr/bin/time` around `signoff sim` with one worker, with runs
before and after taken back to back. They move by about 20 % with the load of the machine,
so the iteration count gives the actual cut of 6 %.

| figure | before | after |
|---|---|---|
| duty error, tt 45/50/55 % | 0.120, 0.352, 0.064 % | 0.120, 0.352, 0.056 % |
| duty error, ss 45/50/55 % | 0.016, 0.112, 0.000 % | 0.016, 0.104, 0.000 % |
| duty error, 30 samples at ss | 0.656 % (45 %, sample 4) | 0.656 % (45 %, sample 4) |
| trim codes, tt and ss | 98, 64, 29 and 105, 64, 27 | unchanged |
| untrimmed duty, tt 45/50/55 % | 44.64, 50.32, 55.76 % | 44.60, 50.32, 56.03 % |
| untrimmed duty, ss 45/50/55 % | 43.74, 49.95, 55.92 % | 43.66, 49.93, 55.99 % |

The untrimmed duty moves by up to 0.27 %, because the trim's IB node is still settling from
the operating point in the first 10 ns. It is a reported figure only.

At about 16 s a run the 69 runs come to about 18.4 CPU-minutes on a machine with a load of 4,
but with the loaded CI machine's 24 s a run the cut takes the bench only from about 28 to 26
CPU-minutes.

## Changes that did not help

These were run on the tt deck at a 45 or 50 % input.

| change | result |
|---|---|
| saving only CK, D and VDD | same iterations, no CPU change beyond the noise |
| maximum step 31.25, 35 or 40 ps | 10 to 16 % fewer iterations, but VP - VN moved by up to 3 mV and one CK cycle's duty by up to 0.5 % |
| maximum step 40 or 60 ps with trtol 1 to 3 | more iterations than 25 ps because of rejected steps |
| vntol 1e-5 or 1e-4, abstol 1e-10, reltol 4e-3 or 1e-2 | 1 to 7 % fewer iterations, and reltol above 2e-3 changed the code at 50 % |
| gear integration | 23 % more iterations |
| final duty read one CK period after the last code instead of two | duty moved by 0.1 % at 50 %, because the bank's switched-off drains are still settling |
| ideal 10 uA source in place of the bias cell | 22 % less CPU, but the bias transistors then drop out of the rows |

At code 64 with a 45 % input, 25 ps against 10 ps moved VP - VN by 1.3 to 2.4 mV and the CK
duty by 0.135 %.

The decisions themselves are the logic's three reference cycles, and the first 32-code trial
needs the full 18.75 ns to settle (see the detector settling note), so they were left as they
are. Reaching 18 CPU-minutes on the loaded CI machine would need a shorter search in the logic
or a larger share for this bench.
