* divide-by-four, five-stage transmission-gate ring as a two-bit Johnson counter (VDD VSS CLK CLKB VBP Q)
.subckt div4 VDD VSS CLK CLKB VBP Q

* ring nodes are named by phase in degrees of Q, so P0 rises with Q
* P90B is P90 inverted by the second inverter of the direct pair
* sized for the drawn cell, about 1 fF of wire on each clock and 0.8 to 1.9 fF on each ring node

* direct pair
XMN5 P90 P270 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; pulls the node to about 0.1 V against its 90 uA load
XMP5 P90 VBP VDD VDD sg13_lv_pmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; three bias devices, 90 uA, so a drawn output node of about 7 fF rises 0.6 V in 50 ps at ss
XMN1 P90B P90 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; wider for the 150 uA load
XMP1 P90B VBP VDD VDD sg13_lv_pmos w=10u l=0.26u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; five bias devices, because two stages share this half period

* first latch pair
XMT1N P90B CLK P315 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; passes a storage node within one clock pulse at 3.4 GHz and ss, light enough for the minimum CLK inverters
XMT1P P90B CLKB P315 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2 P135 P315 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMP2 P135 VBP VDD VDD sg13_lv_pmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMT2N P135 CLKB P180 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMT2P P135 CLK P180 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN3 P0 P180 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMP3 P0 VBP VDD VDD sg13_lv_pmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* second latch pair
XMT3N P0 CLK P45 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMT3P P0 CLKB P45 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN4 P225 P45 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMP4 P225 VBP VDD VDD sg13_lv_pmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMT4N P225 CLKB P270 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMT4P P225 CLK P270 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output buffer
* Q is taken from the storage node P180 rather than from an inverter output. A storage node
* moves on clock edges through both halves of its gate, so its duty stays near 50 % at every
* corner, while the current-source outputs rise slowly and skew it.
XMB1N QA P180 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, a light load on P180 off the direct pair's path
XMB1P QA P180 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; four times the nmos, with XMB2N it centres Q's duty at ss
XMB2N QB QA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; taper of three
XMB2P QB QA VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMB3N Q QB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; about 50 ps edges into the 27 fF of div47, dcc_trim and wire, model/tables/inv_delay.csv
XMB3P Q QB VDD VDD sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

.ends div4
