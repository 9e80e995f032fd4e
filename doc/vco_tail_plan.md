# VCO tail gate node: supply rejection, leakage and start-up bypass

## Design

The tail XM2 is made eight times narrower at the same length, and its diode XM38 is scaled the same way, so the mirror ratio stays 11. The tail then runs near 1 µA/µm instead of 0.13 µA/µm. Its gm falls from 39 to 17 mS at tt, and the gate-drain coupling to TAIL falls from about 6.1 pF to 1.1 pF. A cap_cmim C_T from VG to VDD is the filter capacitor, with its bottom plate on VDD. R_T is lowered for the leakage offset. The higher source-gate voltage puts TD about 165 mV lower, and today's reference XM39 has only 14 mV of margin at ss, so the reference is folded. XM39 now feeds its own wide diode, and an NMOS mirror sinks the diode current from TD. The hold-off device XM36 moves from VG to TD.

| device | today | planned | reason |
|---|---|---|---|
| XM2 | 16896/2 µm, ng 4224 | 2112/2 µm, ng 528 | gm and Cgd |
| XM38 | 1536/2 µm | 192/2 µm, ng 48 | ratio 11 |
| XR1 (R_T) | 150 kΩ | 36 kΩ rppd, 0.5/70.8 µm | offset under 1 mV |
| C_T (new) | none | cap_cmim 408 × 408 µm, 250 pF, VG to VDD | filter and tracking |
| XM36 | drain on VG | drain on TD | its off current stays out of R_T |
| XM39 | drain on TD | drain on TR | headroom |
| XM60, XM61 (new) | | PMOS 3072/1 µm, diode on TR and its mirror into TN | |
| XM62, XM63 (new) | | NMOS 400/4 µm, diode on TN and sink from TD | tail 2.1 mA at tt |
| XR40 | 22 kΩ | about 11 kΩ, set from the settled pushing row | XM63's output conductance adds about 0.5 mA/V at DC |

## Runs

Every figure below is schematic. It comes from short ngspice decks of the bias cell, the VCO and the coil. The core (XM4 to XM7) is replaced by a source at the running tail voltage: 0.79 V at tt, 0.81 V at ss, 0.82 V at ss −40 °C, 0.78 V at ff, 0.76 V at ff 125 °C 1.26 V and 0.70 V at ff 125 °C 1.14 V. Each deck runs `.op`, `.ac` from VDD (100 Hz to 100 MHz) and `.noise` of the tail current, and transients from EN low cover the bypass. On today's cell these decks read a tail margin of 285, 172 and 378 mV against the vco bench's 277, 196 and 364 mV at tt, ss and ff. They agree within 25 mV, so the decks are good for differences. The decks were run with R_T at 40 kΩ, and the offsets are scaled linearly to 36 kΩ. The vco, vco_start and model benches and the supply step from the running state have not been run on the changed cell.

## Supply rejection (RV-17)

Above the filter's corner, VG follows VDD with an error ε = C_c/(C_T + C_G + C_c). C_c is the gate-drain coupling and C_G is the gate's capacitance to VDD. Today that is 6.1/203, or 3.1 %. Planned, it is 1.1/284, or 0.35 to 0.41 %. The conductance 1/R_T (28 µS) ties VG to TD, which follows VDD, while ωC at 1 MHz is 1.8 mS, so the capacitive divider sets ε. The tail current per volt of supply at 1 MHz is gm·ε plus XM2's output conductance (125 to 224 µS). That conductance is now about 70 % of the figure, and XR40 does not act on it above the corner.

| corner | ε at 1 MHz, today / planned | tail current per volt at 1 MHz (µA/V), today / planned | step estimate (MHz/V) |
|---|---|---|---|
| tt | 3.10 / 0.35 % | 1356 / 212 | −15 |
| ss | 3.29 / 0.39 % | 1081 / 276 | −12 |
| ss, −40 °C, 1.14 V | 3.08 / 0.33 % | 1580 / 252 | −20 |
| ff | 2.92 / 0.39 % | 1626 / 235 | −22 |
| ff, 125 °C, 1.26 V | 3.10 / 0.39 % | 1125 / 190 | −17 |

The estimate is today's measured step (−94, −47, −125, −149 and −103 MHz/V) scaled by the ratio of the two currents. Today's deck times the bench's `tail_fm_khz_per_ua` explains all but 7 to 13 MHz/V of the measured steps. If that remainder is a separate path that the tail change leaves alone, ff reads about −33 MHz/V. The ff step must therefore be run first, and the remainder found, before the design is taken further.

These options were rejected:
- 500 pF more on today's tail reads 506, 377 and 665 µA/V at tt, ss and ff, about −61 MHz/V at ff, for 0.33 mm².
- A cascode leaves XM2 26 mV at ss and 9 mV at ss −40 °C unless the core's stack comes down.
- 20 Ω of degeneration on the narrow tail cut ff only from 280 to 214 µA/V, and XM2 kept 44 mV at ss. The resistor's drop raises XM2's output conductance.
- A narrow tail at L 4 µm (2112/4) leaves XM2 8 mV at ss.
- A tail four times narrower than today (4224/2) reads 352 µA/V at ff, about −32 MHz/V.
- A regulated core supply costs the same headroom and must itself be quiet to 11 nV/√Hz.
- A thick-oxide tail would not leak, but it holds less gate capacitance per area against the same overlap. Its threshold would also take the reference's headroom. It was not simulated.

