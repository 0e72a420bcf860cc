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
     - Lane bench (``eye_min_mv`` at every corner, held at ss_hot and ss_cold). The model's timing margin is *pending* until the model exists.
   * - 2
     - The slicers sampled 8.7 to 15.5 ps before the eye centre, because dispersion delays the data eye behind the forwarded clock.
     - Serious
     - ``rx_delay_match`` has a load trim, and its setting at tt (the default ``delay_trim`` of ``rx_group`` and ``lane``) comes from a sweep of the trim in the tt lane and from the lane's sweep of the sampling instant against the data (``eye_centre_offset_ps``). In this design the receiver's clock path is about 40 ps and the channel's common mode 26 ps slower than the data, which is the opposite sign, so ``rx_cml_to_cmos`` also carries a fixed clock delay (see ``doc/lane.rst``).
     - Lane bench at tt (``eye_centre_offset_ps``) and the trim sweep in ``doc/lane.rst``. Centring from the model is *pending*.
   * - 3
     - A few millivolts of offset in the clock path set the duty cycle, at 1.1 to 1.3 % per millivolt.
     - Serious
     - CM1 - CM2 is AC coupled into ``rx_clock_buffer``, and ``rx_cml_to_cmos`` corrects duty.
     - Lane bench (``duty_min_pct``, ``duty_max_pct``) and the block testbench ``benches/blocks/rx_clock_chain.sp`` with a 5 mV input offset. The clock bench with 12 mismatch seeds and codes 8 % apart is *pending*.
   * - 4
     - With one decision a probe, slicer noise made the one-LSB stop rule fail on a healthy part.
     - Serious
     - 256 decisions a probe, averaged over slicers, and two passes within one LSB.
     - Logic bench with seeded noisy decisions, *pending*.
   * - 5
     - A stuck cell was absorbed by relative trim, so the pairs drew different currents and the duty cycle moved to 53 to 55 %.
     - Serious
     - The group trims to one target step, so a segment that can't reach it pins and times out.
     - Logic cases with a cell at 0.8 and 1.2 of nominal, *pending*.
   * - 6
     - A dead slicer clock passed training with every step read as zero.
     - Serious
     - The logic checks both decisions at every slicer before training and flags a search that ends at an end code.
     - Logic cases for a frozen slicer, a late clock and a clipped level, *pending*.
   * - 7
     - The slow corner had resistors 15 % high, which raises every swing, and slow devices at -40 °C were not covered.
     - Serious
     - Corners ss_hot (R - 15 %), ss_cold (R and C + 15 %), ff_cold and tt.
     - Every signoff row runs at the four corners of ``signoff/hacklet.limits.toml``.
   * - 8
     - A one-fin LSB of 0.4 % gave a major carry of sigma 2.1 LSB, so a quarter of arrays broke the 1 % step limit.
     - Serious
     - LSB of 0.5 %, top two bits unary, each LSB at least 25 stacked fin areas.
     - ``circuits/tx_driver.sp`` sizes and ``benches/blocks/tx_driver_trim.sp``. The driver bench with 16 seeds is *pending*.
   * - 9
     - A one-pair feedthrough bench drove half the common-mode current, so 14 mVpp would have passed.
     - Serious
     - The feedthrough bench runs the whole group with both pairs held at each level.
     - ``benches/blocks/tx_cm_switch_group.sp`` runs the group. The signoff feedthrough bench is *pending*.
   * - 10
     - The benches did not fit the CPU budget.
     - Serious
     - Transients start from the operating point and run about 1 ns where they can, benches use 12 seeds, and each bench prints its CPU seconds.
     - Lane bench prints ``cpu_seconds``. The transients start from ``.op`` (no ``uic``).
   * - 11
     - The timing budget carried 1.5 % of duty error where the row allows 3 %.
     - Minor
     - The budget carries 7.5 ps.
     - Model timing margin, *pending*.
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
     - Model timing margin, *pending* until the model is built.
