# Reference spur from the pump bench

## Measurement

The spur is read from VTUNE with the detector, pump, filter and bias on transistors, at VTUNE
of 0.3 V, VDD/2 and VDD - 0.3 V. The pump bench first runs each point with REF and DIV aligned
and prints the net charge of the second reference cycle (`q0_fc_low`, `_mid`, `_high`) with the
charge of the dead-zone runs. `model/spur.py` turns each charge into the DIV offset that
cancels it, from the dead-zone slope scaled by the static pump current at that point, and runs
the bench's circuit once more at each point with that offset. The fundamental of VTUNE at
133.33 MHz is taken over the last reference period of that run, after a straight line through
the period's end points has removed the drift of the charge still left. The first sideband of
the FM is 20 log10(KVCO Vfund / 2 fref), with KVCO from the corner's tuning fit at that VTUNE,
and `spur_dbc` is the worst of the three points. The VCO's tuning input is 1.17, 0.66 and 0.31
pF at the three points at tt, and the bench loads VTUNE with its least value, 300 fF, so the
spur errs high where it is largest.

A run that leaves more than a quarter of the aligned charge, and more than 0.05 fC, stops the
measurement, because the fundamental would then carry a step of VTUNE.

## Problems met on the way

The bench as first written measured the fourth cycle with a fixed 4 ps step, and a second pump
kept for the static currents ran through every transient. It cost 250 CPU seconds a corner for
the old figures alone. The static currents now come from the pump under test, its four inputs
held through 1 ohm that is raised to 1 TOhm for the transients, and the transients run on their
own step control.

With the default charge tolerance of 10 fC that step control was wrong by 0.17 fC at a 20 ps
maximum step and by 0.48 fC at 50 ps, against -0.012 fC with a fixed 2 ps step. With
`reltol=1e-4 chgtol=1e-18` the 20 ps step agrees with the 2 ps run within 0.001 fC at a quarter
of its cost.

At ss the operating point left the DN flip-flop of the detector set. The pump then sank its
current until the first REF edge, the filter and the dump node were disturbed, and the second
cycle read 11.8 fC where the later cycles settled near 0.5 fC. The transients now start from
`.ic` values that hold both flip-flops clear, and the second cycle is then within 0.02 fC of
the fifth at tt and ss.

An `.ic` on the dump node held it at VTUNE, 16 mV below where the buffer settles it at 0.3 V.
It moved for tens of ns and made the second cycle 2.5 % low at 0.3 V. The dump node is now left
to the operating point. The first cycle after the operating point is still not representative
(0.47 fC against 2.06 fC at 0.3 V, tt), so the second is measured.

## Results

Pump bench and `model/spur.py` with the shortened reset and the resized filter, KVCO from the
tuning fit of each corner (at ff the tt fit scaled by 217/206, because the fit's sweep does not
run there):

| corner | Vfund at 0.3 V, VDD/2, VDD - 0.3 V (uV) | KVCO at the same points (MHz/V) | spur at the same points (dBc) | nulling offset at VDD/2 (ps) |
|---|---|---|---|---|
| tt | 140, 38.7, 30.5 | 199, 264, 115 | -79.6, -88.4, -97.6 | -0.5 |
| ss | 169, 48.1, 26.2 | 71, 276, 173 | -86.9, -86.1, -95.4 | -4.4 |
| ff | 120, 31.4, 30.5 | 209, 272, 62 | -80.5, -89.9, -102.9 | -2.0 |

`spur_dbc` is -79.6 dBc at tt, -86.1 at ss and -80.5 at ff, against the specification's -40
dBc. With the first filter (C2 of 6.1 pF) the old reset gave 211, 73.7 and 29.6 uV at tt and
the shortened one 162, 44.5 and 35.0 uV. The pump bench takes 58 to 63 CPU seconds a corner and
the nulled runs another 30.
