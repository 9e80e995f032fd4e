lockdet bench: UP to DN width decisions from the pfd at 133.33 MHz

.param tref=7.5n tedge=50p thigh={tref/2}
.func at(k, offset) {1n + k*tref + offset}
.csparam period={tref}
.csparam vsupply={vdd}

vdd vdd 0 {vdd}

* reference and feedback clocks through the drivers' output resistance
vref refs 0 pulse(0 {vdd} 1n {tedge} {tedge} {thigh-tedge} {tref})
rref refs ref 200
* DIV offsets by cycle: two at 0, then MASH-like steps of 1.25 ns and the spread's largest
* swing of 1.35 ns that must not flag, then +2.5, -2.5, +3 and -3 ns, each alone and followed
* by four cycles at 0 for the hold to clear
vdiv divs 0 pwl(0 0
+ {at(0,0)} 0 {at(0,0)+tedge} {vdd} {at(0,0)+thigh} {vdd} {at(0,0)+thigh+tedge} 0
+ {at(1,0)} 0 {at(1,0)+tedge} {vdd} {at(1,0)+thigh} {vdd} {at(1,0)+thigh+tedge} 0
+ {at(2,1.25n)} 0 {at(2,1.25n)+tedge} {vdd} {at(2,1.25n)+thigh} {vdd} {at(2,1.25n)+thigh+tedge} 0
+ {at(3,-1.25n)} 0 {at(3,-1.25n)+tedge} {vdd} {at(3,-1.25n)+thigh} {vdd} {at(3,-1.25n)+thigh+tedge} 0
+ {at(4,1.25n)} 0 {at(4,1.25n)+tedge} {vdd} {at(4,1.25n)+thigh} {vdd} {at(4,1.25n)+thigh+tedge} 0
+ {at(5,0)} 0 {at(5,0)+tedge} {vdd} {at(5,0)+thigh} {vdd} {at(5,0)+thigh+tedge} 0
+ {at(6,-1.25n)} 0 {at(6,-1.25n)+tedge} {vdd} {at(6,-1.25n)+thigh} {vdd} {at(6,-1.25n)+thigh+tedge} 0
+ {at(7,0)} 0 {at(7,0)+tedge} {vdd} {at(7,0)+thigh} {vdd} {at(7,0)+thigh+tedge} 0
+ {at(8,1.35n)} 0 {at(8,1.35n)+tedge} {vdd} {at(8,1.35n)+thigh} {vdd} {at(8,1.35n)+thigh+tedge} 0
+ {at(9,-1.35n)} 0 {at(9,-1.35n)+tedge} {vdd} {at(9,-1.35n)+thigh} {vdd} {at(9,-1.35n)+thigh+tedge} 0
+ {at(10,2.5n)} 0 {at(10,2.5n)+tedge} {vdd} {at(10,2.5n)+thigh} {vdd} {at(10,2.5n)+thigh+tedge} 0
+ {at(11,0)} 0 {at(11,0)+tedge} {vdd} {at(11,0)+thigh} {vdd} {at(11,0)+thigh+tedge} 0
+ {at(12,0)} 0 {at(12,0)+tedge} {vdd} {at(12,0)+thigh} {vdd} {at(12,0)+thigh+tedge} 0
+ {at(13,0)} 0 {at(13,0)+tedge} {vdd} {at(13,0)+thigh} {vdd} {at(13,0)+thigh+tedge} 0
+ {at(14,0)} 0 {at(14,0)+tedge} {vdd} {at(14,0)+thigh} {vdd} {at(14,0)+thigh+tedge} 0
+ {at(15,-2.5n)} 0 {at(15,-2.5n)+tedge} {vdd} {at(15,-2.5n)+thigh} {vdd} {at(15,-2.5n)+thigh+tedge} 0
+ {at(16,0)} 0 {at(16,0)+tedge} {vdd} {at(16,0)+thigh} {vdd} {at(16,0)+thigh+tedge} 0
+ {at(17,0)} 0 {at(17,0)+tedge} {vdd} {at(17,0)+thigh} {vdd} {at(17,0)+thigh+tedge} 0
+ {at(18,0)} 0 {at(18,0)+tedge} {vdd} {at(18,0)+thigh} {vdd} {at(18,0)+thigh+tedge} 0
+ {at(19,0)} 0 {at(19,0)+tedge} {vdd} {at(19,0)+thigh} {vdd} {at(19,0)+thigh+tedge} 0
+ {at(20,3n)} 0 {at(20,3n)+tedge} {vdd} {at(20,3n)+thigh} {vdd} {at(20,3n)+thigh+tedge} 0
+ {at(21,0)} 0 {at(21,0)+tedge} {vdd} {at(21,0)+thigh} {vdd} {at(21,0)+thigh+tedge} 0
+ {at(22,0)} 0 {at(22,0)+tedge} {vdd} {at(22,0)+thigh} {vdd} {at(22,0)+thigh+tedge} 0
+ {at(23,0)} 0 {at(23,0)+tedge} {vdd} {at(23,0)+thigh} {vdd} {at(23,0)+thigh+tedge} 0
+ {at(24,0)} 0 {at(24,0)+tedge} {vdd} {at(24,0)+thigh} {vdd} {at(24,0)+thigh+tedge} 0
+ {at(25,-3n)} 0 {at(25,-3n)+tedge} {vdd} {at(25,-3n)+thigh} {vdd} {at(25,-3n)+thigh+tedge} 0
+ {at(26,0)} 0 {at(26,0)+tedge} {vdd} {at(26,0)+thigh} {vdd} {at(26,0)+thigh+tedge} 0
+ {at(27,0)} 0 {at(27,0)+tedge} {vdd} {at(27,0)+thigh} {vdd} {at(27,0)+thigh+tedge} 0
+ {at(28,0)} 0 {at(28,0)+tedge} {vdd} {at(28,0)+thigh} {vdd} {at(28,0)+thigh+tedge} 0
+ {at(29,0)} 0 {at(29,0)+tedge} {vdd} {at(29,0)+thigh} {vdd} {at(29,0)+thigh+tedge} 0)
rdiv divs div 200

