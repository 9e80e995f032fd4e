# Loop bench: the closed runs start at the loop's own static phase

A closed transistor run that starts away from the loop's static phase moves toward it at up
to 2 ps a cycle through the proportional path, and the run without a step reads that move as
its span. The closed runs used to start from the pump bench's null on its own clock sources,
moved by the difference between the UP less DN widths of that bench and of an open run of the
loop. That estimate missed the loop's static phase by 30 to 40 ps in an earlier loop bench
run (quiet spans of 30.4, 19.6 and 23.5 ps at tt, ss and ff), because the bench's 200 Ω
sources, the loop's REF through 50 Ω and the divider's own FDIV edge give the detector
different edges, and the pump's charge at the null depends on more than the pulse widths.

## Measurement

The static phase is now taken from the transistor loop itself, in a short run (the probe)
after the open calibration. The probe starts from the same settled slow nodes as the closed
runs, with the pump enabled and VTUNE held at its locked value by a source, so the source
carries the pump's current and the VCO runs at the locked frequency. REF is placed on the open
run's FDIV edges with FDIV 40 ps before the old estimate in the first cycle and 40 ps after
it in the second. The charge into the held VTUNE is integrated over 24 whole VCO periods from
half a period before each REF edge, so the ripple that the tank couples through the varactors
cancels. The FDIV less REF offset at which a straight line through the two cycles' charges is
nil is the static phase (`tx_static_phase_ps`). The old estimate is still printed beside it
(`tx_static_offset_ps`).

Moving the window by one VCO period changed the charges at tt by 0.05 and 0.01 fC, which is
under 0.5 ps of null. The charge's slope (`tx_probe_gain_ua`) agrees with the detector gain
from the pump measurement within 1 % at every corner.

The probe is refused when a cycle has other than one UP and one DN pulse, a pulse longer than
a quarter period, or a charge that falls as FDIV lags REF. The same run goes on to the lock
detector's case with REF 2.5 ns early (see the note on the lock detector in the loop).

## Runs

Loop bench runs by `signoff sim` on the schematic, with the detector that has a clear input.
The offsets are FDIV less REF.

| corner | old estimate (ps) | static phase (ps) | first error of the run without a step (ps) | its span (ps) | pump slope (µA) | tx_locked |
|---|---|---|---|---|---|---|
| tt | 0.0 | −16.5 | −16.4 | 3.8 | 107.5 | 1 |
| ss | +5.9 | −27.4 | −27.4 | 3.8 | 94.4 | 1 |
| ff | +9.0 | −6.0 | −6.0 | 2.0 | 117.3 | 1 |

The old estimate missed the probe's static phase by 16.5, 33.2 and 15.0 ps at tt, ss and ff
with this detector. The run without a step starts within 0.1 ps of the static phase at every
corner, drifts by 2 to 4 ps over about ten cycles and turns back toward it. That shape is the
loop's answer to the small frequency error that the calibration leaves, whereas a start away
from the static phase would move the error from the first cycle at up to 2 ps a cycle.

The probe is about 35 ns of the whole transistor loop. Its CPU time against the loop bench's
total in the same run:

| corner | probe (s) | open runs (s) | closed runs (s) | loop bench total (s) |
|---|---|---|---|---|
| tt | 77.7 | 237.4 | 1116.2 | 2172.6 |
| ss | 63.6 | 180.1 | 984.4 | 1937.2 |
| ff | 68.6 | 194.6 | 1237.4 | 2191.4 |
