* LC VCO, NMOS-PMOS cross-coupled core with a 4-bit cap_cmim bank and a MOS varactor (VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN)
.subckt vco VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN

* tail current reference
* the reference takes its gate from VBR rather than from IBIAS, so the bias cell's output conductance does not reach the tail
XM39 TR VBR RR VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u ; weak inversion, its falling vgs raises the drop across XR39 and XR44 about 40 % from -40 to 125 C
XR39 RR RS VSS rsil w=0.5u l=99.1u ; 1.35 kohm of rsil at +3100 ppm/K holds the tail current within about 3 % from -40 to 125 C, because its rise moved every band down by about 40 MHz
XR44 RS VSS VSS rppd w=2u l=5.27u ; 0.72 kohm, 200 uA at tt after XR40 takes its share
XR40 VDD RR VSS rppd w=0.5u l=29.5u ; 15 kohm takes about 66 uA/V off the reference, against the output conductance of the tail and of the fold

* reference fold
* the narrow tail's diode sits about 150 mV lower than a wide one, so XM39 works into a weak-inversion diode near VDD and a mirror sinks its current from TD
XM60 TR TR VDD VDD sg13_lv_pmos w=3072u l=1u ng=768 as=584.88p ad=583.68p ps=3372.44u pd=3363.84u ; 0.07 uA/um keeps XM39 above 80 mV of margin at ss and 1.14 V
XM61 TM TR VDD VDD sg13_lv_pmos w=3072u l=1u ng=768 as=584.88p ad=583.68p ps=3372.44u pd=3363.84u
XR61 TM TN VSS rppd w=2u l=7.867u ; 1 kohm lifts XM61's drain toward XM60's, so the mirror tracks over the corners
XM62 TN TN SN VSS sg13_lv_nmos w=400u l=4u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
XM72 SN VDD SNR VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; copy of the boost sink's switch, so that the boost settles TD where the diode alone does
XR62 SNR VSS VSS rppd w=2u l=7.867u ; 1 kohm of degeneration against the drain voltage difference of the pair
XM63 TD TN SD VSS sg13_lv_nmos w=400u l=4u ng=100 as=77.2p ad=76p ps=446.6u pd=438u
XM73 SD VDD SDR VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XR63 SDR VSS VSS rppd w=2u l=7.867u
XM38 TD TD VDD VDD sg13_lv_pmos w=320u l=4u ng=80 as=62p ad=60.8p ps=359u pd=350.4u

* tail mirror
XR1 TD VG VSS rppd w=0.5u l=16.13u ; R_T = 8.3 kohm keeps VG within 1 mV of TD against the gate leakage at ff 125 C, fc = 1/(2 pi R_T C) = 31 kHz with 613 pF on VG at tt, fc/C = 5.1e13 Hz/F
XM2 TAIL VG VDD VDD sg13_lv_pmos w=3328u l=4u ng=832 as=633.52p ad=632.32p ps=3652.76u pd=3644.16u ; 10.4 times the diode, narrow for a small Cgd against C_T, L 4 um because a supply step meets its output conductance unfiltered
XC3 VG VDD cap_cmim w=578u l=578u ; C_T = 500 pF with its bottom plate on VDD, so VG follows a supply step within about 0.5 %
XC2 TAIL VSS cap_cmim w=80u l=80u ; 10 pF shunts the second harmonic on the tail node
XM36 TD EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the tail off while EN is low, on TD so that its off current does not flow through R_T

* cross-coupled pairs
XM4 OUTP OUTN TAIL TAIL sg13_lv_pmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u ; 5.5 uA/um and its own well on the tail node keep VSG low
XM5 OUTN OUTP TAIL TAIL sg13_lv_pmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
XM6 OUTP OUTN VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u ; 8 uA/um, tank common mode near 0.41 V
XM7 OUTN OUTP VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u

