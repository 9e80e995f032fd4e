# Restart written during the start

## Failure

Software may write the control register three reference cycles after `rst_n` rises. A write
of CONTROL = 0b1010 (relock and restart) at that point moved the sequencer from START to QUIET
at once, and the band search began about 40 ns after reset while the VCO was still starting.
In the logic bench, with a VCO that needs 1.9 us of the 2 us wait, the coarse gates counted a
stopped divider, the search walked down to band 1 and ended in `cal_fail` about 9.3 us after
reset.

## Cause

A restart took priority over every state, START included, so it cut the START count
(267 reference cycles) short.

## Fix

A restart is taken only outside START. START runs its count to the end and then moves to QUIET,
which is the same transition a restart makes, so a restart written during START is served there
and the search runs once. A restart in any other state behaves as before.

## Result

The logic bench's `restart_in_start` case writes CONTROL = 0b1010 at the third reference cycle
after reset, with the VCO start at 1.9 us. It checks that exactly one search starts, between 267
and 273 reference cycles after `rst_n` rises, and that the loop locks in the band nearest
3.192 GHz without `cal_fail` or `lol`.

| RTL | search start (reference cycles after reset) | end band | lock (us) | `cal_fail` |
|---|---|---|---|---|
| restart over every state | 6 | 2 | none | set at 9.3 us |
| restart outside START | 271 | 10 | 15.20 | never |

The lock time equals that of the tt lock case without the write, and no other case moved.

The case `restart_at_start_end` writes the same value at reference cycles 265 to 268 after
reset, around the end of the START count. Each write gives one search, at cycle 271, 271, 272
and 273, and each run locks in 15.2 us (logic bench at tt, 16 cases).
