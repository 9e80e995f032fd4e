.subckt dcc_trim VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB OUT

* input inverter
XMN1 A IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ fanout 8 into the reference stage, light on div4 Q
XMP1 A IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* starving current
XMD IB IB VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 10 uA diode, Vsg about 0.63 V
XMSR SR IB VDD VDD sg13_lv_pmos w=64u l=0.26u ng=8 as=21.8p ad=21.8p ps=141u pd=141u  $ 1:64, 0.6 mA gives about 1.8 ps a unit cap
XMST ST IB VDD VDD sg13_lv_pmos w=64u l=0.26u ng=8 as=21.8p ad=21.8p ps=141u pd=141u  $ same as XMSR, so both edges track
XCB IB VDD cap_cmim w=40u l=40u  $ 2.4 pF, holds IB against the source node kicks

* reference stage, delays the rising edge
XMPR R A SR VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u  $ switch, small drop at 0.64 mA
XMNR R A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ fast reset of the load
XCR R VSS cap_cmim w=11.13u l=11.13u  $ matches the bank at code 64, so the middle code gives 50 % duty

* sharpen the reference ramp
XMN2 RB R VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same trip as XMN4, so both ramps end alike
XMP2 RB R VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 RC RB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ fanout 4 into the trimmed stage
XMP3 RC RB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* trimmed stage, delays the falling edge
XMPT T RC ST VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u  $ as XMPR
XMNT T RC VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ as XMNR

