div47 bench: fixed moduli and every modulus transition at 800 MHz

.param fck=800e6
.param tck={1/fck}
.param tpi1=2.37n
.param tpi0=2.41n

.include $ROOT/cells/div47.sp

* supplies, the divider's own for its power
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* clock through a copy of div4's output stage
* The pulse stands in for the ring's storage node P180, whose edges are about 45 ps from 20 to
* 80 % at tt.
Vck ckx 0 pulse(0 {vdd} 0.3n 75p 75p {tck/2-75p} {tck})
Rck ckx store 300
XMB1N qa store 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB1P qa store vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2N qb qa 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2P qb qa vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMB3N ck qb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3P ck qb vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* divider and the rest of Q's load
Xdut vdd_div 0 ck pi1 pi0 fdiv div47
* estimated: dcc_trim's input inverter, which the div4 bench holds on transistors
Ctrim ck 0 6f
* estimated: route from Q to both loads
Cwire ck 0 8f

* FDIV load, the pfd with its reference running
Vref refx 0 pulse(0 {vdd} 1n 50p 50p {3.75n-50p} 7.5n)
Rref refx ref 200
Xpfd vdd 0 ref fdiv up upb dn dnb 0 pfd
* estimated: the logic's FDIV input and route
Cfdiv fdiv 0 5f
* estimated: pump steering switch gates
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 5f
Cdnb dnb 0 5f

* modulus sequencer on fdiv
* Each value is held for one FDIV cycle and changes a fixed time after the FDIV edge, as the MASH's
* registered output would. After the start, a de Bruijn sequence holds every ordered pair of
* moduli once, so every modulus and every modulus change is counted.
Asense [fdiv] [fdivd] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2})

Acount0 n0 fdivd NULL NULL c0 NULL flop
Acount1 n1 fdivd NULL NULL c1 NULL flop
Acount2 n2 fdivd NULL NULL c2 NULL flop
Acount3 n3 fdivd NULL NULL c3 NULL flop
Acount4 n4 fdivd NULL NULL c4 NULL flop
Acount5 n5 fdivd NULL NULL c5 NULL flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

Anext0 [c0 c1 c2 c3 c4 c5] [n0] next0
Anext1 [c0 c1 c2 c3 c4 c5] [n1] next1
Anext2 [c0 c1 c2 c3 c4 c5] [n2] next2
Anext3 [c0 c1 c2 c3 c4 c5] [n3] next3
Anext4 [c0 c1 c2 c3 c4 c5] [n4] next4
Anext5 [c0 c1 c2 c3 c4 c5] [n5] next5
.model next0 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="1010101010101010101010101010101010101010101010101010101010101011")
.model next1 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="0110011001100110011001100110011001100110011001100110011001100111")
.model next2 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="0001111000011110000111100001111000011110000111100001111000011111")
.model next3 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="0000000111111110000000011111111000000001111111100000000111111111")
.model next4 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="0000000000000001111111111111111000000000000000011111111111111111")
.model next5 d_genlut(rise_delay=[10p] fall_delay=[10p] table_values="0000000000000000000000000000000111111111111111111111111111111111")

Amod1 [c0 c1 c2 c3 c4 c5] [m1] mod1
Amod0 [c0 c1 c2 c3 c4 c5] [m0] mod0
.model mod1 d_genlut(rise_delay=[{tpi1}] fall_delay=[{tpi1}] table_values="0000001010010111110000000000000000000000000000000000000000000000")
.model mod0 d_genlut(rise_delay=[{tpi0}] fall_delay=[{tpi0}] table_values="0000100011101100110000000000000000000000000000000000000000000000")

* logic output drive
Adrive [m1 m0] [pi1x pi0x] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
Rpi1 pi1x pi1 1k
Rpi0 pi0x pi0 1k

* 50 steps a cycle of the 800 MHz clock
.options method=trap
.tran 5p 132n 0 25p

.control
set num_threads=1
run

let vh = 0.5*v(vdd)[0]
let tcyc = @vck[pulse][6]
compose expected values 4 4 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 4 4

* fdiv rising edges
let nrise = 20
let edges = vector(nrise + 1)
let k = 1
while k <= nrise
  meas tran tedge when v(fdiv)=$&vh rise=$&k
  let edges[k] = tedge
  let k = k + 1
end

* period check
* The first two periods start from the power-up state and are not judged.
let errors = 0
let j = 3
while j < nrise
  let cycles = floor((edges[j+1] - edges[j])/tcyc + 0.5)
  let want = expected[j-1]
  if cycles ne want
    let errors = errors + 1
    echo "period $&j: $&cycles cycles, $&want expected"
  end
  let j = j + 1
end

* clock to fdiv delay
meas tran tclock when v(ck)=$&vh rise=3
let delays = vector(nrise - 2)
let j = 3
while j <= nrise
  let lag = edges[j] - tclock
  let delays[j-3] = lag - floor(lag/tcyc)*tcyc
  let j = j + 1
end
let delay_ps = mean(delays)*1e12
let spread_ps = (vecmax(delays) - vecmin(delays))*1e12

* power over the judged periods
let tfrom = edges[3]
let tto = edges[nrise]
meas tran isupply avg i(vdiv) from=$&tfrom to=$&tto
let power_uw = -isupply*v(vdd)[0]*1e6

echo "count_errors = $&errors"
echo "fdiv_delay_ps = $&delay_ps"
echo "fdiv_spread_ps = $&spread_ps"
echo "power_uw = $&power_uw"
.endc

.end
