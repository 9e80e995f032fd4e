# Divide-by-four: speed of the drawn cell

The first drawn divide-by-four was clean in DRC and LVS but did not divide at the bench's
3.2 GHz centre at ss. Three faults stood in the way, one behind the other. Each was found in
scratch transients of the div4 bench's netlist at ss with the extracted cell, or with the
schematic and the wiring estimate below, and each fix was then checked with the bench itself.

| node group | estimate used for sizing |
|---|---|
| CLK and CLKB | 1.1 fF each, and 0.2 fF between them |
| inverter outputs (P0, P90, P90B, P135, P225) and P180 | 1.2 fF each |
| storage nodes P45, P270, P315 | 0.8 fF each |
| QA and QB | 0.5 fF each |

## Clock wiring

The first layout gave CLK 5.4 fF of wiring and CLKB 4.1 fF, 1.77 fF of it between the two,
which counts twice because they swing in opposite directions. The skew cell's minimum
inverters could not drive it. CLK rose in about 130 ps at 3.2 GHz and CLKB was a triangle, so
each storage node was passed in two or three steps and the ring skipped a count (Q periods of
7.5 input cycles). With only the clock capacitors of the extracted netlist scaled to a quarter,
single transients of the same cell divided by four at 3.0, 3.2 and 3.4 GHz. The layout was redrawn with the transmission gates
together and the clocks as short poly bars (Divide-by-four layout: clock wiring), which brought
CLK and CLKB to 1.07 and 0.98 fF.

## Complement driver and ring

Under the estimate the committed sizes still failed at 3.4 GHz at ss. Scaling the whole skew
cell by 2 or 3 did not help, because the storage nodes were then the limit. CLKB alone was
still too weak. Its long-channel inverter, sized for the delay of two minimum inverters,
overshot the rails and stayed a triangle under the gates' load. The CLKB inverter was made
twice as wide with longer channels (1.2/0.5 and 4/0.42 um), which keeps the skew within 4 ps
at tt, ss and ff. The ring then needed more current for the drawn output nodes. The bias
cell's divider reference went from two units to three, so each load carries 90 uA, and the
pull-downs were doubled to hold the low level. A sweep at 3.4 and 3.6 GHz over the load current
(1.5, 2 and 2.5 times), the pull-down width (1.5 and 2 times) and the gate width (0.3 to
0.6 um) put the best point at 1.5 times the current, twice the pull-downs and gates of 0.4 and
0.8 um. Wider gates load the minimum CLK inverters until the skew reaches 10 to 15 ps and the
range falls again. More current also lowers the range, because the wider pull-downs load the
storage nodes.

## Recovery after the dropped cycles

With these sizes the bench still stopped at 3.2 GHz, now on its recovery window. After the
three dropped input cycles the s2c's self-biased nodes had drifted, its first pulses came out
narrow, and the CLK path (two short-channel inverters) and the CLKB path (one long-channel
inverter) answered them differently. CLKB fell only to 0.35 V while CLK made a full pulse, so
two gates half-opened, and the ring slipped a count about 17.7 input cycles in, which left an
irregular Q period across the start of the bench's window at 18 cycles. Halving the s2c's
feedback resistors to 20 kOhm restores its bias within the two cycles before the window. The
input pole moves from about 60 to 120 MHz, far below the VCO.

## Result

| run | tt | ss | ff |
|---|---|---|---|
| `signoff sim signoff/snapspread.toml div4 --corner tt,ss,ff --schematic` | 2.8 to 3.8 GHz | 2.8 to 3.6 GHz | 2.8 to 3.8 GHz |
| `signoff sim signoff/snapspread.toml div4 --corner tt,ss,ff`, extracted | 2.8 to 3.8 GHz | 2.8 to 3.4 GHz | 2.8 to 3.8 GHz |

The range ends are the bench's grid. A copy of the bench with its centre moved to 3.5 and
3.55 GHz passed every start state and both windows at ss on the extracted cell, and 3.6 GHz
fails, so the drawn cell's upper edge lies between 3.55 and 3.6 GHz, about 4 % above the
specification's 3.4 GHz. The divider draws 0.42 mW at tt, about 0.1 mW more than before.

At ss and −40 °C the drawn cell still fails at 3.2 GHz, because the constant-gm current
falls there (Divide-by-four: slow and cold crossing).
