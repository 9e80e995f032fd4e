# Behavioural loop: run time of the settle deck

The first settle deck had the Verilog-A oscillator output CK, at a quarter of the VCO
frequency, with an adc_bridge into a divide-by-P counter and the MASH in `d_cosim` and a
dac_bridge into the transistor detector. The maximum step was 12.5 ps, a hundredth of the CK
period. With the transistor bias, detector and pump at tt, 0.3 us of loop took 24,800 time
points and 136 s of analysis, 112 s of which was device load, so a 5 us settle would have
cost about 38 CPU-minutes. The same deck at 3.125 ps, the step that an oscillator at the VCO
rate needs, took 324,000 points for 1 us. The adc_bridge also rounded every FDIV edge to
the step, so the phase error moved in 12.5 ps steps.

Nearly all the time goes into the PSP transistors, which are evaluated at every step even
while the detector and pump are idle, so only fewer steps help. The oscillator now integrates
its phase in CK cycles and outputs FDIV itself. The counter in `benches/behav_div.sv` holds
the CK count of the next FDIV edge, modulo 64, and hands it to the oscillator through six
dac_bridges, adding P after each edge. The maximum step is 75 ps, a hundredth of the FDIV
period. The same 0.3 us then took 6,773 points and 25 s, and the FDIV edge is interpolated
by the detector's own input rather than rounded to a step.

A 5 us run of the first deck stopped after 2.0 us with "Timestep too small" at the node
`vvpre#branch`, 19 ps after a reference edge. Its cause was not found.
