# Feedback divider bench: run time under the real load

Driven from a copy of div4's output stage, with dcc_trim on Q and the pfd on FDIV, the div47
bench took 204 CPU seconds at tt over its old 212 ns sequence, against a budget of about one
minute. The pfd costs as much as div47 itself, since every device is evaluated at every
6.25 ps step, and dcc_trim added about 37 s more.

dcc_trim's input is now an estimated 6 fF in this bench, because the div4 bench holds the
whole cell on Q. The modulus sequence is a de Bruijn sequence of the four moduli, which holds
every modulus and every ordered pair once in 17 judged periods, in place of the fixed runs
followed by the pairs. The run is 137 ns and takes 88 to 113 CPU seconds a corner, still over
the minute, with `count_errors` 0 at tt, ss and ff.
