* top and cells for the loop bench's slow-node search
.subckt snapspread VDD VSS EN OUT
xvco VDD VSS EN OUT vco
xdiv VDD VSS OUT q div4
xdcc VDD VSS q dcc
.ends snapspread

.subckt vco VDD VSS EN OUT
* tail
XM1 TAIL VB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; inline comment with a node-like word XQ
XR1 VB VSS VSS rppd w=1u
+ l=10u
C1 TAIL VSS 10f
.ends vco

.subckt div4 VDD VSS IN Q
XM2 Q LATCH VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends div4

.subckt dcc VDD VSS IN
XDET VDD VSS IN VP dcc_det
.ends dcc

.subckt dcc_det VDD VSS IN OUT
XR2 IN MID VSS rppd w=1u l=10u
XC2 MID VSS cap_cmim w=10u l=10u
.ends dcc_det
