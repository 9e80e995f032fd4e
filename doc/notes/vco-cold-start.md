# VCO start-up from off at ss and −40 °C

The start bench (`benches/vco_start.sp`) enables the bias cell and the VCO together at 20 ns,
with no kick on the tank, and times the s2c output until its frequency is within 0.1 % of the
settled value. At tt, ss and ff the VCO starts and settles. At ss with −40 °C it did not start
within 150 ns, and the bench reports the run as failed.

In that run the tail node sits at 1.125 V with VDD at 1.14 V, so the tail mirror is deep in
triode and the NMOS and PMOS pairs share the whole supply near their thresholds. The tank
common mode is 0.56 V. The differential disturbance left by the enable edge decays until about
100 ns, while the bias settles, and then grows with a time constant of roughly 50 ns from
about 1 pV. The cell before the drift fix behaved the same way (still decaying at 110 ns). A
wider NMOS pair (60 µm) or 750 Ω varactor gate resistors did not change the picture in
scratch runs.

The VCO bench does not show this, because its 5 mA kick starts a large swing, which the core
sustains at −40 °C. The margin for a start from noise at ss and −40 °C is therefore small.
A start from off in the sequencer's 2 µs is not shown at that crossing.

## Resolution

The core was rebuilt with lower current densities and a saturated tail (vco-tail-headroom.md).
The start bench now runs from EN low at −40 °C and at 125 °C at each corner's process and
supply, and prints the slower start. At ss and −40 °C the VCO settles to 0.1 % in 318 ns.
