pump bench: bias, pfd, cp and lf with the varactor load

.param off=0 vtic=0.6 tref=7.5n tedge=50p enlow={vdd} ten=14.95n skip=0 clrv=0 tclr=12.3n

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vvpre vpre 0 0.6

* clocks through 200 ohm
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref refs ref 200
vdiv divs 0 pulse(0 {vdd} {1n+off+skip} {tedge} {tedge} {tref/2-tedge} {tref})
rdiv divs div 200

* pump enable through 1 kohm, held high unless enlow is set to 0
vcpen cpens 0 pulse({enlow} {vdd} {ten} 100p 100p 1 2)
rcpen cpens cpen 1k

* detector clear through 1 kohm, low unless clrv is set, released at tclr
vclr clrs 0 pwl(0 {clrv} {tclr} {clrv} {tclr+100p} 0)
rclr clrs clr 1k

* loop path
xbias vddb 0 en icp ivco idcc vbp4 bias
xpfd vdd 0 ref div up upb dn dnb clr pfd
xcp vdd 0 cpen up upb dn dnb icp preset vpre out cp
vout out vt 0
xlf vt 0 lf
* tuning input of the vco, its least capacitance over the window (0.3 to 1.2 pF)
cvar vt 0 300f

* consumers of the other bias outputs
xlv ivco ivco vddl vddl sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=21u pd=21u
xld idcc idcc vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* div4 load gates
cvbp vbp4 vddl 200f

* pump inputs forced for the static currents, open in the transients
vfu fu 0 {vdd}
rfu up fu 1e12
vfub fub 0 0
rfub upb fub 1e12
vfd fd 0 0
rfd dn fd 1e12
vfdb fdb 0 {vdd}
rfdb dnb fdb 1e12

* filter alone for its values
xlfa vta 0 lf
iac 0 vta dc 0 ac 1
rta vta 0 1g

* the pump output is high impedance at the operating point
vhold vhold 0 {vtic}
rhold vt vhold 1g

.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qub)=1.2 v(xpfd.qdb)=1.2 v(xpfd.rstb)=1.2
.nodeset v(xbias.nb)=0.45 v(xbias.pb)=0.6
* the operating point can leave a detector flip-flop set at ss, so the transients start both reset
.ic v(vt)={vtic} v(xlf.vz)={vtic} v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qub)={vdd} v(xpfd.qdb)={vdd}

* The charges are a few fC against the default chgtol of 10 fC, so the step control is
* tightened instead of fixing a small maximum step. This deck times no oscillator.
.options klu method=trap reltol=1e-4 chgtol=1e-18

.control
set num_threads=1

* static pump current at a forced output, up then down
* all four pump inputs are held through 1 ohm against the detector
alter rhold = 1
alter rfu = 1
alter rfub = 1
alter rfd = 1
alter rfdb = 1
op
let vddv = v(vdd)
set vddval = "$&vddv"
let vtopv = v(vdd) - 0.3
set vtop = "$&vtopv"
let vhalfv = v(vdd)/2
set vhalf = "$&vhalfv"
let x = i(vout)
set iupa = "$&x"
alter vhold dc = 0.3
op
let x = i(vout)
set iupl = "$&x"
alter vhold dc = $vtop
op
let x = i(vout)
set iuph = "$&x"
alter vfu dc = 0
alter vfub dc = $vddval
alter vfd dc = $vddval
alter vfdb dc = 0
op
let x = -i(vout)
set idnh = "$&x"
alter vhold dc = 0.3
op
let x = -i(vout)
set idnl = "$&x"
alter vhold dc = 0.6
op
let x = -i(vout)
set idna = "$&x"

* leakage at the output with the pump disabled, worst of idle, up and down
alterparam enlow = 0
reset
alter rhold = 1
alter rfu = 1
alter rfub = 1
alter rfd = 1
alter rfdb = 1
set lmax = 0
foreach vo 0.3 0.6 $vtop
  alter vhold dc = $vo
  foreach state 0 1 2
    alter vfu dc = 0
    alter vfub dc = $vddval
    alter vfd dc = 0
    alter vfdb dc = $vddval
    if $state = 1
      alter vfu dc = $vddval
      alter vfub dc = 0
    end
    if $state = 2
      alter vfd dc = $vddval
      alter vfdb dc = 0
    end
    op
    let x = abs(i(vout))
    if x > $lmax
      set lmax = "$&x"
    end
  end
end
alterparam enlow = $vddval
reset

* filter values from its admittance
ac lin 1 100meg 100meg
let yh = 1/v(vta)
let r1v = 1/real(yh)
let c2v = imag(yh)/(2*pi*1e8)
set filt = ( "$&r1v" "$&c2v" )
ac lin 1 1k 1k
let yl = 1/v(vta)
let c1v = imag(yl)/(2*pi*1e3) - $filt[2]

let iup = vector(3)
let idn = vector(3)
let iup[0] = $iupl
let iup[1] = $iupa
let iup[2] = $iuph
let idn[0] = $idnl
let idn[1] = $idna
let idn[2] = $idnh
let mis = 200*(iup-idn)/(iup+idn)
let up_ua = iup*1e6
let dn_ua = idn*1e6
let icp_ua = (iup[1]+idn[1])*0.5e6
let r1_kohm = $filt[1]*1e-3
let c2_pf = $filt[2]*1e12
let c1_pf = c1v*1e12
let icp_r1_v = icp_ua*r1_kohm*1e-3
let a = up_ua[0]
echo "icp_up_ua_0v3 = $&a"
let a = up_ua[1]
echo "icp_up_ua_0v6 = $&a"
let a = up_ua[2]
echo "icp_up_ua_top = $&a"
let a = dn_ua[0]
echo "icp_dn_ua_0v3 = $&a"
let a = dn_ua[1]
echo "icp_dn_ua_0v6 = $&a"
let a = dn_ua[2]
echo "icp_dn_ua_top = $&a"
let a = mis[0]
echo "mismatch_pct_0v3 = $&a"
let a = mis[1]
echo "mismatch_pct_0v6 = $&a"
let a = mis[2]
echo "mismatch_pct_top = $&a"
echo "icp_ua = $&icp_ua"
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "icp_r1_v = $&icp_r1_v"
let leak_off_na = $lmax*1e9
echo "leak_off_na = $&leak_off_na"
set icpua = "$&icp_ua"

