* 2/3 divider cell, TSPC, MO and MI carry the modulus chain (VDD VSS CK MI P MO O)
.subckt div23 VDD VSS CK MI P MO O

* next O is nor(O, MO and P)
XM1 n1 O VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; three pmos in series, 1u keeps the rise inside half a 900 MHz cycle
XM2 n2 MO n1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM1
XM3 n2 P n1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM1
XM4 xo CK n2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clock next to the node isolates it while CK is high
XM5 xo O VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; single device, one gate load
XM6 xo MO n3 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; stack of two
XM7 n3 P VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; stack of two

* evaluate
XM8 yo CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge within the low half cycle
XM9 yo xo n4 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; discharges yo before O feeds back
XM10 n4 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM9

* output O
XM11 O yo VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the next cell's clock, about 10 fF
XM12 O CK n5 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; stack of two for the same load
XM13 n5 yo VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as XM12

* complements for the modulus stage
XM14 ob O VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; light load, two gates
XM15 ob O VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; twice the nmos for mobility
XM16 mib MI VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; as XM14
XM17 mib MI VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM15

* next MO is O and MI
XM18 n6 ob VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; three pmos in series, as XM1
XM19 n7 mib n6 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM1
XM20 xm CK n7 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM4
XM21 xm ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM5
XM22 xm mib VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XM5

* evaluate
XM23 ym CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XM8
XM24 ym xm n8 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM9
XM25 n8 CK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XM9

* output MO
XM26 MO ym VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives FDIV: pfd, logic and retime clock
XM27 MO CK n9 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as XM12
XM28 n9 ym VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as XM12

* estimated wire load
C1 O VSS 1f
C2 MO VSS 1f
.ends div23
