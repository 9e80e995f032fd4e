# Skew block: complement leading the true clock

The first cut of the single inverter was 1.2/1.8 um wide at a length of 0.2 um. In scratch
runs at tt and 3.2 GHz, CLKB fell 29 ps before CLK rose and rose 21 ps before CLK fell. At a
length of 0.3 um (0.8/1.2 um wide) the falling edge still led by 18 ps, the rising edge lagged
by 5 ps, and CLKB's duty was 42 % against 51 % for CLK. The falling edge of CLKB must match
the PMOS and NMOS delays of the two-inverter path in turn, and one channel length for both
devices cannot match both edges together.

The NMOS is now 0.6/0.38 um and the PMOS 2/0.32 um, each length set for its own edge. The
div4 bench gives `skew_ps` 5.9 at tt, 9.7 at ss and 3.1 at ff.
