.subckt lf VT VSS

* open loop gain is ICP*KVCO*Z(s)/(N*s) with KVCO in Hz/V, so fc = 1 MHz needs ICP*R1 = 2*pi*fc*N/KVCO = 0.89 V before C2 takes its share
* R1 = 9.5 kOhm sets ICP*R1 = 0.95 V at 100 uA, which brings the crossover back to 0.96 MHz against C2 and the varactor
* C1 = 1/(2*pi*R1*fz) = 67 pF for a zero at fz = 250 kHz, a quarter of the bandwidth
* C2 = C1/11 = 6.1 pF puts the pole at 2.9 MHz, phase margin 56.9 deg at tt with 0.3 pF of varactor
XR1 VT VZ VSS rppd w=2u l=73.2u
XC1 VZ VSS cap_cmim w=211.4u l=211.4u
XC2 VT VSS cap_cmim w=63.7u l=63.7u

.ends lf
