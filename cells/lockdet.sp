* lock detector width leaf, flags an UP to DN width difference above about 1.8 ns (VDD VSS UP DN WIDE)
.subckt lockdet VDD VSS UP DN WIDE

* input complements
XMI1N upb UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, a light load beside the pump's switches
XMI1P upb UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2N dnb DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XMI1N
XMI2P dnb DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* equal, low while UP and DN differ
XMA1 equal UP a1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stack of two, twice the inverter nmos
XMA2 a1 dnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA3 equal upb a2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA4 a2 DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA5 b1 UP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; stack of two, twice the inverter pmos
XMA6 b1 dnb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMA7 equal upb b1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMA8 equal DN b1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* width reference
* The ramp is an RC of rppd and cap_cmim, about 1.9 ns, and the switches are kept well below R
* so that the threshold moves mainly with the passives' corners, from 0.8 of its tt value at ff
* to 1.3 at ss and -40 C.
XMR1 c1 equal VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the first cut, whose on-resistance moved the threshold at ss and -40 C
XRR c1 ramp VSS rppd w=0.5u l=36.5u  ; 19 kOhm, sets the threshold
XCR ramp VSS cap_cmim w=8.2u l=8.2u  ; 102 fF
XMR2 ramp equal VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; resets XCR long before the next pulse

* threshold
XMD1N setb ramp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; trip near half the supply
XMD1P setb ramp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2N set setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; full swing on XMH1 when the ramp only just crosses
XMD2P set setb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold
* A wide pulse empties XCH at once, and XRH refills it over 15 to 23 ns, so WIDE stays high
* for more than a reference cycle at every corner and the logic's synchroniser sees it.
XMH1 held set VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; empties XCH in about 0.1 ns at tt, since set may rise only briefly
XRH VDD held VSS rppd w=0.5u l=390u  ; 200 kOhm
XCH held VSS cap_cmim w=8.2u l=8.2u  ; 102 fF

* output
XMO1N heldb held VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, a light load on the slow node
XMO1P heldb held VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO2N wideb heldb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sharpens the slow edge
XMO2P wideb heldb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO3N WIDE wideb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives the logic's input and its route
XMO3P WIDE wideb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends lockdet