## Leakage (RV-18)

At ff 125 °C and 1.26 V, today's offset of 5.3 mV is 35 nA through R_T. XM2's gate (igs plus igd) gives 24.5 nA of that, and XM36's off current and the junctions give about 11 nA. Narrowing the tail does not reduce the gate's leakage, which is still 24 nA at that corner. Its source-gate voltage rises from 0.28 to 0.49 V, and tunnelling rises steeply with it. The offset is therefore taken down with R_T, and XM36 on TD removes its share.

| corner | VG less TD, bypass open, today / planned (mV) |
|---|---|
| tt | 1.69 / 0.25 |
| ss | 1.14 / 0.22 |
| ss, −40 °C, 1.14 V | 0.76 / 0.09 |
| ff | 2.33 / 0.34 |
| ff, 125 °C, 1.26 V and 1.14 V | 5.3 to 5.6 / 0.87 |

With C_T + C_G = 283 pF, fc is 15.6 kHz and fc/C is 5.5 × 10¹³ Hz/F. At ff 125 °C the offset moves the tail by about 15 µA, roughly 1.1 MHz, with a time constant of 10 µs. After the release near 1.1 µs, about 0.35 MHz is left when lock is reached at 13.3 µs, against 8.7 MHz today. R_T's noise in the tail is about 7 pA/√Hz at 1 MHz at ff, against 12 pA/√Hz today. Its voltage noise is higher, but gm is lower.

| tail current noise at 1 MHz (pA/√Hz) | tt | ss | ss −40 °C | ff | ff 125 °C |
|---|---|---|---|---|---|
| today | 28.1 | 27.4 | 26.3 | 28.5 | 30.0 |
| planned | 22.6 | 22.4 | 19.8 | 23.2 | 26.1 |

The tail term should fall by 1.2 to 2.5 dB at every corner, so the 1.5 dB left on the VCO noise row at ff is not spent. The model bench must confirm this.

## Headroom at 1.14 V

The margin is the source-drain (or drain-source) voltage less `vdss`, from the decks above.

| device | ss, today / planned (mV) | ss −40 °C, today / planned (mV) |
|---|---|---|
| XM2 | 172 / 87 (about 111 on the bench's scale) | 219 / 156 |
| XM39 | 14 / 82 | 107 / 150 |
| XM63 | / 398 | / 440 |
| XM61 | / 732 | / 710 |

At ff 125 °C and 1.14 V, XM2 keeps 181 mV, XM39 186 mV and XM63 455 mV. The tail current in the decks moves from 1.63 mA at ss −40 °C to 2.47 mA at ff 125 °C, against 1.94 and 2.21 mA today. The fold's mirrors change the temperature law that the tuning margin rests on, so XM60 to XM63 must be sized against the tail-current drift before the margin is rerun.

## Bypass and start-up (RV-19), not closed

With the narrow tail, TD sits at 0.55 V at ss −40 °C 1.14 V (0.67 V today), where neither switch type conducts. A transmission gate of 40 µm PMOS and 40 µm NMOS, with the PMOS well on TD, left VG about 90 mV above TD at the release with C_T of 250 pF. With 150 pF it left 10 mV. The switch's resistance is near 0.7 MΩ. The reference at that crossing is also still settling about 1.5 µs after EN, which adds to the error.

The candidate keeps both switches at the rails. A replica diode XM70 (PMOS 384/2 µm) sits on VG, with its source switched to VDD by XM71 (PMOS 40/0.13 µm, gate BYPB). Its sink XM72 (NMOS 800/4 µm, gate TN) is switched to VSS by XM73 (NMOS 20/0.13 µm, gate BYP). In the first sizing, the tail reached 1.32 of 1.38 mA by 1 µs at ss −40 °C and 2.37 mA by 1 µs at ff 125 °C, where it settles at 2.47 mA. At tt, VG settled 0.6 mV from TD after the release. At ss −40 °C, VG was within 0.6 mV of TD before the release began, but the release moved it by about +16 mV. At ff 125 °C it moved VG by −34 mV. The release starts as tmr crosses the inverter's threshold region, which is about 100 ns before BYPB crosses. The plan is not ready for design on this point. A bypass must hold VG within 0.3 mV of its settled value at the release, at both temperature ends, with a release charge of the same order. The vco_start bench must then show the start within 2 µs at −40 and 125 °C, against today's 588, 1028 and 516 ns.

## Area and power

C_T takes 0.166 mm². The gate area of the tail, diode and fold falls from about 36,900 to 14,000 µm², so the net cost is about 0.14 mm². The fold's branch adds about 0.2 mW at tt.

## Checks before design

- The supply step row at every corner and both crossings, from the running state with the bypass open, within ±30 MHz/V.
- `tail_margin_mv` as the least margin of XM2, XM39, XM61 and XM63.
- The VG offset printed at every corner, with the drift counted in `tune_margin_mhz`.
- The model bench at ff for the VCO noise row.
- vco_start at both temperature ends, once the bypass is closed.
