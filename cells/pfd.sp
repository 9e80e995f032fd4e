* NAND phase-frequency detector, reset with no delay line (VDD VSS REF DIV UP UPB DN DNB)
.subckt pfd VDD VSS REF DIV UP UPB DN DNB

* reference flip-flop, d tied high
XUAP1 U1 U4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum-length gates, nmos widened for the stack
XUAP2 U1 U2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUAN1 U1 U4 ua1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUAN2 ua1 U2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUBP1 U2 U1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three-high stack, 0.9 um
XUBP2 U2 CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUBP3 U2 REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUBN1 U2 U1 ub1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUBN2 ub1 CLR ub2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUBN3 ub2 REF VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUCP1 U3 U2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUCP2 U3 REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUCP3 U3 U4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUCN1 U3 U2 uc1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUCN2 uc1 REF uc2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUCN3 uc2 U4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUDP1 U4 U3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUDP2 U4 CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUDN1 U4 U3 ud1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUDN2 ud1 CLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XUEP1 QU U2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUEP2 QU QUB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUEN1 QU U2 ue1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; fast fall of QU ends the reset
XUEN2 ue1 QUB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUFP1 QUB QU VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUFP2 QUB U3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUFP3 QUB CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUFN1 QUB QU uf1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUFN2 uf1 U3 uf2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XUFN3 uf2 CLR VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* feedback flip-flop, d tied high
XDAP1 D1 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum-length gates, nmos widened for the stack
XDAP2 D1 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDAN1 D1 D4 da1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDAN2 da1 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDBP1 D2 D1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; three-high stack, 0.9 um
XDBP2 D2 CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDBP3 D2 DIV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDBN1 D2 D1 db1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDBN2 db1 CLR db2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDBN3 db2 DIV VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDCP1 D3 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDCP2 D3 DIV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDCP3 D3 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDCN1 D3 D2 dc1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDCN2 dc1 DIV dc2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDCN3 dc2 D4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDDP1 D4 D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDDP2 D4 CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDDN1 D4 D3 dd1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDDN2 dd1 CLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDEP1 QD D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDEP2 QD QDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDEN1 QD D2 de1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; fast fall of QD ends the reset
XDEN2 de1 QDB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDFP1 QDB QD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDFP2 QDB D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDFP3 QDB CLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDFN1 QDB QD df1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDFN2 df1 D3 df2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XDFN3 df2 CLR VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* reset
* The flip-flops alone time the reset, 180 ps at ff and 340 ps at ss, where the pump takes
* 200 ps to reach its full current. A delay line would only add noise and mismatch charge.
XRP1 CLR QU VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP2 CLR QD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN1 CLR QU r1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; drives six clear inputs
XRN2 r1 QD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* up drivers, tg matches the extra inverter
XUI1P UM QU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the latch
XUI1N UM QU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUI2P UP UM VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; strong pull-down, the pmos switches make before they break
XUI2N UP UM VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XUI3P UX QU VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u  ; weak pull-up stretches UPB, nets the charge of a pulse to about zero
XUI3N UX QU VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XUTN UPB VDD UX VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; always on, stands in for an inverter delay
XUTP UPB VSS UX VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* dn drivers, tg matches the extra inverter
XDI1P DM QD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on the latch
XDI1N DM QD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDI2P DN DM VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u  ; strong pull-up, the nmos switches make before they break
XDI2N DN DM VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDI3P DX QD VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; same edge bias as the other path
XDI3N DX QD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDTN DNB VDD DX VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; always on, stands in for an inverter delay
XDTP DNB VSS DX VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* est. wire load
CW1 CLR VSS 2f
CW2 UP VSS 3f
CW3 UPB VSS 3f
CW4 DN VSS 3f
CW5 DNB VSS 3f

.ends pfd
