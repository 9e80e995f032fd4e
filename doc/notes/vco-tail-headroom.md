# VCO tail headroom and the cold start at ss

## Failure

The first core stacked the NMOS pair, the PMOS pair and a minimum-length PMOS tail mirror of
70 to 1 on the supply. The tail node sat at 1.049 V on 1.20 V at tt and at 1.055 V on 1.14 V
at ss, so the tail had 151 mV and 85 mV across it and worked as a triode resistor. The tank
current followed the supply and the thresholds (3.02 to 3.77 mA over ±5 % at tt), and the
start bench did not start from EN low at ss and −40 °C within 150 ns (vco-cold-start.md).

## Cause

At the old densities (about 37 µA/µm in the NMOS pair, 19 µA/µm in the PMOS pair with its
well on VDD) the two gate-source voltages and the tail's saturation voltage add to about
1.3 V. The kit's PSP model gives a saturation voltage (`vdss`) of 0.14 to 0.22 V for a
PMOS at 1 to 5 µA/µm, even in weak inversion, so a tail needs well over 0.2 V at ss.

## Fix

| change | effect |
|---|---|
| NMOS pair 160 µm, PMOS pair 240 µm (were 40 and 80 µm) | tank common mode 0.41 V, PMOS source-gate voltage about 0.1 V lower |
| PMOS pair in its own well on the tail node | no body effect on the PMOS pair |
| tail 2816 µm at L 0.5 µm, 22 times its diode, about 2.6 mA | saturated with margin, output resistance four times the old one |
| fixed capacitor 0.2 pF, was 0.65 pF | bands back on 3.2 GHz after the larger pairs |

A first cut kept the tail at L 0.26 µm and 30 times the diode (3.4 mA at ss). In scratch
transient runs of band 8 at mid-window it read a tail margin (source-drain voltage less
`vdss`) of −73 mV at ss, and 47 mV with a ratio of 25. A ratio of 22 gave 80 mV at ss.

## Result

The vco bench prints `tail_margin_mv` for the band chosen for 3.192 GHz at mid-window
(`signoff sim build/work/vco.toml vco --corner tt`, then ss and ff, on the private copy of
the cells).

| corner | tail source-drain (mV) | `vdss` (mV) | `tail_margin_mv` |
|---|---|---|---|
| tt | 333 | 145 | 188 |
| ss | 267 | 179 | 88 |
| ff | 420 | 121 | 298 |

The start bench now starts from EN low at −40 °C and at 125 °C at each corner's process and
supply. At ss and −40 °C the VCO settles to 0.1 % in 318 ns. A run of the vco bench at that
crossing (ss, 1.14 V, −40 °C) reads a tail margin of 52 mV, and one at ff, 1.14 V and 125 °C
reads 218 mV.
