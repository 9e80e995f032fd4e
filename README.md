# snapspread

snapspread is a 3.2 GHz LC fractional-N spread-spectrum PLL on IHP SG13G2 (1.2 V ±5 %,
−40 to 125 °C). It makes the 800 MHz CK of a DRAM interface from a 133.33 MHz reference.
The VCO output is divided by four in a transmission-gate inverter ring and passes a
duty-cycle corrector on its way to the clock tree. A MASH 1-1 modulator, fed by a triangle
profile, spreads the clock 0.5 % downwards at 32 kHz, and with spread off the loop runs
integer-N at 24. The control logic `snapspread_ctrl` starts the bias and VCO, searches the
VCO band, closes the loop, watches lock, starts spread and trims the duty.

```
REF ─► pfd ─► cp ─► lf ─VTUNE─► vco ══ coil
        ▲  │UP,DN      ▲PRESET    │B[3:0]
        │  ▼           │          ▼
        │ lockdet    bias       s2c ─► skew ─► div4 ─Q─┬─► div47 ─FDIV─┐
        │  │WIDE                                        └─► dcc_trim ─► ckbuf ─► CK, CKB
        │  ▼                           dcc_cmp ◄─ dcc_det ◄─ CK, CKB
        │ snapspread_ctrl (registers, sequencer, band search, lock, duty trim,
        │                  profile and MASH ─P─► div47)
        └───────────────────────────────────────────────────────────────────────FDIV
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, with the reason
for each size beside the device. The logic is synthesisable SystemVerilog, and the model is
Python. The divide-by-four is drawn; the other blocks are not yet.

## Results

The divide-by-four rows are from its extracted layout, with the schematic's figure from
`signoff sim signoff/snapspread.toml div4 --schematic` in parentheses, and every other figure
is from the schematic with estimated wire loads. Each
row names the bench that made it, in one `signoff run signoff/snapspread.toml` of CI on the
cells as committed. Model figures are estimates of the model bench (`model`),
whose parameters come from the block benches of the same run. Jitter is an estimate from
`.noise` at simulated bias points and the VCO's impulse sensitivity function, because devices
are silent in an ngspice transient. The window of the VCO rows is the VTUNE window, 0.3 V to
VDD − 0.3 V. Rows marked pending stand in `signoff/pending`.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| VCO lowest band at the window bottom (GHz) | ≤ 3.14 | 2.990 | 2.945 | 3.024 | vco bench |
| VCO highest band at the window top (GHz) | ≥ 3.26 | 3.728 | 3.734 | 3.673 | vco bench |
| least overlap of adjacent bands (MHz) | ≥ 1 | 94.4 | 88.9 | 84.6 | vco bench |
| tuning margin for 3.192 GHz with spread, temperature and supply drift, tail gate offset counted (MHz) | ≥ 0 | 43.8 | 18.7 | 21.9 | vco bench |
| VCO tail and its reference stack above saturation, least device (mV) | ≥ 50 | 183.7 | 83.7 | 267.5 | vco bench |
| VCO pushing, settled states (MHz/V) | −30 to 30 | −15.4 | −18.1 | −16.1 | vco bench |
| VCO pushing, 20 mV supply steps read 50 to 200 ns after (MHz/V) | −30 to 30 | −21.9 | −21.7 | −23.3 | vco_push bench, bypass open |
| tail gate less its diode, bypass open (mV) | reported | 0.23 | 0.40 | 0.29 | vco bench, operating point |
| tail current (mA) | reported | 2.09 | 1.85 | 2.37 | vco bench, bypass held |
| VCO bench reading less its own settled reference (MHz) | ±2 | 0.23 | −0.12 | −0.33 | vco bench, references settled on their own and read at the end of their approach |
| VCO bands out of order in the bank code | 0 | 0 | 0 | 0 | vco_bank bench, from the operating point |
| bias start from EN (ns) | ≤ 2000 | 47.4 | 60.0 | 38.8 | bias_start bench |
| bias and VCO start from EN, slower of −40 and 125 °C (ns) | ≤ 2000 | 798 | 1000 | 628 | vco_start bench |
| bypass release, frequency step (MHz) | reported | −0.47 | −0.19 | −1.12 | vco_start bench |
| tail gate less its diode before the release, larger of −40 and 125 °C (mV) | reported | 0.002 | 0.003 | 0.001 | vco_start bench |
| divide-by-four lower edge, worse of both temperature ends (GHz) | ≤ 3.0 | ≤ 2.8 (≤ 2.8) | ≤ 2.8 (≤ 2.8) | ≤ 2.8 (≤ 2.8) | div4 bench, extracted, grid end |
| divide-by-four upper edge, worse of both temperature ends (GHz) | ≥ 3.4 | ≥ 3.8 (≥ 3.8) | 3.4 (3.4) | ≥ 3.8 (≥ 3.8) | div4 bench, extracted, grid end at 3.8 |
| Q duty at 3.2 GHz (%) | 45 to 55 | 50.56 (50.83) | 51.84 (51.99) | 50.53 (50.82) | div4 bench, extracted |
| CLK to CLKB skew (ps) | target 10 | 2.0 (2.7) | 1.4 (3.4) | 3.0 (3.4) | div4 bench, extracted |
| drawn divide-by-four, lower / upper edge at 125 and −40 °C (GHz) | ≤ 3.0 / ≥ 3.4 | | ≤ 2.8 / 3.4 | | div4 configuration, extracted |
| feedback divider count errors, P = 4 to 7 and all 16 changes | 0 | 0 | 0 | 0 | div47 bench |
| lock detector wrong decisions, ±1.35 ns included | 0 | 0 | 0 | 0 | lockdet bench |
| lock detector width threshold (ns) | 1.25 to 2.5 | 1.85 | 2.34 | 1.47 | lockdet bench |
| detector reset, UP pulse in lock (ps) | ≤ 400 | 202 | 284 | 146 | pump bench |
| pump charge per ps of offset at ±10 ps (%) | ≥ 90 | 105 | 104 | 107 | pump bench |
| reference spur at the VCO (dBc) | ≤ −40 | −79.3 | −86.9 | −79.0 | model bench |
| loop bandwidth (MHz) | 0.75 to 1.25, stretch | 1.07 | 1.17 | 0.79 | model bench |
| phase margin (deg) | ≥ 45 | 59.8 | 58.1 | 56.9 | model bench |
| random jitter at CK, 10 kHz to 50 MHz, spread off, estimate (ps) | ≤ 1.5, 1.2 stretch | 0.44 | 0.60 | 0.40 | model bench, noise budget |
| jitter at CK from an assumed 100 nV/√Hz supply, not in the total, estimate (ps) | reported | 0.15 | 0.15 | 0.19 | model bench, noise budget, fast pushing |
| free-running VCO phase noise at 1 MHz, estimate (dBc/Hz) | ≤ −110 | −113.8 | −114.1 | −112.5 | model bench, noise budget |
| spread depth (%) | 0.45 to 0.55 | 0.500 | 0.501 | 0.500 | model bench |
| spread rate (kHz) | 31.7 to 32.3 | 32.05 | 32.06 | 32.05 | model bench |
| lock from reset, band search included (µs) | ≤ 40 | 13.3 | 13.3 | 13.3 | model bench, the RTL against the corner's bands |
| logic bench failures, 17 cases and the reset test | 0 | 0 | | | logic bench, one run over all three corners' bands |
| CK duty error after trim, 45/50/55 % in (%) | ≤ 1 | 0.78 | 0.10 | 0.24 | dcc bench |
| CK duty error after trim, 30 mismatch samples, 45/55 % in (%) | ≤ 1 | | 0.73 | | dcc bench |
| CK duty before trim, 45/50/55 % in (%) | reported | 45.2 to 56.2 | 43.5 to 55.9 | 45.1 to 55.5 | dcc bench |
| trim range either side of code 64, worse of both temperature ends (ps) | ≥ 80 | 104.4 | 123.9 | 87.6 | dcc_trim bench |
| largest trim step, both temperature ends (ps) | ≤ 3 | 1.76 | 2.26 | 1.51 | dcc_trim bench |
| duty error with the code held at the other temperature end (%) | reported | 0.79 | 1.28 | 0.57 | dcc_trim bench |
| transistor loop holds lock (tx_locked) | 1 | 1 | 1 | 1 | loop bench, transistors |
| run without a step, largest less smallest error over 20 cycles (ps) | < 10 | 3.2 | 2.9 | 2.5 | loop bench, transistors |
| static phase, FDIV less REF, from the pump's charge (ps) | reported | −15.4 | −28.1 | −5.7 | loop bench, transistors, probe run |
| open pre-roll drift (ps a cycle) | < 1 | −0.17 | −0.24 | −0.15 | loop bench, transistors |
| WIDE seen after REF 2.5 ns early (tx_wide_seen) | 1 | 1 | 1 | 1 | loop bench, transistors, probe run |
| phase-step loop-gain error, model against transistors (%) | ≤ 20 | 4.3 | 4.8 | 1.5 | loop bench, transistors and model |
| frequency-step loop-gain error, model against transistors (%) | ≤ 20 | 1.9 | 5.2 | 8.0 | loop bench, transistors and model |
| fit lock VTUNE less the transistor loop's (mV) | ±20 | 3.1 | 1.8 | 2.9 | loop bench, fit against transistors |
| supply power, corrector included (mW) | ≤ 90 at tt | 6.35 | 5.34 | 7.47 | loop bench, transistors |
| behavioural loop settles, spread off and f = 0.97 | 1 | 1 | 1 | 1 | loop bench, behavioural |
| behavioural settle, thirds of the last 2 µs, spread off / f = 0.97 (ps) | < 10 | 0.47 / 1.74 | 3.05 / 2.39 | 2.07 / 0.96 | loop bench, behavioural, detector and pump fitted to the pump bench |
| largest UP to DN difference with spread, whole run / last 2 µs (ns) | reported | 1.47 / 1.23 | 1.48 / 1.23 | 1.55 / 1.23 | loop bench, behavioural |
| behavioural closes that slipped, left the window or did not settle, of 20 | 0 at ss | | 0 | | loop bench, behavioural, FDIV phase over the period |

The reference in the jitter budget is an assumed crystal oscillator of −140 dBc/Hz at 10 kHz
with a −155 dBc/Hz floor. The VCO's supply is assumed to come from a quiet on-chip regulator
with a white noise of 100 nV/√Hz, which reaches CK as frequency noise through the VCO's fast
pushing and the same high-pass as the VCO's own noise. Its jitter is printed as
`jitter_supply_ps` and is not part of the total. Of the 0.44 ps at tt the detector's edges
give 0.24 ps and lead, ahead of the VCO (0.22 ps, with the tail gate filtered near 31 kHz and
VB near 9 kHz), the pump (0.18 ps) and the output path from s2c to CK (0.16 ps). The dividers
in the loop give 0.04 ps. At ff the VCO leads (0.32 ps). The figures in this section are
from the clean-clone CI run of commit 0ba8112. Every VCO
figure is read from the running state of its own supply and temperature, the noise model's
included. The tail reference holds the tail current within about 3 % from −40 to 125 °C at tt
and ff, which halved the bands' drift with temperature.

![VCO bands at tt](doc/vco_tuning_tt.png)

![Transistor loop at tt after a 200 ps phase step](doc/lock_tt.png)

![Phase noise at CK by source at tt, estimate](doc/phase_noise_tt.png)

![Spread at tt on the model](doc/ssc_tt.png)

`doc/plots.py` draws the first two from the loop bench's folder at tt. `make budget` draws
the phase noise from the model bench at tt, and `make ssc` draws the spread with the typical
loop values printed in its caption.

## Getting started

The project needs the tools of the `chip` machine: ngspice with OpenVAF's compiled models,
OpenVAF, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Python 3.11 with numpy, pytest, matplotlib and cocotb comes from
`requirements.txt`.

```
make signoff    # builds, then runs `signoff run` on every configuration in signoff/
make test       # builds the Verilog-A and the behavioural counter, then runs the tests
```

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`, which CI prints. CI
prints its own CPU time at its end, against a budget of 200 CPU-minutes. The clean-clone run of
commit ae204ee ended in SIGNOFF OPEN with only the flow's five rows open, and took 42 minutes on
8 cores and 213.3 CPU-minutes, over the budget (pending `ci_budget`).

