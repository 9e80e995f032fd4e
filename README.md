# snapspread

snapspread is a 3.2 GHz LC fractional-N spread-spectrum PLL on IHP SG13G2 (1.2 V ±5 %,
−40 to 125 °C). It makes the 800 MHz CK of a DRAM interface from a 133.33 MHz reference.
The VCO output is divided by four in a transmission-gate inverter ring and passes a
duty-cycle corrector on its way to the clock tree. A MASH 1-1 modulator can spread the clock
0.5 % downwards on a 32 kHz triangle, and with spread off the loop runs integer-N at 24.

```
REF ─► pfd ─► cp ─► lf ─VTUNE─► vco ══ coil
        ▲              ▲PRESET    │B[3:0]
        │FDIV          │          ▼
      div47 ◄─P─ mash   bias    s2c ─► skew ─► div4 ─Q─┬─► div47
                                                       └─► dcc_trim ─► ckbuf ─► CK, CKB
                              dcc_cmp ◄─ dcc_det ◄─ CK, CKB
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, with the reason
for each size beside the device. The loop has been closed on these transistors at the
typical corner. The control logic, the noise model and the layout are not built yet (see
Pending work).

## Results

Every figure is from the schematic with estimated wire loads, none yet from a drawn layout.
The loop figures come from the loop bench (`signoff sim signoff/snapspread.toml loop --corner
tt,ss,ff`), and the block figures from each block's bench run the same way at each corner.
Jitter, spur, spread and lock time need the model bench, which is not built yet.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| VCO lowest band at the window bottom (GHz) | ≤ 3.14 | 2.930 | 2.828 | 3.023 | vco bench |
| VCO highest band at the window top (GHz) | ≥ 3.26 | 3.601 | 3.513 | 3.687 | vco bench |
| least overlap of adjacent bands (MHz) | ≥ 1 | 79.6 | 75.8 | 87.8 | vco bench |
| tuning margin for 3.192 GHz with spread and drift (MHz) | ≥ 0 | 14.9 | 26.6 | 36.2 | vco bench |
| divide-by-four lower edge (GHz) | ≤ 3.0 | ≤ 2.6 | ≤ 2.6 | ≤ 2.6 | div4 bench, grid end |
| divide-by-four upper edge (GHz) | ≥ 3.4 | ≥ 4.0 | 3.6 | ≥ 4.0 | div4 bench |
| CLK to CLKB skew (ps) | target 10 | 5.9 | 9.7 | 3.1 | div4 bench |
| feedback divider count errors, P = 4 to 7 and all 16 changes | 0 | 0 | 0 | 0 | div47 bench |
| bias start from EN (ns) | ≤ 2000 | 23.4 | 37.1 | 12.4 | bias_start bench |
| bias and VCO start from EN (ns) | ≤ 2000 | 29.9 | 63.9 | 21.8 | vco_start bench |
| behavioural loop settles, spread off and f = 0.97 | 1 | 1 | 0 | 1 | loop bench, behavioural |
| transistor loop holds lock | 1 | 1 | 1 | 1 | loop bench, transistors |
| open pre-roll drift (ps a cycle) | < 1 | 0.27 | 0.24 | 0.35 | loop bench, transistors |
| phase-step gap, model against transistors (%) | ≤ 20 | 2.2 | 1.7 | 1.2 | loop bench, transistors and model |
| frequency-step gap, model against transistors (%) | ≤ 20 | 1.1 | 0.8 | 0.4 | loop bench, transistors and model |
| supply power, corrector included (mW) | ≤ 90 at tt | 5.7 | 4.9 | 6.8 | loop bench, transistors |
| loop bandwidth (MHz) | 0.75 to 1.25, stretch | 1.33 | 1.27 | 1.34 | loop model |
| phase margin (deg) | ≥ 45 | 53.1 | 51.8 | 54.8 | loop model |

The bandwidth is above its stretch range because KVCO came out at 240 to 260 MHz/V against
the 170 MHz/V that the filter was sized for. The behavioural settle at ss with the MASH at
f = 0.97 leaves 19 ps between the thirds of its last 2 µs against a 10 ps bound. Both stand on
the pending list.

![VCO bands at tt](doc/vco_tuning_tt.png)

![Transistor loop at tt after a 200 ps phase step](doc/lock_tt.png)

The plots are made by `doc/plots.py` from the loop bench's folder at tt.

## Getting started

The project needs the tools of the `chip` machine: ngspice with OpenVAF's compiled models,
OpenVAF, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Python 3.11 with numpy, pytest and matplotlib comes from
`requirements.txt`.

```
make test       # builds the Verilog-A and the behavioural counter, then runs the tests
make signoff    # builds, then runs `signoff run signoff/snapspread.toml` over every corner
```

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.
A whole run took 48 minutes on 8 cores (360 CPU-minutes), most of it the loop bench.

While designing, one bench runs at one corner with `make bench BENCH=vco CORNER=ss`.
`make fit CORNER=tt` runs the loop bench's fit stage alone, and `make loop CORNER=tt` runs the
whole loop bench.

## Blocks

Leaf cells are in `cells/`, one subcircuit a file. The parents `div47`, `dcc` and the top
`snapspread` hold only instances.

| cell | ports | function |
|---|---|---|
| bias | VDD VSS EN ICP IVCO IDCC VBP4 | constant-gm reference on rppd with start-up. ICP sinks 20 µA set by a voltage over rppd, so ICP·R1 holds over corners. IVCO sinks 50 µA and IDCC 10 µA. VBP4 biases the divide-by-four loads. |
| vco | VDD VSS EN VTUNE B3 B2 B1 B0 IBIAS OUTP OUTN | NMOS-PMOS cross-coupled core, 4-bit cap_cmim bank (B = 1 adds capacitance), MOS varactor. Frequency rises with VTUNE. |
| coil | P N VSS | pi model of the 2 nH tank coil, Q of 10 at 3.2 GHz, outside any drawn block |
| s2c | VDD VSS INP INN OUT | self-biased sine-to-CMOS buffer |
| skew | VDD VSS IN CLK CLKB | two minimum inverters to CLK, one longer and wider inverter to CLKB |
| div4 | VDD VSS CLK CLKB VBP Q | ring of five current-source-load inverters and four transmission gates, a two-bit Johnson counter |
| div23 | VDD VSS CK MI P MO O | TSPC 2/3 cell |
| retime | VDD VSS CK PI1 PI0 P1 P0 | loads the modulus bits on the FDIV edge |
| div47 | VDD VSS CK PI1 PI0 FDIV | divides Q by P = 4 + 2·p1 + p0 |
| pfd | VDD VSS REF DIV UP UPB DN DNB | NAND detector with a reset delay |
| cp | VDD VSS EN UP UPB DN DNB IREF PRESET VPRE OUT | cascoded current-steering pump of 100 µA with a dump buffer. EN steers the output only, and PRESET ties OUT to VPRE. |
| lf | VT VSS | R1 (rppd) in series with C1, and C2 across, both cap_cmim |
| dcc_trim | VDD VSS IN T6 … T0 IB OUT | current-starved trim of the falling edge, binary cap_cmim loads, linear in the code |
| ckbuf | VDD VSS IN CK CKB | drives 100 fF on each output |
| dcc_det | VDD VSS CK CKB VP VN | two-section RC duty detector |
| dcc_cmp | VDD VSS VP VN CLK CHOP D | chopped strong-arm comparator |
| dcc | VDD VSS IN T6 … T0 IB CLK CHOP CK CKB D | the corrector's leaves |
| snapspread | VDD VSS EN REF B3 … B0 PI1 PI0 CPEN PRESET VPRE T6 … T0 CMPCLK CHOP OUTP OUTN CK CKB D FDIV VT | the whole PLL, coil outside |

The MASH is `rtl/mash.sv` (module `mash`: FDIV clock, `spread`, 24-bit `frac`, `p[1:0]`).
With spread off it is bypassed to P = 6.

The sizing tables in `model/tables/` are generated by `model/gmid.py` from the kit's tt models
(`make tables`) and are cited by the cells' comments.

## Benches

Benches are plain ngspice decks in `benches/`, run by `signoff` with the corner's models.
Every deck that times the VCO uses a 3.125 ps maximum step, a hundredth of the VCO period, so
that trap integration detunes every deck alike.

| bench | holds | prints |
|---|---|---|
| vco | vco, coil, s2c, bias | `fmin_ghz`, `fmax_ghz`, `overlap_mhz`, `tune_margin_mhz`, and `vco_points.txt` for the fit |
| vco_start | bias, vco, coil, s2c | `vco_start_ns`, from EN low to a frequency within 0.1 % of its final value |
| div4 | s2c, skew, div4, bias | `fmin_ghz` and `fmax_ghz` from every start state and after three dropped cycles, `skew_ps`, `duty_pct`, `q_delay_ps` |
| div47 | retime, div47 | `count_errors` over P = 4 to 7 and all 16 modulus changes, `fdiv_delay_ps` |
| pump | bias, pfd, cp, lf | pump current and match over VTUNE, R1, C1, C2, reset width, dead zone, `cp_enable_ns` |
| bias_start | bias | `bias_start_ns` from EN low |
| loop | every leaf | the fit, the behavioural settle, and the transistor runs below |
| dcc_trim, dcc | the corrector's leaves | trim range and step; duty error after a chopped binary trim search (not yet in sign-off) |

The loop bench (`benches/loop.py`) first fits the behavioural loop to the corner's vco, div4
and div47 benches. The band is the one whose centre lies nearest 3.192 GHz, in both modes.
An OpenVAF oscillator, which outputs FDIV from its integrated phase and a counter running the
MASH in Icarus, settles with the transistor detector, pump, filter and bias from a preset
band, VTUNE and a 1 ns phase error, once with spread off and once with f = 0.97
(`behav_settled`).

It then runs the whole PLL on transistors. Open runs set VTUNE until FDIV matches the
reference period, and the reference edges are placed on FDIV. Three runs start from that same
state, run open for two reference cycles (`preroll_drift_ps`), close the loop by raising the
pump's EN, and go on for 40 reference cycles: one with no step, one with a 200 ps phase step
and one with a 0.1 % reference frequency step. `tx_locked` is 1 when every FDIV period of the
first ten closed cycles is 24 VCO cycles, the phase-step error less the no-step error
shrinks, VTUNE moves the VCO toward the new reference, and the pre-roll drift is under 1 ps a
cycle. The step sequences are compared with the time-domain loop model `model/loop.py`, whose
pump current and filter come from the pump bench and whose gain comes from the fit.

## Pending work

`signoff/pending` lists every unmet row and every part not built, with its reason. The main
open parts are the control logic with its bench and flow, the model bench (noise budget,
spur, spread, lock time), the corrector bench in sign-off, the drawn divide-by-four, and the
three faults that need those parts. Design failures met so far are in `doc/notes/`, and the
plan's review findings are in `doc/design_review.rst`.
