# Loop filter resized for the measured VCO gain

## Failure

The filter was sized for a KVCO of 170 MHz/V. The first VCO came out at 240 to 260 MHz/V, and
the loop model gave 1.33, 1.27 and 1.34 MHz at tt, ss and ff, above the stretch range of 0.75
to 1.25 MHz.

## Cause

KVCO was a planning figure. The filter must follow the gain that the loop model takes, which is
the slope of the tuning fit at the lock point of the band chosen for 3.192 GHz.

## Fix

The pump current stays at 5 units of the rppd reference, so ICP·R1 still tracks over corners,
and R1, C1 and C2 are sized again. With b = C1/(C2 + Cvar) the zero at fc/sqrt(b+1) and the
pole at fc·sqrt(b+1) put the peak of the phase margin at the crossover. The equations stand
beside the parts in the cell. b = 12 gives 59 deg, against 57.8 deg for b = 11, for 5 % more
C1.

The VCO of the RV-1 and RV-2 fixes gives these tuning fits with the pump bench's current and
filter values (sweep of the chosen band at five points, VTUNE load from the fit's AC run):

| corner | band | VTUNE at 3.2 GHz (V) | KVCO (MHz/V) | Cvar (pF) | ICP (uA) | R1 (kOhm) | C1 (pF) | C2 (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.562 | 267 | 0.82 | 101.1 | 6.04 | 94.9 | 7.10 |
| ss | 10 | 0.684 | 270 | 0.62 | 90.8 | 6.76 | 104.4 | 7.81 |
| ff | not fitted | | 281, estimated | 0.35 to 0.82 | 110.9 | 5.40 | 85.4 | 6.39 |

At ff the fit's band sweep stops with "timestep too small" at the VTUNE source for each band
tried (8, 9 and 10), so its KVCO is the tt fit scaled by the VCO bench's ratio of ff to tt (217
to 206 MHz/V). C1 grew from 67 to 95 pF at tt (251.5 um square).

## Verification

Loop model (`model/loop.py`) with the values above:

| corner | bandwidth (MHz) | phase margin (deg) | phase margin with R1/10 (deg) |
|---|---|---|---|
| tt | 1.00 | 59.0 | 10.0 |
| ss | 0.99 | 59.0 | 11.1 |
| ff | 1.06 | 58.5 to 59.3 | 9.2 |

The VCO bench reports KVCO at its own lock point as 206, 227 and 217 MHz/V. With those values
the same filter gives 0.80, 0.85 and 0.85 MHz and at least 57 deg, still within the range. The
fit's KVCO falls from 264 MHz/V at mid-window to 115 MHz/V at VDD - 0.3 V at tt, so the
bandwidth moves with the band that the search picks more than with the corner.
