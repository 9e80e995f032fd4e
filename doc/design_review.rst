Design review
=============

The plan was reviewed before circuit design by reviewers who had only the requirements and
the plan. Each finding below is a case that fails, worked through by reading and arithmetic.
The fix is now part of the plan, and the last column names the run or the pending row that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The search and lock detector sample FDIV with ``clk_ref``. FDIV runs at 123 to 146 MHz
       during the search, so the count aliases to the beat: 3.25 and 3.15 GHz give the same
       count, and a stopped FDIV reads like lock.
     - blocker
     - Gray-coded counter in the FDIV domain, read through a two-stage synchroniser.
     - Logic bench cases with FDIV at REF × (1 ± 1.5 %), stopped and doubled (pending row
       ``logic``).
   * - DR-2
     - With bands of 1.5 steps the chosen band can leave 3.200 GHz at the edge of its span, and
       spread plus temperature drift push VTUNE about 0.2 V out of its window at ss.
     - major
     - Search for 3.192 GHz when spread is asked for. Bands span 3 steps at tt and at least 2.5
       at ss. New row ``tune_margin``.
     - ``vco.tune_margin_mhz`` at every corner, and the behavioural settle at f = 0.97.
   * - DR-3
     - Ten transistor cycles cannot show a frequency-step correction or a 20 % model
       disagreement: the error after a frequency step grows for about 35 cycles, and a 0.5× or
       1.5× loop gain stays within 12 % of a phase step by cycle 10.
     - major
     - Three closed runs of 40 cycles (no step, 200 ps phase step, 0.1 % frequency step), the
       no-step run subtracted, and the gap normalised to the transistors' correction.
     - Loop bench at every corner, and ``tests/test_measure.py`` with a 2× gain error.
   * - DR-4
     - Trap integration runs an LC tank 0.13 % slow at 50 steps a cycle. A fit at one step and
       a transistor deck at another drift 9 ps a reference cycle, which swamps a phase step.
     - major
     - One fixed maximum step of 3.125 ps in every deck that times the VCO, and an open
       pre-roll that must show under 1 ps of drift a cycle.
     - ``loop.preroll_drift_ps`` at every corner, part of ``tx_locked``.
   * - DR-5
     - A transmission gate between every pair of stages forces an even ring, a circulating
       register with 12 of its 16 states off the divide-by-four cycle.
     - major
     - Five inverters and four gates on alternate phases with one direct pair, a two-bit
       Johnson counter with every state on the cycle.
     - The div4 bench from every start state and after three dropped input cycles.
   * - DR-6
     - The complement passes one inverter and the true clock two, so a plain wider inverter
       leads CLK by 39 to 125 ps and both gate phases conduct at 3.4 GHz.
     - major
     - The single inverter is sized for the two-inverter delay, longer as well as wider.
     - ``div4.skew_ps`` at every corner, and ``div4_high`` at ss.
   * - DR-7
     - A six-bit starved trim of binary currents gives 13 to 17 ps steps where a 45 or 55 %
       input needs its 62.5 ps.
     - major
     - Seven bits, a fixed starving current and binary cap_cmim loads, so the delay is linear
       in the code.
     - The dcc bench's range and largest step, and the rows ``duty`` and ``duty_mismatch``
       (pending).
   * - DR-8
     - CK is exactly six times the comparator clock, so a first-order detector needs RC over
       105 ns and the 69 duty runs take about 29 minutes on 8 cores.
     - major
     - Two-section RC detector with ripple under 0.05 %, integrators started from ``.ic``,
       a binary search of seven chopped decisions, no fault on the duty rows.
     - The dcc bench's CPU time (pending row ``dcc``).
   * - DR-9
     - Four binary decisions at a quarter band step take 10.6 to 11.6 µs, and a linear scan
       of 16 bands takes 46 µs.
     - minor
     - Four coarse gates of 100 reference cycles, then two of 384 between the nearest bands.
     - ``model.lock_us`` (pending row ``model``).
   * - DR-10
     - A constant-gm pump current moves with 1/(βR²), so the bandwidth lands at 1.28 to
       1.59 MHz at ss and 0.67 to 0.81 MHz at ff.
     - minor
     - The pump current is a voltage over rppd, so ICP·R1 holds; a 3-bit pump trim if KVCO
       still moves it too far.
     - Stretch row ``bandwidth`` (pending row ``model``).

A second review of the plan, also by reading alone, found five more cases. Each held for the
plan as it stood, and each is entered here under SR.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - No bench changes the modulus on transistors. With p arriving late at ss, retime could
       take one old and one new bit and the divider count 4 or 7, and every row would still
       pass.
     - major
     - The div47 bench runs P = 4 to 7 and all 16 modulus changes on transistors, with the
       bits changing at a fixed point of the FDIV cycle. The flow must constrain p's output
       delay to the load point, and ``ssc_depth_pct`` must fail on a wrong count.
     - Row ``div47_counts`` at every corner. The flow constraint and the model check are
       pending rows ``flow`` and ``model_bench``.
   * - SR-2
     - The lock detector counts FDIV only. One count in a 2 µs gate is 12 MHz, so a loop
       slipping a cycle every 4 µs at the end of VTUNE's range reads as locked.
     - major
     - A leaf that flags an UP-to-DN width difference above about 2 ns, synchronised into the
       logic and clear over the whole lock gate; its window must pass the MASH's own
       1.25 ns phase steps.
     - Pending row ``lock_detect_widths``.
   * - SR-3
     - The duty trim is set once. Its delay is capacitance over IDCC from the constant-gm bias,
       which rises at least 1.5 times from −40 to 125 °C, so a trim set cold leaves CK 1.7 %
       off when hot.
     - major
     - Trim at one temperature end and measure at the other with the code held. If that
       misses, feed the trim from the rppd-referenced current or keep stepping after
       ``ready``.
     - Pending row ``dcc_bench``.
   * - SR-4
     - With spread switched on after a search for 3.200 GHz, the band must reach 3.184 GHz and
       at ss leaves only 2 MHz for drift where the tuning row reads 0.
     - major
     - The search aims at 3.192 GHz in both modes, so ``tune_margin`` covers a mode change.
     - The loop bench's fit chooses the band for 3.192 GHz in both modes. The logic's search
       is pending row ``logic``.
   * - SR-5
     - No bench starts the bias and VCO from off, so a bias stuck in its zero-current state
       would meet every row and the sequencer would count a dead VCO.
     - major
     - Benches that step EN from a forced zero-current state and print the start time.
     - Rows ``bias_start`` and ``vco_start`` at every corner. The VCO does not start at ss
       and −40 °C (pending row ``vco_cold_start``). Feeding the start time into
       ``lock_us`` is pending row ``model_bench``.
