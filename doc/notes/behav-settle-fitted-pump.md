# Behavioural settle: detector and pump fitted to the pump bench

The settle runs carried the bias, detector and pump on transistors, 151 PSP devices evaluated
at every time point, and cost 16 to 23 CPU-minutes a corner for the two runs (see "Behavioural
settle: CPU time against its verdict"). The row asks for a behavioural run fitted to the corner,
and the closed transistor runs already judge the detector and pump in the loop, so the settle
deck now holds a detector and pump fitted to the corner's pump bench instead.

| part | settle deck |
|---|---|
| detector | two XSPICE flip-flops with D high, cleared by an AND of UP and DN after the bench's reset width (`reset_ps`) |
| pump | a B-source current UP x Iup(VTUNE) - DN x Idn(VTUNE) + UP x DN x Iboth(VTUNE), gated by CPEN |
| Iup, Idn | parabolas through the bench's static currents at 0.3 V, VDD/2 and VDD - 0.3 V, scaled by the charge slope at mid-window over the mean static current (1.22 at tt) |
| Iboth | brings the net charge of a cycle with DIV on REF to the bench's `q0_fc` at each point |
| preset | 2 kOhm to VPRE while PRESET is high |

The slope is the one the loop model takes as the detector's gain. Left out are the pump's
switching transients beyond the aligned charge and the slope at 10 ps, and the bias cell's own
settling. The clearing reference edge stays, because the first divider edge sets DN.

## Staircase from the adc_bridge

The first fitted run at tt left 9.7 ps between the thirds of the last 2 us with spread, and the
ss run 7.2 ps, where the transistor runs had read 1.1 to 2.4 ps. The adc_bridge sees a crossing
only at the first time point past it. FDIV's edge spanned about 300 ps and has no capacitance
behind it, so the step went on at its 75 ps maximum across the edge, and with the points tied to
the reference's breakpoints the detector timed FDIV on a 75 ps staircase.

FDIV's edge is now about 2 ps (sharpness 1000 in CK cycles) with 10 fF behind its 100 ohm
source, so the truncation error shrinks the step at every edge. On the ss deck with spread the
thirds then read 1.32 ps at 6.4 CPU-seconds. A 5 ps maximum step instead gave 2.3 ps at 51 s.

## Runs

`signoff sim` of the loop bench's block benches, fit, pump bench and both settle runs:

| corner | spread off, thirds (ps) | f = 0.97, thirds (ps) | settle, off / f = 0.97 (us) | CPU of both runs (s) |
|---|---|---|---|---|
| tt | 0.54 | 2.52 | 1.70 / 0.59 | 19.6 |
| ss | 1.35 | 1.01 | 2.00 / 1.13 | 14.7 |
| ff | 0.00 | 1.12 | 1.48 / 1.04 | 17.6 |
