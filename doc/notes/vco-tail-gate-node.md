# VCO tail gate node with a folded reference and a boosted bypass

## Design

The tail XM2 is 3328 µm / 4 µm and its diode XM38 320 µm / 4 µm, a ratio of 10.4. The tail is
narrow, so its gate-drain capacitance is small against the filter capacitor, and long, because
a fast supply step meets its output conductance without any filter. C_T (XC3, 500 pF of
cap_cmim) runs from VG to VDD with its bottom plate on VDD, and R_T (XR1) is 8.3 kΩ. With the
tail's own gate, VG holds 613 pF at tt (569 pF at ff, 659 pF at ss), so the filter's corner is
31 kHz.

The narrow diode sits about 150 mV lower than the previous wide one, which leaves XM39 no
headroom at ss and 1.14 V. XM39 therefore works into a wide PMOS diode XM60 near VDD, and XM61
mirrors its current into an NMOS pair (XM62, XM63, 400 µm / 4 µm, 1 kΩ under each) that sinks
it from TD. The hold-off device XM36 sits on TD, so its off current does not flow through R_T.
XR39, XR44 and XR40 were sized again for the fold (see "VCO tail current through the folded
reference").

During the start-up bypass, a transmission gate of 480 µm on each side (XM57, XM59) shorts R_T.
The NMOS half carries it at ss −40 °C and 1.14 V, where TD sits at 0.51 V. A fivefold copy of
the diode (XM64) and of its sink (XM66) meets on node TB, which one switch XM65 ties to TD. The
boost slews VG from VDD and settles it on TD within the timer. XM65 carries only the difference
of the two copies, which is zero once TD settles, so the release does not depend on the order
of the edges. Two more inverters sharpen BYP, and copies of the boost sink's switch in XM62 and
XM63 keep the boost from moving TD. The boost draws 1 mA only while the bypass holds, so the
vco bench, which holds the bypass, reads about 1.2 mW more than the running VCO uses.

| device | size | role |
|---|---|---|
| XM2 | 3328 µm / 4 µm, 832 fingers | tail |
| XM38 | 320 µm / 4 µm | diode |
| XC3 | cap_cmim 578 µm × 578 µm, 500 pF | C_T, VG to VDD |
| XR1 | rppd 0.5 µm × 16.13 µm, 8.3 kΩ | R_T |
| XM60, XM61 | PMOS 3072 µm / 1 µm | fold diode and mirror |
| XR61 | rppd 1 kΩ | XM61's drain toward XM60's |
| XM62, XM63 | NMOS 400 µm / 4 µm, 1 kΩ each | fold sink from TD |
| XM72, XM73 | NMOS 80 µm / 0.13 µm, gate on VDD | copies of the boost sink's switch |
| XR39, XR44, XR40 | 1.35 kΩ rsil, 0.72 kΩ and 15 kΩ rppd | reference level, temperature and supply terms |
| XM57, XM59 | PMOS and NMOS 480 µm / 0.13 µm | bypass of R_T |
| XM64, XM66 | PMOS 1600 µm / 4 µm, NMOS 2000 µm / 4 µm | fivefold boost |
| XM65, XM67 | NMOS 400 µm / 0.13 µm | boost switches |
| XM68 to XM71 | inverters | sharper BYP |

C_T takes 0.33 mm². The tail's gate area falls from 33,800 to 13,300 µm², and the fold and the
boost add about 25,000 µm² of gate.

## Reduced decks

The figures in this section come from short decks of the bias cell and the VCO with the core
replaced by a source at the running tail voltage (0.79 V at tt, 0.81 V at ss, 0.82 V at ss
−40 °C 1.14 V, 0.78 V at ff, 0.76 V at ff 125 °C 1.26 V, 0.70 V at ff 125 °C 1.14 V).

| figure | tt | ss | ff | ss −40 °C 1.14 V | ff 125 °C 1.26 V |
|---|---|---|---|---|---|
| tail current per volt of supply at 1 MHz, previous cell (µA/V) | 1356 | 1081 | 1626 | 1580 | 1125 |
| tail current per volt of supply at 1 MHz (µA/V) | 163 | 278 | 173 | 214 | 138 |
| of which XM2's output conductance (µA/V) | 105 | 217 | 97 | 155 | 80 |
| VG's error against VDD at 1 MHz (%) | 0.37 | 0.51 | 0.39 | 0.34 | 0.41 |
| VG less TD, settled with the bypass open (mV) | 0.21 | 0.37 | 0.28 | 0.09 | 0.85 |
| tail current noise at 1 MHz, previous cell (pA/√Hz) | 28.1 | 27.4 | 28.5 | | 30.0 |
| tail current noise at 1 MHz (pA/√Hz) | 21.7 | 21.1 | 22.5 | | 24.7 |
| XM2 margin (mV) | 183 | 66 | 279 | 132 | 222 |
| XM39 margin (mV) | 224 | 84 | 377 | 150 | 303 |

VG less TD reads 0.87 mV at ff 125 °C and 1.14 V, 0.43 mV at fs 125 °C and 0.64 mV at sf
125 °C (1.26 V), with every bypass device in place. The tail's gate leakage is most of it.

Start transients from EN low (EN at 20 ns), read 5 ns before BYPB crosses VDD/2 and 300 ns
after it:

| figure | tt | ss −40 °C 1.14 V | ff 125 °C 1.26 V | ff 125 °C 1.14 V |
|---|---|---|---|---|
| release after EN (µs) | 1.31 | 1.54 | 1.12 | 1.13 |
| tail at 1 µs, share of its value at 2 µs | 0.997 | 0.983 | 1.000 | 1.000 |
| tail at the release, share of its value at 2 µs | 0.999 | 1.000 | 0.999 | 0.999 |
| VG move at the release (mV) | +0.01 | +0.09 | −0.03 | −0.03 |

## Supply step

The VCO runs from the kick for 500 ns with the bypass open, takes a 20 mV step with a 1 ns edge,
and is read 50 to 200 ns after it against a run without the step. The step moves VDD alone, or
VDD together with EN and the bank bits that are high, as the logic's supply would move them.

| corner | band, VTUNE | VDD, EN and bits (MHz/V) | VDD alone (MHz/V) | tail current per volt (µA/V) |
|---|---|---|---|---|
| tt | 11, 0.604 V | −20.8 | −9.1 | 152 |
| ss | 10, 0.657 V | −22.7 | −7.1 | 182 |
| ff | 11, 0.52 V | −22.7 | −14.4 | 163 |
| ss −40 °C 1.14 V | 10, 0.55 V | −32.2 | −14.6 | 291 |
| ff 125 °C 1.26 V | 10, 0.60 V | −14.1 | −7.1 | 110 |

The rest of the VCO, with the tail replaced by a source of its running current, moves by
−6.1 MHz/V at ff (from the ff bench's settled state, band 10, VTUNE 0.63 V) and by −14.9 MHz/V
at ss −40 °C and 1.14 V. At that crossing the bank bits and EN give −17.9 MHz/V of it and VDD
alone +2.8 MHz/V. A 20 mV rise on the gates of the closed bank switches lowers their on
resistance, which is largest there, so that part belongs to the bank and not to the tail.

With the bank bits stepped, the ss −40 °C crossing misses the ±30 MHz/V aim by 2.2 MHz/V. The
tail's own share there is about −17 MHz/V, against −110 MHz/V in the previous cell. The points
at the VTUNE for 3.184 GHz were not run.

## Benches

The vco and vco_start benches were run with `signoff sim`, one corner at a time. The vco bench
holds the bypass, so its power includes the boost.

| figure | tt | ss | ff | previous cell, tt / ss / ff |
|---|---|---|---|---|
| `tune_margin_mhz` | 43.3 | 18.7 | 21.3 | 39.5 / 22.0 / 20.2 |
| `tail_margin_mv` | 183.7 | 83.8 | 267.5 | 277 / 196 / 364, XM2 alone |
| XM2 margin (mV) | 183.7 | 99.5 | 267.5 | |
| XM39, XM61, XM63 margins (mV) | 224, 340, 254 | 84, 268, 146 | 377, 423, 371 | |
| `pushing_mhz_per_v` | −15.4 | −18.1 | −16.1 | −5.8 / −12.3 / +7.3 |
| `settle_err_mhz` | +0.26 | +0.14 | −0.33 | |
| `tail_fm_khz_per_ua` | −74.5 | −45.2 | −106.8 | |
| `vco_low`, `vco_high` (GHz) | 2.990, 3.728 | 2.945, 3.734 | 3.024, 3.673 | |
| `overlap_mhz` | 94.4 | 88.9 | 84.6 | |
| `vco_power_mw`, bypass held | 5.40 | 4.52 | 6.40 | |
| `vco_start_ns` | 798.1 | 1000.1 | 628.1 | 588 / 1028 / 516 |
| `release_step_mhz`, −40 / 125 °C | −0.47 / −0.45 | −0.13 / −0.19 | −1.12 / −0.72 | |
| `bypass_offset_mv`, −40 / 125 °C | −0.001 / +0.002 | −0.003 / +0.003 | +0.0001 / +0.0009 | |

The release step at ff is read 10 ns after the release. There the transmission gate's channel
charge has pulled VG down by about 0.5 mV, and the boost's sink, whose source rises as its
switch opens, lifts TN and TD for about 100 ns, which puts most of that charge back through
R_T. VG ends 0.14 mV below its value before the release in the reduced deck at ff.

The model bench at ff reads `vco_pn_1mhz_dbc` −112.5 dBc/Hz against the −110 dBc/Hz limit,
0.40 ps of jitter and a loop bandwidth of 0.79 MHz. It was not run at tt or ss.

The vco bench now counts the offset in `tune_margin_mhz`: each state's readings are moved by
the tail's gm times VG less TD (an operating point with the bypass open) times
`tail_fm_khz_per_ua`. At ff that moves the margin from 21.3 to 21.9 MHz, because the offset
raises the frequency at the binding window top. VG less TD reads 0.850 mV at ff 125 °C 1.26 V
and 0.867 mV at 1.14 V from the bench's own operating-point deck.
