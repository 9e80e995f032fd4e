# Behavioural settle: a counter that does not load

A settle deck at ss whose counter path pointed at a file that did not exist ran to its end
without an error. ngspice printed only "mismatched XSPICE/co-simulator input counts: 27/0"
for the `d_cosim` instance, the six target bits stayed low, and the oscillator produced an
FDIV edge every 64 divide-by-four cycles (79.4 ns). The run failed only because the
edge count fell short of its minimum.

`d_cosim` treats a program that it cannot load as one with no ports. `model/behav.py` now
refuses to start a settle when `build/behav/behav_div.vvp` is missing and raises when the log
holds that warning, so a settle with a dead counter can never reach the judge.
