# Loop bench: VCO frequency still moving after start-up

With the VCO cell whose tail and VB come from the pump reference and a shunt regulator, the
transistor deck's VCO keeps changing its frequency for tens of nanoseconds after the kick
that starts it, at a fixed VTUNE. The open calibration runs measure FDIV over two periods
from 10 ns on, and the closed runs then see the rest of the drift as a frequency ramp that the
1 MHz loop cannot follow in 20 cycles.

| corner | FDIV period less 7.5 ns, three periods from 10 ns (last open run) | outcome |
|---|---|---|
| tt | +2.6, −3.5, −8.7 ps, reaching −30 ps about 120 ns after start-up | `tx_locked` 0, pre-roll drift 2.7 ps a cycle, and the run without a step moved by 473 ps |
| ss | +2.9, +0.6, −1.4 ps, levelling off at −11.9 ps about 150 ns after start-up | `tx_locked` 0, the run without a step moved by 178 ps |
| ff | +5.2, −6.6, −16.6 ps | the calibration did not converge in four runs, and the bench stopped |

At ss VTUNE stayed between 559.0 and 559.3 mV from 28 ns on while the VCO rose by about
6.3 MHz, so the drift is the oscillator's own. At tt it is about 13 MHz, and VTUNE in the run
without a step fell by about 30 mV as the loop followed it. With the VCO before that change, the same deck
at tt moved FDIV by less than 0.2 ps a period over the same window (`preroll_drift_ps`
−0.07) and `tx_locked` was 1.

The drift comes from the oscillator's start-up from its operating point, which the
sequencer's 2 µs of VCO start hides in the chip but the transistor deck does not. It is not
fixed. The deck cannot wait 150 ns of start-up within its CPU share, so the VCO must settle
within about 10 ns of its kick, as the first cell did (within 0.1 MHz from 10 ns, in the note
"VCO frequency drift after start-up"), or the deck must start the VCO's slow bias nodes at
their running values.
