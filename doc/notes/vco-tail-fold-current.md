# VCO tail current through the folded reference

## Failure

The folded reference of the narrow tail (XM39 into a 3072 µm / 1 µm PMOS diode, mirrored into
a 400 µm / 4 µm NMOS pair that sinks from TD) changed the tail current that the bands and the
tuning margin rest on. Operating points of the bias and the tail with the core replaced by a
source at the running tail voltage, as a ratio to the previous cell's tail current:

| fold | tt | ss | ff | ss −40 °C 1.14 V | ff 125 °C 1.26 V |
|---|---|---|---|---|---|
| plain NMOS pair | 1.18 | 1.13 | 1.26 | | |
| 1 kΩ of degeneration under each NMOS | 1.06 | 1.03 | 1.10 | 1.03 | 1.13 |

The second line still moved ff by 10 to 13 % and changed the temperature law at ff from −2.6 %
to +0.3 % over −40 to 125 °C, about −6 MHz of extra drift hot at ff, where the tuning margin
is smallest. The tail current also rose by 9 to 17 µA per 60 mV of supply, where the previous
cell held within 4 µA.

## Cause

The NMOS pair at 0.5 µA/µm sits near weak inversion, where the drain voltage moves the current
by several per cent, and XM63's drain (TD, 0.51 to 0.73 V) sits well above XM62's. The PMOS
pair's drains differ by about 0.25 V in the same way. The narrow tail at L 4 µm keeps its
ratio to the diode flat over temperature, while the wide tail's ratio fell 2.4 % hot at ff,
which the rsil of XR39 had been sized against. The fold's output conductance adds to the tail's
at DC, which XR40 (22 kΩ) no longer covered.

## Fix

| change | effect |
|---|---|
| 1 kΩ under each NMOS of the fold | ratio error 1.18 to 1.06 at tt |
| XR61, 1 kΩ from XM61's drain to TN | XM61's drain within about 0.1 V of XM60's |
| tail 3328 µm, ratio 10.4 | level at tt back to the previous cell's |
| XR39 1.35 kΩ of rsil, XR44 0.72 kΩ | temperature law −2.0, −3.1 and −1.4 % at tt, ss and ff, against −1.4, −2.4 and −2.6 % |
| XR40 15 kΩ | +4.5 and −0.5 µA per 60 mV at tt, +8.9 and +1.6 at ss, +4.7 and −0.6 at ff |

The level is then within 1 % of the previous cell at tt, 3 % lower at ss and 4 to 5 % higher at
ff, a spread that the fold's mirrors add over the process corners.
