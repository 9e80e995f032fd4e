* current-starved trim of the falling edge with a binary cap_cmim bank (VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB OUT)
.subckt dcc_trim VDD VSS IN T6 T5 T4 T3 T2 T1 T0 IB OUT

* input inverter
XMN1 A IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; fanout 8 into the reference stage, light on div4 Q
XMP1 A IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* starving current
XMD IB IB VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA diode, Vsg about 0.63 V
XMSR SR IB VDD VDD sg13_lv_pmos w=64u l=0.26u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; 1:64, 0.6 mA gives about 1.8 ps a unit cap
XMST ST IB VDD VDD sg13_lv_pmos w=64u l=0.26u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; same as XMSR, so both edges track
XCB IB VDD cap_cmim w=40u l=40u  ; 2.4 pF, holds IB against the source node kicks

* reference stage, delays the rising edge
XMPR R A SR VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; switch, small drop at 0.64 mA
XMNR R A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; fast reset of the load
XCR R VSS cap_cmim w=11.04u l=11.04u  ; matches the bank at code 64, so the middle code gives 50 % duty

* sharpen the reference ramp
XMN2 RB R VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same trip as XMN4, so both ramps end alike
XMP2 RB R VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 RC RB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; fanout 4 into the trimmed stage
XMP3 RC RB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* trimmed stage, delays the falling edge
XMPT T RC ST VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; as XMPR
XMNT T RC VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; as XMNR

* output inverter
XMN4 OUT T VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; trip near VDD/2 ends the ramp, fanout 4 into ckbuf
XMP4 OUT T VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* binary bank
* each cap_cmim is sized with the kit's area and edge terms for 2^n times a 1.14 um square.
* The switches give 0.5 um of single-finger width to each unit, so that every bit keeps the same
* off residue in series with its cap.
XSW6a B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW6b B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW6c B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW6d B6 T6 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW5a B5 T5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW5b B5 T5 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW4 B4 T4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSW3 B3 T3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSW2 B2 T2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSW1 B1 T1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW0 B0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6 T B6 cap_cmim w=9.485u l=9.485u  ; 136 fF
XC5 T B5 cap_cmim w=6.69u l=6.69u
XC4 T B4 cap_cmim w=4.715u l=4.715u
XC3 T B3 cap_cmim w=3.32u l=3.32u
XC2 T B2 cap_cmim w=2.33u l=2.33u
XC1 T B1 cap_cmim w=1.635u l=1.635u
XC0 T B0 cap_cmim w=1.14u l=1.14u  ; minimum MIM, 2.13 fF

* estimated wire load
CWA A VSS 2f
CWR R VSS 4f  ; same as T, so the wiring keeps the centre
CWT T VSS 4f
CWO OUT VSS 2f

.ends dcc_trim
