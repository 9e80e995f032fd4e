# VCO pushing by the supply

## Failure

The varactor gate bias VB was fed by 250 Ω from VDD into a shunt VGS multiplier. The band
chosen for 3.192 GHz read 3.2097, 3.1968 and 3.1846 GHz at 0.95, 1.00 and 1.05 of the supply
at tt, −209 MHz/V, and −182 MHz/V at ss. Over ±5 % that is ±12.5 MHz, close to the whole
tuning margin.

A first repair fed the multiplier from a mirror of the tail diode. The vco bench then read
−290.6 MHz/V at tt.

## Cause

Three effects add up, measured in scratch transient runs of band 8 or 9 at mid-window with
one element at a time replaced by an ideal one:

| effect | measurement at tt |
|---|---|
| frequency against tail current | an ideal sink of 100 and 105 µA, VB held: 3.2034 and 3.1936 GHz, about −2.6 MHz per 1 % of tail current |
| bias cell output | the constant-gm VCO sink read 94.6, 97.5 and 100.2 µA at 1.14, 1.20 and 1.26 V |
| VB feed | VB sits about 0.1 V below VDD at 1.14 V, so the feed leaves saturation and VB moved 0.36 to 0.55 V per volt |

The frequency depends on the tank amplitude through the varactor and the pair capacitance,
so any supply path into the tail current shows as pushing.

## Attempt 1

| change | effect |
|---|---|
| VB from a shunt regulator: a long sense NMOS near its zero temperature coefficient, a divider and a PMOS follower as shunt | VB moves 5 mV over ±5 % at tt in an operating-point run, whatever the feed does |
| tail reference from VB through XM39 and XR39, not from IBIAS | the tail no longer follows the bias cell's supply sensitivity |
| IBIAS from the pump reference of the bias cell (bias-pump-reference.md) | the feed current is flat over temperature |

## Result of attempt 1

`pushing_mhz_per_v` from the vco bench (`signoff sim build/work/vco.toml vco`):

| corner | pushing (MHz/V) | supply drift in `tune_margin_mhz` (MHz) |
|---|---|---|
| tt | −77.0 | 4.9 |
| ss | −141.9 | 9.1 |
| ff | −89.1 | 4.8 |

The row `pushing` (at most 30 MHz/V in magnitude) is not met. At tt the tail current still
rises 3 % over ±5 % (2.58 to 2.66 mA), about a third through VB and the rest through the
tail's own output conductance at L 0.5 µm. A tail at L 1 µm rose 2 % and read −56 MHz/V at
tt, but its 48 pF gate slowed the start from off by about 150 ns. At ss and 1.083 V VB is
only 0.1 V below VDD, the feed leaves saturation and the regulator's gain falls, so VB moves
22 mV and the tail current 5.7 %. Meeting the row needs either a tail current that moves well
under 1 % or a tank whose frequency depends less on its amplitude.

## Attempt 2

The tail reference now loses current as the supply rises. XR40 (20 kΩ of rppd) runs from VDD
into the source of XM39, and XR39 went from 5.7 to 4.3 kΩ so that the reference keeps its
100 µA at tt. The source of XM39 sits near 0.57 V, fixed by VB, so XR40 takes about
50 µA/V off the reference. That is about 6 % of the tail over ±5 % of the supply, twice the
rise at tt, to cover the tail's output conductance and the small residual through VB. A first
cut with 40 kΩ read −46.7 MHz/V at tt.

`signoff sim build/work/vco2-cells.toml vco --corner X -j 1` with the private cells, against
attempt 1:

| corner | pushing, attempt 1 (MHz/V) | pushing, attempt 2 (MHz/V) | `kvco_lock_mhz_per_v` | `tail_margin_mv` | `tune_margin_mhz` |
|---|---|---|---|---|---|
| tt | −77.0 | −18.6 | 206.3 (was 206) | 188.0 | 29.8 (was 31.9) |
| ss | −141.9 | −137.2 | 224.2 (was 231) | 72.8 (was 88) | 16.5 (was 29.0) |
| ff | −89.1 | +10.0 | 191.5 (was 205) | 318.2 | 32.6 (was 20.2) |

The other vco bench rows still hold at every corner (lowest band 2.963, 2.929 and 3.001 GHz,
highest 3.665, 3.658 and 3.661 GHz, overlap 88.0, 68.2 and 95.7 MHz at tt, ss and ff). The
start bench reads 420, 476 and 458 ns (VCO start bench: CPU time, Result), so the change went
into the cell.

The row is met at tt and ff and not at ss. At ss the feed to VB leaves saturation at
1.083 V and VB falls by about 22 mV (measured in attempt 1 and not repeated), which lowers both the varactor's gate bias and the tail
reference. Both raise the frequency at the low supply, and a supply term in the reference
cannot cancel a drop that only appears below 1.14 V. The reference's new supply term also
changes the tail's temperature coefficient, which took 12.5 MHz of tuning margin at ss.
Meeting the row at ss needs a VB feed that keeps its headroom at 1.083 V, for example a
lower VB with the varactor bank re-centred, or a feed from a regulated rail.
