# VCO start bench: no final frequency at ss and the bypass release

## Failure

At ss the start bench ran the −40 °C transient to its 1.5 µs stop without a final frequency,
so `vco_start_ns` read 10⁶ ns, and the 125 °C run read 1022 ns. Before VTUNE was driven through
1 kΩ and 7 pF, the −40 °C run had aborted at 565 ns with a time step too small on the VTUNE
source. A start run of the same cell reading the tank's differential voltage was within 0.1 %
of its final frequency by 1000 ns.

## Cause

A measure keeps its result to seven significant digits. Past 1 µs every edge time is therefore
rounded to 1 ps, and a 24-period window of about 7.5 ns reads in steps of 1.3 × 10⁻⁴. The stop
rule asks every window over its span to agree within 10⁻⁴, which rounding alone can defeat after
1 µs, and the six-period windows of the settling search read in steps of 5 × 10⁻⁴ against their
10⁻³. On a made-up clock stepped by −0.3 % the rounding moved a 24-period window by 0.2 MHz.

At ss and −40 °C the oscillation starts near 620 ns and then approaches its final frequency
slowly, falling 0.34 % from 640 to 1460 ns while VBR's regulator and the tail gate settle. The
windows agree within 10⁻⁴ over the span only near 1.5 µs, where the rounding is already 1 ps, so
the run reached `tstop` unsettled. The stop at 1.5 µs also came before the bypass release
(1557 ns at −40 °C), so even a settled run took its final frequency with the filters still
shorted.

Two candidates were ruled out. In a copy of the bench's −40 °C transient that also saved the
tank, the 24-period windows of `clk` and of the tank's differential voltage agreed within
0.002 % from 640 ns on, so the s2c does not bias the reading. The abort comes from the start
itself. Before the onset the tail sits at 1.04 V with VDD at 1.14 V, and every burst of
oscillation pulls it down to about 0.81 V, where the core turns off. The tank therefore squegs,
with bursts about 18 ns apart, from 530 to 630 ns. A plain transient at the bench's 12.5 ps step
and `trtol=25` aborts in those bursts at 566 ns with a time step too small on `vtune`, with the
1 kΩ and 7 pF source in place. The same transient stopped and resumed every 10 ns, as the bench
runs it, passed the bursts. At 6.25 ps and the default `trtol` the same bursts are seen and the
run does not abort.

## Fix

Every window's length is now a measure of its own (`trig` on the second edge, `targ` on the
last), which keeps its seven digits on the 7.5 ns and not on the edge times. The edge times are
still measured to check that the window opens on a running clock.

The run goes on past the release. Once the stop rule is met, the transient resumes without the
window checks until BYPB rises and stops 20 ns after it. It still stops every 10 ns on the way.
With one long resume instead, the −40 °C run at ss settled at 1500 ns and then aborted at
1555 ns with a time step too small on `vtune`, in steady oscillation. Every run stopped every
10 ns has passed so far, but that is an observation and not a cure. The final frequency is the last 24
periods, which open 11 ns after the release, and the settling search compares every six-period
window with it, so a release step beyond 0.1 % moves the start to the release. A run in which
BYPB has not risen by `tstop` (2 µs) has no final frequency and reads 10⁶ ns. The VTUNE source
impedance stays.

The bench also prints the release, which has no row:

| figure | meaning |
|---|---|
| `release_cold_ns`, `release_hot_ns` | BYPB crossing VDD/2, after the enable edge |
| `release_ns` | the later of the two |
| `release_step_cold_mhz`, `release_step_hot_mhz` | 24 periods opening 10 ns after the release, less the 24 periods ending before it |
| `release_step_mhz` | the step of larger magnitude, with its sign |

A release figure reads 10⁶ when BYPB does not rise by `tstop` or either window finds no running
clock.

## Result

`signoff sim signoff/snapspread.toml vco_start --corner ss,tt,ff -j 2`, with CPU time read from
each corner's ngspice process:

| figure | ss | tt | ff |
|---|---|---|---|
| `vco_start_ns` | 972.1 | 772.1 | 10⁶ |
| start at −40 / 125 °C (ns) | 972.1 / 958.1 | 562.1 / 772.1 | 662.1 / no final frequency |
| final at −40 / 125 °C (GHz) | 3.3580 / 3.2680 | 3.3693 / 3.2855 | 3.3897 / none |
| release at −40 / 125 °C (ns) | 1536.8 / 1603.9 | 1302.4 / 1349.9 | 1064.8 / 1116.5 |
| release step at −40 / 125 °C (MHz) | +0.12 / +0.15 | +0.48 / +0.14 | +0.38 / −0.24 |
| `release_step_mhz` | +0.15 | +0.48 | +0.38 |
| runs end at −40 / 125 °C (ns) | 1576.8 / 1643.9 | 1342.4 / 1389.9 | 1104.8 / 2000 |
| CPU (s) | about 405 | about 405 | about 425 |

Every release step is within 0.015 % of the final frequency. At ss and −40 °C the stop rule is
met at 1500 ns, and at 125 °C the run settles before its release as well.

At ff and 125 °C the windows over the last span never agreed within 10⁻⁴, before or after the
release, and the run reached `tstop`. The earlier deck read 536 ns at ff, and the cause of the
difference is not known yet. The runs save only `clk` and BYPB, so a run of that corner that
also saves VB, VBR, VG and the tail is the next step.

At tt the −40 °C start read 708.1 ns in a run that differed from the one above only after the
stop rule was met, where its final frequency came out 1.5 × 10⁻⁵ lower. The approach at tt
stays close to 0.1 % from the final frequency for about 150 ns, so a six-period window near that
level decides the reading.

The bench now costs about 2.5 times its earlier 160 CPU-seconds a corner, because each run goes
on to the release, 1.1 to 1.6 µs after the edge.

## Cell

The squegging at ss and −40 °C is the cell's. It passes within about 100 ns and the row holds,
but it is where the bench's integration is closest to aborting. A start without it needs the
tail out of triode before the onset, or a tail node that follows the envelope (less than the
10 pF of XC2 and the tail's own drain), and either change must be checked against the noise and
pushing figures.
