vco bench: band sweep, overlap, tuning margin, pushing and tail headroom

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
let vnom = @vdd[dc]
let vlow = 0.3
let vhigh = vnom - 0.3
let vmid = (vlow + vhigh)/2
let tcorner = $temp
let fcentre = 3.192
let flock = 3.200
let fspreadlow = 3.184
let fspreadhigh = 3.200
let amp = 0
let vcm = 0
let power = 0
let tailmargin = -1e3
let vsdtail = 0
let vdsattail = 0
let centre = 0
let step = 0
let margin = 1e9
let ncand = 0
let nmid = 0
let npush = 0

* job list: kind 0 band ends, 1 mid-window, 2 pushing, 3 temperature drift, 4 supply drift
let jband = vector(80)*0
let jvt = vector(80)*0
let jtemp = vector(80)*0
let jsupply = vector(80)*0 + 1
let jkind = vector(80)*0
let jcand = vector(80)*0
let jf = vector(80)*0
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

save all @n.xvco.xm2.nsg13_lv_pmos[vdss]
echo "# band temp vtune f_ghz" > vco_points.txt
let stage = 0
let i = 0
while i < n
  let b = jband[i]
  let bit3 = floor(b/8)
  let bit2 = floor((b - 8*bit3)/4)
  let bit1 = floor((b - 8*bit3 - 4*bit2)/2)
  let bit0 = b - 8*bit3 - 4*bit2 - 2*bit1
  let vs = jsupply[i]*vnom
  let v3 = bit3*vs
  let v2 = bit2*vs
  let v1 = bit1*vs
  let v0 = bit0*vs
  let vt = jvt[i]
  let tc = jtemp[i]
  alter vdd dc = $&vs
  alter ven dc = $&vs
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vtune dc = $&vt
  option temp = $&tc
  tran 6.25p 3.8n
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 td=1.2n rise=1 > /dev/null
  meas tran tb when vd=0 td=1.2n rise=7 > /dev/null
  let f = 6/(tb - ta)/1e9
  let jf[i] = f
  if jsupply[i] = 1
    echo "$&b $&tc $&vt $&f" >> vco_points.txt
  end

  * amplitude, power and tail headroom of the centre band at mid-window
  if jkind[i] = 1
    if b = centre
      meas tran ampm max vd from=2n to=3.8n > /dev/null
      meas tran vcmm avg v(outp) from=2n to=3.8n > /dev/null
      meas tran iddm avg i(vdd) from=2n to=3.8n > /dev/null
      meas tran tailm avg v(xvco.tail) from=2n to=3.8n > /dev/null
      meas tran vdsatm avg @n.xvco.xm2.nsg13_lv_pmos[vdss] from=2n to=3.8n > /dev/null
      let amp = ampm
      let vcm = vcmm
      let power = -iddm*vnom*1e3
      let vsdtail = vnom - tailm
      let vdsattail = vdsatm
      let tailmargin = (vsdtail - vdsattail)*1e3
    end
  end
  destroy all
  let i = i + 1

  * band centre for 3.192 GHz, read at mid-window, and its pushing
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
      let nmid = n
      let k = 0
      while k < 3
        let jband[n] = centre - 1 + k
        let jvt[n] = vmid
        let jtemp[n] = tcorner
        let jkind[n] = 1
        let n = n + 1
        let k = k + 1
      end
      let npush = n
      let jband[n] = centre
      let jvt[n] = vmid
      let jtemp[n] = tcorner
      let jsupply[n] = 0.95
      let jkind[n] = 2
      let jband[n+1] = centre
      let jvt[n+1] = vmid
      let jtemp[n+1] = tcorner
      let jsupply[n+1] = 1.05
      let jkind[n+1] = 2
      let n = n + 2
      let stage = 1
    else
      if stage = 1

        * bands the search can choose, then each at both temperature ends and both supply ends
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
        let k = 0
        while k < ncand
          let cb = cand[k]
          if tcorner > -40
            let jband[n] = cb
            let jvt[n] = vlow
            let jtemp[n] = -40
            let jband[n+1] = cb
            let jvt[n+1] = vhigh
            let jtemp[n+1] = -40
            let jkind[n] = 3
            let jkind[n+1] = 3
            let jcand[n] = k
            let jcand[n+1] = k
            let n = n + 2
          end
          if tcorner < 125
            let jband[n] = cb
            let jvt[n] = vlow
            let jtemp[n] = 125
            let jband[n+1] = cb
            let jvt[n+1] = vhigh
            let jtemp[n+1] = 125
            let jkind[n] = 3
            let jkind[n+1] = 3
            let jcand[n] = k
            let jcand[n+1] = k
            let n = n + 2
          end
          let s = 0
          while s < 2
            let jband[n] = cb
            let jvt[n] = vlow
            let jtemp[n] = tcorner
            let jsupply[n] = 0.95 + 0.1*s
            let jband[n+1] = cb
            let jvt[n+1] = vhigh
            let jtemp[n+1] = tcorner
            let jsupply[n+1] = 0.95 + 0.1*s
            let jkind[n] = 4
            let jkind[n+1] = 4
            let jcand[n] = k
            let jcand[n+1] = k
            let n = n + 2
            let s = s + 1
          end
          let k = k + 1
        end
        let stage = 2
      end
    end
  end
