# Divide-by-four: slow and cold crossing

The crossing run of the div4 bench at ss and −40 °C (1.14 V) first failed its operating
point, stuck on the s2c's self-biased input node, once Q carried its real load. The bench
gives that node and its dummy a `.nodeset` at half the supply, which leaves the three
signoff corners unchanged.

## Failure

With the operating point solved, the ring divided by four at 2.4, 2.7 and 3.0 GHz but not at
3.2 GHz, where Q's periods came out at 1.54 ns, about five input cycles. The first cut of the
output buffer and the old 10 fF load gave the same periods, so the load was not the cause. The
divider drew 167 µA there in a single run at 3.2 GHz, against 260 µA at tt.

## Cause

The ring's current-source loads mirror VBP4, whose reference came from the constant-gm core and
fell from 31.2 µA at ss and 125 °C to 17.5 µA at −40 °C (Bias currents at the slow and cold
crossing). With an ideal sink of 17.5 µA in place of the reference, the bench on the extracted
cell found no division at 3.2 GHz at either temperature. The ring needs about 31 µA at
−40 °C for 3.4 GHz, and above that its upper edge stays at 3.45 GHz cold and 3.55 GHz hot.

## Fix

The reference is now two pump reference units (XMB from PZ), 34.2 µA at ss and 125 °C and
34.6 µA at −40 °C. The ring's sizes and its layout are unchanged.

The div4 bench now runs its search at the corner's own temperature and again at the other end
of the range (−40 °C after a corner above 50 °C, 125 °C otherwise), at the same process and
supply. `fmin_ghz` is the higher lower edge of the two and `fmax_ghz` the lower upper edge, and
the ends of each are printed (`fmin_corner_ghz`, `fmax_corner_ghz`, `fmin_other_ghz`,
`fmax_other_ghz`, `other_temp_c`). The timing figures come from the corner's own temperature,
and `duty_other_pct` gives Q's duty at the centre at the other end. The same deck serves the
drawn divider's own configuration, whose two rows then hold at both temperatures.

On the schematic the start states at ss and −40 °C failed the operating point once the reference
came from PZ (gmin and source stepping both failed in the third start state), while the extracted
cell converged. A `.nodeset` of the bias nodes near their running values fixed it in a single
transient of the same netlist. The tt and ff rows below, and the extracted runs, were made before
that line was added, and converged without it. The ss schematic row is from after it.

## Result

Runs of `signoff sim signoff/snapspread.toml div4`, extracted unless marked, and of `signoff sim
signoff/div4.toml div4 --corner ss`. Edges are on the bench's 0.2 GHz grid, and 2.8 and 3.8 GHz
are its ends. CPU seconds are of the whole command.

| run | range at the corner (GHz) | range at the other end (GHz) | duty, corner / other (%) | skew (ps) | CPU s |
|---|---|---|---|---|---|
| tt | 2.8 to 3.8 | 2.8 to 3.8 (125 °C) | 50.56 / 50.42 | 2.0 | 121 |
| ss | 2.8 to 3.4 | 2.8 to 3.4 (−40 °C) | 51.84 / 52.57 | 1.4 | 128 |
| ff | 2.8 to 3.8 | 2.8 to 3.8 (125 °C) | 50.53 / 50.14 | 3.0 | 107 |
| ss, div4 configuration | 2.8 to 3.4 | 2.8 to 3.4 (−40 °C) | 51.84 / 52.57 | 1.4 | 145 |
| tt, schematic | 2.8 to 3.8 | 2.8 to 3.8 (125 °C) | 50.83 / 50.69 | 2.7 | 104 |
| ss, schematic | 2.8 to 3.6 | 2.8 to 3.4 (−40 °C) | 51.99 / 52.63 | 3.4 | 169 |
| ff, schematic | 2.8 to 3.8 | 2.8 to 3.8 (125 °C) | 50.82 / 50.46 | 3.4 | 104 |
| ss −40 °C crossing | 2.8 to 3.4 | 2.8 to 3.4 (125 °C) | 52.57 / 51.83 | 21.4 | 130 |
| ff 125 °C 1.14 V crossing | 2.8 to 3.8 | 2.8 to 3.8 (−40 °C) | 49.62 / 49.94 | 19.1 | 111 |

The drawn cell's upper edge at ss is 3.4 GHz at both ends, as it was at 125 °C before. On a
0.05 GHz grid with an ideal reference between 31.2 and 38 µA it lay at 3.55 GHz hot and 3.45 GHz
cold, so the cold end has the smaller margin. The divider draws 0.44 mW at ss, against 0.41 mW
before, and 0.52 mW at tt. At both crossings the skew cell's CLK to CLKB skew reads about
20 ps against its 10 ps target, and at ss and −40 °C the four start states reach only two of
Q's four phases. Neither stops the division.

## Cost

The second temperature doubles the search. Run alone with ngspice on this machine, the previous
deck took 61 CPU s on the extracted netlist at tt, and the new one under `signoff sim` 104 to
169 CPU s a corner, where the command adds the kit's model load and, for the drawn divider's
configuration, the extraction. The bench runs four times in CI (three corners and the drawn
divider's configuration), so it adds about 4 to 5 CPU-minutes there.
