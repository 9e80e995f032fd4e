# Band search: the coarse result can sit on the wrong side of the target

The first search measured the coarse result c and then c + 1 with the 384-cycle gates, and
set `cal_fail` unless c read above 3.192 GHz and c + 1 below it. In the logic bench at ss,
on a first fixture that took tt's points at ss's supply, band 8 sat 6 MHz below the target
at the preset VTUNE. Its 100-cycle count read 100 against a threshold of 99.75, so the coarse
search kept band 8, both fine gates then read below the target, and the search ended with
`cal_fail` at 11.4 us although band 7 brackets the target with band 8.

A 100-cycle gate reads either count next to the true one, so every VCO between 3.168 and
3.200 GHz can be decided either way, and every band outside that zone is decided right. The
coarse result c was itself read above the target, so it lies above 3.168 GHz, and c + 1 was read
below it, so it lies below 3.200 GHz. The first fine gate now measures c and the second measures
the neighbour on the target's side (c + 1 when c reads above the target, c − 1 otherwise). With
one count (8 MHz) of slack the two fine gates then always bracket the target for a band step
above 17 MHz, against 30 to 37 MHz in the VCO. The search still takes four gates of 100 cycles
and two of 384. A coarse result at band 0 or 15 whose fine count lies more than one count from
the target sets `cal_fail` without a second gate.

With the change the bench locks at every corner with the band nearest 3.192 GHz (10 at tt,
9 at ss, 10 at ff on the committed fixture), and both cases without a bracketing band
(every band moved 3 % above or below the target at the preset VTUNE) end in `cal_fail`.
