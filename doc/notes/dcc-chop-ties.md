# Corrector search: comparator offset and chopped ties

The first search took both CHOP states at every decision, kept the bit when both said the duty
was low or when they disagreed, and cleared it only when both said high. Nominal runs at tt,
ss and ff ended within 0.22 % of 50 %. With mismatch at ss (scratch runs with the kit's
mismatch libraries, seed 2) the two CHOP states disagreed over about eight codes, and because
a tie kept the bit the search climbed to the top of that window: 51.34 % from a 45 % input and
51.12 % from 55 %.

A comparator offset makes a window that is centred on the true balance, so the search now
runs twice, once at each CHOP state with one comparator sample a decision, and the trim takes
the mean of the two codes, rounded up. The same sample then gave 50.16 % from a 45 % input.
The search takes 14 decisions instead of 7, and the bench run grew from about 40 s to about
70 s of CPU.
