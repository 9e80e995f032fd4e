* true single-phase detector, flip-flops with d tied high and a shared clear, CLR high holds both clear (VDD VSS REF DIV UP UPB DN DNB CLR)
.subckt pfd VDD VSS REF DIV UP UPB DN DNB CLR

* reference flip-flop
* XU is precharged while REF is low and QUB holds its state by charge for at most half a reference
* period. REF is at the top of the stack, so QUB never shares charge with u2.
XUP1 u1 RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge of XU, off while clearing so it never fights XUN1
XUP2 XU REF u1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge has half a reference period
XUN1 XU RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load, XUP1 is off while clearing
XUP3 QUB XU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears QUB, sets the end of the pulse
XUN2 QUB REF u2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; set edge through a two-high stack
XUN3 u2 XU VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as XUN2
XUP4 QU QUB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the clear NAND and XUI2P/XUI2N
XUN4 QU QUB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; QU falls after the pulse, no hurry

* up drivers, tg matches the extra inverter
XUI1P UX QUB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; UP rises slower than it falls
XUI1N UX QUB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; fast UP fall
XUTN UP VDD UX VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; always on, stands in for an inverter delay
XUTP UP VSS UX VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u  ; twice the nmos for an even edge
XUI2P UPB QU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; UPB rises slower than it falls
XUI2N UPB QU VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; trimmed with XDI1N for zero net charge in lock

* feedback flip-flop
XDP1 d1 RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge of XD, off while clearing so it never fights XDN1
XDP2 XD DIV d1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge has half a reference period
XDN1 XD RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load, XDP1 is off while clearing
XDP3 QDB XD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears QDB, sets the end of the pulse
XDN2 QDB DIV d2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; set edge through a two-high stack
XDN3 d2 XD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; as XDN2
XDP4 QD QDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the clear NAND and XDI2P/XDI2N
XDN4 QD QDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; QD falls after the pulse, no hurry

* dn drivers, tg matches the extra inverter
XDI1P DX QDB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  ; fast DN rise
XDI1N DX QDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-down stretches DN, nets the charge of a pulse to about zero
XDTN DN VDD DX VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; always on, stands in for an inverter delay
XDTP DN VSS DX VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u  ; twice the nmos for an even edge
XDI2P DNB QD VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u  ; fast DNB rise
XDI2N DNB QD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; DNB falls slower than it rises

* shared reset, rstb low while clearing
* There is no delay line. The loop through rstb, RST, XU and QUB times the reset by itself.
* CLR joins the NAND as an and-or-invert gate, so it adds one small drain to rstb and nothing to RST.
XRP3 r2 CLR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series with XRP1/XRP2, twice their width so rstb rises about as fast
XRP1 rstb QU r2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; rstb rises after the pulse, no hurry
XRP2 rstb QD r2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as XRP1
XRN1 rstb QU r1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; two-high stack, starts the clear
XRN2 r1 QD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XRN1
XRN3 rstb CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; least drain on rstb, the held clear has all the time it needs
XRIP RST rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives four clear gates
XRIN RST rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small, the release has time

* est. wire load
CW1 RST VSS 2f
CW2 UP VSS 3f
CW3 UPB VSS 3f
CW4 DN VSS 3f
CW5 DNB VSS 3f

.ends pfd
