# Corrector comparator: decisions that remember the last one

The first comparator fed its strong-arm outputs straight into a NAND set-reset latch. In the
first corrector runs at ss with a 50 % input, six of the seven chopped decisions gave D = 1
at both CHOP states, so the search read every tie as "keep" and ended at code 95 with 52.1 %
duty. Alone at ss, with fixed inputs through 20 kOhm and 0.5 pF, it read 5 mV the wrong way
at CHOP = 0 and gave a non-monotonic answer from -5 to +5 mV at CHOP = 1.

The latch gates loaded the two latch outputs by an amount that depends on the state that D
holds, which acts as hysteresis of several millivolts. Minimum inverters now buffer both
outputs into a NOR latch, so the load is the same whatever D holds. The same test then read
correctly at +-2 mV at both CHOP states.
