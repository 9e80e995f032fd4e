# VCO pushing with the filtered bias

## Failure

With the tail and VB filters in place and VB lowered to about 0.86 V, the first cut (feed
384 µm, no supply term in the regulator, XR40 10 kΩ) read these pushing slopes from settled
runs of band 11 at VTUNE 0.6 V, each supply from its own running state:

| corner | VB at 1.14/1.20/1.26 V (V) | largest slope (MHz/V) |
|---|---|---|
| tt | 0.8931/0.8961/0.8988 | −28 |
| ss | 0.9663/0.9715/0.9754 | −67 |
| ff | 0.8178/0.8201/0.8222 | +6 |

VB itself spread from 0.78 V (ff, −40 °C) to 0.97 V (ss, 125 °C), so at ss and 1.14 V the feed
kept only 2 mV above its saturation voltage.

## Cause

The regulator's output resistance is about 250 Ω (a 20 µA step on VBR moved it by 5 mV with
the bypass open and closed alike). The sense device sits near its zero temperature coefficient,
where its gm/ID is low, so the loop gain is small. The feed's current rises with the supply
through its output conductance, and VBR follows at 50 to 85 mV/V. With VB's gain near
470 MHz/V, that alone gives −25 to −40 MHz/V. At ss the tail also rises 1.4 % between 1.14
and 1.20 V, where it has only about 125 mV above saturation.

## Fix

| change | effect |
|---|---|
| XR45, 1.07 MΩ from VDD into the sense divider | VB moves 0.8, 2.8 and 0.0 mV over 1.14 to 1.26 V at tt, ss and ff, and sits 38 mV lower |
| feed XM35 768 µm and XM1 256 µm | feed margin at ss and 1.14 V 46 mV |

## Result of the first fix

Settled runs as above: tt +4.3 and +14.0 MHz/V, ss −27.8 and −10.0 MHz/V, ff +30.7 and
+39.0 MHz/V. The row was met at tt and ss and missed at ff. At ff VB is flat and the tail
falls by 23 and 28 µA per 60 mV, because XR40's supply term outweighs the tail's output
conductance there, while at ss the same term leaves the tail rising. No single value of XR40
meets both corners. A tail at L 1 µm (5632 µm, C_T 64 pF) with XR40 kept at 10 kΩ read
−16.7 MHz/V at ss and +54 MHz/V at ff.

## Supply terms over the corners

The tail current against the supply was taken from DC sweeps with the core replaced by a
source at the corner's running tail voltage (0.79, 0.83 and 0.74 V at tt, ss and ff, bypass
open). They agree with the settled runs at tt within 0.1 µA. The table gives the change of the
tail current over the steps 1.14 to 1.20 V and 1.20 to 1.26 V.

| tail | XR40 | tt (µA) | ss (µA) | ff (µA) |
|---|---|---|---|---|
| 2816 µm / 0.5 µm | 10 kΩ | −12.7, −18.1 | +8.1, −6.3 | −23.7, −28.3 |
| 2816 µm / 0.5 µm | none | +38.0, +34.0 | +45.2, +35.3 | +38.0, +34.8 |
| 5632 µm / 1 µm | none | +28.3, +25.4 | +34.6, +27.2 | +28.1, +25.5 |
| 11264 µm / 2 µm | none | +22.7, +20.6 | +28.6, +22.7 | +23.0, +20.5 |
| 11264 µm / 2 µm | 20 kΩ | −2.9, −5.5 | +8.3, +0.9 | −7.1, −10.1 |
| 16896 µm / 2 µm | 22 kΩ | −2.3, −4.2 | +5.3, +0.4 | −4.1, −8.3 |

Without XR40 the tail and its reference rise by nearly the same current at every corner. The
term that XR40 takes off is 51, 37 and 62 µA per step at tt, ss and ff, because it goes with
the rppd corner and the reference's current split, while the conductance it cancels does not.
A long tail needs a smaller term, so the corner spread of that term shrinks with it. At ss the
first step stays larger than the second, because the tail is closest to saturation there, and
the wider tail at 2 µm takes 10 mV of that back.

VB shows the same pattern with XR45. The same sweeps read VB rising 1.8 and 1.1 mV per step at
ss against 0.0 and 0.1 mV at ff. A feed at L 1 µm (1536 µm) leaves less rise for XR45 to
cancel and reads 1.1 and 0.5 mV at ss, 0.0 and −0.1 mV at tt and −0.4 and −0.3 mV at ff.

## Second fix

| change | effect |
|---|---|
| tail XM2 16896 µm / 2 µm, diode XM38 1536 µm / 2 µm, ratio 11 kept | tail and reference conductance 23 µA per step, tail margin at ss and 1.14 V 149 mV |
| XR40 22 kΩ, XR39 2.2 kΩ | tail within 9 µA per step at every corner, current kept at about 2.2 mA at tt |
| C_T removed, the tail's 210 pF of gate is the filter capacitor | corner 5 kHz, area of the 100 pF cmim freed |
| feed XM35 1536 µm / 1 µm, XM1 512 µm / 1 µm | VB within 1.1 mV per step at ss |

Settled runs read +0.5 and +4.0 MHz/V at tt (300 ns), −21.5 and −12.3 MHz/V at ss and +11.2
and +15.7 MHz/V at ff (600 ns, because the larger tail gate settles more slowly). The row is
met at the three corners with at least 8.5 MHz/V of margin, and the first step at ss is the
largest slope. The vco bench reads +2.5 MHz/V at tt. Tail margins at 1.14 V are 214, 151 and
281 mV, and the feed keeps 47 mV at ss and 1.14 V.

A slightly stronger XR40 would move the ss and ff slopes up together, about 3 MHz/V at ss
for 5 MHz/V at ff, so the two corners balance near ±19 MHz/V at best. Beyond that the ss
first step has to come down at its source, the tail and the feed both nearest saturation at
ss and 1.14 V.
