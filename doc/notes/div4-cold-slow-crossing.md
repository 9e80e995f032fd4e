# Divide-by-four: slow and cold crossing

The crossing run of the div4 bench at ss and −40 °C (1.14 V) first failed its operating
point, stuck on the s2c's self-biased input node, once Q carried its real load. The bench
now gives that node and its dummy a `.nodeset` at half the supply, which leaves the three
signoff corners unchanged.

With the operating point solved, the ring divides by four at 2.4, 2.7 and 3.0 GHz but not at
3.2 GHz, where Q's periods come out at 1.54 ns, about five input cycles. The first cut of
the output buffer and the old 10 fF load give the same periods, so the load is not the cause.
The bias cell's constant-gm current falls to about 60 % of its typical value at ss and
−40 °C (see the bias note on the cold crossing), and the ring's current-source loads,
mirrored from VBP4, then charge the storage nodes too slowly. The divider drew 167 uA there
in a single run at 3.2 GHz, against 260 uA at tt.

This is not mended. A VBP4 that holds its current at the cold corner, or wider loads with
wider pull-downs to keep the low level at ff and 125 °C, would restore the range. The ff,
125 °C and 1.14 V crossing divides from 2.8 to 3.8 GHz with a duty of 49.25 %.
