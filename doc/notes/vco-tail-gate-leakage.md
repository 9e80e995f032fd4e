# VCO tail gate leakage behind its filter

## Failure

The tail mirror's gate VG is filtered by R_T (150 kΩ) against the tail's own gate, about
210 pF of thin oxide at L 2 µm. The gate leaks, and the leakage flows through R_T, so once the
start-up bypass opens VG drifts away from the diode's voltage TD with the filter's time
constant of about 32 µs. Operating-point runs of the VCO with its bias (band 0, VTUNE 0.6 V)
with the bypass open and held closed read:

| corner | VG less TD, bypass open (mV) | supply current, open less held (µA) |
|---|---|---|
| tt, 27 °C, 1.20 V | +1.9 | −74 |
| ss, 125 °C, 1.14 V | +1.4 | |
| ff, 125 °C, 1.26 V (crossing) | +5.9 | −219 |

With the tail's sensitivity of about −65 kHz/µA at tt, the VCO moves up by about 5 MHz at tt
and by about 14 MHz at the ff 125 °C crossing over the first 100 µs after the release. The band
search sees a fraction of it (the release comes 1.0 to 1.8 µs after EN and the search ends near
11 µs), and the loop takes the rest on VTUNE, about 20 mV at tt.

## Cause

The offset is the leakage current times R_T. For a gate that is its own filter capacitor the
leakage and the capacitance both scale with the gate's area, so the offset is the leakage per
capacitance over 2π·fc and does not shrink with a larger tail. The settled benches hold the
bypass closed, so none of their figures contains it.

## Fix

The tail gate node was redesigned (VCO tail gate node with a folded reference and a boosted
bypass). R_T is 8.3 kΩ against 500 pF of cap_cmim returned to VDD, so VG settles 0.85 mV above
TD at ff 125 °C and 1.26 V and 0.87 mV at 1.14 V, against 5.9 mV here. The vco bench prints
the offset at its own state (`gate_offset_mv`) and counts its drift at every state in
`tune_margin_mhz`.
