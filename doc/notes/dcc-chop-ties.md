# Corrector search: comparator offset and chopped ties

The first search took both CHOP states at every decision, kept the bit when both said the duty
was low or when they disagreed, and cleared it only when both said high. Nominal runs at tt,
ss and ff ended within 0.22 % of 50 %. With mismatch at ss (scratch runs with the kit's
mismatch libraries, seed 2) the two CHOP states disagreed over about eight codes, and because
a tie kept the bit the search climbed to the top of that window: 51.34 % from a 45 % input and
51.12 % from 55 %.

A comparator offset makes a window that is centred on the true balance, so the search then
ran twice, once at each CHOP state with one comparator sample a decision, and the trim took
the mean of the two codes, rounded up. The same sample then gave 50.16 % from a 45 % input,
but the search took 14 decisions and the bench run grew from about 40 s to about 70 s of CPU.

No rule for a single search of seven decisions cancels the offset: a tie only says that the
trial lies within the offset of the balance, and any fixed way of breaking it ends within the
offset window. The window itself was the problem. A scratch slow-ramp deck on the comparator alone
(10 mismatch samples at ss) read an offset sigma of 11.7 mV, or 0.5 % of duty, and most of
it came from the chopper switches (see the comparator offset note). With the fixes
there it reads 3.9 mV, so the search went back to seven decisions.

## Rule

The search is a binary search from the top bit, one comparator sample a decision:

| step | action |
|---|---|
| start | code 64 held for one decision period before the first sample, CHOP low |
| each decision | set the trial code (the code so far plus the current bit), wait for the next sample |
| sample | one CMPCLK pulse on every third `clk_ref` cycle (22.5 ns), D read before CMPCLK falls |
| decide | D, inverted while CHOP is high, says the CK duty is above 50 %: clear the trial bit, else keep it |
| next | set the next trial on the falling edge of that CMPCLK pulse and invert CHOP |
| end | the bit-0 decision completes the code |

The trial is therefore set 18.75 ns before its sample. CHOP alternates between decisions so
that the comparator and its kickback see both input orders equally. It does not cancel the
offset, which stays in the result and is bounded by the comparator's size. A code held after
`ready` drifts with temperature by more than the duty row allows (see the held-trim note), so
the search must keep running while the loop is locked.
