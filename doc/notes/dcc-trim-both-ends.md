# Duty trim at both ends of the temperature range

The trim bench measures the high time of CK at the codes on each side of every major carry at
the corner's own temperature and again at the other end of the range (−40 °C after a corner
above 50 °C, 125 °C otherwise), at the same process and supply. `trim_range_ps` is the smaller
range of the two and `trim_step_ps` the larger step, and both ends are printed beside them
(`trim_range_corner_ps`, `trim_range_other_ps`, `trim_step_corner_ps`, `trim_step_other_ps`).
It then trims 45 and 55 % inputs at the corner and reads the same codes at the other end
(`duty_err_held_pct`, the worse of the two inputs). The CK edges of the held run are counted
before they are measured, so a clock that stops there fails no measure and counts as 50 % off.
A clock that stops anywhere else fails a measure and voids the run.

## Failure

With IDCC from the constant-gm core, the bench at ss and −40 °C read code 64 at 40.4 % and a
largest step of 3.84 ps, and a 45 % input ended the search at code 0 with no CK edges. A code
trimmed at ss and 125 °C stopped CK at −40 °C for the 45 % input. The cause and the change of
IDCC to the pump reference are in Bias currents at the slow and cold crossing.

## Result

Runs of `signoff sim signoff/snapspread.toml dcc_trim` on the changed bias cell. All but the
last row were made with XMD at L 4.5 µm, before it moved to 4 µm (Bias currents at the slow and
cold crossing), and were not repeated with 4 µm. The shorter device carries about 10 % more, so
its ranges are about 10 % shorter and its steps 10 % smaller.

| corner | other end | range, corner / other (ps) | largest step, corner / other (ps) | held duty, 45 / 55 % in | held error (%) | CPU s |
|---|---|---|---|---|---|---|
| tt | 125 °C | 116.0 / 119.1 | 1.90 / 1.98 | 49.22 / 49.42 % | 0.78 | 71 for tt and ff |
| ss | −40 °C | 137.8 / 135.1 | 2.50 / 2.42 | 51.42 / 50.30 % | 1.42 | 34 |
| ff | 125 °C | 97.2 / 104.0 | 1.59 / 1.73 | 49.48 / 49.24 % | 0.76 | |
| ss, −40 °C | 125 °C | 135.1 / 137.8 | 2.42 / 2.50 | 48.39 / 49.54 % | 1.61 | 35 |
| ff, 125 °C, 1.14 V | −40 °C | 99.4 / 96.5 | 1.66 / 1.60 | 50.57 / 50.40 % | 0.57 | 34 |
| ff, XMD at L 4 µm | 125 °C | 87.6 / 92.1 | 1.42 / 1.51 | 49.52 / 49.43 % | 0.57 | 48 |

The two rows after ff are the crossings, run with `--at`. CPU seconds are of the whole `signoff
sim` command, and the tt and ff rows came from one command. The bench took
about 30 CPU s a corner before it measured the other end.

A held code still misses 50 ± 1 % at ss, because the delay of the stages outside the ramps moves
with temperature too. A constant ideal IDCC left 1.0 to 1.8 %. The held error is reported and
gates nothing, and the logic's TRACK bit keeps the trim following drift after `ready`.

## Corrector bench

`signoff sim signoff/snapspread.toml dcc --samples 0` with XMD at L 4.5 µm read duty errors
of 0.128, 0.52 and 0.048 % at tt and 0.168, 0.032 and 0.008 % at ff (45, 50 and 55 % in, 154 CPU s
for both). At ss it read 0.30, 0.14 and 0.66 %, and with 30 mismatch samples 1.40 % at worst,
which is why XMD moved to 4 µm. With 4 µm the ss nominal run read 0.024, 0.104 and 0.048 %
(61 CPU s), and with 30 mismatch samples 0.728 % at worst (45 % in, sample 29), against
0.656 % before the bias change (1291 CPU s with the nominal runs, two at a time).
