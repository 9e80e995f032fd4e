# Divide-by-four: upper edge at the slow corner

At ss the div4 bench divides up to 3.6 GHz, short of the plan's 3.8 GHz though above the
3.4 GHz limit. At 3.8 GHz the s2c output has a duty of 60 %, so CLK is high for 60 % of the
cycle and CLKB for 44 %, and both halves of the ring's gates conduct together for part of
each cycle. Q's periods then run from 4.2 to 6.7 input cycles.

With a 25 ps bench pulse through 200 ohm in place of s2c, the ring alone divides by four at
ss up to 4.0 GHz, but Q's duty is 44.5 % at 3.8 GHz and 37.8 % at 4.0 GHz. The current-source
loads charge the nodes too slowly there, and P180's high time shrinks. These were scratch
runs of the bench's netlist at 3.8 and 4.0 GHz from one start state.

The margin of 0.2 GHz over the limit is small for the extracted ring. A sine-to-CMOS stage
that holds its duty at ss, or more load current with smaller storage nodes, would widen it.
