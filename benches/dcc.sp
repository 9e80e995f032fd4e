duty corrector closed on its own search

.include $ROOT/cells/dcc.sp

.param duty_in=50
.param period=1.25n
.param edge=30p
.param start=64
.param wait=6
.func bit(n) {vdd*(floor(start/2**n) - 2*floor(start/2**(n+1)))}

vdd vdd 0 {vdd}
vq q 0 pulse(0 {vdd} 0 {edge} {edge} {duty_in/100*period-edge} {period})
rq q in 50
* stands in for the bias cell's IDCC sink
iidcc ib 0 10u

* trim code and chopper from the logic
vt6 t6d 0 {bit(6)}
vt5 t5d 0 {bit(5)}
vt4 t4d 0 {bit(4)}
vt3 t3d 0 {bit(3)}
vt2 t2d 0 {bit(2)}
vt1 t1d 0 {bit(1)}
vt0 t0d 0 {bit(0)}
vchop chopd 0 0
rt6 t6d t6 1k
rt5 t5d t5 1k
rt4 t4d t4 1k
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k
rchop chopd chop 1k

* comparator clock, a sixth of CK, gated to one pulse a decision
vclk clkd 0 pulse(0 {vdd} {5.1n+wait*6*period} {edge} {edge} 3.7n {(wait+1)*6*period})
rclk clkd clk 50

xdcc vdd 0 in t6 t5 t4 t3 t2 t1 t0 ib clk chop ck ckb d dcc
* clock tree input and logic input
ctree ck 0 100f
ctreeb ckb 0 100f
cd d 0 2f

* integrators start near their settled values
.ic v(xdcc.xdet.mp)={vdd*duty_in/100} v(xdcc.vp)={vdd*duty_in/100}
+ v(xdcc.xdet.mn)={vdd*(1-duty_in/100)} v(xdcc.vn)={vdd*(1-duty_in/100)}

.control
* the comparator is read 3 ns after each CLK rising edge
* a stop on time equal to a value can be stepped over, so each stop is on time past it
* wait is the deck's .param wait, in CLK cycles
let cycle = 7.5e-9
let wait = 6
let t_read = 8.1e-9 + wait*cycle
let t_end = t_read + 13*(wait + 1)*cycle + 5e-9
stop when time gt $&t_read
tran 10p $&t_end 0 20p

let high = v(vdd)[0]
let half = high/2
meas tran t_raw_up when v(ck)=$&half rise=1 td=4n
meas tran t_raw_down when v(ck)=$&half fall=1 td=$&t_raw_up
let duty_raw_pct = (t_raw_down - t_raw_up)/1.25e-9*100

* one search at each CHOP state, then the mean code cancels the comparator offset
let found = vector(2)
let pass = 0
while pass le 1
  let code = 0
  let step = 64
  while step ge 1
    let trial = code + step
    let sample = v(d)[length(v(d))-1] gt half

* a high CK duty sets D, and CHOP inverts D
    let duty_high = sample*(1 - pass) + (1 - sample)*pass
    if duty_high eq 0
      let code = trial
    end
    echo "chop $&pass decision $&step: trial $&trial duty high $&duty_high, code $&code"

    let step = step/2
    let next = code + step*(step ge 1)
    if step lt 1
      let found[pass] = code
      let pass = pass + 1
      let next = 64
      if pass eq 1
        alter vchop dc = $&high
      end
      if pass eq 2
        let next = floor((found[0] + found[1] + 1)/2)
      end
    end
    let level6 = high*(floor(next/64) - 2*floor(next/128))
    let level5 = high*(floor(next/32) - 2*floor(next/64))
    let level4 = high*(floor(next/16) - 2*floor(next/32))
    let level3 = high*(floor(next/8) - 2*floor(next/16))
    let level2 = high*(floor(next/4) - 2*floor(next/8))
    let level1 = high*(floor(next/2) - 2*floor(next/4))
    let level0 = high*(next - 2*floor(next/2))
    alter vt6 dc = $&level6
    alter vt5 dc = $&level5
    alter vt4 dc = $&level4
    alter vt3 dc = $&level3
    alter vt2 dc = $&level2
    alter vt1 dc = $&level1
    alter vt0 dc = $&level0
    delete all
    if pass le 1
      let t_read = t_read + (wait + 1)*cycle
      stop when time gt $&t_read
    end
    resume
  end
end
let code = next

* final code settles for a few CK cycles before its duty is read
let t_final = t_end - 2.5*1.25e-9
meas tran t_up when v(ck)=$&half rise=1 td=$&t_final
meas tran t_down when v(ck)=$&half fall=1 td=$&t_up
meas tran supply avg i(vdd) from=$&t_read to=$&t_end
let duty_pct = (t_down - t_up)/1.25e-9*100
let duty_err_pct = abs(duty_pct - 50)
let power_mw = -supply*high*1e3
echo "trim_code = $&code"
echo "duty_pct = $&duty_pct"
echo "duty_err_pct = $&duty_err_pct"
echo "duty_raw_pct = $&duty_raw_pct"
echo "dcc_power_mw = $&power_mw"
.endc
.end
