# VCO bench: references of the other states started from the corner's own

## Failure

The vco bench cost 1058, 879 and 879 CPU-s at tt, ss and ff in single runs, and 1146, 1004 and
1046 in the clean-clone CI run of 371b0ac, against an aim of 600 CPU-s a corner. Every reference
settled from the operating point and the kick and ran 375 to 450 ns, 800 ns at ss and −40 °C,
about 2000 to 2500 ns of the 3500 to 4100 ns that the bench simulates at a corner.

## Cause

A reference from the operating point has 9 to 65 MHz of approach ahead of it, and the slower
part of that approach shows only after about 300 ns (VCO bench: references read from their
approach). The references of the other supplies and temperatures repeated that whole approach,
although their points differ from the corner's own references only by the state.

## Fix

The references at both window ends of the chosen band in the corner's own state still settle
from the operating point and the kick, and each now also records every node at its last falling
crossing. The reference of every other state starts from the own reference at the same window
end, moved by the change of the operating point, in the way that the states start from the
corner's own state. At the other temperature end it first runs the 75 ns lead-in and starts with
the tail carried on. It is read under the same estimate with a least length of 250 ns against
350 ns (`REFERENCE_MOVED` in `benches/vco.py`), so it stops as soon as the nine chunks of the
estimate and two more agree, from 275 ns on. No reference starts from a state that a reading starts from, so
`settle_err_mhz` still compares two independent settles.

The own operating point that moves each state was run once for every state, and is now run once
for every point.

## Attempts

| change | result |
|---|---|
| each settle and reference approached at twice the step (12.5 ps), then 25 ns at 6.25 ps from its last crossing, the reference taken as that reading plus what the approach left | at tt, band 11 and VTUNE 0.3 V, the 6.25 ps run from the crossing at 300 ns read 3109.891, 3110.000 and 3110.157 MHz 25, 50 and 100 ns later, against 3109.898, 3110.006 and 3110.160 MHz from the run at 6.25 ps alone, and the step cost 0.18 against 0.27 CPU-s a ns. At VTUNE 0.9 V the truncation error held the step near 6.5 ps either way, with 1031 of 8700 time points rejected against 279 of 8512, and 50 ns cost 20.3 CPU-s against 18.0. The 16-cycle readings of the settles scattered by about 0.1 MHz at that step, so the −40 °C state ran 425 ns and the own settle stopped at 425 ns against 525 ns. The bench took 1236 CPU-s at tt. Dropped |
| 18.75 and 25 ps | ngspice stopped with "timestep too small" on the varactor's coupling node within the first nanosecond after the kick. From a running state 25 ps ran at 0.17 CPU-s a ns, no cheaper than 12.5 ps, and its readings scattered by 0.3 MHz |
| `reltol` 0.003 at 12.5 ps | 30 % less CPU time, but the frequency moved by −1.2 MHz and each chunk's step of the approach by about 10 %. Dropped |

## Results

The figures are from `signoff sim signoff/snapspread.toml vco --corner X` with `build/shared`
removed first, two runs at each corner, which printed the same figures but for `cpu_s`. The
earlier figures are those of the single runs of 371b0ac. The runs shared the machine with up to
six ngspice runs of other benches, and the same bench took 991 and 891 CPU-s at tt.

| figure | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 2.98597 | 2.98597 | 2.94267 | 2.94267 | 3.02084 | 3.02084 |
| `fmax_ghz` | 3.72462 | 3.72462 | 3.72775 | 3.72775 | 3.67729 | 3.67729 |
| `overlap_mhz` | 93.8978 | 93.8978 | 86.9799 | 86.9799 | 85.9884 | 85.9884 |
| `tune_margin_mhz` | 39.45 | 39.45 | 22.0259 | 22.0259 | 20.2437 | 20.2437 |
| `tail_margin_mv` | 277.251 | 277.251 | 195.785 | 195.785 | 363.889 | 363.889 |
| `pushing_mhz_per_v` | −5.84391 | −5.84391 | −12.2908 | −12.2908 | 7.29701 | 7.29701 |
| `settle_err_mhz` | 0.869147 | 0.853269 | 0.466828 | 0.389964 | −1.14228 | −1.14228 |
| `gate_offset_mv` | | 1.90278 | | 1.25014 | | 2.71402 |
| `reference_ns_max` | 450 | 450 | 800 | 375 | 425 | 475 |
| `cpu_s` | 1058 | 991, 891 | 879 | 781, 801 | 879 | 911, 931 |

Every row is met. Only the references changed, so every other figure is unchanged. The largest
error at ff is at the window bottom of the corner's own state, whose reference is unchanged.
`gate_offset_mv` is new. It is read from an operating point with the bypass open at the chosen
band and mid-window, and at tt it agrees with the +1.9 mV of the operating-point runs at band 0
(VCO tail gate leakage behind its filter). The ff corner lies at −40 °C and reads 2.7 mV, against
5.9 mV at the 125 °C crossing of that note.

Each reference against the run of the same deck to 1 µs (2 µs at ss and −40 °C) from the
earlier attempt, whose end is the mean of its last four chunks. The lengths include the lead-in.

| corner | point | end (MHz) | before (ns) | before less end (kHz) | now (ns) | now less end (kHz) |
|---|---|---|---|---|---|---|
| tt | 1.14 V | 3244.330 | 450 | −12 | 275 | +20 |
| tt | 1.26 V | 3244.007 | 450 | +9 | 275 | +34 |
| tt | 125 °C | 3238.718 | 375 | −38 | 450 | +22 |
| tt | −40 °C | 3243.127 | 450 | +67 | 350 | −9 |
| ss | 1.20 V | 3241.322 | 400 | −60 | 275 | +6 |
| ss | 1.26 V | 3240.887 | 375 | −74 | 275 | +3 |
| ss | −40 °C | 3252.030 | 800 | −54 | 350 | −147 |
| ff | 1.14 V | 3134.194 | 425 | +42 | 275 | 0 |
| ff | 1.20 V | 3134.394 | 425 | +36 | 275 | −5 |
| ff | 125 °C | 3117.071 | 375 | −17 | 475 | +14 |

Every moved reference lies within 0.15 MHz of its end and within 0.1 MHz of the reference that
it replaces. The moved reference at ss and −40 °C started 1.07 MHz short of its end and stopped
on the estimate of a still geometric approach, 0.15 MHz short.

## Cost

Simulated time of the bench's runs (ns), from the same runs:

| runs | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| the corner's own state and its sweep | 948 | 948 | 778 | 778 | 963 | 963 |
| references, lead-ins included | 2500 | 2125 | 2325 | 1650 | 2025 | 1825 |
| other states, lead-ins included | 550 | 550 | 375 | 375 | 375 | 375 |
| their points and the tail step | 90 | 90 | 120 | 120 | 120 | 120 |
| total | 4088 | 3713 | 3598 | 2923 | 3483 | 3283 |

The bench simulates 6 to 19 % less and still costs 13 to 17 CPU-minutes a corner, above its aim
of 10. At ff the saving of 200 ns lies within the spread of the CPU time between runs. A moved
reference starts 0.01 to 1.1 MHz short of its end, because the own reference's state is recorded
where its estimate held, up to 0.4 MHz short of its end, and at the other temperatures the move
misses the tail gate. It cannot stop before the estimate's eleven chunks, and at 125 °C the tail
gate's recovery after the lead-in kept it running longer than a reference from the operating
point. At about 0.27 CPU-s a ns the aim allows about 2250 ns at tt, of which the two references
from the operating point and the corner's own state with its sweep already take 1723.
