# Divide-by-four: sizing for the drawn cell

The drawn divide-by-four must still divide from 3.0 to 3.4 GHz at ss and 125 °C once extracted.
Its wiring was estimated for a compact layout and added as capacitors to VSS in a scratch copy
of the cell. The diffusion is already in the schematic through the junction rule.

| Node | Estimated wire |
|---|---|
| inverter outputs (P90, P90B, P135, P0, P225) | 1.5 fF each |
| storage nodes (P315, P180, P45, P270), placed beside the gate they drive | 1.0 fF each |
| CLK and CLKB inside the cell | 3 fF each |
| QA and QB | 1 fF each |

Runs used a scratch copy of the div4 bench with its top raised to 4.6 GHz, and single transients
of the same deck from start state 0 for the search. Nothing here reached the target, so the cell
is unchanged.

## Present cell under the estimate

The bare schematic divides from 2.8 to 3.6 GHz at ss in the scratch bench (79 CPU-s). With the
wire estimate the centre, 3.2 GHz, already fails and the bench finds no range (5 CPU-s). A
cruder 2 fF on every ring node fails the same way. Transients show the cause. A storage node
charged through its transmission gate reaches only part of the supply before the gate closes
(P180 stops near 0.9 V), and the current-source inverter it drives then stalls halfway
(P0 near 0.5 V), so the ring loses a half period and divides by five.

## Ring against clock drive

With the skew cell replaced by ideal clocks (25 ps edges, 50 % duty) the ring alone can be
compared. The present cell divides up to 4.0 GHz bare and up to 3.2 GHz under the estimate.
Scaling the ring found the lever in the transmission gates. Doubling loads and pull-downs
without them gained nothing, while the candidate below divides by four up to 4.4 GHz at ss
under the estimate (the duty of Q was not centred there and came out 54 to 62 %).

| Device group | Present | Candidate |
|---|---|---|
| ring loads XMP2 to XMP5 | 6 um, l 0.26 um, ng 2 | 6 um, l 0.13 um, ng 2 |
| direct-pair load XMP1 | 10 um, l 0.26 um, ng 2 | 12 um, l 0.13 um, ng 4 |
| pull-downs XMN2 to XMN5 | 0.7 um | 1.4 um |
| pull-down XMN1 | 1 um | 2.8 um |
| transmission gates, nmos and pmos | 0.3 and 0.6 um | 0.7 and 1.4 um |
| first buffer stage, nmos and pmos | 0.15 and 0.6 um | 0.3 and 1.2 um |

With the real s2c and skew cell the candidate is worse than the present cell. Its bare
schematic divides only from 2.8 to 3.2 GHz at ss (duty 54.4 %, skew 6.1 ps, 0.54 mW, 65 CPU-s),
and under the estimate the centre fails again. The skew cell's single CLKB inverter cannot
drive the larger gates. The 20 to 80 % edges of CLKB at ss were these:

| Clock load | CLKB rise | CLKB fall |
|---|---|---|
| present gates, no clock wire (3.4 GHz) | 42 ps | 44 ps |
| present gates, 3 fF clock wire (3.4 GHz) | 61 ps | 64 ps |
| candidate gates, 3 fF clock wire (3.2 GHz) | 80 ps | 86 ps |

## What remains

The ring can be sized for the drawn cell only once the clock drivers carry the heavier gate
load. The skew cell must drive about 4 um of transmission-gate gate on each of CLK and CLKB plus
3 fF of wire with edges near 40 ps at ss while keeping the skew target. The candidate above is
then the starting point, with the first buffer stage set again to centre the duty of Q. The
recovery after the three dropped input cycles was also seen to fail under the estimate (one Q
period of 5.3 input cycles after the gap) and must be checked with the new clocks.
