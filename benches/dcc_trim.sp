duty trim range and step at the corner

.param code=64
.param period=1.25n
.param edge=30p
.func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}

vdd vdd 0 {vdd}
vq q 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rq q in 50
* stands in for the bias cell's IDCC sink
iidcc ib 0 10u

vt6 t6 0 {bit(6)}
vt5 t5 0 {bit(5)}
vt4 t4 0 {bit(4)}
vt3 t3 0 {bit(3)}
vt2 t2 0 {bit(2)}
vt1 t1 0 {bit(1)}
vt0 t0 0 {bit(0)}

xtrim vdd 0 in t6 t5 t4 t3 t2 t1 t0 ib trimmed dcc_trim
xbuf vdd 0 trimmed ck ckb ckbuf
xdet vdd 0 ck ckb vp vn dcc_det
* clock tree input
ctree ck 0 100f
ctreeb ckb 0 100f

.control
set codes = ( 0 1 2 31 32 33 63 64 65 95 96 126 127 )
let high = vector(13)
let index = 0
foreach c $codes
  alterparam code = $c
  reset
  tran 5p 9n 0 5p
  let half = v(vdd)[0]/2
  meas tran t_high trig v(ck) val=$&half rise=6 targ v(ck) val=$&half fall=6
  let high[index] = t_high
  if $c = 64
    meas tran supply avg i(vdd) from=5n to=8.75n
    let power_mw = -supply*v(vdd)[0]*1e3
    echo "trim_power_mw = $&power_mw"
  end
  let index = index + 1
end

* adjacent pairs measured: 0-1 1-2 31-32 32-33 63-64 64-65 95-96 126-127
let step = vector(8)
let step[0] = high[1] - high[0]
let step[1] = high[2] - high[1]
let step[2] = high[4] - high[3]
let step[3] = high[5] - high[4]
let step[4] = high[7] - high[6]
let step[5] = high[8] - high[7]
let step[6] = high[10] - high[9]
let step[7] = high[12] - high[11]
let trim_step_ps = vecmax(abs(step))*1e12
let trim_step_min_ps = vecmin(step)*1e12
let trim_range_ps = (high[12] - high[0])/2*1e12
let lsb = (high[12] - high[0])/127
let trim_inl_ps = (high[7] - high[0] - 64*lsb)*1e12
let duty_raw_pct = high[7]/1.25e-9*100
echo "trim_range_ps = $&trim_range_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_inl_ps = $&trim_inl_ps"
echo "duty_raw_pct = $&duty_raw_pct"
.endc
.end
