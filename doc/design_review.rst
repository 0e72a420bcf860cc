Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. Each finding below was shown by hand calculation on a concrete case. The table gives the fix that went into the plan and the test or run that covers it. A row marked *pending* names a part that is not built yet; it stands in ``signoff/pending`` until its run exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without equalisation the PRBS7 eye at the slow corner was 36 to 43 mV after the delay match, and 0.26 to 0.41 UI wide at 1e-12 against 0.47 UI needed.
     - Serious
     - ``rx_data_buffer`` is a source-degenerated CML stage whose RC zero gives the receiver's CTLE peaking.
     - Lane bench (``eye_min_mv`` at every corner, held at ss_hot and ss_cold) and the model bench (``timing_margin_ui``, and ``eye_min_mv``, the worst peak-distortion eye, held at 45 mV at ss_hot by the project's row ``model_eye_worst``). The fault ``tests/faults/ctle_cap_dropped.patch`` drops the CTLE capacitor and must fail that row.
   * - 2
     - The slicers sampled 8.7 to 15.5 ps before the eye centre, because dispersion delays the data eye behind the forwarded clock.
     - Serious
     - ``rx_delay_match`` has a load trim, and its setting at tt (the default ``delay_trim`` of ``rx_group`` and ``lane``) comes from a sweep of the trim in the tt lane and from the lane's sweep of the sampling instant against the data (``eye_centre_offset_ps``). In this design the receiver's clock path is about 40 ps and the channel's common mode 26 ps slower than the data, which is the opposite sign, so ``rx_cml_to_cmos`` also carries a fixed clock delay (the centring sweep in ``doc/lane.rst`` of commit 6cc753c).
     - Lane bench at tt (``eye_centre_offset_ps``) and the trim sweep recorded in ``doc/lane.rst`` of commit 6cc753c. The model's timing is held to the lane's by the span rows of T3. Centring by training is *pending* (T1).
   * - 3
     - A few millivolts of offset in the clock path set the duty cycle, at 1.1 to 1.3 % per millivolt.
     - Serious
     - CM1 - CM2 is AC coupled into ``rx_clock_buffer``, and ``rx_cml_to_cmos`` corrects duty.
     - Lane bench (``duty_min_pct``, ``duty_max_pct``), the block testbench ``benches/blocks/rx_clock_chain.sp`` with a 5 mV input offset, and the clock bench (``doc/clock.rst``): the clock path from the current switches to the slicer pins with 12 mismatch seeds and the pairs' codes at 24 and 40, held to 47 to 53 % by ``clock_duty_low`` and ``clock_duty_high`` at four corners. Its first run at tt gave 53.37 % on one seed, set by the mismatch of the duty detector's pump loads, which are now six high and 22 fins. In the CI of commit 7cce490 (schematic) it gave 49.07 to 52.09, 47.80 to 52.90, 48.01 to 52.08 and 48.90 to 52.23 % at tt, ss_hot, ss_cold and ff_cold.
   * - 4
     - With one decision a probe, slicer noise made the one-LSB stop rule fail on a healthy part.
     - Serious
     - 256 decisions a probe, averaged over slicers, and two passes within one LSB.
     - Logic bench, normal bring-up case: nominal pairs with ISI, 1 mV rms seeded noise and 3 mV rms slicer offsets reach ready with no flag.
   * - 5
     - A stuck cell was absorbed by relative trim, so the pairs drew different currents and the duty cycle moved to 53 to 55 %.
     - Serious
     - The group trims to one target step, so a segment that can't reach it pins and times out.
     - Logic bench cases with a segment at 0.87 and 1.18 of nominal (ready) and at 0.86 and 1.20 (``pinned`` flag).
   * - 6
     - A dead slicer clock passed training with every step read as zero.
     - Serious
     - The logic checks both decisions at every slicer before training and flags a search that ends at an end code.
     - Logic bench cases for a frozen slicer (``slicer`` flag), a late clock (``clock`` flag) and a clipped level (``search`` flag).
   * - 7
     - The slow corner had resistors 15 % high, which raises every swing, and slow devices at -40 °C were not covered.
     - Serious
     - Corners ss_hot (R - 15 %), ss_cold (R and C + 15 %), ff_cold and tt.
     - Every signoff row runs at the four corners of ``signoff/hacklet.limits.toml``.
   * - 8
     - A one-fin LSB of 0.4 % gave a major carry of sigma 2.1 LSB, so a quarter of arrays broke the 1 % step limit.
     - Serious
     - LSB of 0.5 %, top two bits unary, each LSB at least 25 stacked fin areas.
     - ``circuits/tx_driver.sp`` sizes and ``benches/blocks/tx_driver_trim.sp``, and the driver bench with 16 mismatch seeds at four corners (``trim_step`` at most 0.795 % and ``trim_range`` at least 12.93 % in the CI of eacddf5, schematic).
   * - 9
     - A one-pair feedthrough bench drove half the common-mode current, so 14 mVpp would have passed.
     - Serious
     - The feedthrough bench runs the whole group with both pairs held at each level.
     - The feedthrough bench (``hacklet/feedthrough.py``) runs the whole transmitter group with both pairs held at each of the four levels, 12 mismatch seeds and mid-scale trim, and reports the worse pair, held to 10 mVpp by ``clock_feedthrough``. With the current switch's own tails it gave 4.42, 3.45, 3.23 and 5.69 mVpp at tt, ss_hot, ss_cold and ff_cold in the CI of commit 7cce490 (schematic).
   * - 10
     - The benches did not fit the CPU budget.
     - Serious
     - Transients start from the operating point and run about 1 ns where they can, benches use 12 seeds, and each bench prints its CPU seconds.
     - Lane bench prints ``cpu_seconds``. The transients start from ``.op`` (no ``uic``).
   * - 11
     - The timing budget carried 1.5 % of duty error where the row allows 3 %.
     - Minor
     - The budget carries 7.5 ps.
     - Model bench, ``duty_shift_ps`` and ``timing_margin_ui``.
   * - 12
     - The lowest leg at full trim carries 9.5 mA, which puts it at 0.39 V at ss_cold.
     - Minor
     - The driver tails are sized to hold their current there.
     - ``benches/blocks/tx_driver_trim.sp`` at ss_cold with every segment at code 63.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model took the duty cycle from its own run without mismatch. A part at 53 % duty in the clock bench would move the falling-edge sample by 7.5 ps where the model counted 1.25 ps, so the real margin could be half the requirement with every row met.
     - Serious
     - The model must shift the falling-edge sampling instant by the full 3 % duty limit (7.5 ps), or by the measured error where that is larger, and report the worse sign.
     - Model bench: ``duty_shift_ps`` is 7.5 ps or the measured error where larger, ``duty_shift_sign`` gives the worse sign, and ``tests/test_model.py`` fails when the sign is swapped.

Review of the first lane
------------------------

The lane on transistors (schematic, four corners, 508 bits a corner, mid-scale trim) was reviewed by reading its netlists, benches, eye and CI figures, and by timing a slice of its levels run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_hot a segment carried 1.89 mA against 2.3 mA, because its two-device tail needs about 0.3 V and the tail node sat near 0.21 V. The level step at the pad fell to about 80 mV and the worst eye to 27.0 mV.
     - Serious
     - ``tx_bias`` is a swing-referenced replica, and the output switches are sized for the 18 % more current that it asks for at ss_hot.
     - ``benches/blocks/tx_driver_levels.sp`` and ``tx_driver_trim.sp`` at four corners, the driver bench's pad levels, and the lane's ``eye_min_mv`` at ss_hot and ss_cold.
   * - L2
     - The receiver's gain fell by a third at 105 °C, because its CML stages ran on fixed bench currents.
     - Serious
     - ``rx_bias`` is a swing-referenced replica (R1 replaced the constant-gm reference first planned), and ``rx_data_buffer``'s low-frequency gain is set by its degeneration. The clock stages take the replica loop's current. The data stages take a master of their own, a tenth of the loop's current plus a PTAT branch and a branch that falls at the cold corners, because the loop's current alone let their gain follow gm/Id over temperature.
     - ``benches/blocks/rx_data_gain.sp`` at four corners: the stages' swings hold within about 6 % of tt's, and the gain within -6.6 / +7.9 % of tt's, once the data stages' tails took a master of their own (third attempt, ``doc/failures.rst``). The lane's ``eye_min_mv``.
   * - L3
     - Nothing corrected the sampling clock's duty cycle. ck's worst cycle was 53.13 % at ss_hot, and the idle pulls added 0.7 %.
     - Serious
     - ``rx_cml_to_cmos`` carries a duty-correcting loop that settles within 3 ns and holds a defined state with the clock stopped.
     - ``benches/blocks/rx_clock_chain.sp`` at four corners with 5 mV of offset of either sign stepping in at the clock buffer's input as the clock starts (49.19 to 50.62 % after 3 ns, settling within 1.72 to 2.72 ns, schematic, with the six-high pump loads), the lane's ``duty_min_pct`` and ``duty_max_pct``, and the clock bench with 12 mismatch seeds (see finding 3 of the first review). With mismatch the loop rings at ss_cold and settles by about 7 ns, although every cycle after 3 ns stays within the row, which stands in ``signoff/pending`` as an open item of the project's own.
   * - L4
     - With one delay setting the eye centre moved from 11 ps before the sampling instant at ss_hot to 5 ps after it at ss_cold.
     - Serious
     - Stages of the same kind on both sides of each comparison: the 4 GHz path of ``tx_clock_buffer`` against the mux and driver, and ``rx_delay_match`` against ``rx_clock_buffer``.
     - ``benches/blocks/tx_clock_buffer_phase.sp`` (±0.52 ps over corners, 25 ps before) and ``rx_path_delay.sp`` (7.5 ps spread, 15.3 ps before) at four corners, and the model bench's ``centring_error_ps``. ``benches/blocks/rx_timing.sp`` times each stage at four corners: the eye centre sits 100 ps after the pad clock crossing within 1.2 ps, while the clock path to ``ck`` takes 52 to 91 ps, 44 to 67 ps of it in the converter, which has no stage of its kind in the data path. A quarter-period delay loop in the converter, locked ahead of its third inverter, centred the eye within 5.5 ps and gave 0.14 to 0.16 UI of margin at tt, ss_hot and ff_cold, but the duty per cycle fell to 45.88 % at tt and 43.59 % at ss_cold, so no loop was taken (``doc/failures.rst``), and ``timing_margin`` stands pending after three attempts.
   * - L5
     - The lane took 2236 to 2580 CPU seconds a corner, 3.5 times its budget.
     - Serious
     - The DC levels come from the model's runs and the thresholds from training, settling is 3 ns, the PRBS run is 19 ns, and ``tx_mux4`` has 334 devices instead of 446.
     - ``cpu_seconds`` of every bench, and the lane's held at 1500 s by the project's row ``lane_cpu``. In CI on commit eacddf5 the lane took 1039 to 1194 CPU seconds at tt, ss_hot and ss_cold with its model runs, settled run and training, and 1604 at ff_cold, where the PRBS deck lost its 3 ps step and ran again at 2 ps. The model bench took 324 to 599 and the driver bench 330 to 373 CPU seconds a corner, and the whole CI run 39 minutes, against the 30 aimed at, so the lane at ff_cold (pending) and CI's aim are still open. In the CI of commit 7cce490, with the wire runs and the two mismatch benches added, the lane took 1293 to 1440 CPU seconds at tt, ss_hot and ss_cold and 2002 at ff_cold, the feedthrough bench 1413 to 2310 and the clock bench 1604 to 3414, and the whole run 105 minutes. Against the first lane's procedure at the same trim codes at tt, the eye, its centre and the energy agreed, and the duty range was 0.15 points narrower (``doc/lane.rst`` of commit 6cc753c). With ``tx_clock_phase`` in the group the lane took 1542 and 1646 CPU seconds at ff_cold in the CIs of dc1ad76 and 3097759 and less than 1500 in the landing's CI, so the pending row flipped with the machine's load; with the lane's and the model's transient decks on KLU (pivot threshold 1e-2) the lane bench at ff_cold took 1046 CPU seconds alone, with the same figures, and ``lane_cpu`` is met (``doc/failures.rst``, Lane).
   * - L6
     - The feedthrough was already 5.7 mVpp without mismatch, 57 % of the limit.
     - Minor
     - Keep the current switch's split equal at unequal drain voltages.
     - Each leg of ``tx_cm_switch`` has a tail of its own, so its switch works as a cascode. On the group at tt without mismatch, the switch's share of the feedthrough fell from 3.29 to 0.78 mVpp and the block testbench's from 5.41 to 4.06 mVpp, with the ghost clock unchanged (79.1 mVpp). The feedthrough bench's worst at tt fell from 6.61 to 4.42 mVpp (outside CI, schematic), and the CI of commit 7cce490 gave at most 5.69 mVpp, at ff_cold. What is left is mostly spikes at the common-mode clock's edges on the driver's pads. Covered by the feedthrough bench and ``clock_feedthrough`` at four corners.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm receiver bias carries 2.25 times tt's current at ss_hot, which leaves 0.14 V of swing at ss_cold against the 0.3 V that the clock path needs.
     - Serious
     - ``rx_bias`` references the swing, and ``rx_data_buffer``'s gain is a resistor ratio.
     - ``benches/blocks/rx_data_gain.sp`` at four corners.
   * - R2
     - Thresholds midway between held levels sit 2S off the centre of a sampled outer eye, on its edge at the slow corner.
     - Serious
     - After trim the logic sweeps each slicer's code with PRBS7 running and sets it at the middle of its error-free span.
     - Logic bench, normal bring-up on a pair model with ISI (thresholds near ±64 mV against ±75 mV midpoints), and the lane's errors and eyes at the trained thresholds.
   * - R3
     - A decision port of 8 × 6 carried 2 of a word's 8 symbols, and 8 × 3 threshold codes made the rising- and falling-edge slicers share a code.
     - Serious
     - ``decision`` is 8 × 24 on ``clk_word`` with a fixed latency, and ``ref_code`` is 8 × 6 × 9.
     - Logic bench: the PRBS check compares every decision bit, and each slicer's own code is swept.
   * - R4
     - The PRBS run alone needed at least 1268 CPU seconds at the first lane's device count, and a 60-minute CI budget eased the 30-minute aim.
     - Serious
     - A 19 ns PRBS run, parallel fingers as one device, and CI held to the 30-minute aim with the lane corners side by side.
     - ``cpu_seconds`` of every bench, and CI's run time in the README's CPU table.
   * - R5
     - With a mean target, a segment stuck at 1.2 of nominal trained with no flag.
     - Serious
     - The target is the median of the group's six steps.
     - Logic bench cases at 0.87 and 1.18 (ready) and 0.86 and 1.20 (``pinned``).
   * - R6
     - The plan's wire load lacked ``cfactor``.
     - Minor
     - The plan writes ``{0.15f*wire*cfactor}``, as every netlist does.
     - Every cell in ``circuits/``.
   * - R7
     - A divider of 2.45 kΩ a side would take the whole -2 % of the pair's load tolerance.
     - Minor
     - The divider is 5 kΩ a side, 99 Ω across the pair; with the CTLE's gate divider of ``rx_data_buffer`` (5.5 kΩ a side to ground) the pair is 98.2 Ω.
     - ``circuits/rx_termination.sp``, ``circuits/rx_data_buffer.sp``.
   * - R8
     - With the swing reference, ss_hot and not ss_cold is the tails' least-headroom corner, at 2.97 mA a segment at full trim.
     - Minor
     - The driver's switches and tails are sized for it.
     - ``benches/blocks/tx_driver_trim.sp`` at ss_hot with every segment at code 63, and the driver bench's ``trim_range_pct`` at ss_hot.

Review of the trained lane
--------------------------

The lane with the logic's training was reviewed by running CI on a fresh clone, reading its netlists, model and logic, and taking the mean sampled level of each symbol at the slicer input and at the pads from its PRBS runs at tt, ss_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No fixed setting centres the sampling instant. The eye centre sat 29.5, 12.7, 8.8 and 43.6 ps after it at tt, ss_hot, ss_cold and ff_cold, and the timing margin was -0.026 and -0.114 UI at tt and ff_cold against 0.1.
     - Serious
     - Write-timing training: a phase interpolator on the forwarded clock, set by the logic at the centre of the error-free window at each power-up.
     - The model bench's ``timing_margin_ui`` at the phase that the model sets as the training does, with ``phase_code``, ``phase_window_codes``, ``centring_error_ps`` and ``drift_ps`` (``doc/lane.rst``, Write timing), and the lane's ``model_timing_margin_ui`` at the logic's own phase. The transistor group carries ``tx_clock_phase`` and the lane's PRBS run samples at the logic's phase, with the instant 0.345 to 0.381 UI from the nearer end of its open span (``lane_span_reach``, at least 0.1 UI). In the CI of be401eb the model bench's margin is 0.145, 0.048, 0.050 and 0.166 UI at tt, ss_hot, ss_cold and ff_cold, so ``timing_margin`` stays *pending* at the slow corners, where the drift between trainings is 13.9 and 17.5 ps, the interpolator's own delay included.
   * - T2
     - Training trimmed to levels that were still settling, so segment 3 went to codes 50 to 62 and the pads' step ratio fell to 0.85 to 0.89.
     - Serious
     - The split of the steps that training trims comes from the settled run, the group's operating points at the four held levels (``hacklet/pulses.py``), scaled to the swing of the staircase pulses that the model analyses.
     - The lane's ``slicer_step_ratio`` and ``pad_step_ratio`` (at least 0.95) and ``trim_code_min`` and ``trim_code_max`` (16 to 47) at every corner, rows of ``signoff/hacklet.toml``. The settled steps are built, and in the CI of eacddf5 every row is met at ss_cold. The ratios and the lowest code are *pending* after three attempts, because the receiver compresses the outer levels by about 10 % at tt and ss_hot and training moves that to the pads (``doc/failures.rst``).
   * - T3
     - The model's timing was never compared with the transistors', and ``eye_centre_offset_ps`` (where the eye is tallest) put the eye 55 ps after the sampling instant at tt while the model put its centre at 29.5 ps.
     - Serious
     - The lane prints each pair's span of common sampling offsets over which all six PRBS eyes stay open, and the model predicts the same span over the same symbols at the same codes (``hacklet/span.py``).
     - The lane's ``span_centre_error_ps`` (at most 5 ps) and ``span_width_error_pct`` (at most 20 %) at every corner, rows of ``signoff/hacklet.toml``. In the CI of eacddf5 the two agree within 0.96 ps and 2.2 % at every corner (``doc/lane.rst`` of commit 6cc753c).
   * - T4
     - ff_cold found no operating point on the first try and lost its 3 ps step, which doubled its CPU time.
     - Serious
     - Every bench counts the decks that needed a later operating-point way or the finer step, and prints ``deck_fallbacks``.
     - ``deck_fallbacks`` of the lane, ``model_deck_fallbacks`` and ``driver_deck_fallbacks``, held at 0 at every corner. In the CI of eacddf5 every deck found its operating point on the first way at every corner, and every deck kept its 3 ps step at tt, ss_hot and ss_cold. The lost step at ff_cold (one deck of the lane, one of the model bench) and the lane's 1604 CPU seconds there against the plan's 1500 (``lane_cpu``) are *pending*: their cause, at the slicers' first decisions, is not found yet after two attempts.

Review after the mismatch benches
---------------------------------

The project after the doubled-wire-load runs, the feedthrough and clock benches and the crossed corners was reviewed by running CI on a clean clone, reading the changed netlists and the two new benches, and taking the mean sampled levels and the open timing span from the lane's PRBS runs.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CI took 77 to 105 minutes on 8 cores, against the 120 minutes after which a landing is refused, with the flow and the write-timing training still to come. The feedthrough and clock benches took 1193 to 2300 CPU seconds a corner, and every deck of the clock bench at ff_cold lost its 3 ps step.
     - Serious
     - A CPU budget for each bench (B1 to B5), with the seeds, limits and measured quantities unchanged.
     - Each bench's ``cpu_seconds`` at every corner and CI's run time, given in the README. The lane's own budget is the row ``lane_cpu``, and a bench over its budget stands in ``signoff/pending``.
   * - C2
     - With the clock high, every slicer's StrongARM sat at its balance point in every operating point that converged, and at ss_cold with 0.735 V none converged. On a channel with skew inside each pair the settled run found no operating point at level 3.
     - Serious
     - Each slicer starts with ``q`` low and ``qb`` high from an ``.ic`` inside ``rx_slicer``, held through the transient's operating point, and ``rx_cml_to_cmos`` starts its cross-coupled pair from a nodeset. The clock chain at both ends of the supply is a row. The settled run finds level 0 by gmin stepping and starts levels 1 to 3 from a staircase in level 0's deck, with each slicer's state from t = 0 (``doc/lane.rst``).
     - The rows ``feedthrough_deck_fallbacks`` and ``clock_deck_fallbacks`` at every corner, and ``chain_duty_settling``, ``chain_duty_low`` and ``chain_duty_high`` on ``benches/blocks/rx_clock_chain.sp`` at 0.665 and 0.735 V at every corner (``signoff sim``, schematic, outside CI: every point found its operating point and settled within 1.98 to 2.96 ns). ``make settled-skew`` on a longer channel with 3.6 ps of skew inside each pair found all four levels at tt, one of them by gmin stepping and three from the staircase, in 160.6 CPU seconds (schematic, outside CI, on the tree of this review's rows). The failure at level 3 on that channel was never reproduced, by the old deck or the new.
   * - C3
     - The clock bench's worst duty was 52.90 % at ss_hot, 0.1 % from the limit.
     - Minor
     - The duty loop now settles before the duty is read, and ``tx_clock_phase`` is in the clock bench's path, its 12 seeds spread over the phase codes.
     - ``clock_duty_low`` and ``clock_duty_high`` at every corner. In the CI of be401eb (schematic) the clock bench gave 48.12 to 52.49 % at tt, 47.55 to 52.61 % at ss_hot, 46.84 to 51.52 % at ss_cold and 48.00 to 52.52 % at ff_cold, so ``clock_duty_low`` is *pending* at ss_cold, where the receiver's duty loop is still creeping when it is read (``doc/failures.rst``).
   * - C4
     - ``make venv`` called ``python3``, so CI stopped at pip's "requires a different Python" on a PATH whose ``python3`` is 3.13.
     - Minor
     - ``make venv`` takes ``python3.11`` by name, and stops with a message that names the version it found or says that there is none. CI installs Python 3.11 where it is missing.
     - ``make venv PYTHON=/usr/bin/python3.13`` stops with "is Python 3.13.5, and hacklet needs 3.11", and ``make venv`` with ``/usr/bin`` first on the PATH builds the venv on Python 3.11.2.
   * - C5
     - The documents had outgrown a user guide.
     - Minor
     - The README and the lane, clock and crossed-corner pages are written as a user guide of a page or two each: the design, how you run each bench, what it prints and its figures in tables. Superseded runs and comparisons with older procedures were dropped, since git and ``doc/failures.rst`` hold them, and the crossed-corner attempts at the converter went to ``doc/failures.rst``.
     - ``README.md`` has 170 lines with the flow and faults, ``doc/corners.rst`` 120 (829 before), ``doc/lane.rst`` 125 (421) and ``doc/clock.rst`` 74 (127). The README names each run once, in the caption line of its results and CPU tables and in the command table for each committed plot, and the plot targets draw every plot again from a run folder (``RUNS``, ``LANE_RUN``, ``MODEL_RUN``).
   * - C6
     - ``hacklet/lane.py`` was also the library of the group's deck, so five modules imported each other in a circle, and the feedthrough and clock benches built groups of their own.
     - Minor
     - ``hacklet/group.py`` holds the bench sources, probes, deck text, operating-point ways, fallback count and the parallel runner, and every bench imports it.
     - ``tests/test_imports.py`` fails on any import cycle in ``hacklet/``, function-level imports included. The feedthrough and clock benches build their decks from the parts of ``group``, and their deck texts at tt are the same as before, byte for byte.
   * - C7
     - Bring-up ended pinned at ff, 0.665 V and 105 °C: the CTLE's input pair left saturation at the outer levels.
     - Serious
     - The CTLE's gates take 0.8 of the pad voltage from a divider.
     - ``bringup_ready`` and ``bringup_flags``.

Review of the CPU budget
------------------------

The first CPU budget written from C1 was reviewed against the project's records by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The budgets summed to about 20,800 CPU seconds, 43 minutes on 8 busy cores, while the spec group kept 5 cores busy on average because each bench ran its decks one after another.
     - Serious
     - Every bench runs its seeds and decks as parallel workers, three at a time, each in a run folder of its own with one ngspice thread.
     - ``group.run_workers`` and its tests, and CI's run time in the README. Outside CI (schematic, beside other jobs), the 12 seeds of the feedthrough bench at tt took 8 minutes 52 seconds of wall time for 1302 CPU seconds.
   * - B2
     - The model's runs could not hold the phase law and the drift runs, and the lane repeated them.
     - Serious
     - The model's runs start side by side. The phase law comes from nine codes, interpolated, and the drift runs are the staircase's first 3.3 ns at the other temperature and supply, read against the corner's own staircase.
     - The model bench's ``cpu_seconds``. Outside CI, with two workers on a shared machine, it took 704 s at tt and 906 s at ff_cold (commit d953393, schematic), against budgets of 700 and 910 s. The same runs took 651 s at tt on a quieter machine (commit 1c1da3a).
   * - B3
     - The feedthrough bench cannot be shortened without changing what it measures.
     - Serious
     - A budget of 1400 CPU seconds, with the wire rerun of the worst seed only.
     - The feedthrough bench's ``cpu_seconds``: 1302 s at tt and 1750 s at ff_cold outside CI (schematic), with every deck at ff_cold started at 2 ps.
   * - B4
     - The clock bench read the duty while the loop still moved, and the loop rang at ss_cold and settled only by 6 to 7 ns.
     - Serious
     - The duty loop's integrating capacitors go to its common-mode sense node, which ends the ringing, and its trim branches are wider, so it settles faster. The clock bench reads each clock from the later of 3 ns and its own settling time, and prints the slowest seed's ``settling_ns``.
     - ``clock_settling`` at every corner, and the chain rows of C2. Outside CI, with 12 seeds, the slowest seed settled in 3.20 ns at tt, 2.36 ns at ss_hot and 2.98 ns at ss_cold (schematic), so the row is *pending* at tt and ff_cold after the attempts in ``doc/failures.rst``. The muxes' loads on ``q0`` and ``q1`` come with ``tx_clock_phase``.
   * - B5
     - The step collapse at ff_cold is numerical, inside a slicer decision, so no defined stopped-clock state can cure it.
     - Serious
     - Every group transient at ff_cold starts at 2 ps, and the latches start from a stated state (C2).
     - ``deck_fallbacks``, ``model_deck_fallbacks``, ``feedthrough_deck_fallbacks`` and ``clock_deck_fallbacks`` at ff_cold. Outside CI (schematic), the lane, the clock bench's 13 decks and the feedthrough bench's 13 decks at ff_cold ran with no fallback.

Review of the write-timing plan
-------------------------------

The plan for write-timing training was reviewed by a reviewer who had no part in it. ``tx_clock_phase`` answers P1, the logic's phase step P2, P4 and P6, and the model P3, P5 and P7.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A switched-capacitor delay line cannot span the window, because its range and step both scale with RC.
     - Serious
     - ``tx_clock_phase``, a CML phase interpolator on the forwarded 4 GHz clock, whose range is one clock period at every corner, in 128 steps.
     - ``phase_step`` and ``phase_reversals`` at four corners (``doc/phase.rst``). The phase bench on the circuits of ae2b0ed (schematic, outside CI) gave a largest step of 2.10, 2.17, 2.23 and 2.23 ps at tt, ss_hot, ss_cold and ff_cold, no reversal and a range of 2.000 UI at each.
   * - P6
     - After each phase step the logic must wait until the clock has settled.
     - Minor
     - The logic waits the settle words, at least the duty loop's 3 ns.
     - For the interpolator, ``tx_clock_phase_law.sp`` reads each code, quadrant changes included, 2 ns after it moved, and at tt and ss_hot it gives the phase bench's settled delays within 0.01 ps. The logic waits ``PHASE_SETTLE`` words (8 by default, 8 ns) after each code and counts ``PHASE_WORDS`` (32) words, and the cocotb receiver applies a new code only 3 words after it leaves the port, so a sweep that did not wait would count errors at the wrong codes (``tests/test_phase_train.py``, logic bench).
   * - P2
     - The phase sweep ran before the thresholds it needs, so with outer thresholds midway between held levels a healthy group could find no window.
     - Serious
     - The first phase sweep counts only the two middle slicers of each pair, set midway between their own probes of levels 1 and 2. The threshold sweep follows, then a second phase sweep with all twelve slicers.
     - The logic bench's normal case on a pair model with ISI (``doc/logic.rst``, Write timing) and the lane's training on the model at every corner, which must reach ready. The model bench sets the phase by the same two sweeps.
   * - P3
     - The model counted the drift between corners that training removes.
     - Serious
     - The drift term is what training leaves: the change of the sampling instant in the symbol from the corner to the other end of the temperature range and of the supply, at the corner's process and passives, with the phase held (``hacklet/drift.py``).
     - The model bench's ``drift_ps`` at every corner, taken off ``timing_margin_ui``. It is 13.9 and 17.5 ps at ss_hot and ss_cold against the plan's 4 ps in the CI of be401eb, with the interpolator in the clock path, so ``timing_margin`` stays open there (``doc/failures.rst``, "The drift between trainings is up to 14.8 ps").
   * - P4
     - A stuck top code bit folds the phase law, and one window shows as two runs.
     - Serious
     - A second error-free run at least as long as the window limit ends the bring-up with the phase flag.
     - The logic bench's cases with group 2's top phase bit stuck at 1 (two runs of 43 and 42 codes) and at 0 (no open code), each ending with the phase flag and no other, and ``tests/test_phase_train.py`` with two long runs in both orders.
   * - P5
     - The binding timing row comes from the model bench's own settings, not from the logic's.
     - Minor
     - The model bench sets the phase as the training would. The lane prints the model's margin at the logic's own codes and phase (``model_timing_margin_ui``).
     - The model bench's ``timing_margin_ui`` and the lane's ``model_timing_margin_ui`` at every corner. The lane's figure is the locked row ``timing_margin_trained`` (D4), which stands in ``signoff/pending`` at the slow corners.
   * - P7
     - The model's runs must keep their budget.
     - Minor
     - The phase law comes from nine codes of the phase bench's deck, interpolated, and the drift runs are the staircase's first 3.5 ns at the other temperature, supply and both, side by side with the other runs.
     - The model bench's and the lane's ``cpu_seconds`` at every corner (README, CPU time).

Review after the flow
---------------------

The landings of the CI within the hour and of the flow were reviewed by reading the configuration, the routed picture and the datasheet, and by running CI on a clean clone with one lane run beside it. W4 belongs to the receiver's front end and is not answered here.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The flow cost 8,410 CPU seconds against 2,400, because every register with an asynchronous reset needed the set-and-reset flop and a tie cell.
     - Serious
     - The asynchronous reset stays on the sequencer's state, flags and outputs; data-path registers have a synchronous clear or none. A one-site cell padding and a routing reserve on M2 and M3 followed.
     - The flow bench's ``tie_cells``, ``hold_buffers``, ``flops`` and ``cpu_seconds``. Tie cells fell from about 4,060 to 814, and the flow took 6,150 CPU seconds at 4 threads outside CI, so ``flow_cpu_budget`` stays in ``signoff/pending`` (``doc/flow.rst``). The Icarus reset test still sees no unknown output bit.
   * - W2
     - The routed picture did not read.
     - Minor
     - ``flow/routed_plot.py`` draws with the klayout module on black, one colour a metal layer and the cells' outlines, with a window at full detail.
     - ``doc/plots/routed_logic.png``.
   * - W3
     - The hour had no room for write timing.
     - Serious
     - The flow's cut (W1) and the slot pool (W5) pay for the phase bench and the drift runs. The lane and the model bench, which make the same transistor runs at each corner, share them: a run whose deck and included files are the same is made once and taken by the other bench, which counts its CPU as its own (``hacklet.spice.shared``).
     - The CI time and every bench's CPU in the README (CPU time). The CI of 529a037 on a clean clone took 47 minutes on 8 cores alone, before the group carried ``tx_clock_phase``. With it, the CI of b91dd74 took 70 minutes with a lane run beside it, and the CI of dc1ad76 took 51 minutes (3085 s) on 8 cores alone. With the lane's and the model's transient decks on KLU, the CI of 8d842a1 took 45 minutes (2677 s) on 8 cores alone, the lane 804 to 1042 CPU seconds a corner. ``tests/test_spice.py`` covers the shared runs (a run taken with its CPU, a changed include, comment lines, a failed run, a missing include and an incomplete kept run).
   * - W5
     - With every job started at once, a second lane run beside CI pushed benches past their wall-clock limits.
     - Serious
     - Every ngspice run takes one slot of a pool of one a core (``hacklet.spice.Slot``), served lane first, then clock, feedthrough, model, phase and driver, and each bench's minutes come from the CPU budgets served before it.
     - ``tests/test_spice.py`` (slots, ranks in both orders, stale and garbled tickets) and a whole ``.ci/run`` on a clean clone of b91dd74 with one lane run at tt beside it, which ended in SIGNOFF OPEN after 70 minutes with no bench past its ``minutes`` (README, CPU time). The test suite takes a slot pool of its own (``tests/conftest.py``), since a bench's waiters held it up for ten minutes in the CI of be401eb.

Plan findings 3 and 9 and finding L6 after the mismatch benches
---------------------------------------------------------------

Finding 3 (offsets set the duty) is covered by the clock bench's 12 mismatch seeds with the pairs' codes at 24 and 40, held by ``clock_duty_low``, ``clock_duty_high`` and now ``clock_settling`` at every corner. Finding 9 (the feedthrough bench drove half the common-mode current) is covered by the feedthrough bench, which runs the whole group with both pairs held at each level and reports the worse pair under ``clock_feedthrough``: 4.51 mVpp at tt and 6.13 mVpp at ff_cold into 50 ohm to vdd and 150 fF at each pad, without the channel (CI of 4e81976). Finding L6 (feedthrough of 5.7 mVpp without mismatch, from an unequal split at unequal drain voltages) is covered by the same bench, after each leg of ``tx_cm_switch`` got a tail of its own so that its switch works as a cascode (``doc/failures.rst``). The figures of each at every corner are in the README, from CI.

Review after write timing
-------------------------

The landings of write-timing training (commit 08521fe) were reviewed by reading the configuration, the pending list, ``tx_clock_phase``, ``rx_cml_to_cmos``, the drift runs and the model's timing budget (D1 to D4), and a reviewer of the change to the plan that followed found E1 to E5. Rows marked *pending* name a fix that is not built yet. The figures given here as "at ss_hot" come from ``make model CORNER=ss_hot`` on the tree of this change (schematic, outside CI, its transistor runs taken from the lane's identical runs), and "seed 10 at ss_cold" from ``python -m hacklet.clock --corner ss_cold --seeds 10 --no-wire`` (schematic, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drift between trainings takes the margin at the slow corners: 13.9 and 17.5 ps at ss_hot and ss_cold against the plan's 4 ps (model bench in the CI of be401eb), most of it the CMOS delay of ``rx_cml_to_cmos``, which still carries the delay it was given before the phase was trained.
     - Serious
     - The converter as fast as its slicer load allows, with no delay capacitors; the interpolator's tails from the swing-referenced bias; the model bench prints each drift run's clock move and each pair's data move.
     - Built: the print (``drift.split``, ``tests/test_drift.py``). At ss_hot the clock moves -11.69, -18.17 and -30.16 ps in the temperature, supply and both runs, and the data -9.40 to -10.32, -6.35 to -6.50 and -15.92 to -16.53 ps, so the instant moves -2.28, -11.82 and -14.25 ps. *Pending*: the converter and the interpolator's tails (``converter_drift``, ``phase_tail_bias``), so ``timing_margin`` and ``timing_margin_trained`` stay open.
   * - D2
     - ``clock_duty_low``, met before write timing, reads 46.84 % at ss_cold with ``tx_clock_phase`` in the clock path.
     - Serious
     - As E3 and E4 revise it: the clock bench prints the interpolator's worst duty at d4 over its seeds, the receiver's loop is sized for it and settles within 3 ns, and the 4.4 ns decks stand.
     - Built: ``phase_duty_worst_pct`` (``clock.read_phase_duty``, ``clock.furthest_from_half``, ``tests/test_clock.py``); seed 10 at ss_cold gives 54.60 % at d4 with ckb at 46.84 %. In the CI of 1df5475 the worst d4 duty over the 12 seeds is 42.46, 39.58, 38.47 and 45.52 % at tt, ss_hot, ss_cold and ff_cold, each at seed 1 (code 0, the in-phase clock), while ``ck`` and ``ckb`` stay within 46.84 to 52.62 %. *Pending*: the loop sized for it (``clock_duty_low`` and ``clock_settling`` in ``signoff/pending``).
   * - D3
     - The interpolator's PMOS capacitor loads, drain, source and bulk on vdd, leave inner nodes that the solver cannot place; one feedthrough deck at ss_cold falls back.
     - Serious
     - Loads whose every node has a DC path, keeping the pulse lines' delay.
     - *Pending*: ``feedthrough_deck_fallbacks`` stays in ``signoff/pending``; the feedthrough, phase, model and lane benches' fallback rows cover it.
   * - D4
     - The margin at the logic's own codes was not a row.
     - Serious
     - A locked row, ``timing_margin_trained``, on the lane's ``model_timing_margin_ui``, at 0.1 UI.
     - The lock holds the row and the lane prints the figure at every corner. It stands in ``signoff/pending`` at ss_hot and ss_cold: 0.047 and 0.078 UI in the CI of 4e81976.
   * - E1
     - A bound on the converter's supply move alone leaves ss_hot short, because the temperature runs move the instant on their own.
     - Serious
     - The drift allowance covers the whole clock-against-data move of each run, split by block from the model bench's print and from ``rx_timing.sp`` at both temperature and supply ends.
     - Built: the model bench's split (D1). *Pending*: ``rx_timing.sp`` has not been run at the ends of the temperature and supply ranges for this split (``converter_drift``).
   * - E2
     - A duty control on a small part of the edge cannot settle in 3 ns.
     - Serious
     - The controlled branches keep their share of the third stage's edge, and the supply is taken out of their overdrive.
     - *Pending* with the converter (``converter_drift``). ``chain_duty_settling`` and ``clock_settling`` cover it.
   * - E3
     - The interpolator's duty error cannot be held to 2 points by bias and DC paths.
     - Serious
     - No 2-point promise: the clock bench prints the worst duty at d4 over its seeds, and the receiver's loop is sized for it.
     - Built: the print (D2). *Pending*: the loop.
   * - E4
     - Reading settled cycles by a longer deck breaks the clock bench's budget.
     - Serious
     - The loop settles within 3 ns, so the 4.4 ns decks stand.
     - The clock bench keeps its 4.4 ns decks and its CPU row; ``clock_settling`` is open.
   * - E5
     - At tt the margin at the logic's codes missed for a reason that is not drift.
     - Serious
     - The model bench trains as the logic does, so the two margins agree within 0.01 UI.
     - The lane's model margin against the model bench's at every corner. In the CI of 1cde3b6 they were 0.138 and 0.149 UI at tt, 0.047 and 0.050 at ss_hot, 0.078 and 0.079 at ss_cold and 0.183 and 0.185 at ff_cold, at the same phase codes (120, 112, 105 and 7). *Pending* at tt, 0.001 UI over (``margin_agreement``).
