# VCO start bench: a stop on the overshoot

## Failure

The start bench stopped a run once two six-period windows 10 ns apart agreed to 0.01 %. After
the onset the frequency rises about 1 % above its final value and then falls back with a time
constant of about 67 ns at −40 °C and 85 ns at 125 °C (tt). With the enable edge at 2 ns and the
check grid moved by 2.65 ns, the −40 °C run stopped at 244.7 ns on the peak and read a start of
233.8 ns at 3.411 GHz, 1.1 % above the settled frequency.

Where the grid missed the peak, the rule still stopped on the approach. Two windows 10 ns apart
agree to 0.01 % while the frequency is still 0.06 to 0.1 % above its final value, so the final
frequency read 0.06 to 0.1 % high and every start time came out 30 to 55 ns short.

## Cause

Two windows 10 ns apart span less than the overshoot and far less than the approach, so a flat
top or a slow tail reads as settled.

## Fix

A 24-period window is read every 10 ns from the first check on (40 ns after the edge). The run
stops when every window over the last span agrees within 0.01 %. The span is 60 ns or an eighth
of the time since the edge, whichever is longer, so the overshoot never fits inside it and a slow
approach must be flat over a good part of the run. The final frequency is the last window's. A
run that reaches `tstop` without settling, or whose transient aborts, has no final frequency and
reads 10⁶ ns. The settling search now runs backwards from the end to the last six-period window
that misses 0.1 %, so only the windows after the start are measured.

The first runs of the new rule showed a fault in the measures. `meas ... when ... rise=1 td=X`
places the first crossing a few ps early when X lies in the time step just before it. Three of
73 windows read 0.04 to 0.05 % low, and one six-period window at 650 ns missed 0.1 %, which gave
a start of 655.8 ns. Every window now begins at the second rising edge after its opening, and the
start time is taken at the end of that window, seven periods after the opening.

## Result

Scratch copies of the deck at tt, −40 °C only, with the edge at 2 ns:

| run | stops at (ns) | start (ns) | final (GHz) | CPU (s) |
|---|---|---|---|---|
| two windows | 432.0 | 357.8 | 3.3765 | 40 |
| two windows, grid moved by 2.65 ns | 244.7 | 233.8 | 3.4110 | 16 |
| span rule | 652.0 | 396.1 | 3.3741 | 72 |
| span rule, grid moved by 2.65 ns | 664.7 | 396.1 | 3.3741 | 72 |
| no stop, to 800 ns, crossings found in Python | 800 | 401.8 | 3.3739 | 90 |

A run to 800 ns at 125 °C, read the same way, gives 491.8 ns.

`signoff sim signoff/snapspread.toml vco_start --corner tt`:

| deck | CPU (s) | start at −40 °C (ns) | start at 125 °C (ns) | final at −40 / 125 °C (GHz) | stops at (ns) |
|---|---|---|---|---|---|
| two windows | 92 | 363.78 | 435.82 | 3.3761 / 3.2949 | 460, 510 |
| span rule | 159 | 396.07 | 492.13 | 3.3741 / 3.2916 | 690, 760 |

## Cells with a timed start-up bypass

A bypass that releases at a fixed time after EN can hold the frequency flat before it releases,
and no rule on the waveform alone can tell that stretch from the settled state. For such a cell
`tfirst` must lie after the latest release, and `tstop` must leave room for the settling after
it and one span. With the release 1 to 2 us after EN, that is `tfirst = tedge + 2.1u` and about
`tstop = tedge + 3u`, which costs about 0.11 CPU-s a simulated ns at tt, or about 11 CPU-minutes
a corner for both temperatures.
