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
     - Logic bench cases with FDIV at REF × (1 ± 1.5 %), stopped and doubled, from reset
       (``cal_fail``) and after lock (``lol`` within one gate).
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
     - One fixed maximum step of 6.25 ps (50 a VCO cycle) in every deck that times the VCO,
       the fit and the transistor loop, and an open pre-roll that must show under 1 ps of
       drift a cycle.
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
     - Rows ``trim_range`` and ``trim_step`` from the trim bench at every corner, and the rows
       ``duty`` and ``duty_mismatch``.
   * - DR-8
     - CK is exactly six times the comparator clock, so a first-order detector needs RC over
       105 ns and the 69 duty runs take about 29 minutes on 8 cores.
     - major
     - Three-section RC detector that settles to 5 % within one decision with ripple under
       0.1 %, integrators started from ``.ic``, a binary search of seven decisions with CHOP
       inverted between them, no fault on the duty rows.
     - The dcc bench's CPU time, recorded by CI, and the rows ``duty`` and ``duty_mismatch``.
   * - DR-9
     - Four binary decisions at a quarter band step take 10.6 to 11.6 µs, and a linear scan
       of 16 bands takes 46 µs.
     - minor
     - Four coarse gates of 100 reference cycles, then two of 384 between the nearest bands.
     - ``model.lock_us`` at every corner, and the logic bench's lock cases on each corner's
       bands.
   * - DR-10
     - A constant-gm pump current moves with 1/(βR²), so the bandwidth lands at 1.28 to
       1.59 MHz at ss and 0.67 to 0.81 MHz at ff.
     - minor
     - The pump current is a voltage over rppd, so ICP·R1 holds; a 3-bit pump trim if KVCO
       still moves it too far.
     - Stretch row ``bandwidth`` at every corner.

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
     - Row ``div47_counts`` at every corner, with div47 clocked through a copy of div4's
       output stage. ``model.ssc_depth_pct`` fails on a wrong count. The flow constraint is
       pending row ``flow``.
   * - SR-2
     - The lock detector counts FDIV only. One count in a 2 µs gate is 12 MHz, so a loop
       slipping a cycle every 4 µs at the end of VTUNE's range reads as locked.
     - major
     - A leaf that flags an UP-to-DN width difference above about 2 ns, synchronised into the
       logic and clear over the whole lock gate; its window must pass the MASH's own
       1.25 ns phase steps.
     - Row ``lockdet_widths`` at every corner (no flag at 0 and ±1.25 ns, a flag held for at
       least a reference cycle at ±2.5 and ±3 ns). The synchroniser and the gate are covered
       by the logic bench's slip case at the end of VTUNE's range.
   * - SR-3
     - The duty trim is set once. Its delay is capacitance over IDCC from the constant-gm bias,
       which rises at least 1.5 times from −40 to 125 °C, so a trim set cold leaves CK 1.7 %
       off when hot.
     - major
     - Trim at one temperature end and measure at the other with the code held. If that
       misses, feed the trim from the rppd-referenced current or keep stepping after
       ``ready``.
     - Reported row ``duty_held``: a held code misses by 2.2 % at tt and 2.6 % at ff, and CK
       stops at ss, so the logic keeps trimming after ``ready`` (register bit TRACK, covered
       by the logic bench's tracking case).
   * - SR-4
     - With spread switched on after a search for 3.200 GHz, the band must reach 3.184 GHz and
       at ss leaves only 2 MHz for drift where the tuning row reads 0.
     - major
     - The search aims at 3.192 GHz in both modes, so ``tune_margin`` covers a mode change.
     - The loop bench's fit chooses the band for 3.192 GHz in both modes, and the logic's
       search aims at 399/400 of the gate count in both modes (logic bench lock cases).
   * - SR-5
     - No bench starts the bias and VCO from off, so a bias stuck in its zero-current state
       would meet every row and the sequencer would count a dead VCO.
     - major
     - Benches that step EN from a forced zero-current state and print the start time.
     - Rows ``bias_start`` and ``vco_start`` at every corner, the latter from off at −40 and
       125 °C. ``model.lock_us`` starts the VCO at the 2 µs that the ``vco_start`` row bounds
       and the sequencer waits.

A review of the first loop read its cells, benches, notes and lock waveforms, with short runs
of the VCO at 0.95, 1.00 and 1.05 of the corner's supply. Its eight cases are entered under RV.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The NMOS pair's VGS, the PMOS pair's VSG and the tail's saturation took about 1.3 V.
       The tail had 151 mV across it at tt and 85 mV at ss, so it sat in triode, and the VCO
       did not start from off at ss and −40 °C.
     - major
     - Pairs at 8 and 5.5 µA/µm with the PMOS pair in its own well on the tail node, a tail
       of L 0.5 µm at 22:1 referenced to a regulated VB, and an RC filter on the tail gate.
     - Row ``tail_margin`` (``vco.tail_margin_mv`` ≥ 50 mV) and ``vco_start`` from off at −40
       and 125 °C, at every corner.
   * - RV-2
     - VB was fed by 250 Ω from VDD, which gave −209 MHz/V of pushing at tt, nearly the whole
       tuning margin over ±5 % of supply.
     - major
     - VB from a current-fed shunt regulator, the tail reference from VB, IVCO from the pump's
       rppd reference.
     - Row ``pushing`` (±30 MHz/V), still pending, and ``tune_margin`` with the supply drift
       included.
   * - RV-3
     - The pump bench's ripple figure was max less min at 0.6 V with the charge not nulled.
       The reset lasted 361, 506 and 264 ps at tt, ss and ff, and UP and DN differ by 3.6 %
       at the window ends at ss.
     - minor
     - The spur is the fundamental of VTUNE at 0.3 V, mid-window and VDD − 0.3 V, each with
       the DIV offset that nulls the net charge, and the fitted KVCO, the worst of the three.
       The detector's delay line is removed, so the reset was 246, 338 and 183 ps with no dead
       zone. The true single-phase detector that followed, with 34 devices in place of 80,
       holds the UP reset to 199, 280 and 144 ps.
     - ``model.spur_dbc`` at every corner, rows ``pump_reset`` and ``pump_dead_zone``, and
       ``tests/test_spur.py``.
   * - RV-4
     - In the loop model at tt, ICP/20, R1/10 and C1/20 all met ``tx_locked``, the step gap
       read a 1.5× loop gain as 19.4 % and 17.3 %, and the closed runs started 53 ps from the
       static offset.
     - major
     - ``tx_locked`` asks for counts of 24 in every closed run, a run without a step that
       moves under 10 ps, the phase-step error at the last cycle within 20 % of the step from
       the model's, and the VTUNE shift within 30 % of the model's. The step rows read the
       deviation of the loop gain fitted to the transistors' sequence, and the runs start at
       the loop's static offset.
     - ``tests/test_loop.py`` (1.25× and 0.75× read 25 %, 1.1× reads 10 %, ICP/20, R1/10 and
       C1/20 fail), and the loop bench at every corner.
   * - RV-5
     - The div4 bench loaded Q with 10 fF where div47's clock and dcc_trim's input make about
       27 fF with route, div47 was clocked by an ideal 40 ps pulse and FDIV saw 5 fF.
     - minor
     - Q drives the first 2/3 cell and dcc_trim with estimated route, div47 is clocked through
       a copy of div4's output stage, and FDIV drives the pfd. The div4 output stage was
       widened for the load.
     - Rows ``div4_low``, ``div4_high`` and ``div47_counts`` at every corner, with
       ``duty_pct`` and ``skew_ps`` printed.
   * - RV-6
     - KVCO came out at 240 to 260 MHz/V against the 170 MHz/V the filter assumed, so the
       bandwidth was 1.27 to 1.34 MHz.
     - major
     - R1, C1 and C2 resized from the fitted KVCO at the lock point (267 MHz/V at tt) with
       ICP kept at 101 µA: 6.04 kΩ, 94.9 pF and 7.09 pF.
     - ``model.bw_mhz`` and ``model.pm_deg`` at every corner, and the fault ``filter_r1``.
   * - RV-7
     - The behavioural settle at ss with f = 0.97 left 19.1 ps between the thirds of its last
       2 µs. The detector left its operating point with DN set, so every divider edge was
       paired with the next reference edge and the loop started a cycle slip away.
     - major
     - The settle deck clears the detector with one reference edge after the first divider
       edge and enables the pump just before the first measured reference edge. The MASH
       pattern sets a floor of 2 to 4 ps on the criterion, so the 10 ps bound stands. The
       settle now runs a detector and pump fitted to the pump bench, and keeps the clearing
       edge, since the first divider edge sets DN.
     - ``settle`` at every corner, and ``tests/test_behav.py``.
   * - RV-8
     - Multi-finger devices carried junction areas that disagreed with the project's own rule
       (vco XM2 190.4 µm² against 107.6 µm²).
     - minor
     - One rule for shared diffusions, ``model.gmid.junctions``, in every cell.
     - ``tests/test_cells.py`` reads every transistor of every cell.

The noise budget, built after these repairs, found one more case.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NB-1
     - Slow noise of the VCO's tail current (bias, the 22:1 mirror and VB) is converted to
       phase through the tail's mean sensitivity, and the tail-gate filter's corner (about
       3 MHz) lies above the loop bandwidth. The estimate is 2.40 ps at tt and ff.
     - major
     - The tail gate filtered near 5 kHz and VB near 9 kHz, with a start-up bypass timed
       from EN, and an 11:1 mirror at L 2 µm (RV-10).
     - Rows ``jitter`` and ``vco_noise`` at every corner.

A review of the calibrated loop read its cells, benches, notes and the transistor loop's
waveforms at tt, with runs of the VCO at band 10 and VTUNE 0.6 V for 480 ns at tt and ss. Its
cases are entered under RV, after the first eight.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-9
     - The vco bench read each point 1.2 ns after a kick from the operating point, while VB,
       the tail gate and the tail node need hundreds of ns to reach their running values.
       Band 10 at VTUNE 0.6 V read 3.1816 GHz there and 3.2274 GHz after 480 ns at tt
       (+45.8 MHz). The transistor loop locked at VTUNE 0.506 V where the fit put 0.630 V.
     - major
     - Every VCO figure from a state settled at its own supply and temperature, with the
       filters' bypass held while settling. The model and loop benches settle only the
       state that the fit needs, and the noise model's impulse sensitivity starts from it
       (doc/notes/vco-noise-isf-running-state.md).
     - Row ``settle_err`` (``vco.settle_err_mhz`` within 2 MHz at every kind of point that feeds a row) and row ``fit_vtune`` (the fit's lock VTUNE within 20 mV of the transistor loop's), at every corner. They read 1.20, 0.54 and −1.02 MHz and 3.2, 1.4 and 6.8 mV at tt, ss and ff in the clean-clone CI run of 59198f3.
   * - RV-10
     - Slow noise of the tail current sets the jitter: 2.60, 2.18 and 2.52 ps at tt, ss and
       ff, with the free-running VCO at −91.3 dBc/Hz at 1 MHz. The tail gate's filter sat near
       3 MHz, so the 22:1 mirror passed the reference's noise, and VB moved the varactor.
     - major
     - Tail gate and VB filtered near 10 kHz, each sized by fc/C at most about 1e14 Hz/F, the
       tail gate's capacitor returned to VDD, and a start-up bypass timed from EN.
     - Row ``vco_noise`` (``model.vco_pn_1mhz_dbc`` at most −110 dBc/Hz) and row ``jitter``, at every corner: −112.9, −113.7 and −111.5 dBc/Hz and 0.60, 0.84 and 0.50 ps at tt, ss and ff in the clean-clone CI runs of 59198f3 and of 13e867e, which changed no deck. The gate leakage behind the tail filter is pending (``vco_gate_leak``).
   * - RV-11
     - Pushing read −137 MHz/V at ss because the VB feed left saturation at 1.083 V, a point
       outside the supply range, and every pushing point came from the operating point.
     - major
     - VB lowered with the varactor re-centred, a wider feed, and pushing taken at 1.14,
       1.20 and 1.26 V from settled states, the largest slope between neighbours.
     - Row ``pushing`` at every corner (−6.0, −12.3 and +8.7 MHz/V at tt, ss and ff in the clean-clone CI run of 59198f3), with the tail and feed margins at the ss −40 °C crossing in doc/notes/vco-quiet-tail.md.
   * - RV-12
     - At ss and −40 °C the divide-by-four does not divide at 3.2 GHz, and the duty trim
       finds no code for a 45 % input, because the constant-gm current falls to about 0.6 of
       typical.
     - major
     - The divider's load reference and the trim's starving current mirror the pump
       reference, which is nearly flat over temperature (two units, 34 µA at ss at both ends,
       where the drawn ring needs 31 µA cold; IDCC 10.2 µA hot and 11.5 µA cold at ss).
     - The div4 and trim benches measure both ends of the temperature range and print the
       worse, in rows ``div4_low``, ``div4_high``, ``div4_drawn_low``, ``div4_drawn_high``,
       ``trim_range`` and ``trim_step`` at every corner (clean-clone CI run of 0750bf1: 3.4 GHz at ss at
       both ends, trim range at least 87.6 ps), and each block's
       shortest bench at the two crossings by hand (doc/notes/crossings-by-hand.md).
   * - RV-13
     - The loop closes at whatever phase FDIV has when the pump is enabled. With FDIV 0.5 ns
       behind REF, VTUNE falls from 0.549 to 0.17 V and a cycle slips, about one close in
       ten.
     - major
     - The detector has a clear input, held through the search. Before the pump is enabled
       FDIV is aligned to REF by single divider periods of P = 5 or 7, and the clear is
       released on the falling reference edge, half a period before the first compared edge.
     - Row ``close_failures``: 20 behavioural closes at ss over the reference period and
       both signs of band error, none slipped, left the window or failed to settle (clean-clone
       CI run of 0750bf1, the slowest settled in 2.08 µs),
       and the logic case ``close_order``.
   * - RV-14
     - The transistor loop starts 30 to 40 ps from its own static phase, so the run without
       a step moves 30.4, 19.6 and 23.5 ps at tt, ss and ff against 10 ps.
     - major
     - The closed runs start at the static phase that a probe run finds from the pump's own
       charge in the transistor loop, at two offsets interpolated to the null
       (``loop.tx_static_phase_ps``).
     - Rows ``lock_typical`` and ``lock`` at every corner: spans of 3.8, 5.8 and 2.4 ps without a
       step at tt, ss and ff, static phase −16.4, −27.4 and −5.7 ps (clean-clone CI run of
       2c68384).
   * - RV-15
     - The lock detector is not placed in the top cell, so WIDE never reaches the logic, and
       spread at f = 0.97 at ff comes within about 0.14 ns of its threshold.
     - major
     - The leaf is placed on UP and DN in the top cell, WIDE to ``updn_wide``. Its threshold
       was kept: 1.47 ns at ff and 1.57 ns at the ff 125 °C 1.14 V crossing, against the
       spread's largest UP to DN difference (``behav_ssc_updn_max_ns``).
     - Row ``lockdet_loop`` (a transistor probe with REF 2.5 ns early raises WIDE across the
       next REF edge), the lockdet bench's cases of no flag at ±1.35 ns at every corner and
       at the crossing by hand, and the plant's threshold from each corner's bench (clean-clone CI
       run of 0750bf1). With spread the largest difference is 1.23 ns in lock at every corner
       and 1.55 ns at ff during the acquisition from the settle's 1 ns start, above the 1.47 ns
       threshold there, so WIDE may rise then and fail a first lock gate. In lock the margin at
       ff is 0.24 ns.
   * - RV-16
     - A restart written during START overrode it. A write at the third reference cycle
       after reset started the search about 40 ns after reset, the first coarse gate counted
       about 80 of 99.75 and the search ended in ``cal_fail``.
     - major
     - A restart is taken only outside START, so a write during START is served when its
       count runs out. The bypass is timed from EN inside the VCO.
     - Logic bench cases ``restart_in_start`` (a write at cycle 3) and
       ``restart_at_start_end`` (cycles 265 to 268): one search at cycle 271 to 273 and lock
       in 15.2 µs, in the logic bench of the clean-clone CI run of 156c356.

The VCO plan that answers RV-9 to RV-11 (filtered tail gate and VB, a start-up bypass timed from
EN, VB lowered with the varactor re-centred) was reviewed before its design by a reviewer who
had only the requirements and the plan, with own runs of the kit's devices. Its cases are
entered under VP.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - VP-1
     - A thin-oxide NMOS as the 100 pF VB capacitor leaks 0.1 µA (ss, −40 °C) to 4.7 µA
       (ff, 125 °C) at 0.88 V. Behind 150 kΩ that leaves VB 11 to 189 mV below the
       regulator, and after the bypass opens VB drifts with 15 µs through the band search,
       by up to about 2.5 bands at ff and 125 °C.
     - blocker
     - VB's filter capacitor is cap_cmim.
     - Settled VB against the regulator in every vco bench state (no DC path but the varactor gates), row ``settle_err``.
   * - VP-2
     - The PMOS planned as the tail gate's capacitor sits in depletion at VDD − VG of 0.32 to
       0.51 V, at 25 to 32 % of its oxide capacitance, so the filter's fc/C is 8.6 times the
       plan's and the tail sees 38 to 53 pA/√Hz of its resistor.
     - major
     - No PMOS capacitor. The tail is 16896 µm at L 2 µm, whose own gate (about 210 pF,
       in inversion, returned to VDD) is the filter's capacitor.
     - Row ``vco_noise`` at every corner. The tail gate's own leakage through R_T is pending (``vco_gate_leak``).
   * - VP-3
     - Doubling the reference and halving the mirror ratio with the same 20 kΩ supply
       term halves the tail's supply compensation, about 31 MHz/V of pushing at tt.
     - major
     - The supply term re-derived for the new reference (XR40 22 kΩ with the longer tail).
     - Row ``pushing`` at 1.14, 1.20 and 1.26 V, each from its own settled state.
   * - VP-4
     - The four varactor gates are about 1.1 pF in inversion, so 100 pF on VB passes 1.1 %
       of a VTUNE step at the bottom of the window.
     - minor
     - C_B of 120 pF.
     - Settled KVCO and the fit's lock VTUNE against the transistor loop's (row ``fit_vtune``).
   * - VP-5
     - A feed three times the current at the same size saturates at about 0.25 V, more than
       the 0.236 V left at ss, 125 °C and 1.14 V.
     - minor
     - A feed of 1536 µm at L 1 µm.
     - Feed margin 47 mV at ss and 1.14 V and 154 mV at the ss −40 °C crossing (settled runs,
       doc/notes/vco-quiet-tail.md), and row ``pushing``.
   * - VP-6
     - A 3 pF timer that EN empties slowly would skip the bypass after a short EN-low pulse,
       and one logic case at cycle 3 misses the edges of START.
     - minor
     - The timer's discharge device empties tmr within 1.5 ns. Logic cases at cycles 265 to
       268.
     - Timer runs with EN low for one reference cycle at every process, both temperature ends
       and both supply ends (doc/notes/vco-quiet-tail.md), and logic case
       ``restart_at_start_end``.

A review of the quiet VCO worked it at its limits with short runs from its running state and
from off, at tt, at ss −40 °C 1.14 V and at ff 125 °C 1.26 V. Its cases continue the RV series.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-17
     - Above the bias filters' corner the VCO follows its supply: a 60 mV step from the
       running state moves it by −94, −47 and −149 MHz/V at tt, ss and ff, while the pushing
       row reads only settled states. About 5 pF of the tail gate's Cgd returns to TAIL, so VG
       follows VDD by 97 % and VSG moves 2 mV.
     - major
     - A tail of 3328 µm at L 4 µm on a 320 µm diode, so its Cgd is small against 500 pF of
       cap_cmim from VG to VDD and its output conductance is low, and a folded reference for
       the lower diode voltage. VG follows a supply step within about 0.5 %.
     - Row ``pushing_fast`` (vco_push bench) at tt, ss and ff, −21.9, −21.7 and −23.3 MHz/V in the clean-clone CI
       run of 0ba8112. At the ss −40 °C 1.14 V crossing a hand deck read −32.2 MHz/V with the
       bank bits stepped (pending ``push_cold_crossing``).
   * - RV-18
     - The tail gate's thin oxide leaks 13 nA at tt and 39 nA at ff 125 °C through R_T, so VG
       settles up to 5.9 mV above TD after the bypass opens, about +14 MHz at ff 125 °C, and
       about +8.7 MHz of it arrives after lock.
     - major
     - R_T of 8.3 kΩ against the 500 pF to VDD (fc 31 kHz, fc/C 5.1e13 Hz/F), and the
       hold-off device on TD.
     - ``gate_offset_mv`` at every corner (0.23, 0.40 and 0.29 mV in the clean-clone CI run of 0ba8112),
       0.850 and 0.867 mV at ff 125 °C at 1.26 and 1.14 V from the bench's operating point,
       and its drift counted in row ``tune_margin`` (``gate_drift_mhz``).
   * - RV-19
     - At ss −40 °C 1.14 V the bypass switch of R_T has 61 mV of overdrive, so VG stays
       3.0 mV above TD during the bypass and relaxes over about 44 µs after the release.
     - minor
     - A transmission gate of 480 µm each side across R_T, whose NMOS half conducts where TD
       sits at 0.51 V, and a fivefold diode-and-sink boost that slews VG within the timer.
     - ``bypass_offset_mv`` of the vco_start bench at both temperature ends (within
       0.003 mV in the clean-clone CI run of 0ba8112), and row ``vco_start``.
   * - RV-20
     - The noise model took the tank node's ISF mean from the kicks (−0.70e−4 rad/fC at tt),
       while ±20 µA steps into the tank give −1.66e−4 and −1.85e−4. The core's flicker
       upconversion is a near-cancellation of the tank's mean against the tail's.
     - minor
     - The tank node's mean from ±20 µA pulses at the end of the ISF run, as the tail's; a
       pulse from TAIL into OUTP, both signs, checks the pair's difference within 20 %.
     - The model bench's ``isf_pair0_*`` figures at every corner (each sign within 6.7 % in
       the clean-clone CI run of 371b0ac) and the known-answer tests in ``tests/test_noise.py``.
   * - RV-21
     - The output path's edge noise added every VDD/2 crossing of every switching net in one
       CK period (84 at tt) and called the sum one CK edge; the feedback divider's term summed
       a whole FDIV period (48). The output term led the budget, 0.36 of 0.60 ps at tt.
     - minor
     - Only the crossings on the path to the last rising CK edge (17 at tt) and to the FDIV
       edge (2), traced back through the stages.
     - Rows ``jitter`` and ``vco_noise`` at every corner (0.44, 0.60 and 0.38 ps and −113.9,
       −114.1 and −112.8 dBc/Hz at tt, ss and ff in the clean-clone CI run of 371b0ac), the paths
       in ``noise_paths.txt`` and a chain with a known answer in ``tests/test_noise.py``.

