# CI: the VCO start time-out and the corner state made three times

## Failure

The CI run of commit 74dd537 ended in SIGNOFF FAIL after 5693 s. At ss the vco_start deck had
not finished within its time-out (10 minutes, tripled by the CI machine's patience), and the
run took 524.5 CPU-minutes against the budget of 200. Every other row that ran was met.

## Cause

Each bench was run once at one corner on an otherwise idle 8-core machine
(`signoff sim signoff/snapspread.toml BENCH --corner tt`), with these CPU times.

| bench | CPU at tt | of which |
|---|---|---|
| vco | 1303 s | own state 242 s, six references about 720 s, four other states about 300 s |
| loop | 1339 s | own state 235 s, div4 77 s, div47 18 s, pump 40 s, warm-up 132 s, open runs 150 s, probe 49 s, closed runs 625 s |
| model | 380 s | own state 242 s, div47 19 s, pump 38 s, noise 81 s |
| vco_start | 686 s | 1342 and 1390 ns of transient at −40 and 125 °C (745 s at ss) |
| dcc | 12.7 s a run | 9 runs at the corners and 60 mismatch runs at ss |
| div4, vco_bank, logic, dcc_trim, pump, lockdet, div47, bias_start | 79, 57, 54, 31, 33, 17, 21, 11 s | |

The vco, loop and model benches each settled the same own state of the vco at every corner,
and the loop and model benches each ran the div47 deck and the pump measurement. The loop
bench ran the whole div4 deck, both temperature ends and the range search, for the one delay
that places the behavioural settle's phase, and warmed the oscillator and its bias up for
450 ns although the vco bench had already settled them. The vco_start deck costs about
12 CPU-minutes a corner on its own, so beside the other benches it can pass 30 minutes of wall
time on a slower or busier machine.

## Fix

- The first of the vco, loop and model benches to reach a corner's own state makes it, and the
  others wait for it and read it back (`model/shared.py`). The loop and model benches share the
  div47 deck and the pump measurement the same way. A measurement is keyed by the corner, the
  model files that the header names, the cells it simulates and its code, and is stored under
  `build/shared`, which `.ci/run` empties before sign-off. A fault's copy carries the build, so
  the phase-margin fault reads back the vco state that its filter patch leaves alone.
- The div4 deck has a parameter `delay_only`, which the loop bench sets to run only the first
  state at the centre frequency, where `q_delay_ps` is measured.
- The loop's first open run starts the VCO and bias nodes from the state that the vco bench
  leaves in the folder (`vco_state.txt`). At tt its slow nodes lay within 0.1 mV of the
  warm-up's means over its last reference cycle.
- vco_start has a time-out of 30 minutes.

## Result

Run together at tt (`signoff sim signoff/snapspread.toml vco loop model --corner tt`), the
three benches printed the same figures to the last digit as their separate runs, and took
43.3 CPU-minutes against 50.2. With the loop's start from the vco bench's state, the loop bench
at tt and ss met every row (phase step 5.33 and 5.25 %, frequency step 2.81 and 6.56 %,
`fit_vtune` 3.76 and 1.98 mV, three open runs each, `close_failures` 0 at ss) in 1204 and
1153 CPU-s, each with its own state made in the bench.

The clean-clone CI run of commit 2c68384 ended in SIGNOFF OPEN with only the flow's five rows
open, in 34 minutes on 8 cores and 180.0 CPU-minutes. The vco bench made the own state at every
corner (1208, 1152 and 1045 CPU-s at tt, ss and ff), the loop and model benches read it back,
and the model bench read the pump and div47 runs back from the loop bench. The phase-margin
fault's copy read the vco state back at all three corners, and the faults took 287 s.
