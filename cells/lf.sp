* passive second-order loop filter, R1 in series with C1 and C2 across (VT VSS)
.subckt lf VT VSS

* The open-loop gain is ICP*KVCO*Z(s)/(N*s) with KVCO in Hz/V. With b = C1/(C2 + Cvar), a zero at
* fc/sqrt(b+1) and a pole at fc*sqrt(b+1) put the peak of the phase margin,
* atan(sqrt(b+1)) - atan(1/sqrt(b+1)), at the crossover fc.
* Sized at tt for fc = 1 MHz, N = 24, ICP = 101 uA, b = 12, and the tuning fit's KVCO = 267 MHz/V
* and Cvar = 0.82 pF at the lock point (band 10, VTUNE 0.56 V): 59 deg of phase margin.
XR1 VT VZ VSS rppd w=2u l=46.8u  ; R1 = 2*pi*fc*N*(b+1)/(ICP*KVCO*b) = 6.04 kOhm
XC1 VZ VSS cap_cmim w=251.5u l=251.5u  ; C1 = sqrt(b+1)/(2*pi*fc*R1) = 94.9 pF
XC2 VT VSS cap_cmim w=68.65u l=68.65u  ; C2 = C1/b - Cvar = 7.09 pF

* est. wire load
CW1 VT VSS 10f

.ends lf
