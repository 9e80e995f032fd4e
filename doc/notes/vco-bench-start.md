# VCO bench: start-up and the reading window

Starting the tank from `.ic` on OUTP and OUTN stopped ngspice with "timestep too small" on the
varactor gate node at VTUNE = 0.3 V, at the first few picoseconds. The bench now starts the
tank with a current kick of 5 mA for 40 ps and leaves the operating point alone.

The varactor gate bias moves when the swing builds up, because the capacitance is
nonlinear, and it returns with the time constant of its bias resistor and the coupling
capacitor. With 20 kΩ that was 80 ns, and the frequency moved by 7.7 MHz between 2 ns and
40 ns after start-up. The resistor was cut to 1.5 kΩ and later to 500 Ω, together with faster
bank and mirror nodes (see vco-startup-drift.md). The bench's reading between 1.2 ns and 3.8 ns
still falls inside the start-up transient, so it can differ from the settled frequency by a
few MHz. Decks that need the settled frequency should run the tank for about 12 ns first.

The same failure returned in the fit's tuning sweep, which starts the tank from `.ic`
(0.7 and 0.2 of VDD on OUTP and OUTN). At ff and VTUNE 0.3 V it stopped with "timestep too
small" on the varactor coupling node in bands 8 and 10, with the committed cells and with
the rebuilt core alike, in scratch runs of the fit's own fixture. The vco bench's current
kick runs every band at 0.3 V at ff, so a deck that must start the tank should use the kick.
