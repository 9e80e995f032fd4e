# Loop bench at ss: VCO frequency still rising after start-up

With the VCO cell whose tail and VB come from the pump reference and a shunt regulator, the
loop bench at ss read `tx_locked` 0. The run without a step moved by 178 ps over its 20
closed cycles, from −31 ps to −209 ps, while the pre-roll drift was 0.65 ps a cycle and every
other condition held.

In that run VTUNE stayed between 559.0 and 559.3 mV from 28 ns on, and the FDIV period fell
from 2.9 ps above the reference period in the first pre-roll cycle to 11.9 ps below it about
150 ns after start-up, where it levelled off. The VCO therefore rose by about 6.3 MHz at a
fixed VTUNE after the open calibration had measured it between 10 and 25 ns. The loop, at
about 1 MHz, cannot follow a step of that size in 20 cycles. The open calibration runs showed
the same trend (FDIV periods 2.9, 0.6 and −1.4 ps from the reference period).

The drift comes from the oscillator's own start-up from its operating point, which the
sequencer's 2 µs of VCO start hides in the chip but the transistor deck does not. It is not
fixed. The transistor deck cannot wait 150 ns of start-up within its CPU share, so the VCO
must settle within about 10 ns of its kick, as the first cell did (within 0.1 MHz from 10 ns,
in the note "VCO frequency drift after start-up"), or the deck must start its slow bias nodes
at their running values.
