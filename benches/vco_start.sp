vco start-up from the disabled bias at both temperature ends, without a kick

.param ten=20n

* supplies and controls
vdd vdd 0 {vdd}
* VTUNE through the loop filter's shunt capacitor, as the pump's preset drives it
vtune vtsrc 0 {vdd/2}
rtune vtsrc vtune 1k
ctune vtune 0 7p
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

* keep the 6.25 ps step. At 12.5 ps with a loose trtol the core's own charges cut the step on
* part of every cycle, so the 24-period windows scattered by 3e-5 to 4.5e-5 rms at ff and 125 C
* against the 1e-4 rule, and the ss -40 C onset aborted with a time step too small on vtune.
.option method=trap

.control
set num_threads=1
let tedge = 20e-9
* the bypass releases 1.0 to 1.8 us after the edge, and the run ends 20 ns after it
let tstop = 2e-6
let tfirst = tedge + 40e-9
let nmax = ceil((tstop - tfirst)/10e-9) + 2
let threshold = @vdd[dc]/2
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let startns = vector(2)
let fghz = vector(2)
let runns = vector(2)
let relns = vector(2)
let stepmhz = vector(2)
let offmv = vector(2)

let j = 0
while j < 2
  let tj = temps[j]
  option temp = $&tj

  * 24-period windows every 10 ns, from the first check on
  let fhist = vector(nmax)*0
  let n = 0
  let tcheck = tfirst
  * delete all also drops a save, so the saves follow it
  delete all
  save v(clk) v(xvco.bypb) v(xvco.vg) v(xvco.td)
  stop when time > $&tcheck
  tran 6.25p $&tstop
  let done = 0
  let aborted = 0
  let tprev = 0
  while done = 0
    let tnow = time[length(time) - 1]
    let topen = tnow - 9e-9
    let ta = 0
    let tb = 1
    * A crossing in the time step just after td comes out a few ps early, so every window
    * starts at the second rising edge after its opening. A measure keeps seven digits, which
    * past 1 us is 1 ps of every edge time, so the window's length is measured on its own.
    meas tran ta when v(clk)=$&threshold rise=2 td=$&topen > /dev/null
    meas tran tb when v(clk)=$&threshold rise=26 td=$&topen > /dev/null
    meas tran tw trig v(clk) val=$&threshold rise=2 td=$&topen targ v(clk) val=$&threshold rise=26 td=$&topen > /dev/null

    * a window must open on a running clock, or a late start or a stale measure reads as settled
    let fnow = 0
    if ta > topen
      if ta < topen + 1e-9
        if tb < tnow
          let fnow = 24/tw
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
      let aborted = 1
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

  * Once settled, the run goes on to 20 ns after the release without the checks. It still stops
  * every 10 ns, because one long resume aborted at ss with a time step too small on vtune.
  let trel = 0
  meas tran trel when v(xvco.bypb)=$&threshold rise=1 > /dev/null
  let going = settled
  let tprev = 0
  while going = 1
    let tnow = time[length(time) - 1]
    if trel = 0
      meas tran trel when v(xvco.bypb)=$&threshold rise=1 > /dev/null
    end
    let tend = tstop
    if trel > 0
      let tend = trel + 20e-9
    end
    if tnow > tend - 1e-12
      let going = 0
    end
    if tnow < tprev + 1e-12
      let going = 0
    end
    let tprev = tnow
    if going = 1
      delete all
      let tcheck = tnow + 10e-9
      if tcheck > tend
        let tcheck = tend
      end
      stop when time > $&tcheck
      resume
    end
  end
  let tnow = time[length(time) - 1]

  * final frequency from the last 24 periods, and only after the release, which an aborted run never reaches
  let ffinal = 0
  if aborted = 0
    if trel > 0
      if tnow > trel + 19e-9
        let topen = tnow - 9e-9
        let ta = 0
        let tb = 1
        meas tran ta when v(clk)=$&threshold rise=2 td=$&topen > /dev/null
        meas tran tb when v(clk)=$&threshold rise=26 td=$&topen > /dev/null
        meas tran tw trig v(clk) val=$&threshold rise=2 td=$&topen targ v(clk) val=$&threshold rise=26 td=$&topen > /dev/null
        if ta > topen
          if ta < topen + 1e-9
            if tb < tnow
              let ffinal = 24/tw
            end
          end
        end
      end
    end
  end
  if settled = 0
    let ffinal = 0
  end

  * step at the release, 24-period windows ending before it and opening 10 ns after it
  let fbefore = 0
  let fafter = 0
  if trel > 0
    let topen = trel - 9e-9
    let ta = 0
    let tb = 1
    meas tran ta when v(clk)=$&threshold rise=2 td=$&topen > /dev/null
    meas tran tb when v(clk)=$&threshold rise=26 td=$&topen > /dev/null
    meas tran tw trig v(clk) val=$&threshold rise=2 td=$&topen targ v(clk) val=$&threshold rise=26 td=$&topen > /dev/null
    if ta > topen
      if ta < topen + 1e-9
        if tb < trel
          let fbefore = 24/tw
        end
      end
    end
    let topen = trel + 10e-9
    let ta = 0
    let tb = 1
    meas tran ta when v(clk)=$&threshold rise=2 td=$&topen > /dev/null
    meas tran tb when v(clk)=$&threshold rise=26 td=$&topen > /dev/null
    meas tran tw trig v(clk) val=$&threshold rise=2 td=$&topen targ v(clk) val=$&threshold rise=26 td=$&topen > /dev/null
    if ta > topen
      if ta < topen + 1e-9
        if tb < tnow
          let fafter = 24/tw
        end
      end
    end
  end
  let relns[j] = 1e6
  let stepmhz[j] = 1e6
  if fbefore > 1e9
    if fafter > 1e9
      let relns[j] = (trel - tedge)*1e9
      let stepmhz[j] = (fafter - fbefore)/1e6
    end
  end

  * tail gate less its diode over 30 ns that end 30 ns before the release, where the bypass still holds
  let offmv[j] = 1e6
  if trel > tedge + 60e-9
    let toff = trel - 60e-9
    let toff_end = trel - 30e-9
    let gate_offset = v(xvco.vg) - v(xvco.td)
    meas tran vgoff avg gate_offset from=$&toff to=$&toff_end
    let offmv[j] = vgoff*1e3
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
      meas tran tw trig v(clk) val=$&threshold rise=2 td=$&ts targ v(clk) val=$&threshold rise=8 td=$&ts > /dev/null
      if ta > ts
        if tb > ta
          let fwin = 6/tw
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

