* clock skew reduction, two inverters to CLK and one matched inverter to CLKB (VDD VSS IN CLK CLKB)
.subckt skew VDD VSS IN CLK CLKB

* true clock
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  ; minimum-length unit inverter, the kit's inv_1 widths
XMP1 MID IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XMN2 CLK MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u  ; same unit inverter
XMP2 CLK MID VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* complement
* One inverter must take as long as the two above, or CLKB leads CLK by a stage. Each channel
* is lengthened on its own, so both edges match (skew_ps of the div4 bench).
XMN3 CLKB IN VSS VSS sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; falls with the rise of CLK, wide enough for 2.4 um of gate and the drawn clock wire at ss
XMP3 CLKB IN VDD VDD sg13_lv_pmos w=4u l=0.42u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; rises with the fall of CLK

.ends skew