| target | runs |
|---|---|
| `make bench BENCH=vco CORNER=ss` | one bench at one corner |
| `make loop CORNER=tt` | the loop bench: fit, behavioural settle, transistor loop |
| `make fit CORNER=tt` | the loop bench's fit stage alone |
| `make logic` | the logic bench |
| `make budget` | the model bench at tt, then the phase noise by source |
| `make ssc` | the spread profile on the model |
| `make bands` | the logic bench's VCO band fixture, from the vco bench at each corner |
| `make thresholds` | the logic bench's lock detector thresholds, from the lockdet bench at each corner |
| `make tables` | the gm/ID and inverter delay tables |
| `make layout` | draws the divide-by-four, runs its DRC, LVS and extraction, its bench on the extracted cell at ss, and its picture |

## Blocks

Leaf cells are in `cells/`, one subcircuit a file. The parents `div47`, `dcc` and the top
`snapspread` hold only instances.

| cell | ports | function |
|---|---|---|
| bias | VDD VSS EN ICP IVCO IDCC VBP4 | constant-gm reference on rppd with start-up. ICP sinks 20 µA set by a voltage over rppd, so ICP·R1 holds over corners. IVCO (100 µA), IDCC (10 µA) and the reference of VBP4, which biases the divide-by-four loads, are mirrored from that reference, so each holds over temperature. |
| vco | VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN | NMOS-PMOS cross-coupled core on a 10.4:1 tail (L 4 µm) with a folded reference, 4-bit cap_cmim bank (B = 1 adds capacitance), MOS varactor biased from a regulated VB. The tail gate (8.3 kΩ against 500 pF of cap_cmim to VDD and its own gate) and VB (150 kΩ, 120 pF) are filtered near 31 and 9 kHz. A timer from EN holds both filters shorted for about 1.3 µs after EN, while a fivefold copy of the tail's diode and sink drives the tail gate. Frequency rises with VTUNE. |
| coil | P N VSS | pi model of the 2 nH tank coil, Q of 10 at 3.2 GHz, outside any drawn block |
| s2c | VDD VSS INP INN OUT | self-biased sine-to-CMOS buffer |
| skew | VDD VSS IN CLK CLKB | two minimum inverters to CLK, one longer and wider inverter to CLKB |
| div4 | VDD VSS CLK CLKB VBP Q | ring of five current-source-load inverters and four transmission gates, a two-bit Johnson counter |
| div23 | VDD VSS CK MI P MO O | TSPC 2/3 cell |
| retime | VDD VSS CK PI1 PI0 P1 P0 | loads the modulus bits on the FDIV edge |
| div47 | VDD VSS CK PI1 PI0 FDIV | divides Q by P = 4 + 2·p1 + p0 |
| pfd | VDD VSS REF DIV UP UPB DN DNB CLR | true single-phase detector, its clear loop times the reset. CLR high holds both flip-flops reset. |
| cp | VDD VSS EN UP UPB DN DNB IREF PRESET VPRE OUT | cascoded current-steering pump of 100 µA with a dump buffer. EN steers the output only, and PRESET ties OUT to VPRE. |
| lf | VT VSS | R1 (rppd, 6.04 kΩ) in series with C1 (94.9 pF), and C2 (7.09 pF) across, both cap_cmim |
| lockdet | VDD VSS UP DN WIDE | flags an UP to DN width difference above about 1.8 ns from an rppd and cap_cmim ramp and holds WIDE high for 15 to 23 ns |
| dcc_trim | VDD VSS IN T6 … T0 IB OUT | current-starved trim of the falling edge, binary cap_cmim loads, linear in the code |
| ckbuf | VDD VSS IN CK CKB | drives 100 fF on each output |
| dcc_det | VDD VSS CK CKB VP VN | three-section RC duty detector that settles within one search decision |
| dcc_cmp | VDD VSS VP VN CLK CHOP D | chopped strong-arm comparator with hold capacitors after the chopper |
| dcc | VDD VSS IN T6 … T0 IB CLK CHOP CK CKB D | the corrector's leaves |
| snapspread | VDD VSS EN REF B3 … B0 PI1 PI0 CPEN CLR PRESET VPRE T6 … T0 CMPCLK CHOP OUTP OUTN CK CKB D WIDE FDIV VT | the whole PLL, coil outside. CLR is the detector's clear from the logic's `pfd_clr`, and WIDE the lock detector's flag to `updn_wide`. VPRE must be held at VDD/2, the middle of the VTUNE window (0.3 V to VDD − 0.3 V), where the band search, the fit and the tuning margin place the preset. |

