# Compact phase-frequency detector

## Design

The detector had two NAND-latch flip-flops of 30 MOSFETs each, a NAND clear and two drivers of
eight devices, 80 MOSFETs in all, and every transistor run of the whole PLL evaluated them at
every time point. It now has two true single-phase flip-flops with d tied high, a NAND and an
inverter for the clear, and smaller drivers, 34 MOSFETs in all.

| group | old | new |
|---|---|---|
| flip-flops | 60 | 16 |
| clear | 4 | 6 |
| drivers | 16 | 12 |
| total | 80 | 34 |

XU is precharged through XUP1 and XUP2 while REF is low. The rising REF edge pulls QUB low
through XUN2 and XUN3, and QU rises. Once QU and QD are both high, CLR falls and RST rises,
which pulls XU low, and XUP3 raises QUB again. RST falls as soon as the first of QU and QD has
fallen. XU then stays low until REF is low again, so a REF level that outlasts the clear never
sets the flip-flop twice. QUB and QDB hold their state by charge for at most half a reference
period. REF is placed at the top of the set stack, so QUB never shares charge with the stack
node.

UP comes from QUB through an inverter and an always-on transmission gate, and UPB from QU
through one inverter. The edges are shaped as described in the note on pump charge at each
reset pulse: UP and UPB fall faster than they rise, and DN and DNB rise faster than they fall.
The net charge in lock was trimmed with the DN pull-down XDI1N (0.5 µm) and the UPB pull-down
XUI2N (1.2 µm).

The nodes QU, QD, QUB, QDB and CLR keep their names and sense (QU and QD high when set, CLR
low while clearing), so the start states that the pump bench and the noise model give still
apply.

## First draft

The first draft took the old driver sizes unchanged, with the 0.4 µm pull-down of the old DNB
path now driving DN and the 0.68 µm pull-up of the old UPB path now driving UP. A scratch run
of the pump bench's transients at tt gave an UP pulse of 145 ps, a DN pulse of 351 ps and a net
charge of −0.51 fC. The slow edges had moved from the complements onto the steering inputs. The
sizes in the cell (XUI1P 1.2 µm, XDI1N 0.5 µm, XUI2N 1.2 µm, XUP4 and XDP4 2 µm, XUN4 and XDN4
1 µm) fixed it.

## Pump bench

`signoff sim` of the pump bench with the private cell copy. The old cell's ss and ff rows are
scratch runs of the bench's own transients, which reproduce its tt figures exactly.

| corner | cell | reset_ps | reset_dn_ps | dz_gain_pct | q0_fc_low | q0_fc_mid | q0_fc_high | pfd_cp_power_uw |
|---|---|---|---|---|---|---|---|---|
| tt | old | 246.5 | 282.7 | 122.3 | 1.85 | 0.07 | −1.26 | 323.6 |
| ss | old | 339.0 | 389.8 | 123.1 | 3.58 | 0.49 | −2.50 | |
| ff | old | 183.7 | 210.9 | 121.3 | 1.48 | 0.26 | −0.62 | |
| tt | new | 199.2 | 316.2 | 105.6 | −1.02 | 0.18 | −1.55 | 310.9 |
| ss | new | 279.7 | 448.0 | 104.3 | 0.76 | 0.35 | −3.06 | 260.9 |
| ff | new | 143.7 | 226.4 | 107.0 | −1.54 | −0.34 | −1.04 | 366.0 |

The pump bench at tt took 64 CPU seconds with the old cell and 31 with the new one (user time
of `signoff sim`, on the shared machine under load from other runs). The new cell took 31 CPU
seconds at ss and 37 at ff.

The old detector's gain above 100 % came from its reset, which a later DIV edge also delayed.
The new detector stays within 7 % of the pump current at every corner, so the loop gain is
about 14 % lower.

## Model bench

Both runs were made at tt on the same version of the model, one after the other.

| figure | old | new |
|---|---|---|
| bw_mhz | 1.123 | 0.987 |
| pm_deg | 59.4 | 59.5 |
| spur_dbc | −80.2 | −81.7 |
| jitter_ps | 2.433 | 2.600 |
| jitter_pfd_ps | 0.458 | 0.233 |
| jitter_pump_ps | 0.161 | 0.176 |
| jitter_vco_ps | 2.337 | 2.541 |
| cpu_total_s | 314 | 256 |

The detector's share of the jitter is halved. The total rose, because the lower detector gain
brings the bandwidth from 1.12 MHz down to the filter's design point of 1 MHz, and the VCO
dominates the budget. The bandwidth can be restored with the pump current or R1.

## Hold and start-up

Scratch runs of the detector alone, with the lock detector bench's loads, were made at tt, at
ss and 125 °C, and at ff, 125 °C and 1.14 V. DIV was left out for four reference cycles and
REF for four more. UP (and then DN) stayed high throughout, and the pulses were back at their
lock widths one cycle after the missing edges returned. Five start states, among them every
internal node at 0.6 V, gave lock pulses from the second cycle on. The lock detector bench gave
no wrong decisions with the new cell, and width thresholds of 1.85, 2.34 and 1.47 ns at tt, ss
and ff.
