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
