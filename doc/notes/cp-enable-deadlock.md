# Pump enable and the cascode bias

## Failure

In the whole transistor loop the logic closes the loop by raising the pump's EN while the
bias, the VCO and the dividers already run. The pump then gave almost no current for well
over 100 ns. In the loop deck the pump reference node (ICP) read 1.18 V before the EN edge and
fell to 0.92, 0.80, 0.74, 0.58, 0.43 and 0.33 V at 2.5, 4.5, 7.5, 12.5, 17.5 and 21.5 ns after
it, and a phase step of 200 ps was hardly corrected over 40 reference cycles. The pump bench
did not show it, because its operating point was solved with EN already high.

## Cause

EN used to switch the whole pump bias. With EN low a PMOS pulled IREF to VDD and an NMOS held
NB at ground, so every mirror in the pump carried no current. The wide-swing cascode bias
has a second stable state with no current: VCP is set by the diode XMPB, whose current comes
from XMNB, whose gate NB is fed through XMP2C, whose gate is VCP. After the EN edge VCP sat
near VDD, the reference cascode XMP0C stayed off, and the bias cell's 20 uA sink pulled IREF
down with no diode current to meet it. The pump left this state slowly, through
subthreshold currents.

## Fix

EN now steers the output only. The bias, both current sources and the dump buffer run
whenever the bias cell sinks its 20 uA, and EN selects where each steering switch sends its
current:

| EN | path of the OUT switches (XU, XD) | OUT |
|---|---|---|
| high | XMPEO and XMNEO to OUT | pump current |
| low | XMPED and XMNED to DUMP | off, DUMP follows OUT |

With EN low the nodes XU and XD are held at DUMP, which the buffer holds at OUT, so the off
switches XMPEO and XMNEO see almost no drain-source voltage. The up-side series switch is
twice the width of the steering switch, because a series switch of equal width took about
2 fC of up charge a cycle at the reset overlap. At 16 um and 4 um the lock charge at tt is
0.008 fC, against -0.14 fC before the change.

A start-up path removes the zero-current state of the cascode bias. A weak pull-up holds ST
high while NB is low, and XMS3 then passes current from VCP into NB. Once NB is up XMS2
pulls ST to about 15 mV, and XMS3 is off.

## Verification

The pump bench now has an enable case. EN rises through 1 kOhm with a 100 ps edge 1 ns
before a reference edge, with DIV 1 ns behind REF, and `cp_enable_ns` is the time from the
EN edge to the first reference edge from which the charge of every cycle is within 5 % of
the last cycle's. The cycle windows leave out the EN edge itself, whose charge is printed as
`cp_enable_kick_fc` (about -12 fC at tt, once, growing with the width of XMPEO).
The first DIV edge of that run is left out, because at ss the operating point left the
detector's DN flip-flop set, and the detector then read a lead of 6.5 ns.

| corner | cp_enable_ns | first cycle, % of settled | leak_off_na |
|---|---|---|---|
| tt | 1 | 99.9 | 0.018 |
| ss | 1 | 101.2 | 1.6 |
| ff | 1 | 99.3 | 0.037 |

`leak_off_na` is the largest OUT current with EN low, over idle, UP and DN held, at OUT of
0.3 V, 0.6 V and VDD - 0.3 V. The old cell in the same enable case at tt (a scratch run of
400 ns) gave 6 fC or less a cycle for the first 16 cycles after the edge, then one cycle of
429 fC as the bias recovered, and `cp_enable_ns` of 128.5. It also passed about 6 fC a cycle
to OUT with EN low, from the floating source nodes at each pulse.

Scratch runs of the bias cell and the pump together checked the start-up. From all-zero
node voltages with VDD ramped in 100 ps (`uic`), the UP current into a held output came
within 2 % of its final value 21 ns after the ramp at tt, 27 ns at ss and 17 ns at ff, and a
second pump with EN low reached the same bias (NB 0.41 V, VCP 0.51 V at tt) with ST below
20 mV at every corner. An operating point with EN low gives that bias too. With the bias
cell's own EN raised after an operating point with it low, the pump current settled 23 ns
after the edge (47 ns with the old cell).

## Cost

The series switches take headroom at the ends of the range. At ss the down current at
0.3 V fell from 84.7 to 83.4 uA, and the worst mismatch went from 3.0 % to 3.6 %. At tt and
ff the worst mismatch is within 0.5 % of its old value. The extra junctions on XU, XD and
OUT raise the idle leakage with EN high at ss and 125 C from 1.0 to 4.2 nA at 0.3 V, which
is 0.03 fC a cycle. The pump and its bias now draw their full current whenever the bias
cell runs, also with EN low.
