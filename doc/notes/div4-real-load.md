# Divide-by-four: Q under its real load

The div4 bench used to load Q with 10 fF. Under its real next stages (the first 2/3 cell of
div47, the input of dcc_trim at its middle code, and 8 fF of estimated route), Q's edges at
3.2 GHz and tt slowed from the 43 ps that the buffer was sized for to 101 ps rising and
114 ps falling (20 to 80 %). The range still held (2.8 to 3.8 GHz at tt, up to 3.6 GHz at
ss), but edges that slow add jitter ahead of the corrector and clock the TSPC cells slowly.

The last two buffer stages were widened 2.5 times, so the taper runs in steps of about three
into the 27 fF. Q's edges are now 50 ps at tt, 70 ps at ss and 37 ps at ff. The wider second
stage loads the minimum first stage, whose slow rise then shortened Q's high time to 45.6 %
at ss. A first-stage PMOS four times its NMOS and a slightly wider second-stage NMOS centre
the duty again. In the div4 bench at 3.2 GHz `duty_pct` is 51.25 at tt and 50.25 at ss, and
the upper edge stays at 3.6 GHz at ss.

The first loaded bench placed the whole div47. Only the first 2/3 cell is clocked by Q, so the
bench now places that cell and gives the second cell's clock as an estimated 10 fF, which
cut the run from about 9.5 to 7.4 CPU seconds a transient at tt.
