# Corrector comparator: offset from the chopper switches

A scratch slow-ramp deck on the comparator alone (VP ramped by 1 mV a comparator sample
through about 8 kOhm and 0.26 pF, VN fixed, 10 mismatch samples at ss, once at each CHOP
state) read the offset as the input at which D flips. With the first sizes (input pair 4 um
by 0.26 um, chopper gates of 0.5 and 1 um) the offset sigma was 11.7 mV, and the mean of the
two CHOP states, which chopping should make zero, still had a sigma of 7.5 mV.

The kickback of the input pair passes through the chopper's transmission gates before it
reaches the detector's capacitor, and the gates' on-resistance differs from one gate to the
other. The drop across them at the moment of decision is an offset that follows the gate in
use rather than the comparator, so chopping cannot remove it. With gates of 2 and 4 um and an
input pair of 8 um by 1 um the offset sigma was 7.8 mV and the mean of the CHOP states 4.1 mV,
while the same comparator without the chopper read 4.3 mV. A 30 fF cap_cmim on each comparator
input, after the gates, takes the kickback charge locally. The mean of the CHOP states then
fell to 1.6 mV and the offset to 4.6 mV, about that of the bare comparator.

A larger pair of 16 um by 0.5 um, with the latch at 4 um by 0.5 um, no longer resolved a few
millivolts within the 3.75 ns CLK pulse at ss. Both latch outputs fell together, and the
set-reset latch kept or lost D according to its own imbalance, which read as 9 mV at one CHOP
state and 0.3 mV at the other even without mismatch. The pair is now 8 um by 0.5 um in two
fingers with a latch of 2 um by 0.26 um, clocked once a decision. It resolves 0.5 mV in about
0.7 ns at ss, and its offset sigma is 3.9 mV (10 samples), about 0.17 % of duty.
