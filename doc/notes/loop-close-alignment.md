# Loop close: detector clear and FDIV alignment

## Design

The detector has a clear input, `CLR`. While it is high the shared reset is forced and both
flip-flops are held reset, so UP and DN stay low whatever REF and FDIV do. It is an and-or-invert
gate in place of the NAND that starts the reset: a series pmos (XRP3) in the NAND's pull-up and a
0.3 µm nmos (XRN3) on its output. The NAND's output is now the internal node `rstb`, which adds one
small drain to the reset loop and nothing to RST. A REF or FDIV level that is high at the release
sets nothing, because each flip-flop's precharge waits for its clock to go low.

The logic closes the loop in three steps once the band search has ended:

| step | clock edge | what changes |
|---|---|---|
| FDIV aligned to REF | FDIV | single periods of P = 5 or P = 7 move FDIV by one Q period each |
| pump enabled | rising `clk_ref` | `cp_en` rises and `preset` falls on the same edge |
| detector released | falling `clk_ref` | `pfd_clr` falls half a period before the first compared REF edge |

`pfd_clr` is high from reset through START, QUIET and SEARCH. The release on the falling edge
makes the detector start from the nearer pairing of the two edges, so its first error lies within
half a period and has the right sign. The alignment makes that error small. At each FDIV edge the
logic takes `clk_ref` through a two-stage synchroniser: high means FDIV lags REF by up to half a
period, low means it leads. Each step sets P = 5 (FDIV one Q period earlier) or P = 7 (one Q period
later) for one divider period and then waits five periods for the retimed modulus and the
synchroniser. The steps stop when the sampled side changes, that is when FDIV has crossed the
rising REF edge, or after seven steps. The end is synchronised back to `clk_ref`. When the loop
reopens for a new search (loss of lock with relock, or a restart), `pfd_clr` rises on the falling
edge after the state enters QUIET, half a period before the pump is disabled.

| port of `snapspread_ctrl` | direction | function | reset |
|---|---|---|---|
| `pfd_clr` | output | detector clear, to the top cell's `CLR`, registered on the falling `clk_ref` edge | 1 |
| `p` | output | modulus bits, now registered once more in the FDIV domain after the MASH, and stepped by the alignment | 2 |

Note that `clk_ref` is sampled as data in the FDIV domain, and `pfd_clr` is a half-cycle path
from the rising-edge registers.

## Failing case

The detector ran through the band search while the pump's output was steered to its dump, so
when `cp_en` rose it could hold DN set, and the behavioural settle at ss slipped a cycle from that
state (Behavioural settle at ss: detector started a cycle away). Holding the detector clear fixes
the state but not the phase. Released at an arbitrary moment, the first event is the FDIV edge
wherever it lies, and with FDIV 0.5 ns behind REF the loop gets about 7 ns of DN each cycle (design
review, Review of the calibrated loop, RV-13).

The release on the falling `clk_ref` edge alone, without the alignment, was swept in the same
closes as below. It never slipped, but its first error reaches ±3.8 ns, and from errors of 2.3 ns
or more VTUNE left the window (0.30 to 0.84 V at ss) in 5 of 20 closes, up to 0.957 V. The pump
then moves VTUNE about 200 mV to make up half a reference period of phase.

## Behavioural closes

`model/closes.py` runs each close on the loop bench's behavioural deck (OpenVAF oscillator, MASH
counter, detector and pump fitted to the pump bench). Its detector flip-flops are reset by their
own AND or by `CLR`, and the pump follows `cp_en`. The pump is enabled and the preset released
0.3 ns after a rising REF edge, and `CLR` falls 0.3 ns after the next falling edge, as the logic
makes them. The FDIV lag at the start of the alignment is swept over the whole period at eight
even points and at ±20 ps from the falling REF edge, where the first look changes side. The lag
at the release is what the alignment leaves, computed from the same step, wait and latencies as
the RTL with the preset VCO's drift. The band error is the corner's own lock VTUNE less the
mid-supply preset, 88 mV at ss, taken either side.

