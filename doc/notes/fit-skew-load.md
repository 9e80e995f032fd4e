# Fit sweep: s2c load differs from the vco bench

The fit's extra VTUNE sweep of the chosen band (`model/fit.py`, `vco_fixture`) loaded the
s2c output with 5 fF, while the vco bench uses its 12 fF estimate of the skew block's input.
The fitted tuning curve therefore came from a slightly lighter load than the points it is
joined to. The transistor calibration runs take out any frequency error before the closed
runs, so `tx_locked` and the step comparison did not depend on it, but the behavioural
settle's preset VTUNE did.

The fixture now loads s2c with 12 fF, as the vco bench does, and the sweep runs at the
6.25 ps step of every deck that times the VCO. The sweep also starts the tank with the vco
bench's current kick in place of an initial condition of 0.88 and 0.25 V on the tank, which
stopped the first point of the ff sweep with "Timestep too small" at 23 ps once the VCO's
tail and VB came from the pump reference. With these changes the loop bench at tt chose band
10 and fitted 247.6 MHz/V at the locked VTUNE of 0.633 V, and at ss and ff the sweep ran
through (band 9 at 269 MHz/V, band 10 at 254 MHz/V).
