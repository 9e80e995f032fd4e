div4 bench: division range, start states, dropped cycles and clock skew

.param fin=3.2g amp=0.5 start315=0 start45=0
.param tdrop={13/fin}
.csparam vsupply={vdd}
* the loop bench reads only Q's delay, from the first run, and sets delay_only to skip the rest
.param delay_only=0
.csparam delays={delay_only}

* neighbours of the divide-by-four
* The drawn divider's own configuration lists it alone, so its neighbours come from their
* schematics here; where a configuration lists them, these copies give way to its own.
.include $ROOT/cells/s2c.sp
.include $ROOT/cells/skew.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/div23.sp
.include $ROOT/cells/dcc_trim.sp

* supplies, one each for skew and div4 to read their power
vdd vdd 0 {vdd}
vskew vdd_skew 0 {vdd}
vdiv vdd_div 0 {vdd}
ven en 0 {vdd}

* tank drive
* The sine is left out for three cycles from tdrop. The 200 ohm on each side is the tank's
* parallel resistance (Q times omega L of the 2 nH coil) split over its two ends.
btankp tankp 0 v = {vdd/2} + {amp}*sin({2*pi*fin}*time)*(1 - u(time - {tdrop})*u({tdrop + 3/fin} - time))
btankn tankn 0 v = {vdd/2} - {amp}*sin({2*pi*fin}*time)*(1 - u(time - {tdrop})*u({tdrop + 3/fin} - time))
rtankp tankp inp 200
rtankn tankn inn 200

xs2c vdd 0 inp inn in s2c
xskew vdd_skew 0 in clk clkb skew
xdiv vdd_div 0 clk clkb vbp q div4
* the pump and VCO sinks return to the supply here
xbias vdd 0 en vdd vdd idcc vbp bias

* next stages on Q
* Of div47 only the first 2/3 cell is placed, as Q drives its clock alone, and the second cell
* is its estimated clock load. The whole div47 added about 30 % to the run time for the same
* load on Q.
xfirst vdd 0 q 0 0 mo half div23
xtrim vdd 0 q vdd 0 0 0 0 0 0 idcc trimmed dcc_trim
* estimated: route from Q to both loads
cwire q 0 8f
* estimated: second 2/3 cell's clock
chalf half 0 10f
* estimated: pfd DIV input and the logic's input pin
cmo mo 0 8f
* estimated: ckbuf input
ctrimmed trimmed 0 12f

* the deck's temperature, read back to choose the other end of the range
btemp temp 0 v={temper}

* operating point hints
* Under its full load the deck's operating point failed at ss and -40 C, stuck on the s2c's
* self-biased input node, so both input nodes start from half the supply. With the divider's
* reference on the pump reference, the schematic's start states failed it again there, so the
* bias nodes start near their running values.
.nodeset v(xs2c.a)={vdd/2} v(xs2c.ad)={vdd/2}
.nodeset v(xbias.nb)=0.44 v(xbias.pb)={vdd-0.6} v(xbias.pz)=0.4 v(xbias.px)={vdd-0.5} v(vbp)={vdd-0.75}

* start state
* The sine's first half cycle holds CLK low, so the gates into P315 and P45 are shut and those
* two nodes are the counter's stored bits, while P180 and P270 are rewritten through their open
* gates. The four combinations of P315 and P45 therefore cover every state of the storage
* nodes, and start_phases counts the Q phases that they reach. The other nodes agree with them.
.ic v(xdiv.p315)={start315*vdd} v(xdiv.p135)={(1-start315)*vdd} v(xdiv.p180)={(1-start315)*vdd} v(xdiv.p0)={start315*vdd}
.ic v(xdiv.p45)={start45*vdd} v(xdiv.p225)={(1-start45)*vdd} v(xdiv.p270)={(1-start45)*vdd} v(xdiv.p90)={start45*vdd} v(xdiv.p90b)={(1-start45)*vdd}

.control
let vmid = vsupply/2
let fcentre = 3.2
let fstep = 0.2
let fbottom = 2.8
let ftop = 3.8
let flow = 3.0
let fhigh = 3.4
let tfine = 6.25e-12
let tcoarse = 12.5e-12
let seen = vector(4)*0
let tfirst = 0
let duty = 0
let skew = 0
let qdelay = 0
let pdiv = 0
let pskew = 0