The sizing tables in `model/tables/` are generated by `model/gmid.py` from the kit's tt models
(`make tables`) and are cited by the cells' comments. Junction areas follow
`model.gmid.junctions`, which `tests/test_cells.py` checks in every cell.

## Logic

`rtl/snapspread_ctrl.sv` holds the registers, the sequencer, the band search, the lock
detector, the duty trim, the profile (`rtl/profile.sv`) and the MASH (`rtl/mash.sv`). The
profile, the MASH and a Gray-coded cycle counter run on FDIV, everything else on `clk_ref`,
and every crossing has a named synchroniser (`gray_sync`, `sync_bit`, `reset_sync`).

After reset the sequencer enables the bias and the VCO and waits 2 µs. The band search runs
with the pump off and VTUNE preset: four binary gates of 100 reference cycles, then two gates
of 384 cycles on the two nearest bands, aimed at 3.192 GHz (399/400 of the gate count) in both
modes. The detector is held clear from reset until the loop closes.

The loop closes in three steps. FDIV is first aligned to REF: at each FDIV edge the logic takes
`clk_ref` through a synchroniser, which tells whether FDIV leads or lags, and single divider
periods of P = 5 or 7 move FDIV by one Q period (1.25 ns) until it crosses the rising REF edge,
at most seven steps. The pump is then enabled and the preset released on one rising edge, and
`pfd_clr` falls on the next falling edge, half a period before the first reference edge the
detector compares. The detector therefore starts from a pair of edges about a Q period apart at
most, never from a state left by the search. Lock is declared after a gate of 256 cycles whose
count is within one and during which `updn_wide` stayed low. Spread starts if it is requested, the duty
is trimmed by seven comparator decisions with CHOP inverted between them, and `ready` rises.
`cal_fail` is set when no band brackets the target or the trim ends at code 0 or 127. Loss of
lock sets `lol`, and the relock bit decides whether the search runs again. With TRACK set the
trim keeps following drift after `ready`, because a held code does not hold over temperature.

