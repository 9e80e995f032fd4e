* cascoded current-steering charge pump with dump buffer and preset (VDD VSS EN UP UPB DN DNB IREF PRESET VPRE OUT)
.subckt cp VDD VSS EN UP UPB DN DNB IREF PRESET VPRE OUT

* enable
* EN only steers the output, so the bias and the dump buffer run while the pump is disabled
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; static logic, minimum
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference, wide-swing cascode
XMP0 P0 IREF VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; unit, 20 uA, vov about 0.13 V
XMP0C IREF VCP P0 VDD sg13_lv_pmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMPB VCP VCP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; a fifth of the unit, leaves the source 0.1 V
XMNB VCP NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; one nmos unit
XMP2 P2 IREF VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; one unit into the nmos side
XMP2C NB VCP P2 VDD sg13_lv_pmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMN0C NB VCN N0 VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN0 N0 NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; unit, 20 uA, vov about 0.13 V
XMP3 VCN IREF VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; one unit for the nmos cascode bias
XMNN VCN VCN VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; a fifth of the unit

* cascode bias start-up
* the bias has a second stable state with VCP high and NB low, so ST injects from VCP into NB until NB is up
XMS1 ST VSS VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak pull-up, about 1 uA
XMS2 ST NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; outweighs the pull-up once NB is up
XMS3 VCP ST NB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; off in operation

* up source, steering and output enable
XMPU PU IREF VDD VDD sg13_lv_pmos w=60u l=0.5u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u  ; five units
XMPUC PC VCP PU VDD sg13_lv_pmos w=60u l=0.26u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u  ; short, only raises output resistance
XMPSO XU UPB PC VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; tens of mV on at 100 uA, little gate charge
XMPSD DUMP UP PC VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPEO OUT ENB XU VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice the steering switch, keeps up and down charge equal in lock
XMPED DUMP EN XU VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the dump switch, carries the pulses while disabled

* down source, steering and output enable
XMND ND NB VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  ; five units
XMNDC NC VCN ND VSS sg13_lv_nmos w=20u l=0.26u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  ; short, only raises output resistance
XMNSO XD DN NC VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half the pmos width for a similar on-resistance
XMNSD DUMP DNB NC VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNEO OUT EN XD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as the steering switch
XMNED DUMP ENB XD VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as the dump switch

* dump buffer
* both pair types in parallel keep DUMP within 35 mV of OUT from 0.3 V to vdd-0.3 V
XMNT NT NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 20 uA tail
XMNA NA OUT NT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; carries the upper part of the range
XMNBB DUMP DUMP NT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPLA NA NA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long for offset
XMPLB DUMP NA VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPT PT IREF VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; 20 uA tail
XMPA PA OUT PT VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; carries the lower part of the range
XMPBB DUMP DUMP PT VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNLA PA PA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long for offset
XMNLB DUMP PA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCD DUMP VSS cap_cmim w=26u l=26u  ; holds the dump node through the pulses

* preset
XMI3 PRESETB PRESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; static logic, minimum
XMI4 PRESETB PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN OUT PRESET VPRE VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; under 4 kOhm at ss, settles the filter in about 1.4 us
XMTP OUT PRESETB VPRE VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* est. wire load
CW1 OUT VSS 5f
CW2 DUMP VSS 2f

.ends cp
