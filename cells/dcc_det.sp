.subckt dcc_det VDD VSS CK CKB VP VN

* true side
XR1P CK MP VSS rppd w=1u l=38u  $ 10 kOhm, first section 8 ns
XC1P MP VSS cap_cmim w=23.1u l=23.1u  $ 0.8 pF
XR2P MP VP VSS rppd w=1u l=77u  $ 20 kOhm, second section 10 ns, light load on the first
XC2P VP VSS cap_cmim w=18.25u l=18.25u  $ 0.5 pF, large beside the comparator kickback

* complement side, a copy of the true side
XR1N CKB MN VSS rppd w=1u l=38u
XC1N MN VSS cap_cmim w=23.1u l=23.1u
XR2N MN VN VSS rppd w=1u l=77u
XC2N VN VSS cap_cmim w=18.25u l=18.25u

.ends dcc_det