| port | direction | clock | function |
|---|---|---|---|
| `clk_ref`, `rst_n` | in | | reference clock, asynchronous reset |
| `fdiv` | in | | the divider's output, clock of the profile, the MASH and the cycle counter |
| `addr[1:0]`, `wdata[7:0]`, `we`, `rdata[7:0]` | in, out | `clk_ref` | register port |
| `dcc_d`, `updn_wide` | in | sampled | comparator decision, lock detector flag (synchronised) |
| `en_bias`, `en_vco` | out | `clk_ref` | bias and VCO enables |
| `band[3:0]` | out | `clk_ref` | VCO bank code (B3 … B0) |
| `cp_en`, `preset` | out | `clk_ref` | pump enable (CPEN), VTUNE preset (PRESET) |
| `pfd_clr` | out | falling `clk_ref` | detector clear (CLR), 1 from reset until the loop closes |
| `p[1:0]` | out | `fdiv` | modulus bits (PI1, PI0), registered after the MASH |
| `trim[6:0]`, `chop`, `cmp_clk` | out | `clk_ref` | duty trim code, chopper phase, comparator clock |
| `lock`, `lol`, `cal_fail`, `ready` | out | `clk_ref` | status |

The register port has a 2-bit address and 8-bit data, and `rdata` follows `addr` one `clk_ref`
cycle later. Software waits three reference cycles after `rst_n` rises before its first write.

