# Noise budget: the tank node's mean sensitivity from current pulses

## Failure

The noise budget took the ISF mean of the tank node from the charge kicks, and only the tail's
mean from a current pulse. At tt the kicks gave −0.68 × 10⁻⁴ rad/fC for the tank node, while
pulses of ±20 µA into it gave −1.49 and −1.77 × 10⁻⁴. The core pair on the tail reaches the
phase through the difference of the tank's and the tail's means, and their flicker is
upconverted through that difference, so the VCO core's share rested on the least reliable of
the three numbers.

## Cause

A kick on the tank node leaves a slow common-mode settling, as a kick on the tail does (see
"Noise budget: the tail's mean sensitivity from kicks"). The line fits read the harmonics well
but miss the part of the shift that builds up over many cycles, which is the mean.

## Fix

The impulse sensitivity run now ends with a train of 20 µA pulses, each 6 ns long and read as
before (3 ns settling, then the frequency over 3 ns against the windows either side):

| pulse | current | use |
|---|---|---|
| into the tail | +20 µA | tail mean |
| into OUTP | +20 µA, then −20 µA | tank mean, the average of the two readings |
| from the tail into OUTP | +20 µA, then −20 µA | check of the pair's weight |

The kicks still give the tank's and the tail's harmonics. A pulse's baseline is now the line
through the readings before and after it, taken at the mean time of the middle window's
crossings, because each line fit reads its window at the mean time of its crossings and not at
the window's centre. With the 0.01 MHz/ns drift of the running state this moved no reading at
tt by more than 0.2 %. On a synthetic oscillator drifting 0.15 MHz/ns the old mean of the two
windows read a 540 kHz shift 2 % low.

A current from the tail into OUTP moves the VCO by the difference of the two means, which is
the weight of the core pair between those nodes. The model bench prints each sign's reading
against the modelled difference (`isf_pair0_up_rad_fc`, `isf_pair0_down_rad_fc`,
`isf_pair0_model_rad_fc`), the error of their average (`isf_pair0_err_pct`) and the worse of
the two (`isf_pair0_worst_err_pct`). Both must lie within 20 %.

The train adds four pulses of 12 ns to the impulse sensitivity run, which now stops at 106 ns
instead of 58 ns. Replayed alone with ngspice from the tt run, the deck took 89.6 CPU-s, against
48.2 s for the same deck cut to the former stop, so the model bench costs about 41 CPU-s more at
each corner. The bench printed `cpu_noise_s` of 124.6, 110.4 and 100.3 s at tt, ss and ff on the
shared machine.

## Result

Model bench, `signoff sim signoff/snapspread.toml model` at each corner. The figures before are
those of the clean-clone CI run of 2c68384.

| figure | tt | ss | ff |
|---|---|---|---|
| tank mean, kicks (10⁻⁴ rad/fC) | −0.683 | −0.553 | −0.908 |
| tank mean, +20 µA and −20 µA (10⁻⁴ rad/fC) | −1.486, −1.768 | −1.025, −1.251 | −2.131, −2.413 |
| tank mean, pulses (10⁻⁴ rad/fC) | −1.627 | −1.138 | −2.272 |
| tail mean (10⁻⁴ rad/fC) | −3.546 | −2.598 | −4.748 |
| pair, modelled (10⁻⁴ rad/fC) | 1.919 | 1.460 | 2.476 |
| pair, +20 µA and −20 µA (10⁻⁴ rad/fC) | 1.840, 2.039 | 1.407, 1.559 | 2.390, 2.598 |
| pair error, average and worse sign (%) | +1.1, +6.2 | +1.6, +6.7 | +0.7, +4.9 |
| free-running VCO at 1 MHz, before (dBc/Hz) | −112.9 | −113.7 | −111.5 |
| free-running VCO at 1 MHz, after (dBc/Hz) | −113.9 | −114.1 | −112.8 |
| VCO share of the jitter, before (ps) | 0.24 | not recorded | not recorded |
| VCO share of the jitter, after (ps) | 0.213 | 0.199 | 0.286 |

The pulses read the tank's mean 2.1 to 2.5 times the kicks' at every corner, and the pair check
holds within 7 % for either sign. The row `vco_noise` gains 1.3 dB of margin at ff, the corner
with the least.
