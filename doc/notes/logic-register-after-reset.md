# Register writes right after reset are lost

The spread and duty-tracking cases of the logic bench wrote the control register in the
reference cycle after `rst_n` rose. Spread never started and the trim never tracked, because
the reference domain's reset synchroniser holds the registers in reset for two more edges of
`clk_ref`, and the write fell inside them.

The logic is unchanged. Software must leave three reference cycles (22.5 ns) between the rise
of `rst_n` and its first write, and the bench now does so. A write in that window is ignored
as a whole, so a control word written there keeps its reset value (spread off, relock on,
tracking off).
