# Corrector: buffer balance with the bias cell

With the bias cell in place of the ideal 10 uA source, the corrector bench at ss (`signoff sim
signoff/snapspread.toml dcc --corner ss -j 1`, 30 mismatch samples) missed `duty_mismatch` by
1.024 % at a 55 % input (sample 13). The nominal results at ss sat 0.24 to 0.34 % below 50 %,
so the mismatch spread (sigma 0.24 %) had little room before it crossed 1 %.

The balance deck (code 64, 50 % input, comparator idle, 40 ns from the integrators' initial
values, now with the bias cell) read the duty at which the detector's means are equal:

| CKB-path PMOS (XMP2) | ss | tt | ff |
|---|---|---|---|
| 7 um | 49.82 % | | |
| 6 um | 50.10 % | 50.14 % | 50.08 % |

At 7 um CKB was 0.51 % narrower than the complement of CK at ss. The search keeps a bit when
the duty reads low, so it ends on the highest code below the balance, on average half a step
(about 0.08 %) under it. A balance slightly above 50 % therefore centres the trimmed result.
XMP2 is now 6 um, which moves the balance by 0.28 % at ss and spreads it by only 0.06 % over
the three corners.

| run | 45 % in | 50 % in | 55 % in |
|---|---|---|---|
| ss, nominal | 49.98 % | 49.89 % | 50.00 % |
| ss, 30 samples | 49.75 to 50.66 % (sigma 0.25) | | 49.45 to 50.46 % (sigma 0.22) |

`duty_mismatch` then met with 0.656 % at worst (45 % input, sample 4) over the 60 values. The
spread itself did not change, because the comparator was left as it was. Its offset (3.9 mV
sigma, about 0.16 % of duty) is still the larger part of it, and the rest comes from the two
ckbuf paths. The ss pass took 1526 s of CPU for 63 runs, 24.2 s a run, against 16.8 s without
the bias cell.
