# VCO supply step with the narrow tail at L 2 µm

## Failure

The first cut of the quiet tail's supply rejection took the tail and its diode eight times
narrower at L 2 µm (XM2 2112 µm, XM38 192 µm), 250 pF of cap_cmim from VG to VDD, R_T of
36 kΩ and the folded reference. From the ff running state (band 10, VTUNE 0.63 V, −40 °C,
1.26 V) with the bypass open, a 20 mV supply step with a 1 ns edge moved the VCO by
−33.8 MHz/V, averaged 50 to 200 ns after the step against a run without the step. The limit is
±30 MHz/V.

## Cause

The step has three parts, found by changing one thing at a time in the ff deck of the previous
cell (wide tail 16896 µm / 2 µm):

| deck at ff | step (MHz/V) | tail current per volt (µA/V) |
|---|---|---|
| previous cell | −160.8 | 1415 |
| VG held to VDD by 1 µF | −24.9 | 176 |
| tail replaced by a 2.386 mA source | −6.1 | 0 |

The rest of the VCO moves by −6.1 MHz/V with the tail current held, and the tail's own output
conductance gives the next −18.8 MHz/V, because a step meets it unfiltered. Over the averaging
window the tail moves the VCO by about −113 kHz/µA at ff, well above the −90 kHz/µA of the
bench's 7.5 ns tail step. The narrow tail at L 2 µm kept an output conductance of 161 µA/V at
ff, and its gate coupling added 86 µA/V, so no size of C_T alone brings it under the limit
with margin.

## Fix

The tail length went to 4 µm, which lowers the output conductance to about 103 µA/V, and C_T
to 500 pF. Tail current per volt at 1 MHz from the reduced deck (core replaced by a source at
the running tail voltage) at ff:

| tail | C_T (pF) | µA/V |
|---|---|---|
| 2112 µm / 2 µm | 250 | 247 |
| 2112 µm / 2 µm | 500 | 209 |
| 2112 µm / 2 µm | 735 | 195 |
| 3168 µm / 3 µm | 500 | 186 |
| 4224 µm / 4 µm | 500 | 175 |
| 3328 µm / 4 µm | 500 | 173 |

The last line is the design. It read −23.9 MHz/V in the same ff step deck with R_T at 10 kΩ,
and −22.7 MHz/V from a run started by the kick at band 11 (see "VCO tail gate node with a
folded reference and a boosted bypass").
