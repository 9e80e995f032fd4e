# VCO bench: a start from node means is not the running state

The vco bench reads each point from a state that a long settle left behind. The first version
started every internal node of the vco and bias cells at its mean over the settle's last
reference period and kicked the tank at its running amplitude about its running common mode,
as the loop bench's open runs do. Band 10 at VTUNE 0.6 V at tt, started in that way from its
own settle (3229.66 MHz after 600 ns), read 3230.72 MHz 1 ns after the start and was still
falling at about 0.03 MHz/ns after 17 ns, 0.75 MHz high at the 8 ns reading.

## Cause

The MOS varactors and the pair's junctions are nonlinear, so their mean charge in
oscillation is not their charge at the mean node voltage. A start at the means puts the
difference on VB's 10 pF and the tail's 10 pF within the first cycles, and the regulator and
the tail-gate mirror then take it back over their time constant of about 85 ns. The loop bench
sees the same effect as the 2.5 to 3 mV that VB loses in the first 2 ns of each open run
(Loop bench: VCO frequency still moving after start-up).

## Fix

The settle now ends at the tank's last falling zero crossing and records every node at that
instant, so that the started state is one point of the running cycle. The tank is started
about that instant's common mode with its running current (the kick of the running amplitude
over Q, which matches the coil current at a falling crossing). The same point started in this
way read 3229.51 MHz at 1 ns and 3229.65 to 3229.67 MHz from 6 to 25 ns.

Nodes that follow the band (the bank's switch, drain and bias nodes) are left to the operating
point of the band being read, because a value from another band would step the tank through
the bank capacitors at the start. A node named `tmr` in the vco (the bias filters' start-up
timer) is left to the operating point too, which puts it at its released value.
