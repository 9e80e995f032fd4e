# VCO bench: settling with the bypass held

## Failure

With the filtered VCO the vco bench cost 20.3 CPU-minutes at tt, twice its aim of about 10.
Each settle and reference run still crept by a ratio near 0.78 for every 25 ns chunk, a time
constant near 100 ns, although the start-up bypass was held closed.

## Cause

A 400 ns settle at tt (band 10, VTUNE 0.6 V, bypass held) with the slow nodes written out:

| time (ns) | VBR (V) | TD (V) | VG (V) | tail (V) |
|---|---|---|---|---|
| 50 | 0.85766 | 0.80208 | 0.80184 | 0.81383 |
| 100 | 0.85864 | 0.80333 | 0.80322 | 0.80690 |
| 200 | 0.85953 | 0.80425 | 0.80422 | 0.80189 |
| 399 | 0.85942 | 0.80455 | 0.80454 | 0.80032 |

VG follows TD within 0.3 mV from 100 ns on, so the bypass is not the limit. The running state
moves VBR by about 2 mV, the tail reference and its diode follow it, and the tail current and
tail node then settle with the regulator and the 230 pF on TD and VG.

## Attempts

| change | result |
|---|---|
| bypass switches 200 µm (were 40 µm) | the trace kept its 100 ns time constant; at ff, 125 °C and 1.26 V the release then moved VB by +1.4 mV and VG by +0.7 mV, +2.2 MHz, so the switches went back to 40 µm |
| regulator's sense-node capacitor 0.36 and 0.18 pF (was 0.77 pF) | VBR settled as before |
| settle tolerance 100 kHz a chunk (was 50 kHz) | kept; the run's residual error is about 0.3 MHz against a settle_err limit of 2 MHz |
| bank-order fault on a bench that reads the bands from the operating point | kept, so the fault no longer reruns the settled bench at three corners |

## Result

`signoff sim signoff/snapspread.toml vco --corner ss` took 12.9 CPU-minutes and met every
row (settle_err 0.99 MHz). The tt run with the larger switches took 16.8 CPU-minutes. The bench
stays above its aim and is on the pending list as `vco_bench_cost`.
