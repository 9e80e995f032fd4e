# VCO tail bypass on 600 pF of gate node

## Failure

With the tail at 3520 µm / 4 µm, 500 pF of C_T and R_T of 10 kΩ, the start-up bypass of R_T
was first kept as it was, the 40 µm PMOS XM57 with its well on VDD. Start transients of the
bias and the tail (core replaced by a source at the running tail voltage, EN at 20 ns) at ss,
−40 °C and 1.14 V read:

| bypass | VG less TD at the release (mV) | tail at the release (mA) | settled tail (mA) |
|---|---|---|---|
| PMOS 40 µm | 163 | 0.045 | 1.99 |
| PMOS 40 µm and NMOS 80 µm | 131 | 0.048 | 1.99 |

## Cause

The NMOS conducts at that crossing (370 Ω for 40 µm at TD = 0.54 V in a DC run), so the
switch is not the limit. VG starts at VDD and is pulled down only by the 200 µA that the fold
sinks from TD, which slews about 600 pF at 0.33 V/µs. After the slew, VG settles on TD with
C·(R_switch + 1/gm) near 280 ns, because the diode's gm at 200 µA is only about 3.5 mS.

## Fix

A boost during the bypass: a fivefold copy of the diode and of its sink, which speeds the slew
and the settling, and a transmission gate of 480 µm on each side across R_T. The first two
ways of connecting the boost failed at the release, see "VCO tail bypass boost at the
release".