| addr | register | bits | access | reset |
|---|---|---|---|---|
| 0 | CONTROL | 0 spread request, 1 relock on lol, 2 track duty after ready, 3 restart calibration (write 1, reads 0) | read/write | 0b010 |
| 1 | STATUS | 0 ready, 1 lock, 2 lol (write 1 to clear), 3 cal_fail, 4 spread on, 5 search failed, 6 trim failed | read, bit 2 write-1-to-clear | 0 |
| 2 | BAND | 3:0 band | read | 0 |
| 3 | TRIM | 6:0 trim | read | 64 |

The profile steps f by 242 LSB every FDIV cycle between 0.97 and 1 − 2⁻²⁴, 4160 cycles a
period (32.05 kHz), and switches spread only at the top of the triangle, where P is 6 on
average.

## Benches

Benches are plain ngspice decks in `benches/`, or one Python script where a bench chains
simulations, run by `signoff` with the corner's models. Every deck that times the VCO, feeds
the fit or joins the step comparison uses a 6.25 ps maximum step (50 a VCO cycle), so that
trap integration detunes every deck alike. The start bench compares the VCO only with its own
settled frequency and also runs at 6.25 ps, because at 12.5 ps the step control scattered its
windows.

| bench | holds | prints |
|---|---|---|
| vco | vco, coil, s2c, bias | `fmin_ghz`, `fmax_ghz`, `overlap_mhz`, `tune_margin_mhz` (spread, temperature and the three supplies), `tail_margin_mv` (the least margin above saturation of the tail XM2 and of XM39, XM61 and XM63 in its reference), `pushing_mhz_per_v`, `settle_err_mhz`, `tail_fm_khz_per_ua`, `gate_offset_mv`, `gate_drift_mhz`, `tail_current_ma`, and `vco_points.txt` for the fit |
| vco_push | bias, vco, coil, s2c | `pushing_fast_mhz_per_v`, the largest frequency change per volt of the cell's supply 50 to 200 ns after 20 mV steps inside 1.14 to 1.26 V, from the running state with the bypass open, at the lock VTUNE and at 3.184 GHz on the band chosen for 3.192 GHz, and each step's slope and VDD change |
| vco_start | bias, vco, coil, s2c | `vco_start_ns`, the slower of −40 and 125 °C, from EN low to a frequency within 0.1 % of its final value after the bypass releases, `release_ns`, `release_step_mhz` and `bypass_offset_mv` (tail gate less its diode 60 to 30 ns before the release) |
| vco_bank | vco, coil, s2c, bias | `bank_order_errors`, neighbouring bands that do not fall in frequency as the code rises, read 4 ns after a kick from the operating point |
| bias_start | bias | `bias_start_ns` from EN low |
| div4 | s2c, skew, div4, bias, the first div23 and dcc_trim on Q | `fmin_ghz` and `fmax_ghz` from every start state and after three dropped cycles, the worse of the corner's temperature and the other end of the range (each printed too), `skew_ps`, `duty_pct`, `q_delay_ps`, which the loop bench takes from the first run alone (`delay_only`) |
| div47 | retime, div47 clocked through a copy of div4's output stage, pfd on FDIV | `count_errors` over P = 4 to 7 and all 16 modulus changes, `fdiv_delay_ps` |
| lockdet | pfd, lockdet | `lockdet_errors` at UP to DN offsets of 0, ±1.25, ±1.35, ±2.5 and ±3 ns, `threshold_ns`, `hold_ns` |
| pump | bias, pfd, cp, lf | pump current and match over VTUNE, R1, C1, C2, reset width, dead zone, net charge at three VTUNE points, `cp_enable_ns`, and the charge while CLR is held |
| dcc | bias and the corrector's leaves, input at `duty_in` | `duty_err_pct` after the logic's seven-decision search, `duty_raw_pct` at code 64 |
| dcc_trim | bias, dcc_trim, ckbuf, dcc_det | `trim_range_ps` and `trim_step_ps`, the worse of both ends of the temperature range, `duty_err_held_pct` with the code held at the other temperature end |
| logic | the RTL in Icarus under cocotb, against `model/plant.py` on each corner's VCO bands | `failures`, `cases` |
| model | every leaf | the block figures, then `bw_mhz`, `pm_deg`, `spur_dbc`, `jitter_ps`, `jitter_supply_ps`, `ssc_depth_pct`, `ssc_rate_khz`, `lock_us` |
| loop | every leaf | the fit, the behavioural settle and the transistor runs below |

