# Bias cell: pump reference headroom and the VCO sink

## Failure

At 1.14 V and tt the pump reference's replica sink XMRS sat at 0.07 V (PY), deep in triode,
and carried 5.4 µA where 10 µA was meant. ICP read 18.6 µA at 1.14 V and 20.8 µA at
1.26 V, 11 % over ±5 % of supply. The VCO sink XMV, a mirror of the constant-gm core, read
73, 93 and 128 µA at −40, 27 and 125 °C (1.14 V, sized for 100 µA) and moved 6 % over ±5 %
of supply. This was seen in scratch operating-point runs of the bias cell alone with its
outputs held at VDD − 0.6 V.

## Cause

PY sits at PX less the source-gate voltage of XMX, and PX at VDD less that of XMR. With a
single 2 µm XMR and a 16 µm XMX nearly the whole supply went to those two. The constant-gm
current follows 1/(βR²), which rises steeply with temperature here, and its PMOS and NMOS
mirrors see drain voltages that follow the supply.

## Fix

| change | effect |
|---|---|
| XMR 8 µm in four fingers, XMX 64 µm | PY 0.27 V at 1.14 V |
| XR2 105 µm (27 kΩ), was 131 µm | ICP back to 20 µA at tt |
| XMV mirrors the pump reference (PZ), five 8 µm units at L 2 µm | VCO sink 100 µA, flat over temperature |

## Result

| condition | ICP (µA) | IVCO (µA) |
|---|---|---|
| tt, 1.14 V, −40/27/125 °C | 19.3 / 19.2 / 18.7 | 96.4 / 95.9 / 93.5 |
| tt, 1.26 V, −40/27/125 °C | 20.3 / 20.2 / 19.6 | 101.7 / 100.9 / 97.9 |
| ss, 1.14 V, −40/27/125 °C | 18.4 / 18.3 / 17.8 | 91.9 / 91.3 / 88.8 |

ICP still moves 5 % over ±5 % of supply, mostly through XMC's drain voltage, which the pump
sets. The corrector and divider sinks still come from the constant-gm core.