A close slips when a REF edge finds UP already high or an FDIV edge finds DN high, because the
detector then drops that edge. VTUNE is read at every time point from the pump's enable on. The
settle time runs from the release to the last error more than 50 ps from the value the errors
approach, which is extrapolated from three 16-cycle means because the last pole (about 0.5 µs)
is slow beside a 2.5 µs run.

Closes at ss, with the alignment (run `closes` below):

| lag before alignment (ns) | preset less lock (mV) | first error (ns) | slipped | VTUNE min (V) | VTUNE max (V) | inside window | settle (µs) |
|---|---|---|---|---|---|---|---|
| −3.73 | +88 | −1.84 | no | 0.588 | 0.746 | yes | 1.53 |
| −3.28 | +88 | +0.37 | no | 0.638 | 0.755 | yes | 1.82 |
| −2.34 | +88 | +0.40 | no | 0.638 | 0.757 | yes | 1.83 |
| −1.41 | +88 | +0.43 | no | 0.638 | 0.758 | yes | 1.83 |
| −0.47 | +88 | +0.47 | no | 0.638 | 0.760 | yes | 1.83 |
| +0.47 | +88 | −1.99 | no | 0.580 | 0.746 | yes | 1.50 |
| +1.41 | +88 | −1.04 | no | 0.625 | 0.746 | yes | 1.66 |
| +2.34 | +88 | −1.69 | no | 0.596 | 0.746 | yes | 1.56 |
| +3.28 | +88 | −0.74 | no | 0.634 | 0.746 | yes | 1.71 |
| +3.73 | +88 | −1.88 | no | 0.586 | 0.746 | yes | 1.53 |
| −3.73 | −88 | +0.56 | no | 0.570 | 0.680 | yes | 1.88 |
| −3.28 | −88 | +1.01 | no | 0.570 | 0.689 | yes | 1.76 |
| −2.34 | −88 | +1.95 | no | 0.570 | 0.733 | yes | 1.67 |
| −1.41 | −88 | +1.24 | no | 0.570 | 0.698 | yes | 1.74 |
| −0.47 | −88 | −0.34 | no | 0.561 | 0.678 | yes | 2.06 |
| +0.47 | −88 | −0.28 | no | 0.564 | 0.678 | yes | 2.04 |
| +1.41 | −88 | −0.22 | no | 0.566 | 0.678 | yes | 2.02 |
| +2.34 | −88 | −0.15 | no | 0.567 | 0.678 | yes | 2.07 |
| +3.28 | −88 | +1.72 | no | 0.570 | 0.720 | yes | 1.73 |
| +3.73 | −88 | +0.52 | no | 0.570 | 0.680 | yes | 1.91 |

`close_failures` is 0, `close_settle_us_max` 2.07 µs, and VTUNE stays between 0.561 and 0.760 V.
The first error is at most 2.0 ns: one Q period of step and the drift of a VCO 26 MHz off target
over the alignment's latency.

The same closes released on the falling edge without the alignment (run `plain`):

| lag (ns) | preset less lock (mV) | first error (ns) | slipped | VTUNE min (V) | VTUNE max (V) | inside window | settle (µs) |
|---|---|---|---|---|---|---|---|
| −3.73 | +88 | +3.71 | no | 0.627 | 0.956 | no | 2.10 |
| +2.34 | +88 | +2.35 | no | 0.633 | 0.867 | no | 2.01 |
| +3.28 | +88 | +3.28 | no | 0.629 | 0.927 | no | 2.17 |
| +3.73 | +88 | +3.73 | no | 0.627 | 0.957 | no | 2.10 |
| −3.73 | −88 | +3.83 | no | 0.570 | 0.840 | no | 0.51 |
| −3.28 | −88 | −3.28 | no | 0.400 | 0.687 | yes | not within the run |

The other 14 closes of that run stayed inside the window and settled within 2.33 µs.

## Other changes found on the way

The behavioural detector's `d_dff` flip-flops had no `rise_delay` or `fall_delay`, which XSPICE
sets to 1 ns, so every UP and DN edge came 1 ns late and each pulse lasted the fitted reset plus
1 ns. Both delays are now 1 ps, so the pulses are as wide as the pump bench's reset.

