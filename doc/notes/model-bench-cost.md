# Model bench: CPU time

The model bench runs at every corner in about 8.3 minutes of wall time and 11 to 12 minutes
of CPU, about twice its 6 CPU-minute share. The bench prints the CPU time of its ngspice runs by
stage. Icarus and the Python parts add about 10 s. The runs below were made at each corner
on the shared machine while other simulations ran, which inflates CPU time by an unknown
share.

| stage | runs | tt | ss | ff |
|---|---|---|---|---|
| vco bench | `benches/vco.sp` | 101 s | not split | 110 s |
| div4 bench | `benches/div4.sp` | 137 s | not split | 154 s |
| div47 bench | `benches/div47.sp` | 116 s | not split | 131 s |
| fit | band sweep and VTUNE load | 32 s | not split | 39 s |
| block benches and fit together | | 385 s | 381 s | 434 s |
| spur | pump bench and its nulled runs | 99 s | 122 s | 109 s |
| noise budget | ISF, `.noise` and edge runs | 176 s | 182 s | 184 s |
| total | | 660 s | 685 s | 727 s |

The VCO start deck, about 6 CPU-minutes a corner, no longer runs in this bench (see
"Model bench: the VCO start for the lock time").

The block benches alone cost more than the share. The model uses the vco bench's points and
the div47 bench's count errors. The div4 bench runs only because the fit reads the
divide-by-four's delay, which moves the phase at which the behavioural loop settles and is
not used by the model. Leaving it out of the model mode would save about 150 s a corner.
The noise budget's ISF run keeps its 200 steps a VCO cycle, which random jitter needs.

The model mode now runs the vco and div47 benches only, and the loop mode takes the divider
delay from its own div4 and div47 benches where the behavioural settle needs it. Run again at
tt (`signoff sim signoff/snapspread.toml model --corner tt`), the bench took 457 s of CPU
(vco 90 s, div47 107 s, block benches and fit 229 s, spur 90 s, noise 138 s) and printed the
same figures as before to the last digit shown (bw 1.1235 MHz, pm 59.39 deg, jitter 2.432 ps,
spur -80.22 dBc). It still misses its 6-minute share. The ss and ff corners and the loop mode
were not run after this change.

In the CI rehearsal that followed the shorter divider benches, the noise budget's cheaper runs
(see "Noise budget: CPU time") and the smaller detector, the model bench took 335 s of CPU at
tt (vco 98 s, div47 43 s, block benches and fit 169 s, spur 55 s, noise 111 s), about 5.6
minutes against its 6-minute share.