The vco bench (`python3 benches/vco.py`) reads every point from the running state of its own
supply and temperature. A state is the corner's own, each of 1.14, 1.20 and 1.26 V at the
corner's temperature, or −40 °C or 125 °C at the corner's supply. The corner's state settles
from the operating point at band 10 and mid-window, and the bank is swept from it. The band
chosen for 3.192 GHz is then settled from that state, and every other state from it moved by
the change in the operating point. That move misses only the tail node's running level, by tens
of mV at the other temperatures, so each of those states first runs 75 ns and starts its settle
with the tail carried on along the approach that the last three chunk ends show. A settle runs
in 25 ns chunks until the frequency stays within 100 kHz for two chunks, and records every vco
and bias node at the tank's last falling zero crossing. Each point starts there by `.ic` (the
bank's nodes and the bypass timer `tmr` from the operating point) and is read from 4 ns on.
`pushing_mhz_per_v` is the steeper of the two slopes between neighbouring supplies at
mid-window. `settle_err_mhz` is the largest difference between a reading and a reference run of
the same point that settles on its own, at both window ends of the chosen band and, for every
other state, at the window end with less tuning. The two references of the corner's state settle
from the operating point and the kick. Every other state's reference starts from the corner's
reference at the same window end, moved by the change in the operating point and, at the other
temperatures, with the tail carried on from a 75 ns lead-in, so no reference starts from a state
that a reading starts from. A reference is read as the end of its approach. The frequency over
64 cycles at the end of each 25 ns chunk is averaged in groups of three chunks, and the last
three groups give the final frequency of a geometric approach, which counts once it lies within
2 MHz of the last group. The run stops once that estimate has stayed within 50 kHz for two
chunks, from 350 ns on for a reference from the operating point.
`tail_fm_khz_per_ua` is the frequency change for 20 µA taken out of the tail node. While a vco
with a node `tmr` settles, 5 Ω holds `tmr` low, so its bias filters' bypass stays closed.
`gate_offset_mv` is the tail gate `xvco.vg` less the diode node `xvco.td` in an operating point
of the corner's state at the chosen band and mid-window, with `tmr` left free, so the bypass is
open and the gate's leakage flows through R_T. The bench stops if the vco has no node of either
name. Because every reading holds the bypass closed, VG sits on TD there. The same operating
point at the chosen band and mid-window is run at every state of `tune_margin_mhz` and gives the
offset and XM2's `gm`, and each state's readings are moved by `gm` times the offset times
`tail_fm_khz_per_ua` before the margin is taken. A gate above TD lowers the tail current and, with
a negative `tail_fm_khz_per_ua`, raises the frequency. `tail_fm_khz_per_ua` is read at the
corner's own state only and serves every state. `gate_drift_mhz` is the largest of these moves,
with its sign. `tail_current_ma` is XM2's drain current averaged over the centre point's reading,
with the bypass held.