* output inverter
XMN4 OUT T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ trip near VDD/2 ends the ramp, fanout 4 into ckbuf
XMP4 OUT T VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* binary bank of unit caps
XSW6a B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u  $ 0.5 um a unit cap in single fingers, so the off residue scales with the bit
XSW6b B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW6c B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW6d B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW5a B5 T5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW5b B5 T5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW4 B4 T4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=26.88u pd=26.88u
XSW3 B3 T3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=13.44u pd=13.44u
XSW2 B2 T2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XSW1 B1 T1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XSW0 B0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6_0 T B6 cap_cmim w=1.14u l=1.14u  $ minimum MIM, 2.13 fF
XC6_1 T B6 cap_cmim w=1.14u l=1.14u
XC6_2 T B6 cap_cmim w=1.14u l=1.14u
XC6_3 T B6 cap_cmim w=1.14u l=1.14u
XC6_4 T B6 cap_cmim w=1.14u l=1.14u
XC6_5 T B6 cap_cmim w=1.14u l=1.14u
XC6_6 T B6 cap_cmim w=1.14u l=1.14u
XC6_7 T B6 cap_cmim w=1.14u l=1.14u
XC6_8 T B6 cap_cmim w=1.14u l=1.14u
XC6_9 T B6 cap_cmim w=1.14u l=1.14u
XC6_10 T B6 cap_cmim w=1.14u l=1.14u
XC6_11 T B6 cap_cmim w=1.14u l=1.14u
XC6_12 T B6 cap_cmim w=1.14u l=1.14u
XC6_13 T B6 cap_cmim w=1.14u l=1.14u
XC6_14 T B6 cap_cmim w=1.14u l=1.14u
XC6_15 T B6 cap_cmim w=1.14u l=1.14u
XC6_16 T B6 cap_cmim w=1.14u l=1.14u
XC6_17 T B6 cap_cmim w=1.14u l=1.14u
XC6_18 T B6 cap_cmim w=1.14u l=1.14u
XC6_19 T B6 cap_cmim w=1.14u l=1.14u
XC6_20 T B6 cap_cmim w=1.14u l=1.14u
XC6_21 T B6 cap_cmim w=1.14u l=1.14u
XC6_22 T B6 cap_cmim w=1.14u l=1.14u
XC6_23 T B6 cap_cmim w=1.14u l=1.14u
XC6_24 T B6 cap_cmim w=1.14u l=1.14u
XC6_25 T B6 cap_cmim w=1.14u l=1.14u
XC6_26 T B6 cap_cmim w=1.14u l=1.14u
XC6_27 T B6 cap_cmim w=1.14u l=1.14u
XC6_28 T B6 cap_cmim w=1.14u l=1.14u
XC6_29 T B6 cap_cmim w=1.14u l=1.14u
XC6_30 T B6 cap_cmim w=1.14u l=1.14u
XC6_31 T B6 cap_cmim w=1.14u l=1.14u
XC6_32 T B6 cap_cmim w=1.14u l=1.14u
XC6_33 T B6 cap_cmim w=1.14u l=1.14u
XC6_34 T B6 cap_cmim w=1.14u l=1.14u
XC6_35 T B6 cap_cmim w=1.14u l=1.14u
XC6_36 T B6 cap_cmim w=1.14u l=1.14u
XC6_37 T B6 cap_cmim w=1.14u l=1.14u
XC6_38 T B6 cap_cmim w=1.14u l=1.14u
XC6_39 T B6 cap_cmim w=1.14u l=1.14u
XC6_40 T B6 cap_cmim w=1.14u l=1.14u
XC6_41 T B6 cap_cmim w=1.14u l=1.14u
XC6_42 T B6 cap_cmim w=1.14u l=1.14u
XC6_43 T B6 cap_cmim w=1.14u l=1.14u
XC6_44 T B6 cap_cmim w=1.14u l=1.14u
XC6_45 T B6 cap_cmim w=1.14u l=1.14u
XC6_46 T B6 cap_cmim w=1.14u l=1.14u
XC6_47 T B6 cap_cmim w=1.14u l=1.14u
XC6_48 T B6 cap_cmim w=1.14u l=1.14u
XC6_49 T B6 cap_cmim w=1.14u l=1.14u
XC6_50 T B6 cap_cmim w=1.14u l=1.14u
XC6_51 T B6 cap_cmim w=1.14u l=1.14u
XC6_52 T B6 cap_cmim w=1.14u l=1.14u
XC6_53 T B6 cap_cmim w=1.14u l=1.14u
XC6_54 T B6 cap_cmim w=1.14u l=1.14u
XC6_55 T B6 cap_cmim w=1.14u l=1.14u
XC6_56 T B6 cap_cmim w=1.14u l=1.14u
XC6_57 T B6 cap_cmim w=1.14u l=1.14u
XC6_58 T B6 cap_cmim w=1.14u l=1.14u
XC6_59 T B6 cap_cmim w=1.14u l=1.14u
XC6_60 T B6 cap_cmim w=1.14u l=1.14u
XC6_61 T B6 cap_cmim w=1.14u l=1.14u
XC6_62 T B6 cap_cmim w=1.14u l=1.14u
XC6_63 T B6 cap_cmim w=1.14u l=1.14u
XC5_0 T B5 cap_cmim w=1.14u l=1.14u
XC5_1 T B5 cap_cmim w=1.14u l=1.14u
XC5_2 T B5 cap_cmim w=1.14u l=1.14u
XC5_3 T B5 cap_cmim w=1.14u l=1.14u
XC5_4 T B5 cap_cmim w=1.14u l=1.14u
XC5_5 T B5 cap_cmim w=1.14u l=1.14u
XC5_6 T B5 cap_cmim w=1.14u l=1.14u
XC5_7 T B5 cap_cmim w=1.14u l=1.14u
XC5_8 T B5 cap_cmim w=1.14u l=1.14u
XC5_9 T B5 cap_cmim w=1.14u l=1.14u
XC5_10 T B5 cap_cmim w=1.14u l=1.14u
XC5_11 T B5 cap_cmim w=1.14u l=1.14u
XC5_12 T B5 cap_cmim w=1.14u l=1.14u
XC5_13 T B5 cap_cmim w=1.14u l=1.14u
XC5_14 T B5 cap_cmim w=1.14u l=1.14u
XC5_15 T B5 cap_cmim w=1.14u l=1.14u
XC5_16 T B5 cap_cmim w=1.14u l=1.14u
XC5_17 T B5 cap_cmim w=1.14u l=1.14u
XC5_18 T B5 cap_cmim w=1.14u l=1.14u
XC5_19 T B5 cap_cmim w=1.14u l=1.14u
XC5_20 T B5 cap_cmim w=1.14u l=1.14u
XC5_21 T B5 cap_cmim w=1.14u l=1.14u
XC5_22 T B5 cap_cmim w=1.14u l=1.14u
XC5_23 T B5 cap_cmim w=1.14u l=1.14u
XC5_24 T B5 cap_cmim w=1.14u l=1.14u
XC5_25 T B5 cap_cmim w=1.14u l=1.14u
XC5_26 T B5 cap_cmim w=1.14u l=1.14u
XC5_27 T B5 cap_cmim w=1.14u l=1.14u
XC5_28 T B5 cap_cmim w=1.14u l=1.14u
XC5_29 T B5 cap_cmim w=1.14u l=1.14u
XC5_30 T B5 cap_cmim w=1.14u l=1.14u
XC5_31 T B5 cap_cmim w=1.14u l=1.14u
XC4_0 T B4 cap_cmim w=1.14u l=1.14u
XC4_1 T B4 cap_cmim w=1.14u l=1.14u
XC4_2 T B4 cap_cmim w=1.14u l=1.14u
XC4_3 T B4 cap_cmim w=1.14u l=1.14u
XC4_4 T B4 cap_cmim w=1.14u l=1.14u
XC4_5 T B4 cap_cmim w=1.14u l=1.14u
XC4_6 T B4 cap_cmim w=1.14u l=1.14u
XC4_7 T B4 cap_cmim w=1.14u l=1.14u
XC4_8 T B4 cap_cmim w=1.14u l=1.14u
XC4_9 T B4 cap_cmim w=1.14u l=1.14u
XC4_10 T B4 cap_cmim w=1.14u l=1.14u
XC4_11 T B4 cap_cmim w=1.14u l=1.14u
XC4_12 T B4 cap_cmim w=1.14u l=1.14u
XC4_13 T B4 cap_cmim w=1.14u l=1.14u
XC4_14 T B4 cap_cmim w=1.14u l=1.14u
XC4_15 T B4 cap_cmim w=1.14u l=1.14u
XC3_0 T B3 cap_cmim w=1.14u l=1.14u
XC3_1 T B3 cap_cmim w=1.14u l=1.14u
XC3_2 T B3 cap_cmim w=1.14u l=1.14u
XC3_3 T B3 cap_cmim w=1.14u l=1.14u
XC3_4 T B3 cap_cmim w=1.14u l=1.14u
XC3_5 T B3 cap_cmim w=1.14u l=1.14u
XC3_6 T B3 cap_cmim w=1.14u l=1.14u
XC3_7 T B3 cap_cmim w=1.14u l=1.14u
XC2_0 T B2 cap_cmim w=1.14u l=1.14u
XC2_1 T B2 cap_cmim w=1.14u l=1.14u
XC2_2 T B2 cap_cmim w=1.14u l=1.14u
XC2_3 T B2 cap_cmim w=1.14u l=1.14u
XC1_0 T B1 cap_cmim w=1.14u l=1.14u
XC1_1 T B1 cap_cmim w=1.14u l=1.14u
XC0_0 T B0 cap_cmim w=1.14u l=1.14u

.ends dcc_trim
