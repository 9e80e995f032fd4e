.subckt ckbuf VDD VSS IN CK CKB

* input inverter
XMN1 A IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ drives both paths, fanout 3 from the trim output
XMP1 A IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* complement path, one inverter
XMN2 B A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ fanout 3 into the driver
XMP2 B A VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=2.38p ps=14.7u pd=14.7u  $ sets the CKB pulse width so that its mean matches that of CK, which the detector relies on

* true path, an always-on transmission gate matched to that inverter
XMN3 A VDD C VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same size as XMN2 for a like delay
XMP3 A VSS C VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* cross-coupled pair aligns the crossings
XMN4 C B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, a sixth of the path drive
XMP4 C B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 B C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 B C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers
XMN6 CK C VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ about 80 ps edges into 100 fF at tt
XMP6 CK C VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=25.4u pd=25.4u
XMN7 CKB B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMP7 CKB B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=25.4u pd=25.4u

.ends ckbuf
