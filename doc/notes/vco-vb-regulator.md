# VB regulator: ringing and start-up

## Failure

The first VB shunt regulator had no compensation. In a start deck at tt and −40 °C (bias
and VCO enabled at 20 ns, 6.25 ps step) VB rang between 0.87 and 1.03 V with a period near
90 ns and had not settled 220 ns after EN. A larger shunt device instead made VB overshoot to
1.18 V at 140 ns and fall to 0.89 V at 270 ns.

A later cut put an NMOS follower with its gate on EN on VB to charge it at start-up. At ff,
−40 °C and 1.32 V that follower conducted below threshold and lifted VB by 26 mV, which
showed as −184 MHz/V of pushing at ff.

## Cause

The loop has two poles: the sense node X (208 kΩ against the shunt gate) and VB, whose
10 pF the PMOS follower drives through about 1 kΩ. They sat within a factor of two of each
other at a loop gain near 4. At start-up the sense device carried almost no current, X
followed VB through the resistor, the shunt stayed off and the feed charged VB freely.

## Fix

XC48 (0.77 pF) on X makes X the dominant pole, near 1 MHz, so the loop crosses at about
4 MHz, well below the VB pole near 11 MHz. X also starts from ground when EN rises, so the
follower holds VB at X plus its source-gate voltage and VB ramps up without overshoot as
X charges. The EN follower was removed.

## Result

VB reaches its final value within about 300 ns of EN without overshoot. The start bench
(`signoff sim build/work/vco.toml vco_start`) reads 356 and 422 ns at tt, 318 and 456 ns at
ss, and 372 and 376 ns at ff, at −40 and 125 °C. A smaller XC48 or a lower sense resistor
gave a faster ramp but rang again.
