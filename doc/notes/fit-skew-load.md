# Fit sweep: s2c load differs from the vco bench

The fit's extra VTUNE sweep of the chosen band (`model/fit.py`, `vco_fixture`) loads the
s2c output with 5 fF, while the vco bench uses its 12 fF estimate of the skew block's input.
The fitted tuning curve therefore comes from a slightly lighter load than the points it is
joined to. The transistor calibration runs take out any frequency error before the closed
runs, so `tx_locked` and the step comparison do not depend on it, but the behavioural
settle's preset VTUNE does. The fixture should use the vco bench's load; the loop bench has
to be rerun at every corner after that change.
