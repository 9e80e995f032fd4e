* LC VCO, NMOS-PMOS cross-coupled core with a 4-bit cap_cmim bank and a MOS varactor (VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN)
.subckt vco VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN

* tail current reference
* the tail takes its current from VB rather than from IBIAS, so the bias cell's output conductance does not reach it
XM39 TD VB RR VSS sg13_lv_nmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u ; weak inversion, its falling vgs raises the current about 15 % from -40 to 125 C against the tank's rising loss
XR39 RR VSS VSS rppd w=1u l=16.7u ; 4.3 kohm, 100 uA at tt after XR40 takes its share
XR40 VDD RR VSS rppd w=0.5u l=38.5u ; 20 kohm from the supply takes about 50 uA/V off the reference, against the tail's own output conductance
XM38 TD TD VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* tail mirror
XR1 TD VG VSS rppd w=1u l=16u ; with the 12 pF tail gate, a corner near 3 MHz
XM2 TAIL VG VDD VDD sg13_lv_pmos w=2816u l=0.5u ng=704 as=536.2p ad=535p ps=3092u pd=3084u ; 22 times the diode, long for output resistance, 90 mV clear of saturation at ss
XC2 TAIL VSS cap_cmim w=80u l=80u ; 10 pF shunts the second harmonic on the tail node
XM36 VG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the tail off while EN is low

* cross-coupled pairs
XM4 OUTP OUTN TAIL TAIL sg13_lv_pmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u ; 5.5 uA/um and its own well on the tail node keep VSG low
XM5 OUTN OUTP TAIL TAIL sg13_lv_pmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
XM6 OUTP OUTN VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u ; 8 uA/um, tank common mode near 0.41 V
XM7 OUTN OUTP VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* fixed tank capacitance
XC5 OUTP OUTN cap_cmim w=11.5u l=11.5u ; 0.2 pF trims the bands onto 3.2 GHz

* est. wire load
CW1 OUTP VSS 10f
CW2 OUTN VSS 10f

* varactor
XC41 OUTP GP cap_cmim w=36.5u l=36.5u ; 2 pF, about three times the varactor
XC42 OUTN GN cap_cmim w=36.5u l=36.5u
XR41 GP VB VSS rppd w=3u l=5.5u ; 500 ohm, gate bias settles in about 1.5 ns
XR42 GN VB VSS rppd w=3u l=5.5u
XM8 VTUNE GP VTUNE VSS sg13_lv_nmos w=62.5u l=0.35u ng=5 as=13.75p ad=13.75p ps=77.2u pd=77.2u rfmode=1 ; split in two, each rf instance carries its own gate resistance
XM9 VTUNE GP VTUNE VSS sg13_lv_nmos w=62.5u l=0.35u ng=5 as=13.75p ad=13.75p ps=77.2u pd=77.2u rfmode=1
XM10 VTUNE GN VTUNE VSS sg13_lv_nmos w=62.5u l=0.35u ng=5 as=13.75p ad=13.75p ps=77.2u pd=77.2u rfmode=1
XM11 VTUNE GN VTUNE VSS sg13_lv_nmos w=62.5u l=0.35u ng=5 as=13.75p ad=13.75p ps=77.2u pd=77.2u rfmode=1

* varactor gate bias
* VB is regulated by a shunt follower, so the feed may leave saturation at low supply without moving VB
XM1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u ; takes the 100 uA sink of the bias cell
XM3 IBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM35 VB IBIAS VDD VDD sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u ; feeds the regulator and charges VB at start-up
XR46 VB VM VSS rppd w=1u l=355u ; VB is 1.89 times the sense vgs
XR47 VM VSS VSS rppd w=1u l=400u
XM30 X VM VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long and narrow, near its zero temperature coefficient at 3 uA
XR48 VB X VSS rppd w=0.5u l=400u
XC48 X VSS cap_cmim w=22.5u l=22.5u ; 0.77 pF, dominant pole of the regulator loop
XM37 VSS X VB VB sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XC46 VB VSS cap_cmim w=80u l=80u ; 10 pF holds VB against the varactors' second harmonic

* bank bit 0
XC01 OUTP P0 cap_cmim w=6.35u l=6.35u ; 26 fF differential, a band step of about 35 MHz
XC02 OUTN N0 cap_cmim w=6.35u l=6.35u
XM12 P0 B0 N0 VSS sg13_lv_nmos w=11u l=0.13u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u ; switched capacitor Q near 50
XM13 D0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 D0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR01 P0 D0 VSS rppd w=0.5u l=77u ; 40 kohm holds an open switch reverse biased
XR02 N0 D0 VSS rppd w=0.5u l=77u
XM40 P0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamps a closed switch to ground within about 2 ns
XM41 N0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bank bit 1
XC11 OUTP P1 cap_cmim w=8.95u l=8.95u
XC12 OUTN N1 cap_cmim w=8.95u l=8.95u
XM15 P1 B1 N1 VSS sg13_lv_nmos w=22u l=0.13u ng=5 as=4.84p ad=4.84p ps=28.6u pd=28.6u
XM16 D1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17 D1 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR11 P1 D1 VSS rppd w=0.5u l=38.5u ; halves as the capacitor doubles, every open bit settles in about 3 ns
XR12 N1 D1 VSS rppd w=0.5u l=38.5u
XM42 P1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM43 N1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bank bit 2
XC21 OUTP P2 cap_cmim w=12.7u l=12.7u
XC22 OUTN N2 cap_cmim w=12.7u l=12.7u
XM18 P2 B2 N2 VSS sg13_lv_nmos w=44u l=0.13u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u
XM19 D2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM20 D2 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR21 P2 D2 VSS rppd w=0.5u l=19.25u
XR22 N2 D2 VSS rppd w=0.5u l=19.25u
XM44 P2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM45 N2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bank bit 3
XC31 OUTP P3 cap_cmim w=18u l=18u
XC32 OUTN N3 cap_cmim w=18u l=18u
XM21 P3 B3 N3 VSS sg13_lv_nmos w=88u l=0.13u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XM22 D3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM23 D3 B3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; well below the 2.5 kohm that the open bit sees
XR31 P3 D3 VSS rppd w=0.5u l=9.6u
XR32 N3 D3 VSS rppd w=0.5u l=9.6u
XM46 P3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM47 N3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends vco
