# Feedback divider bench: run time under the real load

Driven from a copy of div4's output stage, with dcc_trim on Q and the pfd on FDIV, the div47
bench took 204 CPU seconds at tt over its old 212 ns sequence, against a budget of about one
minute. The pfd costs as much as div47 itself, since every device is evaluated at every
6.25 ps step, and dcc_trim added about 37 s more.

dcc_trim's input is now an estimated 6 fF in this bench, because the div4 bench holds the
whole cell on Q. The modulus sequence is a de Bruijn sequence of the four moduli, which holds
every modulus and every ordered pair once in 17 judged periods, in place of the fixed runs
followed by the pairs. The run is 137 ns and takes 88 to 113 CPU seconds a corner, still over
the minute, with `count_errors` 0 at tt, ss and ff.

## Maximum step

The run was still 23 400 time points at 6.25 ps, which is 200 steps a cycle of the 800 MHz
clock. Setting trtol to 1 left the run unchanged, so the maximum step alone placed the time
points. The step is now 25 ps, 50 steps a cycle, and the run stops at 132 ns, 2 ns after the
last judged edge. A count error that delays that edge beyond the stop fails the measure, and
the run fails with it. A step of 12.5 ps cut the cost only to about 60 %, because the clock
edges' Newton iterations do not shrink with the step, and a tighter trtol with a 50 ps step
restored the delay but cost more than 6.25 ps.

| Corner | CPU s before | CPU s after | count_errors | fdiv_delay_ps | fdiv_spread_ps | power_uw |
|---|---|---|---|---|---|---|
| tt | 100 | 30.7 | 0 | 130.83 to 130.51 | 2.15 to 2.02 | 49.69 to 49.37 |
| ss | 78 | 34.4 | 0 | 183.44 to 184.51 | 2.7 to 3.0 | 43.88 to 43.85 |
| ff | 81 | 42 to 52 | 0 | 96.14 to 97.11 | 1.73 to 2.6 | 57.59 to 58.04 |

The ss and ff rows are from the 137 ns run at 25 ps. At ff the 132 ns run gave the same
figures. Run back to back with ngspice alone at ff, the old deck took 80.6 s and the 137 ns
run at 25 ps took 42.1 s. The delay figures move by up to 1.8 ps at 25 ps, which only shifts
the phase at which the behavioural loop settles.
