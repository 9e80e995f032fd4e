* clock buffer driving CK and CKB into the clock tree (VDD VSS IN CK CKB)
.subckt ckbuf VDD VSS IN CK CKB

* input inverter
XMN1 A IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; drives both paths, fanout 3 from the trim output
XMP1 A IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* complement path, one inverter
XMN2 B A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; fanout 3 into the driver
XMP2 B A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; sets the CKB pulse width, so the detector balances 0.1 % above 50 % and the search, which ends below it, centres

* true path, an always-on transmission gate matched to that inverter
XMN3 A VDD C VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; same size as XMN2 for a like delay
XMP3 A VSS C VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* cross-coupled pair aligns the crossings
XMN4 C B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak, a sixth of the path drive
XMP4 C B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 B C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 B C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers
XMN6 CK C VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; about 80 ps edges into 100 fF at tt
XMP6 CK C VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMN7 CKB B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP7 CKB B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* estimated wire load
CWB B VSS 1f
CWC C VSS 1f

.ends ckbuf
