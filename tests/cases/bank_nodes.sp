* a two-bit bank and a gate held off by EN, for the bank node search
.subckt vco VDD VSS EN B1 B0 OUTP
XM36 VG EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XC01 OUTP P0 cap_cmim w=6u l=6u
XM12 P0 B0 N0 VSS sg13_lv_nmos w=11u l=0.13u
XM13 D0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR01 P0 D0 VSS rppd w=0.5u l=77u
XM15 P1 B1 N1 VSS sg13_lv_nmos w=22u l=0.13u
XR11 P1 D1 VSS rppd w=0.5u l=38.5u
.ends vco
