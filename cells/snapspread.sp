* whole PLL without its coil (VDD VSS EN REF B3 B2 B1 B0 PI1 PI0 CPEN CLR PRESET VPRE T6 T5 T4 T3 T2 T1 T0 CMPCLK CHOP OUTP OUTN CK CKB D WIDE FDIV VT)
.subckt snapspread VDD VSS EN REF B3 B2 B1 B0 PI1 PI0 CPEN CLR PRESET VPRE
+ T6 T5 T4 T3 T2 T1 T0 CMPCLK CHOP OUTP OUTN CK CKB D WIDE FDIV VT
xbias VDD VSS EN icp ivco idcc vbp4 bias

* oscillator, coil outside
xvco VDD VSS EN VT B3 B2 B1 B0 ivco OUTP OUTN vco
xs2c VDD VSS OUTP OUTN vcoclk s2c

* divide-by-four
xskew VDD VSS vcoclk clk clkb skew
xdiv4 VDD VSS clk clkb vbp4 q div4

* feedback divider
xdiv47 VDD VSS q PI1 PI0 FDIV div47

* detector, pump, filter
xpfd VDD VSS REF FDIV up upb dn dnb CLR pfd
xcp VDD VSS CPEN up upb dn dnb icp PRESET VPRE VT cp
xlf VT VSS lf

* lock detector width leaf
xlockdet VDD VSS up dn WIDE lockdet

* duty corrector
xdcc VDD VSS q T6 T5 T4 T3 T2 T1 T0 idcc CMPCLK CHOP CK CKB D dcc
.ends