* release figures, the later release and the larger step with its sign
let release_ns = relns[0]
if relns[1] > release_ns
  let release_ns = relns[1]
end
let release_step_mhz = stepmhz[0]
if abs(stepmhz[1]) > abs(release_step_mhz)
  let release_step_mhz = stepmhz[1]
end
let cold_rel_ns = relns[0]
let hot_rel_ns = relns[1]
let cold_step_mhz = stepmhz[0]
let hot_step_mhz = stepmhz[1]
let bypass_offset_mv = offmv[0]
if abs(offmv[1]) > abs(bypass_offset_mv)
  let bypass_offset_mv = offmv[1]
end
let cold_offset_mv = offmv[0]
let hot_offset_mv = offmv[1]
echo "vco_start_ns = $&vco_start_ns"
echo "start_cold_ns = $&cold_ns"
echo "start_hot_ns = $&hot_ns"
echo "fstart_cold_ghz = $&cold_ghz"
echo "fstart_hot_ghz = $&hot_ghz"
echo "run_cold_ns = $&cold_run_ns"
echo "run_hot_ns = $&hot_run_ns"
echo "release_ns = $&release_ns"
echo "release_cold_ns = $&cold_rel_ns"
echo "release_hot_ns = $&hot_rel_ns"
echo "release_step_mhz = $&release_step_mhz"
echo "release_step_cold_mhz = $&cold_step_mhz"
echo "release_step_hot_mhz = $&hot_step_mhz"
echo "bypass_offset_mv = $&bypass_offset_mv"
echo "bypass_offset_cold_mv = $&cold_offset_mv"
echo "bypass_offset_hot_mv = $&hot_offset_mv"
.endc

.end
