# VCO band drift over temperature after the tail fix

## Failure

Once the tail was a saturated current source, the band chosen for 3.192 GHz moved with the
bias current. In the first redesign the vco bench read `tune_margin_mhz` −51.7 MHz at tt:
band 8 sat 25 MHz higher at −40 °C and 49 to 58 MHz lower at 125 °C than at 27 °C. With the
supply drift added to the margin, a later cut read −9.2 MHz at tt and −13.8 MHz at ff.

## Cause

The constant-gm sink that fed the tail rose from 81 to 138 µA between −40 and 125 °C at tt,
and the frequency falls about 2.6 MHz per 1 % of tail current. The weak-inversion VB
multiplier fell 1.8 mV/K at its new current and pulled the other way. With an ideal
constant sink and VB held at 1.02 V, band 9 moved only from 3.2019 to 3.1955 GHz over the
range. At a fixed tail current the tank amplitude still falls from 0.91 to 0.77 V between
−40 and 125 °C, which raises the frequency at the window ends by about 25 MHz.

## Fix

| change | effect |
|---|---|
| VCO sink from the pump reference | 96 µA at −40 °C and 94 µA at 125 °C |
| VB sense device near its zero temperature coefficient | VB 0.92, 0.94 and 0.96 V at −40, 27 and 125 °C |
| tail reference through a weak-inversion XM39 | the tail current rises about 15 % over the range and holds the amplitude |
| varactor instances 62.5 µm, were 50 µm | each band spans about 3.5 steps, room for the supply drift |

## Result

Band 9 at tt, scratch runs: 3.1365, 3.2062 and 3.2665 GHz at VTUNE 0.3, 0.6 and 0.9 V and
−40 °C, against 3.1488, 3.2021 and 3.2746 GHz at 125 °C. The vco bench reads
`tune_margin_mhz` 31.9, 29.0 and 20.2 MHz at tt, ss and ff with the supply drift included.
KVCO at the 3.2 GHz lock point is 206, 231 and 205 MHz/V.
