# VCO bench: edge times late in a settle

The settle's stop rule compares the frequency over 16 cycles every 25 ns. Taken as
16/(tb − ta) from two `meas ... when` edge times, the frequency at 400 to 550 ns after the
start moved only in steps of 65.2 kHz, and three readings in a row were equal to every digit.
The own settle at tt then ran to 550 ns before the rule was met.

## Cause

In ngspice a measure's result vector holds the value as it was printed, to seven significant
digits. At 500 ns that leaves 0.1 ps, which is 65 kHz over a 4.95 ns span at 3.23 GHz. The
same check on an ideal 3.2296123 GHz sine read 3.229648 GHz from two edge times and
3.229612 GHz from the span.

## Fix

Every frequency in the bench is measured as a span, `meas tran span trig vd val=0 rise=1
td=T targ vd val=0 rise=17 td=T`, whose seven digits resolve 1 fs. Edge times are still read
for the crossing at which the settle's state is recorded, where 0.1 ps moves a node by under
1 mV.
