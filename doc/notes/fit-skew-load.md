# Fit sweep: s2c load differs from the vco bench

The fit's extra VTUNE sweep of the chosen band (`model/fit.py`, `vco_fixture`) loaded the
s2c output with 5 fF, while the vco bench uses its 12 fF estimate of the skew block's input.
The fitted tuning curve therefore came from a slightly lighter load than the points it is
joined to. The transistor calibration runs take out any frequency error before the closed
runs, so `tx_locked` and the step comparison did not depend on it, but the behavioural
settle's preset VTUNE did.

The fixture now loads s2c with 12 fF, as the vco bench does, and the sweep runs at the
6.25 ps step of every deck that times the VCO. With both changes the loop bench at tt chose
band 8, fitted 251.9 MHz/V at the locked VTUNE of 0.627 V, and the open calibration put FDIV
on the reference period in two runs, at 0.619 V.
