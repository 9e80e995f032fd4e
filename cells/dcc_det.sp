* duty detector of matched three-section RC integrators on CK and CKB (VDD VSS CK CKB VP VN)
.subckt dcc_det VDD VSS CK CKB VP VN

* the three sections are sized together for one search decision: a code step settles to 5 % in
* 19 ns, and the 800 MHz ripple at the comparator stays below 0.1 % of duty

* true side
XR1P CK MP VSS rppd w=1u l=7.8u  ; 2.1 kOhm
XC1P MP VSS cap_cmim w=25.115u l=25.115u  ; 0.95 pF
XR2P MP LP VSS rppd w=1u l=14.73u  ; 3.9 kOhm, rising impedance keeps the sections apart
XC2P LP VSS cap_cmim w=14.78u l=14.78u  ; 0.33 pF
XR3P LP VP VSS rppd w=1u l=29.35u  ; 7.7 kOhm
XC3P VP VSS cap_cmim w=13.11u l=13.11u  ; 0.26 pF, large beside the comparator kickback

* complement side, a copy of the true side
XR1N CKB MN VSS rppd w=1u l=7.8u
XC1N MN VSS cap_cmim w=25.115u l=25.115u
XR2N MN LN VSS rppd w=1u l=14.73u
XC2N LN VSS cap_cmim w=14.78u l=14.78u
XR3N LN VN VSS rppd w=1u l=29.35u
XC3N VN VSS cap_cmim w=13.11u l=13.11u

.ends dcc_det
