# Detector reset longer than the pump needs

## Failure

The UP pulse of the detector in lock lasted 361 ps at tt, 506 ps at ss and 264 ps at ff. For
most of that time both pump sources drive OUT together, so the pulse adds pump noise and the
mismatch charge of the sources (3.6 % at the window ends at ss) without any gain in linearity.

## Cause

The reset path ran through the NAND of QU and QD and a two-inverter delay line, whose first
stage was made weak on purpose. At ss the edges after the second DIV edge of the pump bench
were these, in ps from the REF edge:

| event | ps |
|---|---|
| QU and QD rise | 252, 272 |
| NAND output falls | 376 |
| CLR falls, after the delay line | 527 |
| U2 rises | 659 |
| QU falls | 832 |
| UP rises, falls | 454, 960 |

The delay line took 150 ps and the two-high pull-down of QU another 170 ps against its load of
four gates. With UP held on alone (DIV 1 ns late), the pump output reached 90 % of its current
155 ps and 98 % 195 ps after UPB crossed mid-supply at ss, and 85 ps after it at ff.

## Fix

The delay line is gone and the NAND drives CLR directly, with 1.2 um NMOS for the six clear
inputs. The pull-downs of QU and QD are 1.2 um. A shorter pulse changed the balance of the UP
and DN charge, so the weak pull-up that stretches UPB (XUI3P) went from 0.4 to 0.68 um. Its
value was found at tt with the estimated wire loads in place, where 0.54 um had been right
without them.

CLR still falls only after both flip-flops are set and rises once the first of them is clear.
At ss the internal nodes U2, U4 and QUB are set 150 ps before QU falls, so neither flip-flop is
left half reset.

## Verification

Pump bench with the new cell, second cycle after the operating point, DIV aligned with REF and
moved by 10 ps each way:

| corner | reset_ps (UP) | reset_dn_ps | dz_gain_pct | dz_q0_fc |
|---|---|---|---|---|
| tt | 246 | 283 | 122 | 0.07 |
| ss | 338 | 388 | 123 | 0.49 |
| ff | 183 | 209 | 121 | 0.26 |

The old cell gave a gain of 108 % at tt and ss in the same bench. Scratch runs of the bench's
transient with 3 ps of offset each way, made with the bias cell of the first loop, put the
charge on the same line as at 10 ps at every corner (0.74, 0.42 and 0.10 fC at +3, 0 and -3 ps
at ss), so the shorter reset leaves no dead zone. The gain above 100 % is the detector's,
because a later DIV edge also delays the reset.

The pump bench was also run once at two crossings, with the bias cell and filter of the first
loop. At ss and -40 C the reset was 330 ps with a gain of 123 %, and at ff, 125 C and 1.14 V it
was 228 ps with 121 %. The pump mismatch there reached -5.0 % at VDD - 0.3 V.
