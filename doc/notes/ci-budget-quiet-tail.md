# CI over budget with the quiet tail

## Failure

The clean-clone CI run of 0ba8112, which brought the narrow tail with its fold and boost, the
vco_push bench and the gate points of the vco bench, was green (SIGNOFF OPEN with only the
flow's five rows open) but took 234.9 CPU-minutes and 47 minutes on 8 cores, against the
budget of 200. The run of 371b0ac took 187.8. A second clean-clone run, of ae204ee, printed the same figures
and took 213.3 CPU-minutes and 42 minutes.

| bench | CPU in the run of 0ba8112 |
|---|---|
| vco, tt / ss / ff | 1309 / 940 / 1218 s, against 1146 / 1004 / 1046 |
| loop, tt / ss / ff | 1210 / 1182 / 1264 s |
| model, tt / ss / ff, with the fast supply steps | 622 / 483 / 471 s, of which the steps 391 / 267 / 269 |
| vco_start, tt / ss / ff | 13, 15 and 11 minutes of wall time |
| faults | 428 s of wall time at two at a time |

## Cause

The fast supply steps are new, about 16 CPU-minutes over the three corners (six runs of
210 ns at tt and four at ss and ff, at the 6.25 ps step). The fold and the boost add about 25
transistor and resistor instances to the VCO, which every bench that holds the VCO evaluates at
each time point. The vco bench also runs one operating point with the bypass open for every
state. Run side by side at tt on this machine (four `signoff sim` runs at once, `build/shared`
emptied first), vco_start took 738 CPU-s on 0ba8112 against 660 on 67070db (+12 %), and the vco
bench 1121 against 1073 (+4.5 %, the cheaper references of the other states included). Those
and the fast steps explain about 30 of the 47 CPU-minutes. The rest was not apportioned: the same
vco bench took 1309 CPU-s at tt in the CI run, so the load of a full CI run moves a bench's CPU
time by 15 % or more.

## Fix

Not made yet. The row stands in `signoff/pending` as `ci_budget`, beside `vco_bench_cost`.
