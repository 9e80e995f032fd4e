# Divide-by-four: duty of Q

The first cut took Q from the direct pair's second output through two inverters. In scratch
runs with the clock from a 25 ps bench pulse and a bench diode for VBP, Q's duty at 3.4 GHz
was 56 % at ss, and after the buffer's threshold was raised it fell to 44.9 % at ff with Q
taken from P0. The loads of the ring rise slowly, as a current charges them, while the NMOS
pulls them down fast, so every inverter output carries a duty error that moves with the
corner. A larger first buffer stage on a storage node also slowed the ring, and it divided by
five at ss from 3.8 GHz.

Q is now taken from the storage node P180, which moves on clock edges through both halves of
its transmission gate and so keeps the ring's duty. A minimum first stage keeps the load on
P180 small, and a taper of three inverters drives the 10 fF. The div4 bench at 3.2 GHz gives
`duty_pct` 49.0 at tt, 47.5 at ss and 49.75 at ff.
