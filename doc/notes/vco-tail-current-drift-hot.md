# VCO drift from the tail current's temperature coefficient

## Failure

`vco.tune_margin_mhz` read −32.3 MHz at ff in the clean-clone CI run of commit 156c356
(doc/notes/vco-tuning-margin-ff-hot.md), and `vco_start` found no settled frequency at ff and
125 °C. No law for VB alone recovers the margin (doc/notes/vco-tuning-margin-vb-law.md).

## Cause

The tail reference XM39 runs in weak inversion with its gate on VBR, so the drop across its
source resistor, and the tail current with it, rose by about 35 % from −40 to 125 °C (1.83 to
2.47 mA at tt, 2.02 to 2.71 mA at ff, operating-point runs of the cell). The earlier redesign
had planned about 15 % to hold the amplitude. The larger current at 125 °C loads the tank with
more nonlinear capacitance, so every band fell with temperature by far more than its varactor
and fixed capacitance explain.

A scratch pair of runs at tt with the reference replaced by an ideal 193 µA sink (band 11, each
state settled with the bypass held, the vco bench's own functions):

| tail reference | mid-window drift, −40 to 125 °C (MHz) | top of window drift (MHz) | amplitude at −40 / 125 °C (V) |
|---|---|---|---|
| XM39 on rppd, as in the CI run | −75 | −48 | 0.754 / 0.769 |
| ideal sink, constant | −35 | −7 | 0.797 / 0.706 |

## Fix

The source resistor is now 1.29 kΩ of rsil (+3100 ppm/K) in series with 0.91 kΩ of rppd, the
same 2.2 kΩ at 27 °C. Its rise cancels the rise of the drop, and the tail current holds within
3 % over the range at tt (2.06, 2.11 and 2.12 mA at −40, 27 and 125 °C) and at ff (2.34, 2.38
and 2.39 mA). At ss it still rises from 1.02 mA at −40 °C to 1.87 mA at 125 °C, because the ss
reference is short of headroom cold at 1.14 V, which the cold-corner work takes up. The
amplitude now falls about 11 % from −40 to 125 °C, which costs about 1 dB of phase noise hot.

## Result

Vco bench runs of the changed cell at each corner (`signoff sim signoff/snapspread.toml vco`),
and the start bench at ff:

| figure | tt | ss | ff |
|---|---|---|---|
| `tune_margin_mhz` (was 13.4 / 16.9 / −32.3) | 39.7 | 22.1 | 20.2 |
| `pushing_mhz_per_v` (was −5.9 / −21.1 / +12.0) | −6.0 | −12.3 | +8.7 |
| `settle_err_mhz` | 1.20 | 0.54 | −1.02 |
| `tail_fm_khz_per_ua` | −64.0 | −36.3 | −83.5 |
| centre band | 11 | 10 | 11 |
| KVCO at lock (MHz/V) | 214 | 255 | 245 |
| `vco_start_ns` | | | 506 (both ends settle) |
