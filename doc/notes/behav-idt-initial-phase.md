# Behavioural VCO: idt loses its initial value in transient

The first version of `va/vco_behav.va` wrote the phase as `idt(frequency/divide, phase0)`.
Compiled with OpenVAF and run in ngspice 45, the operating point held the initial phase, but
the first transient step jumped back to a phase of zero. The first output edge came 0.1 cycle
late for `phase0 = 0.1` (1.247 ns against 1.122 ns at 802 MHz).

The initial condition of `idt` is applied at the operating point only, and the integral in
transient starts from zero. The model now adds the initial phase outside the integral,
`phase0 + idt(frequency/divide, 0)`, which gives the same value at the operating point and in
transient. The first edge then came at 1.1225 ns.
