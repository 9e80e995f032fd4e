# Jitter budget over the limit: noise of the VCO's tail current

The first noise budget on the first-loop cells (model/noise.py, run at each corner from a
command bench that fits the corner as the model bench does) gave these estimates of the random
jitter at CK, 10 kHz to 50 MHz, spread off. At ff the fit's band sweep stopped on a time-step
error, so the lock point there came from the vco bench's two window ends.

| corner | jitter (ps) | VCO (ps) | of which tank, tail and bias (ps) | free-running VCO at 1 MHz (dBc/Hz) |
|---|---|---|---|---|
| tt | 1.87 | 1.71 | 1.71 | −94.5 |
| ss | 1.48 | 0.94 | 0.91 | −100.2 |
| ff | 2.61 | 2.56 | 2.56 | −92.0 |

The limit is 1.5 ps. Every other source stays below 0.8 ps at every corner. The tank's own
loss alone would put the VCO near −126 dBc/Hz at 1 MHz, and the core pairs, weighted over the
cycle, add little to that. The excess is the tail current's low-frequency noise, which moves the
VCO through the tail's mean sensitivity (−1.06 × 10¹¹ rad/C at tt, −1.29 × 10¹¹ at ff, so
about −17 and −20 kHz for each µA). At tt the tail path's noise density is flat at about
0.7 nA/√Hz above 1 MHz and rises as 1/f below it.

The tail mirror copies the 50 µA bias sink 70 times through a minimum-length diode with no
filter, so the bias cell's noise and the diode's own reach the tank multiplied by 70. In a
scratch copy of the budget's frozen tank deck at tt, 1 µF from the mirror gate to VDD, which
holds that gate quiet at every offset in the band, lowered the tail term by 150 times at 10 kHz,
290 times at 1 MHz and 800 times at 10 MHz. The fix is therefore a filter on the tail mirror's
gate and a smaller mirror ratio, as the first-loop review asked for the VCO (RV-1).

The redesigned VCO (tail taken from a VB-referenced source through a 22:1 mirror, its gate
filtered by rppd and the tail gate's capacitance at about 3 MHz), with the loop filter resized
for its gain (about 0.95 MHz of loop bandwidth), was run the same way:

| corner | jitter (ps) | VCO (ps) | free-running VCO at 1 MHz (dBc/Hz) | tail's mean sensitivity (rad/C) |
|---|---|---|---|---|
| tt | 2.40 | 2.31 | −92.5 | −3.5 × 10¹¹ |
| ss | 2.12 | 1.85 | −94.2 | −2.5 × 10¹¹ |
| ff | 2.40 | 2.36 | −92.2 | −4.1 × 10¹¹ |

The VCO is still the largest source. Its tail now moves the VCO by about 56 kHz for each µA at
tt, three times the first cell's, and the tail gate's filter sits above the loop bandwidth, so
it leaves the offsets that dominate the integral. In the frozen tank deck at tt, holding the
tail mirror's gate quiet cut the slow term by 4.4 times at 10 kHz and 3 times at 1 MHz, and
holding VB quiet cut it by 2 and 4.2 times. What remains after either is the tail device's
own flicker and the varactor's FM from VB. A tail gate filter well below the loop bandwidth,
and less flicker in the 22:1 mirror, are the next steps.
