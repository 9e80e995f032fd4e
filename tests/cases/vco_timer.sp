* a vco whose tail gate filter has a start-up bypass timed from EN, with a bias cell
.subckt vco VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN
XR1 TD VG VSS rppd w=1u l=16u
XM50 TD TMR VG VDD sg13_lv_pmos w=2u l=0.13u
XR51 EN TMR VSS rppd w=0.5u l=400u
XC51 TMR VSS cap_cmim w=20u l=20u
XM2 TAIL VG VDD VDD sg13_lv_pmos w=28u l=0.5u
XM12 P0 B0 N0 VSS sg13_lv_nmos w=11u l=0.13u
XC01 OUTP P0 cap_cmim w=6.35u l=6.35u
XC02 OUTN N0 cap_cmim w=6.35u l=6.35u
.ends vco

.subckt bias VDD VSS EN ICP IVCO IDCC VBP4
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u
.ends bias