* fixed tank capacitance
XC5 OUTP OUTN cap_cmim w=12.1u l=12.1u ; 0.22 pF trims the bands onto 3.2 GHz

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
XM1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=512u l=1u ng=128 as=98.48p ad=97.28p ps=569.24u pd=560.64u ; takes the 100 uA sink of the bias cell
XM3 IBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM35 VBR IBIAS VDD VDD sg13_lv_pmos w=1536u l=1u ng=384 as=293.04p ad=291.84p ps=1690.52u pd=1681.92u ; 300 uA charges C_B within the start-up bypass, L 1 um for output resistance
XR46 VBR VM VSS rppd w=1u l=308u ; VBR is 1.77 times the sense vgs, less XR45's share
XR45 VDD VM VSS rppd w=0.5u l=2100u ; 1.07 Mohm cancels the regulator's own rise with the supply, about 75 mV/V
XR47 VM VSS VSS rppd w=1u l=400u
XM30 X VM VSS VSS sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long and narrow, near its zero temperature coefficient at 3 uA
XR48 VBR X VSS rppd w=0.5u l=400u
XC48 X VSS cap_cmim w=22.5u l=22.5u ; 0.77 pF, dominant pole of the regulator loop
XM37 VSS X VBR VBR sg13_lv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XC46 VBR VSS cap_cmim w=80u l=80u ; 10 pF

* varactor gate filter
XR49 VBR VB VSS rppd w=0.5u l=295u ; R_B = 150 kohm, fc = 1/(2 pi R_B C_B) = 8.8 kHz, fc/C = 7.3e13 Hz/F
XC49 VB VSS cap_cmim w=283u l=283u ; C_B = 120 pF, so VTUNE reaches VB through the varactor gates by under 1 %

* start-up bypass
* EN charges tmr, and R_T and R_B stay shorted until tmr reaches the inverter threshold, about 1.3 us after EN at tt
XM51 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM52 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR50 EN tmr VSS rppd w=0.5u l=1154u ; 590 kohm, with XC50 the release is R C ln 2 after EN
XC50 tmr VSS cap_cmim w=44.7u l=44.7u ; 3 pF
XM50 tmr ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sized to empty tmr within one reference cycle of EN falling
XM53 BYQ tmr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM54 BYQ tmr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM68 BYR BYQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two more stages, because tmr crosses the first threshold slowly and the switches must open within a few ns
XM69 BYR BYQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM70 BYP BYR VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM71 BYP BYR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM55 BYPB BYP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM56 BYPB BYP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM57 TD BYPB VG VDD sg13_lv_pmos w=480u l=0.13u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u ; shorts R_T with XM59, the same width so that their gate edges cancel at VG
XM59 VG BYP TD VSS sg13_lv_nmos w=480u l=0.13u ng=48 as=94.2p ad=91.2p ps=518.84u pd=498.24u ; carries the bypass at ss -40 C and 1.14 V, where TD sits at 0.51 V and the pmos barely conducts
XM58 VBR BYPB VB VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; shorts R_B

* diode boost
* during the bypass a fivefold diode and sink drive TD through XM65, so VG settles on TD within the timer. XM65 carries only their difference, which is zero at the release
XM64 TB TD VDD VDD sg13_lv_pmos w=1600u l=4u ng=400 as=305.2p ad=304p ps=1760.6u pd=1752u
XM65 TB BYP TD VSS sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; its source sits at TD, so it opens before XM67 as BYP falls
XM66 TB TN SB VSS sg13_lv_nmos w=2000u l=4u ng=500 as=381.2p ad=380p ps=2198.6u pd=2190u
XM67 SB BYP SC VSS sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XR66 SC VSS VSS rppd w=2u l=7.867u
XR67 SC VSS VSS rppd w=2u l=7.867u
XR68 SC VSS VSS rppd w=2u l=7.867u
XR69 SC VSS VSS rppd w=2u l=7.867u
XR70 SC VSS VSS rppd w=2u l=7.867u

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
