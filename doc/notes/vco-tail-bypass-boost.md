# VCO tail bypass boost at the release

## Failure

Start transients of the bias and the tail at ss, −40 °C and 1.14 V (core replaced by a source
at the running tail voltage), read 5 ns before BYPB crosses VDD/2 and 300 ns after it:

| boost | VG less TD before (mV) | VG move at the release (mV) | VG less TD at 2.2 µs (mV) |
|---|---|---|---|
| threefold diode switched onto TD, threefold sink on TD with its own source switch, BYP from one inverter | 137 | −1.0 | 5.2 |
| both on one node TB, one switch to TD, BYP through three inverters | 3.2 | −0.33 | 7.1 |
| as above, with a copy of the sink's switch in the fold's sink | 0.33 | −0.15 | 0.77 |

The settled VG less TD at that crossing is 0.09 mV, from the gate leakage.

## Cause

In the first version the two legs of the boost left TD on their own switches. BYP reaches the
switches through one inverter on the slow ramp of tmr, so it falls over about 100 ns, and the
diode's switch, whose source sits at TD, opened well before the sink's switch near VSS. The
sink then pulled TD and, through the bypass that was still closing, VG.

With both legs on one node and one switch to TD, the switch carries only their difference,
which is zero once TD settles, and the order of the edges no longer matters. The boost's sink
still had a switch in its source that the fold's own sink lacked, so the boost held TD about
5 mV above where the diode alone settles, and VG kept that error after the release. A copy of
the switch in XM62 and XM63 took most of it out. The rest was VG still settling on TD at the
release.

## Fix

A fivefold boost instead of threefold, and the transmission gate of R_T raised from 240 µm to
480 µm on each side. VG then settles on TD within 0.02 mV before the release, and the release
moves it by +0.09 mV at ss −40 °C, −0.03 mV at ff 125 °C and 1.14 V, −0.03 mV at ff 125 °C and
1.26 V and +0.01 mV at tt.
