duty trim range and step at both ends of the temperature range, and a trimmed code held at the other end

.param period=1.25n
.param duty_in=50
.param code=64
.func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* div4 Q through its output inverter, crossing VDD/2 at duty_in, about 50 ps edges into its load
bq q 0 v={vdd/2*(1 + tanh((sin(2*pi*time/period) - cos(pi*duty_in/100))/0.07))}
rq q in 1k
* div47 input and wire, estimated
cdiv in 0 20f

* the bias cell on its own supply, so that the trim power is read alone
xbias vddb 0 vddb vddb vddb idcc vbp4 bias

vt6 t6 0 {bit(6)}
vt5 t5 0 {bit(5)}
vt4 t4 0 {bit(4)}
vt3 t3 0 {bit(3)}
vt2 t2 0 {bit(2)}
vt1 t1 0 {bit(1)}
vt0 t0 0 {bit(0)}

xtrim vdd 0 in t6 t5 t4 t3 t2 t1 t0 idcc trimmed dcc_trim
xbuf vdd 0 trimmed ck ckb ckbuf
xdet vdd 0 ck ckb vp vn dcc_det

* clock tree input
ctree ck 0 100f
ctreeb ckb 0 100f

btemp temp 0 v={temper}

.control
let period = 1.25e-9
op
let top = v(vdd)
set supply = "$&top"
let middle = top/2
set half = "$&middle"
let corner_temp = v(temp)
set trim_temp = "$&corner_temp"

* the other end of the temperature range, at the same process and supply
if corner_temp gt 50
  set other_temp = -40
else
  set other_temp = 125
end

* high time at the codes on each side of every major carry, at the corner's own temperature and
* then at the other end
set codes = ( 0 1 2 31 32 33 63 64 65 95 96 126 127 )
foreach end 0 1
  if $end = 0
    option temp=$trim_temp
    set side = corner
  else
    option temp=$other_temp
    set side = other
  end
  foreach c $codes
    let level6 = $supply*(floor($c/64) - 2*floor($c/128))
    let level5 = $supply*(floor($c/32) - 2*floor($c/64))
    let level4 = $supply*(floor($c/16) - 2*floor($c/32))
    let level3 = $supply*(floor($c/8) - 2*floor($c/16))
    let level2 = $supply*(floor($c/4) - 2*floor($c/8))
    let level1 = $supply*(floor($c/2) - 2*floor($c/4))
    let level0 = $supply*($c - 2*floor($c/2))
    alter vt6 dc = $&level6
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    tran 10p 5n 0 10p
    meas tran t_up when v(ck)=$half rise=1 td=2.5n
    meas tran t_down when v(ck)=$half fall=1 td=$&t_up
    let t_high = t_down - t_up
    set high_$c = "$&t_high"
    if $end = 0 and $c = 64
      meas tran supply avg i(vdd) from=2.5n to=5n
      let power_mw = -supply*$supply*1e3
      set trim_power = "$&power_mw"
    end
  end

  let steps = vector(8)
  let steps[0] = $high_1 - $high_0
  let steps[1] = $high_2 - $high_1
  let steps[2] = $high_32 - $high_31
  let steps[3] = $high_33 - $high_32
  let steps[4] = $high_64 - $high_63
  let steps[5] = $high_65 - $high_64
  let steps[6] = $high_96 - $high_95
  let steps[7] = $high_127 - $high_126
  let step_max_ps = vecmax(abs(steps))*1e12
  let step_min_ps = vecmin(steps)*1e12
  let range_ps = ($high_127 - $high_0)/2*1e12
  let inl_ps = ($high_64 - $high_0 - 64*($high_127 - $high_0)/127)*1e12
  let mid_pct = $high_64/period*100
  set range_$side = "$&range_ps"
  set step_max_$side = "$&step_max_ps"
  set step_min_$side = "$&step_min_ps"
  set inl_$side = "$&inl_ps"
  set mid_$side = "$&mid_pct"