end
alter vdd dc = $&vnom
alter ven dc = $&vnom

* coverage and overlap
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

* tuning margin: worst temperature end, less the supply drift toward the spread
let mlow = vector(3)*0 + 1e9
let mhigh = vector(3)*0 + 1e9
let dlow = vector(3)*0
let dhigh = vector(3)*0
let k = 0
while k < ncand
  let cb = cand[k]
  let mlow[k] = fspreadlow - flow[cb]
  let mhigh[k] = fhigh[cb] - fspreadhigh
  let k = k + 1
end
let i = 0
while i < n
  let k = jcand[i]
  let cb = jband[i]
  if jkind[i] = 3
    if jvt[i] < vmid
      if fspreadlow - jf[i] < mlow[k]
        let mlow[k] = fspreadlow - jf[i]
      end
    else
      if jf[i] - fspreadhigh < mhigh[k]
        let mhigh[k] = jf[i] - fspreadhigh
      end
    end
  end
  if jkind[i] = 4
    if jvt[i] < vmid
      if jf[i] - flow[cb] > dlow[k]
        let dlow[k] = jf[i] - flow[cb]
      end
    else
      if fhigh[cb] - jf[i] > dhigh[k]
        let dhigh[k] = fhigh[cb] - jf[i]
      end
    end
  end
  let i = i + 1
end
let margin = 1e9
let k = 0
while k < ncand
  if mlow[k] - dlow[k] < margin
    let margin = mlow[k] - dlow[k]
  end
  if mhigh[k] - dhigh[k] < margin
    let margin = mhigh[k] - dhigh[k]
  end
  let k = k + 1
end
if ncand = 0
  let margin = -1e3
end

* pushing and gain of the centre band
let pushing = (jf[npush+1] - jf[npush])/(0.1*vnom)*1e3
let kvco = (fhigh[centre] - flow[centre])/(vhigh - vlow)*1e3

* gain at the 3.2 GHz lock point, from a parabola through the window ends and mid-window
let fa = flow[centre]
let fm = jf[nmid+1]
let fb = fhigh[centre]
let h = vmid - vlow
let c1 = (fb - fa)/(2*h)
let c2 = (fb - 2*fm + fa)/(2*h*h)
let x = 0
if abs(c2) > 1e-9
  let x = (-c1 + sqrt(c1*c1 + 4*c2*(flock - fm)))/(2*c2)
else
  let x = (flock - fm)/c1
end
let kvcolock = (c1 + 2*c2*x)*1e3
let vlock = vmid + x

let overlap_mhz = overlap*1e3
let tune_margin_mhz = margin*1e3
let step_mhz = step*1e3
let drift_supply_mhz = 0
let k = 0
while k < ncand
  if dlow[k]*1e3 > drift_supply_mhz
    let drift_supply_mhz = dlow[k]*1e3
  end
  if dhigh[k]*1e3 > drift_supply_mhz
    let drift_supply_mhz = dhigh[k]*1e3
  end
  let k = k + 1
end
let tail_vsd_mv = vsdtail*1e3
let tail_vdsat_mv = vdsattail*1e3
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_mhz = $&overlap_mhz"
echo "tune_margin_mhz = $&tune_margin_mhz"
echo "pushing_mhz_per_v = $&pushing"
echo "tail_margin_mv = $&tailmargin"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "supply_drift_mhz = $&drift_supply_mhz"
echo "centre_band = $&centre"
echo "band_step_mhz = $&step_mhz"
echo "kvco_mhz_per_v = $&kvco"
echo "kvco_lock_mhz_per_v = $&kvcolock"
echo "vtune_lock_v = $&vlock"
echo "tank_amp_diff_v = $&amp"
echo "tank_cm_v = $&vcm"
echo "vco_power_mw = $&power"
.endc

.end