* charge of the second cycle with REF and DIV aligned, at the window ends and mid-window
set points = ( low mid high )
set levels = ( 0.3 $vhalf $vtop )
set idx = 1
foreach point $points
  alterparam vtic = $levels[$idx]
  reset
  tran 1p 15n 0 20p
  meas tran qz integ i(vout) from=7.5n to=15n
  let q0_fc = qz*1e15
  echo "q0_fc_$point = $&q0_fc"
  if $idx = 2
    set qmid = "$&qz"
    meas tran wup trig v(up) val=$vhalf rise=2 targ v(up) val=$vhalf fall=2
    meas tran wdn trig v(dn) val=$vhalf rise=2 targ v(dn) val=$vhalf fall=2
    meas tran iavg avg i(vdd) from=7.5n to=15n
    meas tran ibavg avg i(vddb) from=7.5n to=15n
    let reset_ps = wup*1e12
    let reset_dn_ps = wdn*1e12
    let pfd_cp_power_uw = -iavg*v(vdd)[0]*1e6
    let bias_power_uw = -ibavg*v(vdd)[0]*1e6
    echo "reset_ps = $&reset_ps"
    echo "reset_dn_ps = $&reset_dn_ps"
    echo "pfd_cp_power_uw = $&pfd_cp_power_uw"
    echo "bias_power_uw = $&bias_power_uw"
  end
  let n = $idx + 1
  set idx = "$&n"
end

* dead zone, DIV 10 ps late and 10 ps early at mid-window
alterparam vtic = $vhalf
alterparam off = 10p
reset
tran 1p 15n 0 20p
meas tran qp integ i(vout) from=7.5n to=15n
set qp = "$&qp"
alterparam off = -10p
reset
tran 1p 15n 0 20p
meas tran qm integ i(vout) from=7.5n to=15n
let dz_q0_fc = $qmid*1e15
let dz_qp10_fc = $qp*1e15
let dz_qm10_fc = qm*1e15
let dz_gain_pct = 100*($qp - qm)/(2*$icpua*1e-6*10e-12)
echo "dz_q0_fc = $&dz_q0_fc"
echo "dz_qp10_fc = $&dz_qp10_fc"
echo "dz_qm10_fc = $&dz_qm10_fc"
echo "dz_gain_pct = $&dz_gain_pct"

* enable edge 1 ns before a reference edge, div 1 ns late, charge each cycle
* the first div edge is left out, so the detector reads a lag whatever state the operating point left it in
alterparam vtic = 0.6
alterparam off = 1n
alterparam skip = 7.5n
alterparam enlow = 0
reset
tran 1p 37n 0 20p
meas tran qkick integ i(vout) from=14.5n to=15.9n
let qc = vector(5)
let k = 0
while k < 5
  let ta = k*7.5e-9 + 0.9e-9
  let tb = ta + 6e-9
  set ta = "$&ta"
  set tb = "$&tb"
  meas tran qk integ i(vout) from=$ta to=$tb
  let qc[$&k] = qk
  let k = k + 1
end
let qset = qc[4]
let kgood = 2
let k = 2
while k < 5
  if abs(qc[$&k]/qset - 1) > 0.05
    let kgood = k + 1
  end
  let k = k + 1
end
let cp_enable_ns = (1e-9 + kgood*7.5e-9 - 15e-9)*1e9
let cp_enable_first_pct = 100*qc[2]/qset
let cp_en_q_fc = qset*1e15
let cp_off_q_fc = qc[1]*1e15
let cp_enable_kick_fc = qkick*1e15
echo "cp_enable_ns = $&cp_enable_ns"
echo "cp_enable_first_pct = $&cp_enable_first_pct"
echo "cp_en_q_fc = $&cp_en_q_fc"
echo "cp_off_q_fc = $&cp_off_q_fc"
echo "cp_enable_kick_fc = $&cp_enable_kick_fc"

* clear held over two cycles with DIV 1 ns late, released just after the falling REF edge at 12.25 ns
alterparam skip = 0
alterparam enlow = $vddval
alterparam clrv = $vddval
reset
tran 1p 20n 0 20p
meas tran clrup max v(up) from=0.5n to=12n
meas tran clrdn max v(dn) from=0.5n to=12n
meas tran qclr integ i(vout) from=0.5n to=12n
meas tran wfirst trig v(up) val=$vhalf rise=1 targ v(up) val=$vhalf fall=1
meas tran tfirst when v(up)=$vhalf rise=1
let clr_held_mv = max(clrup, clrdn)*1e3
let clr_held_q_fc = qclr*1e15
let clr_first_up_ps = wfirst*1e12
let clr_first_at_ns = tfirst*1e9
echo "clr_held_mv = $&clr_held_mv"
echo "clr_held_q_fc = $&clr_held_q_fc"
echo "clr_first_up_ps = $&clr_first_up_ps"
echo "clr_first_at_ns = $&clr_first_at_ns"
.endc

.end
