bias start-up from the disabled state

.param ten=20n

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* enable edge through 1 kohm
ven ens 0 pulse(0 {vdd} {ten} 100p 100p 10u 20u)
ren ens en 1k

xbias vdd 0 en icp ivco idcc vbp4 bias

* consumers: vco tail diode, corrector, pump reference, div4 load gates
vmv vddl ivcos 0
xlv ivco ivco ivcos vddl sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=21u pd=21u
xld idcc idcc vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xlc icp icp vddl vddl sg13_lv_pmos w=12u l=0.5u ng=4 as=4.1p ad=4.1p ps=25u pd=25u
cvbp vbp4 vddl 200f

.control
set num_threads=1
option klu
op
let ioff_ua = i(vmv)*1e6
echo "ivco_off_ua = $&ioff_ua"
tran 10p 1.5u 0 50p
meas tran ifinal avg i(vmv) from=1.3u to=1.5u
let err = abs(i(vmv)/ifinal - 1) - 0.02
meas tran tset when err=0 cross=last
let bias_start_ns = (tset - 20e-9)*1e9
let ivco_ua = ifinal*1e6
echo "ivco_ua = $&ivco_ua"
echo "bias_start_ns = $&bias_start_ns"
.endc

.end
