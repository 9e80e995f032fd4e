.subckt vco VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN

* tail mirror
XM1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* receives the 50 uA sink of the bias cell
XM2 TAIL IBIAS VDD VDD sg13_lv_pmos w=560u l=0.13u ng=140 as=190.4p ad=190.4p ps=1215.2u pd=1215.2u
* 70 times the diode, so the tank keeps its start-up margin at ss in band 15
* minimum length cuts the gate load, so the mirror gate no longer lags the start-up step of the tail node
XM3 IBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls the mirror gate high when EN is low

* cross-coupled pairs
XM4 OUTP OUTN TAIL VDD sg13_lv_pmos w=80u l=0.13u ng=20 as=27.2p ad=27.2p ps=174u pd=174u
* low vgs so that the pairs and the tail fit the 1.2 V stack
XM5 OUTN OUTP TAIL VDD sg13_lv_pmos w=80u l=0.13u ng=20 as=27.2p ad=27.2p ps=174u pd=174u
XM6 OUTP OUTN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u
* sets the tank common mode near 0.5 V
XM7 OUTN OUTP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u

* fixed tank capacitance
XC5 OUTP OUTN cap_cmim w=20.7u l=20.7u
* 0.65 pF puts 3.2 GHz in the middle bands

* varactor
XC41 OUTP GP cap_cmim w=36.5u l=36.5u
* 2 pF, four times the varactor
XC42 OUTN GN cap_cmim w=36.5u l=36.5u
XR41 GP VB VSS rppd w=3u l=5.5u
* 500 ohm settles the gate bias in about 1.5 ns, at about a quarter of the coil loss
XR42 GN VB VSS rppd w=3u l=5.5u

* varactor gate bias
XR45 VDD VB VSS rppd w=8u l=7.42u
* 250 ohm, so VB takes back the start-up charge of the coupling capacitors within a few ns
XM30 VB VG VSS VSS sg13_lv_nmos w=320u l=0.5u ng=32 as=108.8p ad=108.8p ps=704u pd=704u
* weak inversion, so VB falls about 1 mV/K and follows the varactor threshold
XR46 VB VG VSS rppd w=8u l=215u
* 7 kohm over 2.5 kohm multiplies vgs to 1.0 V at tt, which centres the C-V step in the window
XR47 VG VSS VSS rppd w=8u l=76.7u
XC46 VB VSS cap_cmim w=20u l=20u
* holds VB quiet at twice the tank frequency

* varactor cells
XM8 VTUNE GP VTUNE VSS sg13_lv_nmos w=50u l=0.35u ng=5 as=17p ad=17p ps=103u pd=103u rfmode=1
* the rf model puts 40 ohm of gate resistance on each instance, so the varactor is split in two
XM9 VTUNE GP VTUNE VSS sg13_lv_nmos w=50u l=0.35u ng=5 as=17p ad=17p ps=103u pd=103u rfmode=1
XM10 VTUNE GN VTUNE VSS sg13_lv_nmos w=50u l=0.35u ng=5 as=17p ad=17p ps=103u pd=103u rfmode=1
XM11 VTUNE GN VTUNE VSS sg13_lv_nmos w=50u l=0.35u ng=5 as=17p ad=17p ps=103u pd=103u rfmode=1

* bank bit 0
XC01 OUTP P0 cap_cmim w=6.35u l=6.35u
* 26 fF differential, a band step of about 35 MHz at 3.2 GHz
XC02 OUTN N0 cap_cmim w=6.35u l=6.35u
XM12 P0 B0 N0 VSS sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=3.74p ps=23.4u pd=23.4u
* switched capacitor Q near 50
* inverter biases the switch nodes
XM13 D0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 D0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR01 P0 D0 VSS rppd w=0.5u l=77u
* 40 kohm holds an open switch reverse biased
XR02 N0 D0 VSS rppd w=0.5u l=77u
XM40 P0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM41 N0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clamps a closed switch to ground within about 2 ns, where the resistors alone took 15 ns

* bank bit 1
XC11 OUTP P1 cap_cmim w=8.95u l=8.95u
* binary areas, switch width follows the capacitor
XC12 OUTN N1 cap_cmim w=8.95u l=8.95u
XM15 P1 B1 N1 VSS sg13_lv_nmos w=22u l=0.13u ng=5 as=7.48p ad=7.48p ps=47.4u pd=47.4u
XM16 D1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 D1 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR11 P1 D1 VSS rppd w=0.5u l=38.5u
* resistor halves as the capacitor doubles, so every open bit settles in about 3 ns
XR12 N1 D1 VSS rppd w=0.5u l=38.5u
XM42 P1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM43 N1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bank bit 2
XC21 OUTP P2 cap_cmim w=12.7u l=12.7u
XC22 OUTN N2 cap_cmim w=12.7u l=12.7u
XM18 P2 B2 N2 VSS sg13_lv_nmos w=44u l=0.13u ng=11 as=15p ad=15p ps=95.5u pd=95.5u
XM19 D2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM20 D2 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR21 P2 D2 VSS rppd w=0.5u l=19.25u
XR22 N2 D2 VSS rppd w=0.5u l=19.25u
XM44 P2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM45 N2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bank bit 3
XC31 OUTP P3 cap_cmim w=18u l=18u
XC32 OUTN N3 cap_cmim w=18u l=18u
XM21 P3 B3 N3 VSS sg13_lv_nmos w=88u l=0.13u ng=22 as=29.9p ad=29.9p ps=191u pd=191u
XM22 D3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM23 D3 B3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* well below the 2.5 kohm that the open bit sees
XR31 P3 D3 VSS rppd w=0.5u l=9.6u
XR32 N3 D3 VSS rppd w=0.5u l=9.6u
XM46 P3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM47 N3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends vco
