* sine-to-CMOS buffer, a light load on the tank (VDD VSS INP INN OUT)
.subckt s2c VDD VSS INP INN OUT

* input coupling
XC1 INP A cap_cmim w=6.3u l=6.3u ; 60 fF against about 8 fF of inverter gate keeps most of the tank swing
XC2 INN AD cap_cmim w=6.3u l=6.3u

* self-biased first stage
XM1 B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate, the tank sees under 10 fF
XM2 B A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; p/n of 2 puts the trip point near VDD/2
XR1 B A VSS rppd w=0.5u l=40u ; 20 kohm holds A at the trip point and restores it within two cycles after a gap in the drive, pole near 120 MHz

* dummy on INN
XM3 BD AD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same load on both tank sides
XM4 BD AD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2 BD AD VSS rppd w=0.5u l=40u

* gain stage
XM5 C B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout of 1.5 from the first stage
XM6 C B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output driver
XM7 OUT C VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives three minimum inverters and wire at 3.2 GHz
XM8 OUT C VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends s2c
