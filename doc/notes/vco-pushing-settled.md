# VCO pushing at ss from the settled states

## Failure

With every supply point read from its own settled state at the corner's process and
temperature, the band chosen for 3.192 GHz at mid-window reads at ss (125 °C, band 10, VTUNE
0.57 V):

| supply (V) | VCO (MHz) | VB (mV) | X (mV) | tail gate (mV) | tail (mV) | tank amplitude (V) |
|---|---|---|---|---|---|---|
| 1.14 | 3168.61 | 1012.2 | 397.3 | 710.6 | 824.1 | 0.771 |
| 1.20 | 3162.88 | 1020.1 | 392.6 | 769.3 | 831.8 | 0.785 |
| 1.26 | 3160.38 | 1024.8 | 389.9 | 829.4 | 834.1 | 0.789 |

The slopes are −95.4 MHz/V from 1.14 to 1.20 V and −41.7 MHz/V from 1.20 to 1.26 V, so the
row `pushing` (±30 MHz/V) fails at ss by both. At tt the same points give −27.7 and
−12.2 MHz/V and the row is met. The node values are those that the vco bench's settles record
(`vco_settle.log` and `vco_*_settle.log` of the ss run).

## Cause

At 125 °C and 1.14 V, VB sits only 128 mV below VDD. The PMOS feed XM35 leaves saturation
there, the shunt regulator loses its loop gain, and VB follows the supply by 7.9 mV over the
first 60 mV against 4.7 mV over the second. The tank amplitude rises by 1.8 % over the first
step as well, while the tail reference's supply term, sized at tt, takes out less than it
adds. The lower slope from 1.20 to 1.26 V is still above 30 MHz/V, so the feed's headroom is
not the whole cause at ss.

## Fix

Not made in this change, which left every cell as it was. The VB generator needs headroom at
1.14 V and 125 °C, for example VB near 0.86 to 0.94 V with the varactor bank re-centred to
it, and the tail reference's supply term then needs sizing again at ss from the settled
states. The row stays on the pending list.
