# VCO start bench: window scatter and aborts at the 12.5 ps step

## Failure

In the clean-clone CI run of commit 156c356 the start bench found no settled frequency at ff
and 125 °C, so `vco_start_ns` read 10⁶ ns there. After the tail reference change
(doc/notes/vco-tail-current-drift-hot.md) the ff run passed at 506 ns, but the ss run at −40 °C
aborted at 548.9 ns with a time step too small on `vtune`.

## Cause

At a 12.5 ps maximum step with `trtol=25`, the step control cut the step to 7.7 to 10 ps over
about 40 % of every cycle at ff and 125 °C (a mean step of 11.04 ps). The cuts come from the
VCO core and stay the same with the s2c removed. The irregular steps make each 24-period window
read with 3 × 10⁻⁵ to 4.5 × 10⁻⁵ rms of scatter from window to window, up to 1.8 × 10⁻⁴ over 27
windows, which alone can fail the bench's rule of 10⁻⁴ over the span. About half of it is the
tank's phase and half the tank-to-clock delay of the s2c, which moved between 246.2 and
246.7 ps. At 6.25 ps every step stays at its maximum and the scatter falls to 4 to 5 × 10⁻⁶ rms.

What the cell itself does after 700 ns at ff and 125 °C, read at 6.25 ps:

| node | motion |
|---|---|
| VBR (regulator XM30 and XM37, XC48 pole, C_B bypassed) | damped mode near 1.45 MHz, +21 mV overshoot at 460 ns, −0.4 mV at 840 ns |
| tail gate | settles from above with a time constant of about 75 ns, partly against VBR |
| tail node | second-harmonic ripple of 6.1 mV peak to peak, window means within 0.1 mV from 850 to 1100 ns |
| frequency | within 2.7 × 10⁻⁵ from 900 to 1130 ns, no squegging after the onset |

The ss −40 °C onset squegs in bursts (doc/notes/vco-start-bench-release.md). A plain transient
of that pass at 12.5 ps and `trtol=25` aborts there, while the same pass at 6.25 ps with the
default `trtol`, or at 12.5 ps with gear integration, runs through.

These figures come from scratch copies of the bench deck on the CI run's netlists, one
temperature a run. A larger regulator pole capacitor (XC48 at 0.2 pF) settled VBR twice as fast
but left the frequency residual at 1.6 × 10⁻⁵ and aborted the ss −40 °C onset, so the cell
keeps 0.77 pF.

## Fix

The bench runs at 6.25 ps with the default `trtol`. The windows are still compared only with the
same run's own final frequency.
