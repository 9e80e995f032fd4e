* feedback divider, P = 4 + 2 PI1 + PI0 with retimed modulus (VDD VSS CK PI1 PI0 FDIV)
.subckt div47 VDD VSS CK PI1 PI0 FDIV
Xretime VDD VSS FDIV PI1 PI0 P1 P0 retime
Xfirst VDD VSS CK MOD P0 FDIV HALF div23
Xsecond VDD VSS HALF VDD P1 MOD OUT div23
.ends div47
