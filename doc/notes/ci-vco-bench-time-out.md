# CI: the vco bench met its time-out

The clean-clone CI run of commit 0750bf1 ended in SIGNOFF FAIL. Every row that ran was met
except the seven of the vco bench, which gave no value: at tt, ss and ff the bench had not
finished after its 30 minutes of wall time. The run took 80 minutes on 8 cores and 423.1
CPU-minutes, where the run of 13e867e took 175.7.

The vco bench ran beside the loop and model benches of the three corners and the other block
benches, with a load of 10 to 12 on the 8 cores for most of the run. Every stage of the loop
bench took about 1.3 to 1.5 times the CPU of the same stage in a loop bench run with less beside
it, for example the warm-up 260 s at tt against 181 s, so the slowdown came from the shared cores
and not from one deck. The vco bench, about 15 CPU-minutes a corner on its own, did not keep up.

The bench's time-out is now 75 minutes, and the model bench's, which took about 30 of its 40 minutes in the same run, is 60. The vco bench was not rerun in CI, so the bench's rows in the
README are those of the run of 59198f3, and the overrun of the budget stands in the pending list
(`ci_budget`).

After the CI run the vco bench was run once at tt on the same cells with little else on the
machine (`signoff sim signoff/snapspread.toml vco --corner tt`). Every row was met with the
figures of the run of 59198f3 to the last digit shown (2.986 and 3.7246 GHz, 93.9 MHz of overlap,
39.7 MHz of tuning margin, −5.84 MHz/V, settle_err 1.20 MHz), but the bench took 1693 CPU-s and
19 minutes, where its earlier runs took 867 to 1030 CPU-s. Whether the machine or the bias cell's
added load on the pump reference node made it slower was not found.

Later the vco_start deck, which holds the same bias and VCO cells, was run at ss on the cells of
0750bf1 and on those of the commit before it, side by side on an idle machine. It took 745 and
734 CPU-s with the same start times (1028 and 1026 ns), so the bias cell's added load does not
slow these benches. On that machine the vco bench at tt took 1303 CPU-s.
