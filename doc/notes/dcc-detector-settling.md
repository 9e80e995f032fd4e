# Corrector detector: settling between decisions

The two-section detector (10 kOhm and 0.8 pF, then 20 kOhm and 0.5 pF) held the 800 MHz ripple
to 0.035 % of duty, but the second section loads the first, and the poles of the pair sit at
4.3 ns and 18.7 ns. A code step was still 27 % unsettled 29 ns later (the model below), so the search needed six
reference cycles a decision and most of the bench's run time was spent waiting.

A search decision must settle to about one trim step. The first trial after the top bit moves
the code by 32, so the detector has to settle to about 3 % in the time between setting a
trial and sampling it. A state-space model of RC ladders driven by the CK square wave compared
two and three sections under the same bounds (the first resistor at least 2 kOhm so that CK is
not loaded, the last capacitor at least 0.25 pF against the comparator kickback, 3 pF a side):

| sections | ripple at the comparator | left of a step after 18.75 ns | after 26.25 ns |
|---|---|---|---|
| two, as built | 0.035 % | 47 % | 32 % |
| two, best for 0.1 % ripple | 0.10 % | 15 % | 5.8 % |
| three, chosen (2.1, 3.9, 7.7 kOhm; 0.95, 0.33, 0.26 pF) | 0.098 % | 4.9 % | 1.2 % |

Three sections with rising impedance settle in one decision of three reference cycles. The
ripple is sampled at a fixed point because CK is exactly six times the comparator clock, so it
acts as a fixed error of at most 0.1 % of duty.
