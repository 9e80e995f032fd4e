vco start-up from the disabled bias at both temperature ends, without a kick

.param ten=20n

* supplies and controls
vdd vdd 0 {vdd}
vtune vtune 0 {vdd/2}
vb3 b3 0 0
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* enable edge through 1 kohm, bias and vco together
ven ens 0 pulse(0 {vdd} {ten} 100p 100p 10u 20u)
ren ens en 1k

* pump and corrector sinks returned to vdd
xbias vdd 0 en vdd ibias vdd vbp4 bias

xvco vdd 0 en vtune b3 b2 b1 b0 ibias outp outn vco
xcoil outp outn 0 coil
xs2c vdd 0 outp outn clk s2c
cskew clk 0 12f
* est. gate load of the skew block input

* a 12.5 ps step and a loose trtol cut the cost but run the tank up to 0.6 % slow, which cancels because every window is compared with the same run's own settled frequency
* keep the 12.5 ps step, because 16 ps and longer abort with a time step too small as the oscillation builds up
.option method=trap trtol=25

.control
set num_threads=1
let tedge = 20e-9
let tstop = 1.5e-6
let threshold = @vdd[dc]/2
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let startns = vector(2)
let fghz = vector(2)
let runns = vector(2)

let j = 0
while j < 2
  let tj = temps[j]
  option temp = $&tj

  * run in 10 ns steps until two windows 10 ns apart agree to 0.01 %
  let tcheck = tedge + 40e-9
  * delete all also drops a save, so clk is saved again after it
  delete all
  save v(clk)
  stop when time > $&tcheck
  tran 12.5p $&tstop
  let done = 0
  let tprev = 0
  while done = 0
    let tnow = time[length(time) - 1]
    let tlate = tnow - 2.5e-9
    let tearly = tnow - 12.5e-9
    let ta = 0
    let tb = 1
    let tc = 0
    let td = 1
    meas tran ta when v(clk)=$&threshold rise=1 td=$&tlate > /dev/null
    meas tran tb when v(clk)=$&threshold rise=7 td=$&tlate > /dev/null
    meas tran tc when v(clk)=$&threshold rise=1 td=$&tearly > /dev/null
    meas tran td when v(clk)=$&threshold rise=7 td=$&tearly > /dev/null
    let flate = 6/(tb - ta)
    let fearly = 6/(td - tc)

    * both windows must open on a running clock, or a late start or a stale measure reads as settled
    let running = 0
    if ta > tlate
      if ta < tlate + 1e-9
        if tc > tearly
          if tc < tearly + 1e-9
            if tb < tnow
              let running = 1
            end
          end
        end
      end
    end
    * an aborted transient does not resume, so a run whose time stands still ends here with no final frequency
    if tnow < tprev + 1e-12
      let done = 1
    end
    let tprev = tnow
    if tnow > tstop - 1e-9
      let done = 1
    else
      if running = 1
        if abs(flate/fearly - 1) < 1e-4
          let done = 1
        end
      end
    end
    if done = 0
      delete all
      let tcheck = tnow + 10e-9
      stop when time > $&tcheck
      resume
    end
  end

  * final frequency over the last 24 periods
  let tfinal = tnow - 9e-9
  let tfa = 0
  let tfb = 1
  meas tran tfa when v(clk)=$&threshold rise=1 td=$&tfinal > /dev/null
  meas tran tfb when v(clk)=$&threshold rise=25 td=$&tfinal > /dev/null
  let ffinal = 24/(tfb - tfa)
  if tfa < tfinal
    let ffinal = 0
  end
  if tfb > tnow
    let ffinal = 0
  end

  * six-period windows, every 2 ns from the edge
  let nwin = floor((tnow - 3e-9 - tedge)/2e-9)
  let fwin = vector(nwin)*0
  let tsettle = tnow
  let k = 0
  while k < nwin
    let ts = tedge + 2e-9*k
    let ta = 0
    let tb = 0
    meas tran ta when v(clk)=$&threshold rise=1 td=$&ts > /dev/null
    meas tran tb when v(clk)=$&threshold rise=7 td=$&ts > /dev/null
    if ta > ts
      if tb > ta
        let fwin[k] = 6/(tb - ta)
      end
    end
    let k = k + 1
  end

  * last window that misses 0.1 %
  let k = nwin - 1
  let found = 0
  while k >= 0
    if found = 0
      if abs(fwin[k]/ffinal - 1) > 1e-3
        let tsettle = tedge + 2e-9*(k + 1) + 6/ffinal
        let found = 1
      end
    end
    let k = k - 1
  end
  let startns[j] = (tsettle - tedge)*1e9
  if ffinal < 1e9
    let startns[j] = 1e6
  end
  let fghz[j] = ffinal/1e9
  let runns[j] = tnow*1e9
  destroy all
  let j = j + 1
end

let vco_start_ns = startns[0]
if startns[1] > vco_start_ns
  let vco_start_ns = startns[1]
end
let cold_ns = startns[0]
let hot_ns = startns[1]
let cold_ghz = fghz[0]
let hot_ghz = fghz[1]
let cold_run_ns = runns[0]
let hot_run_ns = runns[1]
echo "vco_start_ns = $&vco_start_ns"
echo "start_cold_ns = $&cold_ns"
echo "start_hot_ns = $&hot_ns"
echo "fstart_cold_ghz = $&cold_ghz"
echo "fstart_hot_ghz = $&hot_ghz"
echo "run_cold_ns = $&cold_run_ns"
echo "run_hot_ns = $&hot_run_ns"
.endc

.end
