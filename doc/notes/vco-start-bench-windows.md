# VCO start bench: a late start read as settled

## Failure

Once the start bench ran twice in one deck, at −40 °C and then at 125 °C, the run at tt
stopped the 125 °C transient at 190 ns and reported no final frequency ("the measure tfb
found nothing"). The oscillation had begun only between 180 and 188 ns.

## Cause

The bench stops when two six-period windows, opening 12.5 and 2.5 ns before the present
time, agree to 0.01 %. When the clock starts inside that span, both windows open on the
first edges after the start and measure almost the same cycles, so they agree at once.
A measure that finds nothing also keeps an earlier value, which can make the same mistake.

## Fix

A window counts only when its first edge lies within 1 ns of its opening and its seventh
before the present time. The final frequency and every window of the settling search are
checked the same way, and a run with no valid final frequency prints 10⁶ ns.

## Result

At tt the bench now runs to 450 ns at −40 °C and 510 ns at 125 °C and reads 356 and 422 ns.
