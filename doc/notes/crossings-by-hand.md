# Crossing corners by hand

Each block's shortest bench was run once, outside CI, at the two crossings that the
specification's ranges allow: ss at −40 °C and 1.14 V, and ff at 125 °C and 1.14 V. The runs
used `signoff sim signoff/snapspread.toml BENCH --corner ss --at temp=-40` and `--corner ff --at
temp=125 --at vdd=1.14` (one `--at` for each setting), with the bias cell whose divider and trim
currents come from the pump reference (Bias currents at the slow and cold crossing). The div4
runs use the extracted cell. The vco bench itself was not run, and vco_start stands for the VCO.
The pump and lockdet benches ran last, on the detector and lock detector cells as committed with
the detector's clear held through the search, with no change to either file pending at the time.
The runs were made with the trim's XMD at L 4.5 µm, before it moved to 4 µm, and the dcc_trim
and dcc rows were not repeated after that change. CPU seconds are of the whole command. The dcc
runs were made before `-j 1` was given, so their three inputs ran side by side.

| bench | crossing | figures | CPU s |
|---|---|---|---|
| div4 | ss −40 °C | 2.8 to 3.4 GHz at −40 °C and at 125 °C, duty 52.57 %, skew 21.4 ps, 2 start phases | 130 |
| div4 | ff 125 °C 1.14 V | 2.8 to 3.8 GHz at 125 °C and at −40 °C, duty 49.62 %, skew 19.1 ps | 111 |
| div47 | ss −40 °C | no count errors, FDIV delay 175.7 ps | 29 |
| div47 | ff 125 °C 1.14 V | no count errors, FDIV delay 120.7 ps | 27 |
| dcc_trim | ss −40 °C | range 135.1 ps (137.8 at 125 °C), step 2.42 ps (2.50), held error 1.61 % | 35 |
| dcc_trim | ff 125 °C 1.14 V | range 99.4 ps (96.5 at −40 °C), step 1.66 ps (1.60), held error 0.57 % | 34 |
| dcc | ss −40 °C | duty error 0.04, 0.37 and 0.00 % at 45, 50 and 55 % in, 44.2 to 56.3 % before trim | 58 |
| dcc | ff 125 °C 1.14 V | duty error 0.07, 0.10 and 0.03 %, 44.2 to 55.0 % before trim | 53 |
| bias_start | ss −40 °C | 50.2 ns, IVCO 87.8 µA | 11 |
| bias_start | ff 125 °C 1.14 V | 53.3 ns, IVCO 98.0 µA | 12 |
| vco_start | ss −40 °C | 1030 ns (−40 °C) and 940 ns (125 °C), release step 0.15 MHz | 1003 |
| vco_start | ff 125 °C 1.14 V | 640 ns (−40 °C) and 516 ns (125 °C), release step 0.47 MHz | 670 |
| pump | ss −40 °C | reset 278 ps, dead-zone gain 105.8 %, ICP 92.2 µA, ICP·R1 0.606 V | 104 |
| pump | ff 125 °C 1.14 V | reset 183 ps, dead-zone gain 104.3 %, ICP 104.0 µA, ICP·R1 0.578 V, mismatch −4.6 % at the top of VTUNE | 49 |
| lockdet | ss −40 °C | no wrong decision, threshold 2.42 ns, hold 19.3 ns | 29 |
| lockdet | ff 125 °C 1.14 V | no wrong decision, threshold 1.57 ns, hold 16.4 ns | 33 |

Every row that these benches hold is met at both crossings. The divide-by-four at ss and −40 °C
and the trim there, which failed before, are the subject of the two notes on the slow and cold
crossing. Two figures that gate nothing stand out. The skew cell's CLK to CLKB skew reaches
about 20 ps at both crossings against its 10 ps target (1.4 to 3.4 ps at the signoff corners),
and at ss and −40 °C the divider's four start states reach only two of Q's phases. A held trim
code misses 50 ± 1 % at ss, as it does at the ss corner itself (Duty trim at both ends of the
temperature range).
