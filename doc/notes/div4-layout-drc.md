# Divide-by-four layout: first DRC runs

The first GDS from layout/div4.py had ten violations in `signoff run --only drc` on a scratch configuration of the cell alone,
all in the wiring.

| rule | count | cause | fix |
|---|---|---|---|
| M2.b | 6 | each via's Metal2 was 0.29 um tall and stood 0.045 um out of its 0.2 um clock track, so the two tracks of a pair were 0.165 um apart at the vias | Metal2 now runs horizontally through every via and Metal1 vertically, so the via's Metal2 lies inside its track |
| M2.d | 2 | the gate vias of the pmos transmission gates were not counted when the clock tracks were cut to length, so two vias sat off their tracks with 0.058 um² of Metal2 | the track ends follow the vias of both gate rows |
| M1.b | 2 | the column list placed a gate column after the fifth inverter instead of after the first, so two link rows overlapped a transmission gate's strip | the row is written out as one list, from the output stage to the last gate |

The second run had two M1.b errors (the misplaced column), and the third run was clean. The checks then run in about
8 s, and LVS matched 24 devices and 6 ports on its first run.
