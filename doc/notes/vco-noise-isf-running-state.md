# VCO phase noise read from a VCO that was still starting

## Failure

`model.vco_pn_1mhz_dbc` read −110.7, −112.4 and −108.4 dBc/Hz at tt, ss and ff in the
clean-clone CI run of commit 156c356, and the ff figure failed the row `vco_noise` (at most
−110). Scratch runs of the model's `vco_phase_noise` on that run's ff netlist, band 13 at
−40 °C, moved far more with VTUNE than any circuit could:

| VTUNE (V) | 0.600 | 0.640 | 0.672 | 0.700 |
|---|---|---|---|---|
| phase noise at 1 MHz, started from the operating point (dBc/Hz) | −66.0 | −100.2 | −108.4 | −110.7 |
| phase noise at 1 MHz, started from the running state (dBc/Hz) | −114.1 | −112.8 | −112.7 | |

At 0.600 V the fitted ISF of the tank node had an rms of 0.078 rad/fC, against 4.1 × 10⁻⁴ from
the running state. The 0.672 V point is the fit's lock VTUNE of that CI run and reproduces its
−108.4 dBc/Hz exactly.

## Cause

The impulse-sensitivity deck started the tank from fixed voltages (0.7 and 0.2 of the supply)
with every bias node at its operating point, and placed its first kick 20 cycles (6 ns) later.
The tank's amplitude and the slow bias nodes were still settling then, so the crossings between
kicks did not lie on straight lines, and the bend was read as phase shift. Every ISF term, and
the core's flicker that reaches the phase through the ISF's mean, came out too large by an
amount that depended on how far the start lay from the running state.

The kicks are also timed for 3.2 GHz. A VCO that runs 1 % away walks them through a fraction
of the cycle, and the ISF's five harmonics are then fitted to an arc. From the running state
at ss, band 9 and VTUNE 0.45 V (3.164 GHz), the 20 kicks fell between 0.29 and 1.59 rad and
the estimate read −87.5 dBc/Hz. A start from the operating point runs tens of MHz away from
the running frequency, so it suffers from both.

## Fix

The vco bench writes the corner's settled own state (the started nodes, the tank and its
amplitude) to `vco_state.txt` in its folder. The ISF deck starts from that state by `.ic`, with
the start-up bypass held as the bench holds it, and fails when the file is missing or garbled.
A run whose kicks on any node leave more than three kick spacings of the cycle uncovered now
fails instead of giving a figure. The model reads the ISF at the fit's lock VTUNE, where the
VCO runs within the settle error of 3.2 GHz.
From the running state the scratch runs read, at 1 MHz:

| corner, band | VTUNE (V) | phase noise (dBc/Hz) | core | tank and bias |
|---|---|---|---|---|
| tt 27 °C, band 11 | 0.55, 0.60, 0.65 | −112.8, −113.1, −112.7 | −115.0 | −117.2 |
| ss 125 °C, band 9 | 0.52, 0.57, 0.62 | −109.5, −113.3, −113.1 | −115.0 | −118.0 |
| ff −40 °C, band 13 | 0.60, 0.64, 0.672 | −114.1, −112.8, −112.7 | −114.9 | −116.8 |

The core and tank columns are at the middle VTUNE of each row. The points away from the lock
run up to 30 MHz from 3.2 GHz, so their kicks cover less of the cycle. The ss point at 0.52 V
reads about 4 dB worse than its neighbours, with a core term of −110.2 dBc/Hz.