The vco, loop and model benches of a corner settle the same own state of the vco, so the first
of them to reach it makes it and the others wait and read it back (`model/shared.py`). The loop
and model benches likewise share the div47 bench and the pump measurement. Each measurement is
stored under `build/shared`, keyed by the corner, the model files, the cells it simulates and
its code, so a fault's copy of the project reads back what its patch leaves unchanged. `.ci/run`
empties the store before sign-off.

The model bench (`python3 benches/loop.py model`) runs the vco bench on the corner's own
state only and the div47 bench, fits the tuning curve of the band chosen for 3.192 GHz from
five settled points, and runs the pump bench with the nulled
spur runs of `model/spur.py`. The loop model `model/loop.py` takes the pump's charge slope, R1,
C1, C2 and the varactor's capacitance, and gives the bandwidth and phase margin. The noise
budget (`model/noise.py`) weights `.noise` of each source (`model/sources.py`,
`model/edges.py`) with the VCO's impulse sensitivity function (`model/isf.py`), and shapes each
through the loop. The supply's share takes the VCO's fast pushing from `benches/vco_push.py`,
and the model bench fails without it. The ISF's shape comes from charge kicks in one
transient, and the mean sensitivity of the tail and of the tank node, which sets the
upconversion of their slow noise, from ±20 µA current pulses at the end of the same run. A pulse from TAIL into OUTP checks the
pair's difference (`isf_pair0_*`). The transient starts from the running state that the vco
bench leaves in its folder (`vco_state.txt`), with the bypass held, at the fit's lock VTUNE. The
edge noise of the output path and of the feedback divider counts only the crossings on the path
to the last rising CK edge and to the FDIV edge, traced back through the stages
(`noise_paths.txt`). The spread
comes from the RTL profile and MASH in Icarus through the loop model (`model/ssc.py`), and the
lock time from the RTL against the plant with the corner's fitted bands (`model/lock.py`).

