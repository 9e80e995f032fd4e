# Noise budget: the tail's mean sensitivity from kicks

The impulse sensitivity run kicks 10 fC into the tank node and into the VCO's tail node, and
takes each kick's phase shift from straight-line fits to the zero crossings three cycles after
it. For the tank node the fitted ISF hardly depends on the cycles left out. For the tail its
mean, which sets how the tail's low-frequency noise reaches the phase, moved with them: −0.65,
−0.71 and −0.74 × 10¹¹ rad/C with two, three and four cycles left out (tt, first cells). A kick
on the tail disturbs the common mode, which settles far more slowly than the tank's amplitude.

A separate run that stepped 20 µA into the tail moved the VCO by −377 kHz, about 1.6 times what
the kicks' mean predicts. The ISF run then ended with the same step, held 4 ns before the
frequency was read over 5 ns, and the tail's mean came from that step (−1.08 × 10¹¹ rad/C, or
−343 kHz for 20 µA, at tt). The kicks still give the tail's harmonics. With the step the VCO's
share of the jitter at tt rose from 1.15 to 1.74 ps.

A trial of the redesigned VCO's first draft, whose varactor and tail bias settle over
microseconds, drifted by about 0.2 MHz/ns through the run, which swamped a 20 µA step and gave a
mean 400 times too large. The step is now a 6 ns pulse. The frequency is read over 3 ns before
it, over its last 3 ns and over 3 ns starting 3 ns after it, and the pulse's effect is the
middle reading less the mean of the other two, which takes out a steady drift.
