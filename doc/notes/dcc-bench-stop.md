# Corrector bench: missed stops

The corrector bench alters the trim code and CHOP between comparator samples by stopping the
transient with `stop when time = T` and resuming it. At ss with a 50 % input the CHOP source
stayed low for the swapped sample of the third decision, so every later decision read the
same D at both CHOP states and the search ended at code 95 (51.8 %). ngspice had stepped over
the stop time without stopping.

The bench now stops on `time gt T`, deleting the previous stop first because a condition of
that kind stays true and would fire at every later step.
