# Behavioural divider: d_cosim bit order

The first settle deck listed the counter's inputs to `d_cosim` as clock, reset, spread and
then the fraction from bit 0, expecting the first node to be bit 0 of the Verilog input
vector. FDIV never toggled, because the reset was wired to a fraction bit.

`d_cosim` with Icarus maps the first node in the bracket to the most significant bit of the
vector, in the order in which the vector is declared (`[26:0]`), and the same holds for the
output vector. The deck generator in `model/behav.py` now lists the nodes in the order of the
concatenation in `benches/behav_div.sv` (`{frac, spread, rst_n, fdiv}` in and the target's
bits from 5 down to 0 out). With that order and f = 0.97 the mean division over a 5 us run
was 23.880.