The f = 0.97 settle now prints the largest UP to DN width difference after the close,
`behav_ssc_updn_max_ns` over the whole run and `behav_ssc_updn_lock_max_ns` over its last 2 µs.
At ss (run `settle`) they are 1.50 and 1.23 ns. The first includes the acquisition from the 1 ns
preset error; the second is the MASH's swing in lock, which the lock detector must stay below.

## Pump bench

The cell without the clear is that of the previous commit, run on a copy of the tree. The clear
lengthens the reset by 3 to 5 ps.

| corner | cell | reset_ps | reset_dn_ps | dz_gain_pct | q0_fc_low | q0_fc_mid | q0_fc_high | null low / mid / high (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | without clear | 199.2 | 316.2 | 105.6 | −1.02 | 0.18 | −1.55 | 9.64 / −1.69 / 14.66 | 39.7 |
| tt | with clear | 202.4 | 318.9 | 105.5 | −1.00 | 0.16 | −1.59 | 9.47 / −1.47 / 15.03 | 41.0 |
| ss | without clear | 279.7 | 448.0 | 104.3 | 0.76 | 0.35 | −3.06 | −8.17 / −3.65 / 32.81 | 37.9 |
| ss | with clear | 284.3 | 452.0 | 104.2 | 0.77 | 0.31 | −3.13 | −8.29 / −3.26 / 33.58 | 40.6 |

The null offsets are the charge over the slope at each point, as `model/spur.py` computes them.
With the clear, the nulled spur runs at ss gave −86.0 dBc (run `prep`). The bench now holds `CLR`
high over two cycles with DIV 1 ns late and releases it just after a falling REF edge:

| corner | clr_held_mv | clr_held_q_fc | clr_first_up_ps | clr_first_at_ns |
|---|---|---|---|---|
| tt | 0.92 | −0.0002 | 1211 | 16.18 |
| ss | 1.19 | 0.031 | 1296 | 16.23 |

The first UP pulse after the release is the next REF edge's (16 ns), 1 ns plus the reset.

## Logic bench

The case `close_order` locks at tt with FDIV placed 3 ns behind REF when the search ends, then
moves the reference by 3 % and relocks with FDIV placed 3 ns ahead. It checks that `pfd_clr` stays
high until the close, that `preset` falls no later than `cp_en` rises, that `pfd_clr` falls in
ACQUIRE on a falling `clk_ref` edge half a period after `cp_en`, that the first compared pair is
within a quarter period, and that `pfd_clr` rises in QUIET half a period before `cp_en` falls. The
first errors were −0.35 and +1.58 ns. The lock cases now hold P at 6 only once the loop is closed,
because the alignment steps it before. The lock time of the cases is unchanged at 13.27 µs.

## Runs

| run | what | CPU (s) |
|---|---|---|
| pump bench, tt and ss, with and without the clear | `signoff sim`, one corner a run | 38 to 41 each |
| `prep` | fit at ss from the loop bench's block benches, and `spur.measure` | 50 |
| `closes` | 20 closes of 2.5 µs at ss, with the alignment | 82.4 |
| `plain` | the same closes without the alignment | 74.9 |
| `settle` | both behavioural settles at ss | 19.1 |
| logic bench | 17 cases, all passed | 75 |

A close costs about 4 CPU-s, so the loop bench runs the 20 closes at ss alone (`close_failures`,
a row at ss). The whole loop bench was not run at any corner with these changes; the closes and
settles above ran the bench's own functions on the fit and pump figures of one ss run.

## A close reported unsettled

The first whole loop bench at ss with these cells printed `close_failures = 1`. No close slipped
or left the window, but the close from a lag of −2.34 ns with the preset 88 mV high was called
unsettled at the run's end, while its neighbours settled at 1.83 µs from nearly the same first
error. Its last three 16-cycle means were −30.9, −21.7 and −13.4 ps, which shrink by 0.91 a tail
because the error was crossing its end value with the loop's ringing. Aitken's step took that ratio
as one slow mode and put the end value at +76 ps, so the last errors lay more than 50 ps from it.
The other closes of that run end near −14 ps.

The extrapolation now caps the ratio at that of the loop's slowest pole, about 0.5 µs, or 0.79 a
tail. On the same run's waveforms every close then settles, the worst at 2.11 µs.