end

* the worse end of each
let range_worst = $range_corner
if $range_other lt range_worst
  let range_worst = $range_other
end
let step_worst = $step_max_corner
if $step_max_other gt step_worst
  let step_worst = $step_max_other
end
set range = "$&range_worst"
set step_max = "$&step_worst"

* trim 45 and 55 % inputs at the corner by a binary search on the CK duty itself, then read the
* same code at the other end of the temperature range. Every reset brings back the corner's own
* temperature.
set held_worst = 0
foreach input 45 55
  alterparam duty_in = $input
  reset
  set code = 0
  foreach step 64 32 16 8 4 2 1 0
    let next = $code + $step
    set trial = "$&next"
    let level6 = $supply*(floor(next/64) - 2*floor(next/128))
    let level5 = $supply*(floor(next/32) - 2*floor(next/64))
    let level4 = $supply*(floor(next/16) - 2*floor(next/32))
    let level3 = $supply*(floor(next/8) - 2*floor(next/16))
    let level2 = $supply*(floor(next/4) - 2*floor(next/8))
    let level1 = $supply*(floor(next/2) - 2*floor(next/4))
    let level0 = $supply*(next - 2*floor(next/2))
    alter vt6 dc = $&level6
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    tran 10p 5n 0 10p
    meas tran t_up when v(ck)=$half rise=1 td=2.5n
    meas tran t_down when v(ck)=$half fall=1 td=$&t_up
    let duty = (t_down - t_up)/period*100
    if $step = 0
      set trimmed_$input = "$&duty"
    else
      if duty lt 50
        set code = $trial
      end
    end
  end
  set code_$input = $code

  option temp=$other_temp
  tran 10p 5n 0 10p

  * CK edges are counted before any measure, so that a clock that stops at the held temperature
  * fails no measure. It counts as 50 % off.
  let ck_high = v(ck) gt $half
  let last1 = length(ck_high) - 1
  let last2 = length(ck_high) - 2
  let rising = (ck_high[1,$&last1] gt ck_high[0,$&last2])*(time[1,$&last1] gt 2.5e-9)
  let rises = mean(rising)*length(rising)
  let held_ok = rises ge 2
  let duty_held = 0
  if held_ok
    meas tran t_held_up when v(ck)=$half rise=1 td=2.5n
    meas tran t_held_down when v(ck)=$half fall=1 td=$&t_held_up
    let duty_held = (t_held_down - t_held_up)/period*100
  end
  let error_held = held_ok*abs(duty_held - 50) + (1 - held_ok)*50
  let held_temp_c = v(temp)[0]
  set held_$input = "$&duty_held"
  let worst = max($held_worst, error_held)
  set held_worst = "$&worst"
  set held_at = "$&held_temp_c"
end

echo "trim_range_ps = $range"
echo "trim_step_ps = $step_max"
echo "trim_range_corner_ps = $range_corner"
echo "trim_range_other_ps = $range_other"
echo "trim_step_corner_ps = $step_max_corner"
echo "trim_step_other_ps = $step_max_other"
echo "trim_step_min_ps = $step_min_corner"
echo "trim_step_min_other_ps = $step_min_other"
echo "trim_inl_ps = $inl_corner"
echo "trim_inl_other_ps = $inl_other"
echo "duty_mid_pct = $mid_corner"
echo "duty_mid_other_pct = $mid_other"
echo "trim_power_mw = $trim_power"
echo "trim_code_45 = $code_45"
echo "trim_code_55 = $code_55"
echo "duty_trimmed_45_pct = $trimmed_45"
echo "duty_trimmed_55_pct = $trimmed_55"
echo "held_temp_c = $held_at"
echo "duty_held_45_pct = $held_45"
echo "duty_held_55_pct = $held_55"
echo "duty_err_held_pct = $held_worst"
.endc
.end