* both ends of the temperature range
* The search runs at the corner's own temperature, then at the other end of the range (-40 C
* after a corner above 50 C, 125 C otherwise) at the same process and supply, and the worse
* end of each gives the figure. Every reset brings back the deck's own temperature, so the other
* end is set again after each one.
let ends = vector(4)
let dutyother = 0
let run = 0
let runs = 2 - delays
while run lt runs
  let fmin = fcentre
  let fmax = fcentre

  * search order
  * The centre runs first, then each end of the plan's range (2.8 and 3.8 GHz). An end that fails
  * is stepped back toward the centre by 0.2 GHz, which keeps both limits on the grid. The ring's
  * range is one interval, bounded by its speed at the top and by its storage nodes at the bottom,
  * so of the points inside a passing end only the specification's limits, 3.0 and 3.4 GHz, are
  * run, and either failing pulls its end back to the centre.
  let side = 0
  let f = fcentre
  while side lt 5
    let period = 1e-9/f
    let fhz = 1e9*f
    alterparam fin = $&fhz
    let state = 0
    let pass = 1
    while state lt 4
      let bit315 = floor(state/2)
      let bit45 = state - 2*bit315
      alterparam start315 = $&bit315
      alterparam start45 = $&bit45
      reset
      if run eq 1
        option temp = $other
      end
      let tstop = 25*period

      * Only the centre's first start state at the corner's own temperature gives timing figures,
      * so it alone runs at 50 steps a cycle. The others judge counts and duty from interpolated
      * crossings, and at twice the step Q's edges move by under 2 ps.
      let tmax = tcoarse
      if run eq 0 and side eq 0 and state eq 0
        let tmax = tfine
      end
      tran 1p $&tstop 0 $&tmax

      * Q crossings
      let vq = v(q)
      let high = vq gt vmid
      let last1 = length(high) - 1
      let last2 = length(high) - 2
      let now = high[1,$&last1]
      let before = high[0,$&last2]
      let tnow = time[1,$&last1]
      let tbefore = time[0,$&last2]
      let vnow = vq[1,$&last1]
      let vbefore = vq[0,$&last2]
      let rise = now gt before
      let fall = before gt now
      let slope = vnow - vbefore + (vnow eq vbefore)
      let tcross = tbefore + (tnow - tbefore)*(vmid - vbefore)/slope

      * edges and duty from the first Q edge after each settling time
      * Two Q periods follow the start and one follows the gap. A window must hold exactly
      * the edges of division by four, with edges of one kind 4 T apart.
      let window = 0
      while window lt 2
        let periods = 2 - window
        let tsettle = (2 + 16*window)*period
        let later = tnow gt tsettle
        let firstrise = vecmin(rise*later*tnow + (1 - rise*later))
        let firstfall = vecmin(fall*later*tnow + (1 - fall*later))
        let same = rise
        let other = fall
        let tedge = firstrise
        let highstart = 0
        if firstfall lt firstrise
          let same = fall
          let other = rise
          let tedge = firstfall
          let highstart = 1
        end
        let inside = (tnow gt tedge - period/2) and (tnow le tedge + (4*periods + 0.5)*period)
        let nsame = floor(mean(same*inside)*length(inside) + 0.5)
        let nother = floor(mean(other*inside)*length(inside) + 0.5)
        let tstart = vecmin(same*later*tcross + (1 - same*later))
        let span = (vecmax(same*inside*tcross) - tstart)/(periods*period)

        * high time over 4 T for each Q period, from the first crossing
        let wide = 4*periods*period
        let counted = (rise + fall)*(tcross ge tstart - 1e-15)*(tcross le tstart + wide)
        let highend = highstart + mean(rise*counted)*length(counted) - mean(fall*counted)*length(counted)
        let highspan = highend*(tstart + wide) - highstart*tstart + mean((fall - rise)*counted*tcross)*length(counted)
        let dutyw = highspan/wide
        if tedge gt tsettle + 2.5*period
          let pass = 0
        end
        if nsame ne periods + 1 or nother ne periods or span lt 3.5 or span gt 4.5
          let pass = 0
        end
        if dutyw lt 0.45 or dutyw gt 0.55
          let pass = 0
        end
        if window eq 0
          let dutya = dutyw
          let qedge = firstrise
        end
        let window = window + 1
      end

      * figures at the centre
      if run eq 1 and side eq 0 and pass eq 1 and state eq 0
        let dutyother = dutya
      end
      if run eq 0 and side eq 0 and pass eq 1
        if state eq 0
          let tfirst = qedge
          let duty = dutya
          let ta = 2*period
          let tb = 10*period
          meas tran clkrise when v(clk)=$&vmid rise=1 td=$&ta
          meas tran clkbfall when v(clkb)=$&vmid fall=1 td=$&ta
          meas tran clkfall when v(clk)=$&vmid fall=1 td=$&ta
          meas tran clkbrise when v(clkb)=$&vmid rise=1 td=$&ta
          let skewrise = clkbfall - clkrise
          let skewfall = clkbrise - clkfall
          let skewrise = abs(skewrise - period*floor(skewrise/period + 0.5))
          let skewfall = abs(skewfall - period*floor(skewfall/period + 0.5))
          let skew = skewrise
          if skewfall gt skew
            let skew = skewfall
          end

          * Q delay, traced back through the gate that set it
          let tback = qedge - 2*period
          meas tran storefall when v(xdiv.p180)=$&vmid fall=1 td=$&tback
          let tback = storefall - period
          meas tran gaterise when v(clkb)=$&vmid rise=1 td=$&tback
          let tback = gaterise - period
          meas tran inputrise when v(inp)=$&vmid rise=1 td=$&tback
          let tback = qedge - period
          meas tran qcross when v(q)=$&vmid rise=1 td=$&tback
          let qdelay = qcross - inputrise

          meas tran idiv avg i(vdiv) from=$&ta to=$&tb
          meas tran iskew avg i(vskew) from=$&ta to=$&tb
          let pdiv = -idiv*vsupply
          let pskew = -iskew*vsupply
        end
        let slot = floor((qedge - tfirst)/period + 0.5)
        let slot = slot - 4*floor(slot/4)
        let seen[$&slot] = 1
      end

      if pass eq 0 or delays eq 1
        let state = 4
      end
      let state = state + 1
    end

    * next frequency
    if side eq 0
      let side = 5
      if pass eq 1
        let side = -1
        let f = fbottom
      end
    else
      if side ge 3
        if pass eq 0 and side eq 3
          let fmin = fcentre
        end
        if pass eq 0 and side eq 4
          let fmax = fcentre
        end
        let side = side + 1
      else
        let found = pass
        if pass eq 0
          let f = f - side*fstep
          if abs(f - fcentre) lt 1e-6
            let found = 1
          end
        end
        if found eq 1
          if side lt 0
            let fmin = f
            let side = 1
            let f = ftop
          else
            let fmax = f
            let side = 3
          end
        end
      end

      * the limits inside the range found
      if side eq 3
        let f = flow
        if fmin gt flow - 1e-6
          let side = 4
        end
      end
      if side eq 4
        let f = fhigh
        if fmax lt fhigh + 1e-6
          let side = 5
        end
      end
    end
    if delays eq 1
      let side = 5
    end
  end

  if run eq 0
    let corner_temp = v(temp)[0]
    let other_temp = 125 - 165*(corner_temp gt 50)
    set other = "$&other_temp"
  end
  let index_min = 2*run
  let index_max = index_min + 1
  let ends[$&index_min] = fmin
  let ends[$&index_max] = fmax
  let run = run + 1
end

let fmin = ends[0]
if ends[2] gt fmin
  let fmin = ends[2]
end
let fmax = ends[1]
if ends[3] lt fmax
  let fmax = ends[3]
end
let fmin_corner = ends[0]
let fmax_corner = ends[1]
let fmin_other = ends[2]
let fmax_other = ends[3]

let phases = mean(seen)*4
let dutypct = duty*100
let dutyotherpct = dutyother*100
let skewps = skew*1e12
let qdelayps = qdelay*1e12
let pdivmw = pdiv*1e3
let pskewmw = pskew*1e3
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "fmin_corner_ghz = $&fmin_corner"
echo "fmax_corner_ghz = $&fmax_corner"
echo "fmin_other_ghz = $&fmin_other"
echo "fmax_other_ghz = $&fmax_other"
echo "other_temp_c = $other"
echo "duty_pct = $&dutypct"
echo "duty_other_pct = $&dutyotherpct"
echo "skew_ps = $&skewps"
echo "start_phases = $&phases"
echo "q_delay_ps = $&qdelayps"
echo "delay_only = $&delays"
echo "div4_power_mw = $&pdivmw"
echo "skew_power_mw = $&pskewmw"
.endc
.end
