* duty corrector, trim, buffer, detector and comparator (VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB CLK CHOP CK CKB D)
.subckt dcc VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB CLK CHOP CK CKB D
XTRIM VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB TRIMMED dcc_trim
XBUF VDD VSS TRIMMED CK CKB ckbuf
XDET VDD VSS CK CKB VP VN dcc_det
XCMP VDD VSS VP VN CLK CHOP D dcc_cmp
.ends dcc
