# Duty trim: bit weights from the switch layout

In the first trim bank the switch of each bit had a width of 0.5 um per unit capacitor, with
`ng=4` for bit 6 and `ng=2` for bit 5. At tt the step from code 63 to 64 was 3.66 ps, twice
the mean step of 1.67 ps, and 31 to 32 was 2.62 ps.

The off switch leaves its drain capacitance in series with the bit's capacitors. An AC run
gave 0.487 fF per 0.5 um for single-finger switches at any width, but 0.41 fF with `ng=4` and
0.44 fF with `ng=2`, so bits 5 and 6 kept less residue per unit than the small bits. The
bank now uses single-finger switches only, at most 8 um each, repeated for bits 5 and 6. The
same steps became 1.82 ps and 1.81 ps against a mean of 1.84 ps.

Each bit's unit caps were later merged into one cap_cmim, sized with the kit's area and edge
terms for 2^n unit squares, to take 120 subcircuits off the trimmed node for the corrector
bench's run time. The switches stayed as they were, and the junction areas of every device
now follow the project's rule. At tt the largest step across the major carries is 2.10 ps
against a mean of 1.98 ps, and the smallest is 1.91 ps (trim bench with the bias cell). The
kit's edge term is fixed while the area term moves with the corner, so at ff and ss the
merged bit 6 is about half a step lighter or heavier than 64 unit squares would be. The
steps there are 1.64 to 1.89 ps at ff and 1.73 to 2.10 ps at ss.