The loop bench (`python3 benches/loop.py loop`) settles an OpenVAF oscillator with a counter
running the MASH in Icarus, a detector and pump fitted to the corner's pump bench and the
filter's cells, from a preset band, VTUNE and a 1 ns phase error, once with spread off and
once with f = 0.97 (`behav_settled`). It then runs the whole PLL on transistors. Open runs set VTUNE until FDIV
matches the reference period, and carry the slow nodes of the bias, VCO, pump and corrector
from run to run, so that the closed runs start settled. The first open run starts the VCO and
bias nodes from the corner's own state that the vco bench settled (`vco_state.txt`). Three runs start from that state at
the loop's static offset, run open for two reference cycles (`preroll_drift_ps`), close the
loop and go on for 20 reference cycles: one with no step, one with a 200 ps phase step and one
with a 0.1 % reference frequency step. `tx_locked` asks for counts of 24 in every closed run, a
no-step error that moves by less than 10 ps, the phase-step error at the last cycle within
20 % of the step from the model's, and the VTUNE shift after the frequency step within 30 % of
the model's. `phase_step_err_pct` and `freq_step_err_pct` are the deviations of the loop gain
fitted to the transistors' sequences from the model's own.

The transistor decks hold the detector's CLR high until a quarter period before the first
reference edge, as the logic does, so the detector starts from a pair of edges. The closed runs
start at the loop's static phase (`tx_static_phase_ps`), which a short probe run finds from the
pump's own charge: from the settled state with VTUNE held at lock, REF is placed 40 ps either side
of the old estimate, and the charge into VTUNE over 24 whole VCO periods is interpolated to its
null. The same probe then moves REF 2.5 ns early for one cycle, and `tx_wide_seen` is 1 when the
lock detector's WIDE is high across the next REF edge with the synchroniser's setup and hold
(row `lockdet_loop`). WIDE must stay low in the closed runs (`tx_wide_max_v`). The plant of the
logic bench takes each corner's threshold from `tests/cases/lockdet_thresholds.csv`, generated by
`model/thresholds.py` from the lockdet bench (`make thresholds`).

At ss the loop bench also closes the behavioural loop 20 times from the clear's release, with the
FDIV phase before the alignment at ten points over the reference period and the preset on either
side of the lock VTUNE. `close_failures` counts the closes that slipped a cycle, left the VTUNE
window or did not settle within 50 ps in 2.5 µs (row `close_failures`, 0 at ss).
`behav_ssc_updn_max_ns` is the largest UP to DN width difference of the settle with spread, which
the lock detector's threshold must stay above.

## Layout

The divide-by-four is drawn by `layout/div4.py`, a gdstk script that reads its device sizes
from `cells/div4.sp`. It places one row with the four transmission gates together in the middle,
three inverters to their left, and two inverters and the output stage to their right. CLK and
CLKB are poly bars between the gates' nmos and pmos that cross once, in Metal1, where their ports
are labelled. The ring's nodes run on Metal2 tracks over the pmos row and under the nmos row.

Its own configuration, `signoff/div4.toml`, checks the cell alone: no DRC error in the kit's
KLayout deck, an LVS match of its 24 devices and 6 ports, and 19.3 fF of extracted wiring on
192.6 µm² (17.7 × 10.4 µm). CLK and CLKB carry 1.07 and 0.98 fF of it, 0.19 fF of that between
them, and the ring's nodes 0.8 to 1.9 fF. Its rows `div4_drawn_low` and `div4_drawn_high` hold
the extracted cell to 3.0 and 3.4 GHz at ss. A missing contact in the CLK bridge, planted by
`tests/faults/div4_contact.patch`, fails its LVS. In `signoff/snapspread.toml` the div4 has its
`layout` key, so the div4, loop and model benches simulate the extracted netlist.

The drawn cell's speed was set by its clock wiring and its storage nodes, and the sizes in
`cells/div4.sp`, `cells/skew.sp` and the s2c's feedback resistors were chosen for it
(Divide-by-four: speed of the drawn cell, and Divide-by-four layout: clock wiring).

![Divide-by-four layout](doc/div4_layout.png)

## Pending work

`signoff/pending` lists every unmet row and every part not built, with its reason. The open
parts are the logic's OpenROAD flow, the datasheet and the crossing-corner run. The vco bench
costs more than its share of CI, and the tail gate's leakage moves the locked VCO after the
bypass opens. Design failures
met so far are in `doc/notes/`, and the review findings are in `doc/design_review.rst`.
