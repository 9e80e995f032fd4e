# VCO bench: references read from their approach

## Failure

The vco bench cost 1208, 1152 and 1045 CPU-s at tt, ss and ff in the clean-clone CI run of
2c68384, against an aim of 600 CPU-s a corner. At tt, alone on the machine, the six references
took about 720 s, the four other states about 300 s and the corner's own state about 242 s.

## Cause

A reference settles its point from the operating point and the kick. It stopped once the
frequency over 16 cycles had stayed within 100 kHz for two 25 ns chunks, after 400 to 525 ns.
Its approach is close to geometric, with a ratio near 0.78 a chunk at tt and 0.86 at ss and
−40 °C, so the rule stopped with 0.09 to 0.21 MHz of the approach still to come, and 0.48 MHz
at ss and −40 °C after 950 ns. A second, slower part of about 0.15 MHz shows from about 300 ns
on, so no single exponential fitted before then finds the end.

The states at the other end of the temperature range start from the corner's own state moved by
the change of the operating point. At tt that puts every bias node within 0.1 mV of its running
value, but the tail node 67 mV low at 125 °C and 40 mV high at −40 °C. The tail jumps most of the
way in the first 25 ns and pulls the tail gate (VG and TD) by about 1.5 mV through the mirror's
capacitance, and the gate then recovers over about 300 ns, so those states ran 325 ns at tt and
500 ns at ss and −40 °C.

## Fix

A reference reads the frequency over 64 cycles at the end of every chunk. From the ninth chunk
on, the means of the last three groups of three chunks give the end of a geometric approach, or
the last group's mean once the groups differ by less than 20 kHz. An estimate counts only with
a ratio between groups below 0.85 and with at most 2 MHz of the approach left, because its error
grows with what is left. The run stops from 350 ns on, once the estimate has stayed within
50 kHz for two chunks, and the reference is that estimate (`ApproachRule` in `benches/vco.py`).

A state at the other temperature end first runs 75 ns from its prediction and records every
node at 25, 50 and 75 ns. Its settle then starts from the prediction with the tail node carried
on to the end of its geometric approach over those records, under the same stop rule as before.

## Attempts

| change | result |
|---|---|
| estimate from pairs of chunks two chunks apart, stop from 250 ns | at tt and 1.14 V it stopped at 275 ns, 174 kHz below the 1 µs run, further than the old rule's 149 kHz, because the slower part of the approach had not yet shown |
| groups of three chunks, stop from 350 ns, no limit on what is left | every reference at tt, and at ff on the 1 µs runs' own traces, closer to its end than the old rule's, 1099 CPU-s at tt and 813 at ss with every other figure unchanged, but at ss and −40 °C the estimate stopped on a dip at 400 ns, 0.35 MHz below the 2 µs run with 9 MHz of the approach left; the 2 MHz limit moves that stop to 800 ns |
| a 150 ns lead-in from the operating point for the own state and every reference, every node carried on by one ratio shared by all | the pair's gate nodes GP and GN moved 3 mV between records without a geometric approach, so the shared ratio came out at 0.23 and almost nothing was carried on. The own state's settle then began at 3224.31 MHz, where the run from the operating point is at about 210 ns. Node by node, VB, VBR and RR overshot their settled values by 0.3 to 0.5 mV. Dropped |
| a 75 ns lead-in for the temperature states, every node carried on that moved by more than 1 mV between records | only the tail was carried on, the tail gate kept its 1 mV, and the settle at tt and 125 °C ran 300 ns after the lead-in. The other nodes now keep their prediction |

## Results

Each figure is from one `signoff sim signoff/snapspread.toml vco --corner X` run with
`build/shared` removed first. The earlier figures are those of the clean-clone CI run of 2c68384.
The tt run shared the machine with a full sign-off run. An earlier tt run with the reference
rule still without its 2 MHz limit, whose only difference was the 1.14 V reference stopping a
chunk earlier, took 948 CPU-s.

