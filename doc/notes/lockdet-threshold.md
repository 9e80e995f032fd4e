# Lock detector: width threshold over corners

The first cut of the width reference was 26 kOhm of rppd on 102 fF. In the lockdet bench it
flagged from 2.53 ns at tt, well above the 1.8 ns that 0.69 RC gives, because the inverter that
reads the ramp trips above half the supply and the gates ahead of the ramp add about 0.15 ns.
With 18 kOhm the bench found 1.44, 1.83 and 2.33 ns at ff, tt and ss and made no wrong
decision at the three corners.

The crossing run at ss and −40 °C then missed the +2.5 ns case, with the threshold at 2.44 ns.
The ramp only just crossed the detector's trip point, so the set node dipped briefly and the
hold PMOS did not charge its capacitor past the output's trip point. The ramp switch's
on-resistance also moved the threshold at that corner: a 4 um switch alone brought it to
2.40 ns, and WIDE then flagged but was held for only 11 ns.

The set node now passes a second inverter, so the hold device sees a full swing even when the
ramp only just crosses, and the hold is an NMOS that empties its capacitor while rppd refills
it. The ramp switch is 4 um. The threshold spread over corners is about 1.65 to 1, and the
UP pulse rises more slowly than DN at the pfd, so the resistor (19 kOhm) was set by probing
offsets at the two ends: no flag at ±1.35 ns at ff and a flag at ±2.4 ns at ss and −40 °C.

| corner | threshold (ns) | shortest hold (ns) | wrong decisions |
|---|---|---|---|
| tt | 1.83 | 19.1 | 0 |
| ss | 2.31 | 23.2 | 0 |
| ff | 1.46 | 15.5 | 0 |
| ss, −40 °C | 2.40 | 22.7 | 0 |
| ff, 125 °C, 1.14 V | 1.56 | 16.4 | 0 |

The threshold is the time from the leading UP or DN edge to the set node, taken from the
±3 ns cases, and the lower of the two signs is given. The last two rows are crossing runs
outside CI.