The tail plan that answers RV-17 to RV-19 (the tail and its diode eight times narrower at
L 2 µm, 250 pF of cap_cmim from VG to VDD, R_T of 36 kΩ, the hold-off device on TD, a folded
reference, and a replica-diode bypass; "VCO tail gate node: supply rejection, leakage and
start-up bypass") was reviewed before its design by a reviewer who had
only the requirements and the plan, with own reduced decks of the kit's devices that
reproduced the plan's figures. Its cases are entered under TR. The plan's short decks give
0.35 to 0.39 % of VG error against VDD at 1 MHz, an estimated −12 to −22 MHz/V for the supply
step and 0.87 mV of leakage offset at ff 125 °C, before the bypass devices are added.
The design that was built departs from the plan where the review found it short: the tail is
3328 µm at L 4 µm, C_T is 500 pF, R_T 8.3 kΩ, and the bypass is a transmission gate across R_T
with a boost that meets TD through one switch ("VCO tail gate node with a folded reference and
a boosted bypass").

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - The released bypass's off switches leak into VG and return through R_T: at ff 125 °C
       the offset rises from 0.84 to 8.1 mV against 1 mV, about 9 MHz.
     - major
     - No replica legs on VG. The bypass is a transmission gate across R_T, the boost meets
       TD through one switch, and R_T is 8.3 kΩ.
     - VG less TD with every bypass device in place: 0.850 and 0.867 mV at ff 125 °C at 1.26
       and 1.14 V (vco bench operating point), 0.43 and 0.64 mV at fs and sf 125 °C (reduced
       decks), and ``gate_offset_mv`` at every corner.
   * - TR-2
     - The bypass's 800 µm sink drain on VG loads it toward VSS, so the VG error at 1 MHz
       rises from 0.31 to 0.46 % and the ff supply step reads −30.6 to −35.6 MHz/V.
     - major
     - Only the transmission gate sits on VG. The remainder with the tail held at its
       running current is −6.1 MHz/V at ff and −14.9 MHz/V at ss −40 °C 1.14 V, most of it
       from the closed bank switches' gates, so C_T was taken to 500 pF at L 4 µm.
     - Row ``pushing_fast`` at ff (−23.3 MHz/V in the clean-clone CI run of 0ba8112), and a
       hand deck at ff 125 °C 1.26 V (−14.1 MHz/V).
   * - TR-3
     - The bypass's release moves VG by 2.7 to 5.5 mV even with both legs opened on one
       edge, 9 to 18 times the plan's 0.3 mV; at ff 125 °C about 2.1 MHz is left at lock.
     - major
     - The boost's diode and sink meet on one node that one switch ties to TD, so the switch
       carries only their difference and the order of the edges does not matter. BYP is
       sharpened by two more inverters.
     - Reduced start decks: the release moves VG by +0.09 mV at ss −40 °C and −0.03 mV at
       ff 125 °C. The vco_start bench's ``release_step_mhz`` and ``bypass_offset_mv`` at
       both temperature ends.
   * - TR-4
     - The release near 1.1 µs comes before the folded reference settles at ss −40 °C
       (about 1.5 µs), which freezes about 60 µA of tail shortfall, 4.4 MHz.
     - minor
     - The boost brings the tail to 98 % of its value by 1 µs at ss −40 °C 1.14 V, before
       the release at 1.54 µs (reduced start decks).
     - Row ``vco_start`` at both temperature ends. The tail current at the release was read
       in the reduced decks only.
   * - TR-5
     - The plan gives two settled tail currents at ss −40 °C, 1.63 and 1.38 mA.
     - minor
     - One settled tail current a corner from one netlist, used for the tuning margin, the
       headroom and the start.
     - ``tail_current_ma`` of the vco bench at every corner (2.09, 1.85 and 2.37 mA in the clean-clone CI
       run of 0ba8112).