xpfd vdd 0 ref div up upb dn dnb 0 pfd
xdut vdd 0 up dn wide lockdet
* estimated: pump steering switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 5f
cdnb dnb 0 5f
* estimated: synchroniser input and route
cwide wide 0 5f

.control
set num_threads=1
tran 2p 226n 0 10p

let vmid = vsupply/2
compose offset values 0 0 1.25 (-1.25) 1.25 0 (-1.25) 0 1.35 (-1.35) 2.5 0 0 0 0 (-2.5) 0 0 0 0 3 0 0 0 0 (-3) 0 0 0 0
let cycles = length(offset)
let high = v(wide) gt vmid
let tripped = v(xdut.setb) lt vmid
let pulse = ((v(up) gt vmid) + (v(dn) gt vmid)) gt 0
let errors = 0
let shortest = 1
let thresholds = vector(2)
let found = 0
let lastwide = -10

* one decision a cycle from the second on
* A wide pulse must raise WIDE within its cycle and keep it up for a reference cycle after
* the pulse ends, and WIDE must be down again four cycles later. A rise in any cycle that is
* not within those four is an error.
let k = 1
while k lt cycles
  let start = 1e-9 + (k - 0.5)*period
  let inside = (time ge start) and (time lt start + period)
  let tlead = vecmin(pulse*inside*time + (1 - pulse*inside))
  let ns = offset[k]
  if abs(ns) lt 2
    if k - lastwide gt 4 and vecmax(high*inside) gt 0
      let errors = errors + 1
      echo "cycle $&k: WIDE raised at an offset of $&ns ns"
    end
  else
    let lastwide = k
    let later = time gt tlead
    let tend = vecmin((1 - pulse)*later*time + (1 - (1 - pulse)*later))
    let trise = vecmin(high*inside*time + (1 - high*inside))
    let after = time gt trise
    let tfall = vecmin((1 - high)*after*time + (1 - (1 - high)*after))
    let hold = tfall - tend
    if trise ge 1
      let errors = errors + 1
      echo "cycle $&k: no flag at an offset of $&ns ns"
    else
      if hold lt period
        let errors = errors + 1
        echo "cycle $&k: WIDE held $&hold s after the pulse"
      end
      if tfall gt start + 5*period
        let errors = errors + 1
        echo "cycle $&k: WIDE still high four cycles later"
      end
      if hold lt shortest
        let shortest = hold
      end
    end

    * threshold, from the leading edge to the set node
    if abs(ns) gt 2.75
      let tset = vecmin(tripped*inside*time + (1 - tripped*inside))
      if tset lt 1
        let thresholds[found] = tset - tlead
        let found = found + 1
      end
    end
  end
  let k = k + 1
end

echo "lockdet_errors = $&errors"
if found eq 2
  let low = thresholds[0]
  let top = thresholds[1]
  if top lt low
    let low = thresholds[1]
    let top = thresholds[0]
  end
  let threshold_ns = low*1e9
  let threshold_max_ns = top*1e9
  echo "threshold_ns = $&threshold_ns"
  echo "threshold_max_ns = $&threshold_max_ns"
end
let hold_ns = shortest*1e9
echo "hold_ns = $&hold_ns"
.endc
.end
