duty corrector trimmed by the logic's search

.include $ROOT/cells/dcc.sp

.param period=1.25n
.param cycle=7.5n
.param decision=22.5n
.param lead=8.75n
.param edge=30p
.param code=64
.func bit(n) {vdd*(floor(code/2**n) - 2*floor(code/2**(n+1)))}
.csparam period={period}
.csparam decision={decision}
.csparam lead={lead}

vdd vdd 0 {vdd}

* div4 Q through its output inverter, crossing VDD/2 at duty_in, about 50 ps edges into its load
bq q 0 v={vdd/2*(1 + tanh((sin(2*pi*time/period) - cos(pi*duty_in/100))/0.07))}
rq q in 1k
* div47 input and wire, estimated
cdiv in 0 20f

* bias cell for the starving current, pump and vco sinks returned to the supply
xbias vdd 0 vdd vdd vdd idcc vbp4 bias

* trim code and chopper from the logic
vt6 t6d 0 {bit(6)}
vt5 t5d 0 {bit(5)}
vt4 t4d 0 {bit(4)}
vt3 t3d 0 {bit(3)}
vt2 t2d 0 {bit(2)}
vt1 t1d 0 {bit(1)}
vt0 t0d 0 {bit(0)}
rt6 t6d t6 1k
rt5 t5d t5 1k
rt4 t4d t4 1k
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k

* one comparator clock a decision, every third reference cycle, and CHOP inverted between decisions
* the first sample comes after 8.75 ns of code 64 rather than a whole decision. From the .ic
* state its D has more than 100 mV of margin at 45 and 55 %, and at 50 % either answer ends
* within a code of the balance. lead stays a whole number of CK periods, so the detector's
* ripple is sampled at the same point as in every later decision.
vclk clkd 0 pulse(0 {vdd} {lead} {edge} {edge} {cycle/2-edge} {decision})
rclk clkd clk 1k
vchop chopd 0 pulse(0 {vdd} {lead+cycle/2+1n} 100p 100p {decision-100p} {2*decision})
rchop chopd chop 1k

xdcc vdd 0 in t6 t5 t4 t3 t2 t1 t0 idcc clk chop ck ckb d dcc

* clock tree and logic inputs
ctree ck 0 100f
ctreeb ckb 0 100f
cd d 0 2f

* integrators start at the input duty, which code 64 passes nearly unchanged
.ic v(xdcc.xdet.mp)={vdd*duty_in/100} v(xdcc.xdet.lp)={vdd*duty_in/100} v(xdcc.vp)={vdd*duty_in/100}
+ v(xdcc.xdet.mn)={vdd*(1-duty_in/100)} v(xdcc.xdet.ln)={vdd*(1-duty_in/100)} v(xdcc.vn)={vdd*(1-duty_in/100)}

.control
let t_read = lead + 3.7e-9
let t_end = t_read + 6*decision + 4*period
stop when time gt $&t_read

* 25 ps and reltol 2e-3 read the duty within 0.07 % of a 5 ps run at a quarter of the cost
option reltol=2e-3
tran 25p $&t_end 0 25p

let high = v(vdd)[0]
let half = high/2
let t_raw = lead - period
meas tran t_raw_up when v(ck)=$&half rise=1 td=$&t_raw
meas tran t_raw_down when v(ck)=$&half fall=1 td=$&t_raw_up
let duty_raw_pct = (t_raw_down - t_raw_up)/period*100

* search, as the logic runs it
* each decision sets one trial code, samples the comparator once, 18.75 ns later, and reads D
* before CLK falls. CHOP is low for the first decision and inverted for each one after, and D
* is inverted while CHOP is high, so that D high always means a CK duty above 50 %. That
* clears the trial bit; D low keeps it.
let code = 0
let step = 64
let chop_state = 0
while step ge 1
  let trial = code + step
  meas tran d_read find v(d) at=$&t_read
  let above = (d_read gt half)*(1 - chop_state) + (d_read lt half)*chop_state
  if above eq 0
    let code = trial
  end
  echo "decision $&step: trial $&trial chop $&chop_state above $&above code $&code"
  let step = floor(step/2)
  let chop_state = 1 - chop_state

  let next = code + step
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

* a stop condition stays true once met, so the old one is deleted before the next is set
  delete all
  if step ge 1
    let t_read = t_read + decision
    stop when time gt $&t_read
  else
    let t_final = t_read + 2*period
  end
  resume
end

meas tran t_up when v(ck)=$&half rise=1 td=$&t_final
meas tran t_down when v(ck)=$&half fall=1 td=$&t_up
let duty_pct = (t_down - t_up)/period*100
let duty_err_pct = abs(duty_pct - 50)
echo "trim_code = $&code"
echo "duty_pct = $&duty_pct"
echo "duty_err_pct = $&duty_err_pct"
echo "duty_raw_pct = $&duty_raw_pct"
.endc
.end
