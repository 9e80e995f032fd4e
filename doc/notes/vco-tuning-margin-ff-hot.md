# VCO tuning margin at ff from the settled states

## Failure

With every point read from its own settled state, `tune_margin_mhz` reads −17.1 MHz at ff
(1.26 V, −40 °C), against 34.9 MHz from the old bench's readings 1.2 ns after the kick. The
row `tune_margin` (at least 0) fails there and is met at tt (28.5 MHz) and ss (7.6 MHz).

| band 13 at ff | VTUNE 0.30 V (MHz) | 0.63 V (MHz) | 0.96 V (MHz) |
|---|---|---|---|
| −40 °C, 1.26 V | 3097.1 | 3194.0 | 3242.8 |
| 125 °C, 1.26 V | 3051.2 | | 3183.9 |
| −40 °C, 1.14 V | 3097.0 | | 3241.8 |
| −40 °C, 1.20 V | 3096.8 | | 3242.0 |

Band 13 is the only band that the search can choose at ff: its mid-window frequency lies
2.0 MHz from 3.192 GHz, and band 12's lies 31.4 MHz away, beyond three quarters of the
32.8 MHz band step. At 125 °C its top end falls by 58.9 MHz to 3183.9 MHz, 16.1 MHz below the
top of the spread (3.200 GHz), and the supply points take another 1.0 MHz. The figures are
from the ff run of the vco bench (`vco_points.txt` and `vco_1p26v_125c_points.log`).

## Cause

The running state raised every band by 30 to 90 MHz against the operating-point start, so
the search now lands on band 13 instead of 12. The window's top end lies on the flat part of
the varactor's C-V curve in the running state at ff: band 12 gains only 11.9 MHz from 0.795
to 0.96 V (72 MHz/V, against 268 MHz/V at its 3.2 GHz lock point). VB at ff is 869 mV at
−40 °C and 910 mV at 125 °C in the settled states. The 41 mV rise of VB and the hotter
varactor threshold both move the C-V step, and the top of band 13 loses most of its reach
in a region where VTUNE can no longer make it up.

## Fix

A law for VB alone recovers at most about −3 MHz (doc/notes/vco-tuning-margin-vb-law.md). The
tail current's rise of about 35 % over the range was the larger part of the drift, and the
tail reference's source resistor now cancels it (doc/notes/vco-tail-current-drift-hot.md).
