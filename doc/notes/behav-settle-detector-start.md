# Behavioural settle at ss: detector started a cycle away

With spread at f = 0.97 the behavioural settle at ss left 19.1 ps between the thirds of its
last 2 us (bound 10 ps), with `behav_ssc_settle_us` 3.29 and a mean division of 23.988 where
the MASH gives 23.880. tt and ff settled, and spread off settled at ss.

## What was seen

VTUNE did not rise after the preset was released, as a divider edge 1 ns late asks for. It fell
from the preset 0.549 V to 0.17 V within 100 ns, far below the 0.30 V edge of the window at
ss, and came back over the next 400 ns. The measured phase error grew by about 0.16 ns a cycle
to 3.7 ns and then wrapped to -3.4 ns, so three divider periods were counted across a skipped
reference edge. That is where the 23.988 came from.

A 150 ns copy of the ss deck with UP, DN and the reference and divider edges saved showed DN
high from the operating point on. The first reference edge (2 ns) only cleared it. The first
divider edge (2.98 ns) arrived as the reset ended and set DN again at 3.55 ns, and from then on
every divider edge was paired with the following reference edge, 6.5 ns of DN a cycle. Forcing
UP and DN low with `.ic` did not help, since DN rose again within 10 ps from the latch state
inside the detector. The loop was therefore settling from a cycle slip, not from the 1 ns
preset error.

## Not the MASH or the pump

The loop model with a varying divide (`model/ssc.py`, `track`) driven by the same MASH sequence
gives 2.8 ps for the thirds with spread and 0.9 ps without at typical loop values, and at most
3.8 ps with spread for ICP at 0.8 and 1.2 times typical with R1 and C1 raised by 10 %. A pump
mismatch of up to 10 % in that model moves the mean phase by 20 ps but the thirds by less than
1.3 ps. The criterion therefore has a floor of about
3 ps against the MASH's own pattern and is sound at 10 ps.

## Fix

The settle deck now leaves the detector idle before the loop closes, whatever state the
operating point gives it. The reference makes one clearing edge 1 ns after the first divider
edge, the measured reference train starts one period later, the preset is released 1 ns
before the first measured reference edge and the pump's EN rises 0.1 ns before it. The phase
error is measured from that edge on.

The same cells that failed (the detector whose reset ran through a delay line) then settled
at ss with spread. The detector whose reset has no delay line comes out of the operating point
idle at ss, so with it the old start would also have been clean there, and the clearing edge
keeps the start independent of where the operating point leaves the latches. Every row uses
the same behavioural oscillator, fitted at ss to the VCO cell as it was before its tail change.

| cells | mode | phase spread (ps) | settle (us) | initial error (ps) | mean division | CPU (s) |
|---|---|---|---|---|---|---|
| reset through a delay line, old start | f = 0.97 | 19.09 | 3.29 | 1004 | 23.988 | 526 |
| reset through a delay line | f = 0.97 | 2.06 | 1.26 | 1057 | 23.880 | 665 |
| reset without a delay line | f = 0.97 | 2.81 | 1.25 | 1058 | 23.880 | 501 |
| reset without a delay line | spread off | 2.88 | 2.09 | 982 | 24.000 | 486 |

With the clearing start every corner settles in both modes:

| corner | spread off (ps) | f = 0.97 (ps) | run |
|---|---|---|---|
| tt | 0.20 | 1.32 | `settle_both` with the cells of the last change |
| ss | 2.88 | 2.81 | one mode a run, detector without a delay line |
| ff | 0.04 | 2.93 | one mode a run, oscillator fitted to the vco bench's two window points because the fit's sweep stops at ff |

In the product the detector keeps running during the band search, so its state when `cp_en`
rises is arbitrary and a close in the DN state costs a cycle slip and a VTUNE excursion out of
the window at ss. The sequencer should raise `cp_en` only just after the detector has been
cleared by a reset pulse, or the detector needs a clear input that is held until the loop closes.
