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
* a cell whose start-up bypass releases at a set time needs its first check after the release
let tfirst = tedge + 40e-9
let nmax = ceil((tstop - tfirst)/10e-9) + 2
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

  * 24-period windows every 10 ns, from the first check on
  let fhist = vector(nmax)*0
  let n = 0
  let tcheck = tfirst
  * delete all also drops a save, so clk is saved again after it
  delete all
  save v(clk)
  stop when time > $&tcheck
  tran 12.5p $&tstop
  let done = 0
  let tprev = 0
  while done = 0
    let tnow = time[length(time) - 1]
    let topen = tnow - 9e-9
    let ta = 0
    let tb = 1
    * A crossing in the time step just after td comes out a few ps early, so every window
    * starts at the second rising edge after its opening.
    meas tran ta when v(clk)=$&threshold rise=2 td=$&topen > /dev/null
    meas tran tb when v(clk)=$&threshold rise=26 td=$&topen > /dev/null

    * a window must open on a running clock, or a late start or a stale measure reads as settled
    let fnow = 0
    if ta > topen
      if ta < topen + 1e-9
        if tb < tnow
          let fnow = 24/(tb - ta)
        end
      end
    end
    if n < nmax
      let fhist[n] = fnow
      let n = n + 1
    end

    * The overshoot after the onset lasts tens of ns, so every window over the last span must
    * agree, and the span grows with the run to catch a slow approach.
    let span = 60e-9
    if (tnow - tedge)/8 > span
      let span = (tnow - tedge)/8
    end
    let m = ceil(span/10e-9) + 1
    let settled = 0
    if n >= m
      let fmax = 0
      let fmin = 1e12
      let k = n - m
      while k < n
        if fhist[k] > fmax
          let fmax = fhist[k]
        end
        if fhist[k] < fmin
          let fmin = fhist[k]
        end
        let k = k + 1
      end
      if fmin > 1e9
        if fmax/fmin - 1 < 1e-4
          let settled = 1
        end
      end
    end

    * an aborted transient does not resume, so a run whose time stands still ends here with no final frequency
    if tnow < tprev + 1e-12
      let done = 1
      let settled = 0
    end
    let tprev = tnow
    if tnow > tstop - 1e-9
      let done = 1
    end
    if settled = 1
      let done = 1
    end
    if done = 0
      delete all
      let tcheck = tnow + 10e-9
      stop when time > $&tcheck
      resume
    end
  end
  * a run that ends unsettled has no final frequency
  let ffinal = fnow
  if settled = 0
    let ffinal = 0
  end

  * last six-period window from the edge that misses 0.1 %, searched backwards
  let tsettle = tnow
  let k = floor((tnow - 3e-9 - tedge)/2e-9) - 1
  let found = 0
  if ffinal < 1e9
    let found = 1
  end
  while found = 0
    if k < 0
      let found = 1
    else
      let ts = tedge + 2e-9*k
      let fwin = 0
      let ta = 0
      let tb = 0
      meas tran ta when v(clk)=$&threshold rise=2 td=$&ts > /dev/null
      meas tran tb when v(clk)=$&threshold rise=8 td=$&ts > /dev/null
      if ta > ts
        if tb > ta
          let fwin = 6/(tb - ta)
        end
      end
      if abs(fwin/ffinal - 1) > 1e-3
        let tsettle = tedge + 2e-9*(k + 1) + 7/ffinal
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
