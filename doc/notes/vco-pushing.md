# VCO pushing by the supply

## Failure

The varactor gate bias VB was fed by 250 Ω from VDD into a shunt VGS multiplier. The band
chosen for 3.192 GHz read 3.2097, 3.1968 and 3.1846 GHz at 0.95, 1.00 and 1.05 of the supply
at tt, −209 MHz/V, and −182 MHz/V at ss. Over ±5 % that is ±12.5 MHz, close to the whole
tuning margin.

A first repair fed the multiplier from a mirror of the tail diode. The vco bench then read
−290.6 MHz/V at tt.

## Cause

Three effects add up, measured in scratch transient runs of band 8 or 9 at mid-window with
one element at a time replaced by an ideal one:

| effect | measurement at tt |
|---|---|
| frequency against tail current | an ideal sink of 100 and 105 µA, VB held: 3.2034 and 3.1936 GHz, about −2.6 MHz per 1 % of tail current |
| bias cell output | the constant-gm VCO sink read 94.6, 97.5 and 100.2 µA at 1.14, 1.20 and 1.26 V |
| VB feed | VB sits about 0.1 V below VDD at 1.14 V, so the feed leaves saturation and VB moved 0.36 to 0.55 V per volt |

The frequency depends on the tank amplitude through the varactor and the pair capacitance,
so any supply path into the tail current shows as pushing.

## Fix

| change | effect |
|---|---|
| VB from a shunt regulator: a long sense NMOS near its zero temperature coefficient, a divider and a PMOS follower as shunt | VB moves 5 mV over ±5 % at tt in an operating-point run, whatever the feed does |
| tail reference from VB through XM39 and XR39, not from IBIAS | the tail no longer follows the bias cell's supply sensitivity |
| IBIAS from the pump reference of the bias cell (bias-pump-reference.md) | the feed current is flat over temperature |

## Result

`pushing_mhz_per_v` from the vco bench (`signoff sim build/work/vco.toml vco`):

| corner | pushing (MHz/V) | supply drift in `tune_margin_mhz` (MHz) |
|---|---|---|
| tt | −77.0 | 4.9 |
| ss | −141.9 | 9.1 |
| ff | −89.1 | 4.8 |

The row `pushing` (at most 30 MHz/V in magnitude) is not met. At tt the tail current still
rises 3 % over ±5 % (2.58 to 2.66 mA), about a third through VB and the rest through the
tail's own output conductance at L 0.5 µm. A tail at L 1 µm rose 2 % and read −56 MHz/V at
tt, but its 48 pF gate slowed the start from off by about 150 ns. At ss and 1.083 V VB is
only 0.1 V below VDD, the feed leaves saturation and the regulator's gain falls, so VB moves
22 mV and the tail current 5.7 %. Meeting the row needs either a tail current that moves well
under 1 % or a tank whose frequency depends less on its amplitude.
