* pi model of the tank coil, Q of 10 at 3.2 GHz, outside any drawn block (P N VSS)
.subckt coil P N VSS

* the kit has no inductor model, so the coil is plain R, L and C
L1 P M 2n ; 2 nH differential keeps the tank capacitance near 1.2 pF
R1 M N 4.02 ; omega L / 10 at 3.2 GHz
C1 P VSS 40f ; winding to substrate, split over the two ends
C2 N VSS 40f

.ends coil
