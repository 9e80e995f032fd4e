* modulus retimer, samples PI1 and PI0 on the FDIV edge (VDD VSS CK PI1 PI0 P1 P0)
.subckt retime VDD VSS CK PI1 PI0 P1 P0

* bit 1 sample
XM1 a1 PI1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; stack of two, PI1 has the whole cycle to settle
XM2 x1 CK a1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM1
XM3 x1 PI1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; one gate load
XM4 y1 CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; precharge while FDIV is low
XM5 y1 x1 b1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; fast discharge keeps the output glitch short
XM6 b1 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM5
XM7 q1 y1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; one inverter and the keeper
XM8 q1 CK c1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; stack of two
XM9 c1 y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM8

* bit 1 out
XM10 P1 q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one div23 P pin
XM11 P1 q1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the nmos for mobility
XM12 q1 P1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, holds q1 while FDIV is low for up to 8 ns
XM13 q1 P1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, as XM12

* bit 0 sample
XM14 a0 PI0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM1
XM15 x0 CK a0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM1
XM16 x0 PI0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; as XM3
XM17 y0 CK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM4
XM18 y0 x0 b0 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM5
XM19 b0 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM5
XM20 q0 y0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM7
XM21 q0 CK c0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM8
XM22 c0 y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM8

* bit 0 out
XM23 P0 q0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM10
XM24 P0 q0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM11
XM25 q0 P0 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM12
XM26 q0 P0 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; as XM12

* estimated wire load
C1 P1 VSS 1f
C2 P0 VSS 1f
.ends retime