| figure | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 2.98597 | 2.98597 | 2.94267 | 2.94267 | 3.02084 | 3.02084 |
| `fmax_ghz` | 3.72462 | 3.72462 | 3.72775 | 3.72775 | 3.67729 | 3.67729 |
| `overlap_mhz` | 93.8978 | 93.8978 | 86.9799 | 86.9799 | 85.9884 | 85.9884 |
| `tune_margin_mhz` | 39.7413 | 39.45 | 22.0421 | 22.0259 | 20.2437 | 20.2437 |
| `tail_margin_mv` | 277.251 | 277.251 | 195.785 | 195.785 | 363.889 | 363.889 |
| `pushing_mhz_per_v` | −5.84391 | −5.84391 | −12.2908 | −12.2908 | 7.29701 | 7.29701 |
| `settle_err_mhz` | 1.19937 | 0.869147 | 0.729676 | 0.466828 | −1.0011 | −1.14228 |
| `reference_ns_max` | 525 | 450 | 950 | 800 | 475 | 425 |
| `state_settle_ns_max` | 325 | 175 | 500 | 175 | 375 | 175 |
| `cpu_s` | 1208 | 1058 | 1152 | 879 | 1045 | 879 |

Every row is met. The temperature states now settle closer to their end. At tt the 125 °C state
reads 0.29 MHz lower at the checked window end and the −40 °C state 0.17 MHz higher, each in
the direction that its old settle was still moving, which lowers `tune_margin_mhz` by 0.29 MHz at tt and 0.02 MHz
at ss. The references were all short of their end and now lie on either side of it. At tt and
ss the readings lie above the references, so `settle_err_mhz` falls. At ff they lie below, and
the window bottom's reference rose by 0.15 MHz, which is the whole change of `settle_err_mhz`
there.

Each reference against a run of the same deck to 1 µs (2 µs at ss and −40 °C, which still moved
by 50 kHz a chunk at 1 µs), whose end is the mean of its last four chunks:

| corner | point | end (MHz) | old rule (ns) | old less end (kHz) | new (ns) | new less end (kHz) |
|---|---|---|---|---|---|---|
| tt | 1.14 V | 3244.330 | 525 | −149 | 450 | −12 |
| tt | 1.26 V | 3244.007 | 450 | −161 | 450 | +9 |
| tt | 125 °C | 3238.718 | 400 | −176 | 375 | −38 |
| tt | −40 °C | 3243.127 | 525 | −116 | 450 | +67 |
| tt | window top | 3243.987 | 500 | −136 | 375 | −72 |
| tt | window bottom | 3110.411 | 475 | −108 | 400 | 0 |
| ss | 1.20 V | 3241.322 | 500 | −164 | 400 | −60 |
| ss | 1.26 V | 3240.887 | 500 | −139 | 375 | −74 |
| ss | −40 °C | 3252.030 | 950 | −471 | 800 | −54 |
| ss | window top | 3242.272 | 525 | −176 | 375 | −71 |
| ss | window bottom | 3109.345 | 425 | −205 | 375 | −49 |
| ff | 1.14 V | 3134.194 | 475 | −92 | 425 | +42 |
| ff | 1.20 V | 3134.394 | 450 | −88 | 425 | +36 |
| ff | 125 °C | 3117.071 | 350 | −113 | 375 | −17 |
| ff | window top | 3255.328 | 450 | −90 | 425 | +15 |
| ff | window bottom | 3134.821 | 425 | −104 | 375 | +42 |

Every reference lies closer to its end than under the old rule, the furthest 74 kHz from it
against 471 kHz. The long runs were run by hand from the CI run's reference decks, with the stop taken
out and the 64-cycle reading added, except ss at 1.26 V, which was run from the new deck.

## Cost

Simulated time of the bench's runs (ns), from the same runs:

| runs | tt, before | tt | ss | ff |
|---|---|---|---|---|
| the corner's own state and its sweep | 948 | 948 | 778 | 963 |
| references | 2875 | 2500 | 2325 | 2025 |
| other states, lead-ins included | 850 | 550 | 375 | 375 |
| their points and the tail step | 90 | 90 | 120 | 120 |
| total | 4763 | 4088 | 3598 | 3483 |

The "before" column at tt is a run alone on the machine that took 1303 CPU-s. The bench now
costs 14.7 to 17.6 CPU-minutes a corner and stays above its aim of 10. At about 0.24 CPU-s a
simulated ns, the references alone take about 600 CPU-s at tt and the own state about 230. A
reference from the operating point needs 350 to 450 ns before the slower part of its approach
shows, and 800 ns at ss and −40 °C, so the aim needs a reference that starts nearer its end
without taking that start from the states that the readings come from.
