# Noise budget: edge noise of the dividers and the detector

The first edge estimate took every net that a transistor drives, and at each of its crossings
of VDD/2 in one output period divided the frozen devices' noise charge by their net current.
It gave 43 ps for the feedback divider and 11 ps for the detector at tt. The largest terms
came from the inner nodes of series stacks in the 2/3 cells, which drift through VDD/2 on
charge sharing with 0.1 to 1 µA and switch nothing. Only nets that drive a gate, and the named
outputs (CK, UP, UPB, DN, DNB), now count.

Flicker was then still treated like white noise, as a variance spread over half the sampling
rate. A slow noise current moves every edge alike, by the current times the half-swing time
over the charging current, so its timing density is that product squared times the current's
density, with no factor of the rate. With both changes the feedback divider gives 0.28 ps and
the detector 0.49 ps at tt.
