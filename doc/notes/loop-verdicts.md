# Loop bench: verdicts that passed broken loops

## Failure

The loop model at tt's values met every condition of `tx_locked` with the pump current
divided by 20 (bandwidth 0.14 MHz), with R1 divided by 10 (phase margin 12.5°) and with C1
divided by 20 (6°). The count of 24 held by construction after the open calibration, the
phase-step condition asked only for 10 % less error after 40 cycles, the VTUNE condition
asked only for a sign, and nothing bounded the run without a step. The step gaps were
divided by the largest correction of the step or of the open-loop ramp, so a loop gain of 1.5
times the model's read 19.4 % on the phase step and 17.3 % on the frequency step, inside the
20 % row.

The closed runs did not start at the loop's static phase offset either. In the run without a
step at tt the error moved from −25 to +28 ps over its 40 cycles.

## Cause of the moving run without a step

Three effects added up, and each was found in a loop bench run at tt:

| cause | seen as |
|---|---|
| The PWL ramps of REF began at the planned edge times, so REF crossed half the supply half an edge (25 ps) late. | the first −25 ps |
| The tank's start-up lifts VTUNE by 7.5 mV within its first 6 ns while C1 holds. VTUNE and C1 then share charge through R1 for about 60 ns, so the VCO slows by about 1.7 MHz after the calibration has measured it. | with REF on FDIV, the error rose from 0.2 to 24.3 ps over 20 cycles, and VTUNE was still rising at the end |
| The pump measurement finds the DIV delay that nulls the pump's charge with REF and DIV from equal 200 Ω sources. In the loop REF has a 50 ps edge through 50 Ω and FDIV a 75 ps edge from the divider, and the detector turns this into UP less DN widths 14 ps apart from the bench's. | with the lift taken out and the bench's null (+0.3 ps), the error fell to −7.2 ps after 20 cycles |

## Fix

Each REF ramp is centred on its edge time. Each open calibration run measures the lift
(VTUNE less the C1 node from 6 to 10 ns), and the next run starts VTUNE below C1 by it. The
calibration ends when the FDIV period is within 0.5 ps of the reference period and the lift
left is under 0.3 mV. Every open run after the first has REF on the previous run's FDIV
edges, and the last gives the detector's skew in the loop, the mean of UP width less DN width
less FDIV's delay behind REF. The closed runs place REF so that FDIV trails it by the bench's
null, interpolated to the calibrated VTUNE, moved by the bench's UP less DN width with DIV on
REF less that skew. At tt, with the VCO cell before its tail and VB changes, this gave
−14.2 ps, and the run without a step then moved by 4.9 ps over its 20 cycles.

`tx_locked` is 1 when all of these hold:

| condition | bound |
|---|---|
| every FDIV period of the three closed runs | 24 VCO cycles |
| error of the run without a step, largest less smallest | under 10 ps |
| error of the phase-step run at the last cycle, against the model's | within 20 % of the step (40 ps) |
| VTUNE added by the frequency step, mean over the last reference period, against the model's | within 30 % of the model's |
| drift of the open pre-roll | under 1 ps a cycle |

`phase_step_err_pct` and `freq_step_err_pct` are the deviation of the loop gain (ICP·KVCO)
that fits the transistors' step sequence by least squares from the model's own gain. A gain
of 1.25 or 0.75 times the model's reads 25 % and one of 1.1 times reads 10 %. In the model,
the pump current divided by 20, R1 divided by 10 and C1 divided by 20 each fail `tx_locked`
over 20 cycles. These cases are kept as tests on sequences that the model makes itself.

## Why the zero is not fitted

The first version of the fit also moved the zero frequency. In a loop bench run at tt with
30 closed cycles, the two-parameter fit read a gain of 1.004 and a zero 1.43 times the
model's on the phase step (0.46 ps rms left), and 1.035 and 0.67 on the frequency step
(0.05 ps rms), while the model's phase-step sequence lay within 5.2 ps of the transistors' at
every cycle. The zero near 250 kHz turns by only 0.36 rad in 30 cycles, so a zero 1.5 times
the model's moves the phase-step response by 1.4 ps rms, about what the pump's own departure
from the model leaves. The zero is set by R1 and C1, which the pump measurement takes from the
filter cell by AC, so the fit holds it there and moves the gain alone. In the same run the
gain fitted over the first 20 cycles was 1.015 (phase) and 1.029 (frequency), and over 30
cycles 1.029 and 1.022.

## Detector gain

With the detector's shorter reset (246 ps at tt, was 361 ps) the transistors' gain rose
against a model that took the pump's static current, to 1.083 (phase) and 1.141 (frequency)
at tt and 1.118 and 1.219 at ss, where the frequency step failed its row. The pump
measurement's charge slope between DIV offsets of −10 and +10 ps is 1.22 times the static
current at tt and 1.23 times at ss. Its cause in the pump was not looked into. The frequency
step stays within about 100 ps of the null and sees that slope, while the phase step spends
most of its cycles beyond it. The model's detector gain is now the slope, interpolated to the
locked VTUNE. On the same ss sequences the fitted gain then reads 0.908 (phase) and 0.990
(frequency), and the model's bandwidth at ss rises from 0.98 to 1.18 MHz with a phase margin
of 57.3°.
