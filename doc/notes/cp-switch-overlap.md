# Pump charge at each reset pulse

In lock the first pump bench at tt showed a net charge of -6 fC in every reference cycle,
equal to about 60 ps of pump current. The PFD drove the steering switches with slow
complementary edges (about 150 ps), and both NMOS switches were nearly off at the crossing
because their sources sit near OUT. The cascode drain under them fell to 0.14 V, and OUT
refilled it when the DN switch closed. Enlarging the drivers alone made it -11 fC, since
the complement path through the transmission gate then led by 20 to 30 ps.

The drivers now shape the crossing point. UP and UPB fall fast and rise slowly, so the
PMOS pair makes before it breaks, and DN and DNB rise fast and fall slowly for the NMOS
pair. That left -3.4 fC at tt, because the DN pulse outlasted the UP pulse. A weak pull-up
in the UPB path stretches UPB to match, and the net charge is now -0.14 fC at tt, 0.18 fC
at ss and 0.22 fC at ff. The UP and DN pulses therefore differ at the half-supply
crossing (361 and 398 ps at tt), and `reset_ps` reports the UP pulse.
