vco bench: band sweep, overlap and tuning margin

* supplies and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 0.3
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* bias, pump and corrector sinks returned to vdd
xbias vdd 0 en vdd ibias vdd vbp4 bias

xvco vdd 0 en vtune b3 b2 b1 b0 ibias outp outn vco
xcoil outp outn 0 coil
xs2c vdd 0 outp outn clk s2c
cskew clk 0 12f
* est. gate load of the skew block input

* start-up kick
ikick outn outp pulse(0 5m 0 10p 10p 40p 1)

.option method=trap

.control
set num_threads=1
let vlow = 0.3
let vhigh = @vdd[dc] - 0.3
let vmid = (vlow + vhigh)/2
let tcorner = $temp
let fcentre = 3.192
let fspreadlow = 3.184
let fspreadhigh = 3.200
let amp = 0
let vcm = 0
let power = 0
let centre = 0
let step = 0
let margin = 1e9
let ncand = 0
let ndrift = 0
let nmid = 0

* job list
let jband = vector(64)*0
let jvt = vector(64)*0
let jtemp = vector(64)*0
let jf = vector(64)*0
let flow = vector(16)*0
let fhigh = vector(16)*0
let n = 0
let b = 0
while b < 16
  let jband[n] = b
  let jvt[n] = vlow
  let jtemp[n] = tcorner
  let jband[n+1] = b
  let jvt[n+1] = vhigh
  let jtemp[n+1] = tcorner
  let n = n + 2
  let b = b + 1
end

echo "# band temp vtune f_ghz" > vco_points.txt
let stage = 0
let i = 0
while i < n
  let b = jband[i]
  let bit3 = floor(b/8)
  let bit2 = floor((b - 8*bit3)/4)
  let bit1 = floor((b - 8*bit3 - 4*bit2)/2)
  let bit0 = b - 8*bit3 - 4*bit2 - 2*bit1
  let v3 = bit3*@vdd[dc]
  let v2 = bit2*@vdd[dc]
  let v1 = bit1*@vdd[dc]
  let v0 = bit0*@vdd[dc]
  let vt = jvt[i]
  let tc = jtemp[i]
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vtune dc = $&vt
  option temp = $&tc
  tran 3.125p 3.8n
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 td=1.2n rise=1 > /dev/null
  meas tran tb when vd=0 td=1.2n rise=7 > /dev/null
  let f = 6/(tb - ta)/1e9
  let jf[i] = f
  echo "$&b $&tc $&vt $&f" >> vco_points.txt

  * tank amplitude and power at the nominal run
  if stage = 1
    if b = centre
      if tc = tcorner
        meas tran ampm max vd from=2n to=3.8n > /dev/null
        meas tran vcmm avg v(outp) from=2n to=3.8n > /dev/null
        meas tran iddm avg i(vdd) from=2n to=3.8n > /dev/null
        let amp = ampm
        let vcm = vcmm
        let power = -iddm*@vdd[dc]*1e3
      end
    end
  end
  destroy all
  let i = i + 1

  * band centre for 3.192 GHz, read at mid-window
  if i = n
    if stage = 0
      let b = 0
      while b < 16
        let flow[b] = jf[2*b]
        let fhigh[b] = jf[2*b+1]
        let b = b + 1
      end
      let centre = 0
      let dbest = 1e9
      let b = 0
      while b < 16
        let d = abs((flow[b] + fhigh[b])/2 - fcentre)
        if d < dbest
          let dbest = d
          let centre = b
        end
        let b = b + 1
      end
      if centre < 1
        let centre = 1
      end
      if centre > 14
        let centre = 14
      end
      let jband[n] = centre - 1
      let jband[n+1] = centre
      let jband[n+2] = centre + 1
      let jvt[n] = vmid
      let jvt[n+1] = vmid
      let jvt[n+2] = vmid
      let jtemp[n] = tcorner
      let jtemp[n+1] = tcorner
      let jtemp[n+2] = tcorner
      let nmid = n
      let n = n + 3
      let stage = 1
    else
      if stage = 1

        * bands the search can choose, then the same bands at -40 and 125 C
        let fmid0 = jf[nmid]
        let fmid1 = jf[nmid+1]
        let fmid2 = jf[nmid+2]
        let step = (fmid0 - fmid2)/2
        let tol = 0.75*step
        let ncand = 0
        let cand = vector(3)*0
        let k = 0
        while k < 3
          if abs(jf[nmid+k] - fcentre) <= tol
            let cand[ncand] = centre - 1 + k
            let ncand = ncand + 1
          end
          let k = k + 1
        end
        let margin = 1e9
        let k = 0
        while k < ncand
          let cb = cand[k]
          let m = fspreadlow - flow[cb]
          if fhigh[cb] - fspreadhigh < m
            let m = fhigh[cb] - fspreadhigh
          end
          if m < margin
            let margin = m
          end
          if tcorner > -40
            let jband[n] = cb
            let jvt[n] = vlow
            let jtemp[n] = -40
            let jband[n+1] = cb
            let jvt[n+1] = vhigh
            let jtemp[n+1] = -40
            let n = n + 2
          end
          if tcorner < 125
            let jband[n] = cb
            let jvt[n] = vlow
            let jtemp[n] = 125
            let jband[n+1] = cb
            let jvt[n+1] = vhigh
            let jtemp[n+1] = 125
            let n = n + 2
          end
          let k = k + 1
        end
        let ndrift = nmid + 3
        let stage = 2
      end
    end
  end
end

* figures
let fmin = flow[15]
let fmax = fhigh[0]
let overlap = 1e9
let b = 0
while b < 16
  if flow[b] < fmin
    let fmin = flow[b]
  end
  if fhigh[b] > fmax
    let fmax = fhigh[b]
  end
  if b < 15
    let o = fhigh[b+1] - flow[b]
    if o < overlap
      let overlap = o
    end
  end
  let b = b + 1
end
let k = ndrift
while k < n
  if jvt[k] < vmid
    let m = fspreadlow - jf[k]
  else
    let m = jf[k] - fspreadhigh
  end
  if m < margin
    let margin = m
  end
  let k = k + 1
end
if ncand = 0
  let margin = -1e3
end
let overlap_mhz = overlap*1e3
let tune_margin_mhz = margin*1e3
let kvco = (fhigh[centre] - flow[centre])/(vhigh - vlow)*1e3
let step_mhz = step*1e3
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap_mhz"
echo "tune_margin_mhz = $&tune_margin_mhz"
echo "centre_band = $&centre"
echo "band_step_mhz = $&step_mhz"
echo "kvco_mhz_per_v = $&kvco"
echo "tank_amp_diff_v = $&amp"
echo "tank_cm_v = $&vcm"
echo "vco_power_mw = $&power"
.endc

.end
