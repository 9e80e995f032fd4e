# First transistor loop: no correction after closing

The first closed transistor runs at tt held a 200 ps phase step at −199 ps after 40
reference cycles, and the frequency-step run ramped as if open. The pump's reference node
sat at 1.18 V while the pump was off and then slid down through 0.33 V for more than 20 ns
after the pump's EN rose. EN low had pulled the mirror gate to VDD and held the cascode bias
off, and the wide-swing cascode could only restart through leakage. The pump bench had not
seen it because its operating point is solved with EN already high.

The pump now keeps its mirrors and dump buffer biased and EN only steers the output
(`doc/notes/cp-enable-deadlock.md`). The same runs also showed the VCO sliding about 1 MHz
every 10 ns after start-up, which put 2.9 ps a cycle of drift into the open pre-roll against
the 1 ps limit (`doc/notes/vco-startup-drift.md`).
