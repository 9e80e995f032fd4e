# Bias mirror ratios and the narrow-width effect

The first bias cell gave the VCO sink 79 uA where 50 uA was intended, although its
single-finger NMOS was exactly five times the width of the 2 um reference device. At
L = 1 um and the same gate voltage, a 10 um wide sg13_lv_nmos carries 6.7 times the
current of a 2 um one, not 5 times, because of the narrow-width effect in the model.

Every ratioed mirror in the bias cell and the pump is now built from one unit finger width
(2 um for NMOS in the bias, 2 um for NMOS and 3 um for PMOS in the pump), and a ratio is
set by the finger count `ng`. The VCO sink then reads 47 to 53 uA at tt, ss and ff.
