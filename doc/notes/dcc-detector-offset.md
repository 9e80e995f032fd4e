# Corrector: CK against CKB in the detector

The detector compares the mean of CK with the mean of CKB, so the loop settles where the two
means are equal. That is 50 % duty at CK only if CKB is the exact complement of CK with the
same edge shape. The two ckbuf paths differ (an inverter for CKB, an always-on transmission
gate for CK), and their pulse widths differed enough to move the trimmed duty.

With the CKB-path PMOS at 6 um the corrector bench settled at 50.48 % at tt from a 45 % input.
At 9 um it settled at 49.4 to 49.6 % at tt, ss and ff for inputs of 45, 50 and 55 %. A deck at
code 64 that reads the settled VP - VN beside the CK duty at its crossing gave the duty at
which the means are equal: 50.21, 50.01, 49.82 and 49.69 % for 6, 7, 8 and 9 um. The PMOS is
now 7 um. The offset moves by about 0.2 % for each micrometre, so mismatch in the two paths
goes straight into the trimmed duty.

With the three-section detector the same kind of deck (code 64, 50 % input, comparator idle,
40 ns from the integrators' initial values) puts the balance at 49.94 % at tt, 49.82 % at ss
and 49.93 % at ff. The corrector bench at ss ends 0.24 to 0.34 % low for all three inputs, so
about half of that comes from the buffers and the rest from the search's quantisation and
sampled ripple. The PMOS was left at 7 um.

With the bias cell feeding the trim, the balance at ss fell to 49.82 %, and the PMOS is now
6 um (see the note on buffer balance with the bias cell).
