* constant-gm bias reference with start-up, pump, vco, corrector and divider currents from an rppd reference (VDD VSS EN ICP IVCO IDCC VBP4)
.subckt bias VDD VSS EN ICP IVCO IDCC VBP4

* enable
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static logic, minimum
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* constant-gm core, about 10 uA a branch
XMN1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit finger of every nmos mirror, long for output resistance
XMN2 PB NB RS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; four unit fingers, K = 4
XRS RS VSS VSS rppd w=1u l=41u  ; 10.7 kOhm for 10 uA with K = 4
XMP1 NB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, the two drains sit within 0.15 V
XMP2 PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
XMS1 ST ENB VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak pull-up, about 1 uA
XMS2 ST NB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; outweighs the pull-up once NB is up
XMS3 PB ST NB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; injects into the core, off in operation
XMS4 ST ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* zero-current state while disabled
XMF1 PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds every gate off
XMF2 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF3 PY EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vco and corrector sinks
* Both mirror the pump reference, whose current is nearly flat over temperature and supply. The
* constant-gm current falls to 0.56 of its hot value at ss and -40 C, where it starved the trim.
XMV IVCO PZ VSS VSS sg13_lv_nmos w=40u l=2u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u  ; five pump reference units, 100 uA
XMD IDCC PZ VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; long, 10.2 uA at ss 125 C and 11.5 uA at ss -40 C, rising cold as the trim's ramps lengthen, so a held code keeps its correction

* divider load reference
XMB VBP4 PZ VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; two pump reference units, 34 uA at ss at both ends, where the drawn ring needs at least 31 uA cold
XMBP VBP4 VBP4 VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the size that div4 scales from
XCB VBP4 VDD cap_cmim w=20u l=20u  ; 0.6 pF, keeps the divider's kicks off the line

* pump reference
* the replica's source-gate voltage is forced across R2, so ICP*R1 tracks as both are rppd
XMR PY PX VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; replica at 10 uA, four fingers keep PX high enough for XMX
XMRS PY NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit
XR2 VDD PX VSS rppd w=1u l=105u  ; 27 kOhm, 20 uA at tt
XMX PZ PY PX PX sg13_lv_pmos w=64u l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  ; wide, own well, so PY stays above the sink's saturation at 1.14 V
XMZ PZ PZ VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; long, the drains differ by 0.2 V
XMC ICP PZ VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends bias
