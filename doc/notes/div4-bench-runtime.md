# Divide-by-four bench: run time

The div4 bench took 117 CPU seconds at tt, 79 at ss and 97 at ff under `signoff sim`. It walked
from 3.2 GHz down to 2.8 GHz and up to 3.8 GHz in steps of 0.2 GHz, with four start states of 25
input periods at every frequency, which made 24 transients at tt. Each ran at the 6.25 ps step
for about 3.4 CPU seconds, and the `reset` before it took about 0.3 s more.

The search now runs the centre first and then each end of the plan's range, and an end that
fails is stepped back toward the centre. A passing end stands for the grid points inside it,
because the ring's range is one interval, bounded by its speed at the top and by its storage
nodes at the bottom. The specification's limits, 3.0 and 3.4 GHz, still run whenever they lie
inside the range found, and either failing pulls its end back to the centre, so the rows never
rest on that argument alone. That adds eight transients at 12.5 ps to a run where both ends pass. Only the centre's first start state gives the timing figures (skew, Q
delay and power), and it alone keeps the 6.25 ps step. The other transients judge counts and
duty at 12.5 ps, which costs about 2.1 s each. Q's crossings are interpolated between time
points for the span and the duty, so that neither moves with the step. In a scratch run at tt,
every pass run gave a duty within 0.03 % of the same run at 6.25 ps.

The first version took the duty over the window's own edges alone. At ss and 3.6 GHz the Q
period after the gap from start state 3 is 3.6 T (3.56 T at 12.5 ps), just inside the 3.5 T
bound, and its duty then came out at 40 %, which moved the upper edge at ss to 3.4 GHz. The
duty is again the high time over 4 T for each Q period from the first crossing, as in the
walk, and 3.6 GHz passes. The upper edge at ss rests on that one period.

| Corner | CPU s before | CPU s after | fmin_ghz | fmax_ghz | duty_pct before | duty_pct after |
|---|---|---|---|---|---|---|
| tt | 117 | 36.5 | 2.8 | 3.8 | 51.25 | 51.25 |
| ss | 79 | 40.7 | 2.8 | 3.6 | 50.25 | 50.06 |
| ff | 97 | 33.5 to 43.1 | 2.8 | 3.8 | 51.5 | 51.44 |

The skew, Q delay, start phases and power figures are unchanged at every corner. CPU times
moved by up to 25 % between runs of one deck while other benches shared the machine. Run back
to back with ngspice alone at ss, the old deck took 86.7 s and the new one 42.7 s.
