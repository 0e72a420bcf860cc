Crossed corners
===============

Signoff runs every bench at four locked corners, each of which ties a process to one supply, one temperature and one passive spread. The specification allows any supply from 0.665 to 0.735 V, any temperature from -40 to 105 °C and passives within ±15 %, so the block benches in ``benches/blocks/`` are also run at seven crossed corners that the locked four leave out. These runs are made outside signoff, and no row of ``signoff/hacklet.toml`` depends on them.

The crossed corners
-------------------

The crossed corners are listed in ``benches/crossed_corners.toml`` with the same keys as the locked corners. Slow devices at the low supply, cold and hot, with the design's passives are the locked ss_cold and ss_hot, so they are not repeated.

.. list-table::
   :header-rows: 1

   * - Name
     - Models
     - Supply
     - Temperature
     - rfactor
     - cfactor
     - What it stresses
   * - ss_cold_hv
     - ss
     - 0.735 V
     - -40 °C
     - 1.15
     - 1.15
     - Slow cold devices at the high supply. The swing references set the least current.
   * - ss_hot_hv
     - ss
     - 0.735 V
     - 105 °C
     - 0.85
     - 1.15
     - Slow hot devices at the high supply. The swing references set the most current of any corner.
   * - ff_hot_lv
     - ff
     - 0.665 V
     - 105 °C
     - 0.85
     - 0.85
     - Fast hot devices at the low supply, with the most leakage and the lowest thresholds.
   * - ff_hot_lv_rc
     - ff
     - 0.665 V
     - 105 °C
     - 1.15
     - 1.15
     - As ff_hot_lv, with the slowest RC against fast devices.
   * - ss_hot_rc
     - ss
     - 0.665 V
     - 105 °C
     - 1.15
     - 0.85
     - Slow hot devices at the low supply with high resistors and low capacitors.
   * - ss_cold_rc
     - ss
     - 0.665 V
     - -40 °C
     - 0.85
     - 0.85
     - Slow cold devices at the low supply. The tails carry the most current at the least headroom.
   * - ff_cold_rc
     - ff
     - 0.735 V
     - -40 °C
     - 1.15
     - 1.15
     - Fast cold devices at the high supply with the slowest RC.

Running the benches
-------------------

You run one block bench at one corner, locked or crossed, with::

    python -m hacklet.block benches/blocks/rx_data_gain.sp --corner ff_hot_lv

The run folder is ``build/blocks/BENCH/CORNER``. A corner that neither the limits nor ``benches/crossed_corners.toml`` names is refused before ngspice starts. ``make crossed`` runs every block bench at every crossed corner, one run after another, and writes each run's figures and CPU seconds to ``build/blocks/crossed_summary.txt``. A run that aborts, including one that ngspice ends with exit code 0, is marked ``FAILED`` there, the remaining runs go on, and the target exits non-zero. You can narrow the runs with ``CROSSED_BENCHES`` or call ``python -m hacklet.crossed DECK ... --corners NAME ...`` directly.

What each bench must show
-------------------------

Each block was run on its shortest bench that shows whether it works. The pass conditions come from the specification's rows and from the budgets of the hacklet architecture (sections Blocks, Swing and headroom, and Timing budget).

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Pass condition
   * - ``tx_driver_levels.sp``
     - tx_driver, tx_odt, tx_bias
     - Level step at mid-scale within 3 % of tt's once the supply's own share is taken out, level ratio at least 0.95.
   * - ``tx_driver_bias_step.sp``
     - tx_bias
     - Replica drop at one level step, scaled with the supply, and the kick settled before the supply step.
   * - ``tx_cm_switch_group.sp``
     - tx_cm_switch
     - Ghost clock of about ±37.5 mV at the pads, and clock feedthrough without mismatch well inside the 10 mVpp that the ``clock_feedthrough`` row allows with mismatch.
   * - ``tx_clock_buffer_phase.sp``
     - tx_clock_buffer
     - The 4 GHz path against the data launch within the ±4 ps of path-delay drift.
   * - ``tx_mux4_pattern.sp``
     - tx_mux4
     - No wrong thermometer code, and every held bit keeping its sign across slot boundaries.
   * - ``rx_data_gain.sp``
     - rx_termination, rx_bias, rx_data_buffer, rx_delay_match
     - Gain from the pads to the slicer input within 10 % of tt's.
   * - ``rx_clock_chain.sp``
     - rx_clock_buffer, rx_cml_to_cmos
     - Clock swing of at least 0.3 V at the buffer's output, duty of 47 to 53 % after 3 ns, the duty loop settled within 3 ns, and a defined state with the clock stopped.
   * - ``rx_slicer_overdrive.sp``
     - rx_slicer
     - Every decision right with 5 mV of overdrive, before and after a 100 mV one.

Every run must also end without an abort. Each log was read for one.

Results
-------

Every figure below is from one run of the schematic on the circuits of commit 5ce239c, outside CI, without mismatch, made with ``python -m hacklet.block`` and ``python -m hacklet.crossed`` on the eight benches above. ``rx_path_delay.sp``, ``rx_timing.sp`` and ``tx_driver_trim.sp`` were not run at the crossed corners. The tt row and the locked rows that are given come from runs made at the same time, so they can be compared with the crossed rows directly. A locked corner that is missing from a table was not run again, and ``doc/datasheet.rst`` gives its figures. CPU is the ngspice time of each run.

Transmitter
~~~~~~~~~~~

``tx_driver_levels.sp``. The step is the mean of the three level steps, and the second column scales it to 0.70 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, mV
     - Step at 0.70 V, mV
     - Against tt
     - Level ratio
     - Lowest pad, V
     - Rise, ps
     - CPU, s
   * - tt
     - 115.14
     - 115.14
     - +0.00 %
     - 0.9991
     - 0.520
     - 7.85
     - 13.5
   * - ss_cold_hv
     - 120.77
     - 115.02
     - -0.10 %
     - 0.9995
     - 0.547
     - 8.69
     - 26.1
   * - ss_hot_hv
     - 120.78
     - 115.03
     - -0.09 %
     - 0.9973
     - 0.552
     - 9.04
     - 26.9
   * - ff_hot_lv
     - 109.88
     - 115.66
     - +0.46 %
     - 0.9981
     - 0.494
     - 7.42
     - 29.7
   * - ff_hot_lv_rc
     - 110.00
     - 115.79
     - +0.56 %
     - 0.9986
     - 0.494
     - 9.38
     - 26.9
   * - ss_hot_rc
     - 109.54
     - 115.31
     - +0.15 %
     - 0.9981
     - 0.496
     - 9.36
     - 23.8
   * - ss_cold_rc
     - 109.24
     - 114.99
     - -0.13 %
     - 0.9989
     - 0.497
     - 7.44
     - 18.9
   * - ff_cold_rc
     - 120.77
     - 115.02
     - -0.10 %
     - 0.9994
     - 0.542
     - 8.38
     - 21.6

``tx_driver_bias_step.sp``. The replica drop is the loop's target, one level step. The kick is the 100 uA pulse into nbias at 5 ns, and the residue is nbias 13 ns later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica drop, mV
     - At 0.70 V, mV
     - Kick dip, mV
     - Kick peak, mV
     - Residue at 13 ns, mV
     - CPU, s
   * - tt
     - 115.2
     - 115.2
     - 9.45
     - 1.47
     - 0.056
     - 76.6
   * - ss_hot
     - 109.6
     - 115.4
     - 11.46
     - 0.34
     - 0.335
     - 65.8
   * - ss_cold
     - 109.3
     - 115.1
     - 7.81
     - 4.10
     - 0.018
     - 81.5
   * - ff_cold
     - 120.9
     - 115.2
     - 7.38
     - 3.08
     - 0.013
     - 95.2
   * - ss_cold_hv
     - 120.8
     - 115.1
     - 7.29
     - 4.83
     - 0.007
     - 91.8
   * - ss_hot_hv
     - 121.6
     - 115.8
     - 11.76
     - 0.55
     - 0.535
     - 87.8
   * - ff_hot_lv
     - 110.1
     - 115.9
     - 12.82
     - 0.50
     - 0.221
     - 107.6
   * - ff_hot_lv_rc
     - 110.2
     - 116.0
     - 11.45
     - 0.22
     - 0.164
     - 102.9
   * - ss_hot_rc
     - 109.8
     - 115.6
     - 14.47
     - 0.41
     - 0.257
     - 89.7
   * - ss_cold_rc
     - 109.4
     - 115.2
     - 10.38
     - 0.29
     - 0.084
     - 87.8
   * - ff_cold_rc
     - 120.8
     - 115.1
     - 6.01
     - 6.89
     - -0.028
     - 96.4

``tx_cm_switch_group.sp``. Feedthrough is the worse pair's differential peak-to-peak at the pads with the data held.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ghost clock, mVpp
     - Rise, ps
     - Feedthrough, mVpp
     - CPU, s
   * - tt
     - 79.1
     - 9.24
     - 5.41
     - 31.0
   * - ss_hot
     - 61.0
     - 10.49
     - 4.82
     - 55.8
   * - ss_cold
     - 73.9
     - 10.34
     - 3.78
     - 40.6
   * - ff_cold
     - 86.3
     - 7.50
     - 6.17
     - 29.4
   * - ss_cold_hv
     - 84.2
     - 10.03
     - 4.50
     - 45.8
   * - ss_hot_hv
     - 71.3
     - 10.47
     - 5.69
     - 50.4
   * - ff_hot_lv
     - 73.4
     - 8.95
     - 6.89
     - 53.6
   * - ff_hot_lv_rc
     - 77.9
     - 10.43
     - 7.22
     - 42.6
   * - ss_hot_rc
     - 70.1
     - 10.09
     - 5.72
     - 48.2
   * - ss_cold_rc
     - 65.8
     - 9.12
     - 4.34
     - 56.2
   * - ff_cold_rc
     - 87.8
     - 9.40
     - 6.28
     - 49.2

``tx_clock_buffer_phase.sp``. The difference is the data launch less the ghost clock's edge at the pads, both from the bench clocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data delay, ps
     - Clock delay, ps
     - Difference, ps
     - Ghost clock, mVpp
     - Group supply, mA
     - CPU, s
   * - tt
     - 53.70
     - 54.13
     - -0.43
     - 80.5
     - 26.65
     - 112.4
   * - ss_cold_hv
     - 54.72
     - 54.74
     - -0.03
     - 79.2
     - 24.57
     - 155.1
   * - ss_hot_hv
     - 59.17
     - 59.68
     - -0.50
     - 74.3
     - 30.83
     - 127.4
   * - ff_hot_lv
     - 52.42
     - 53.34
     - -0.92
     - 81.1
     - 29.43
     - 121.5
   * - ff_hot_lv_rc
     - 55.57
     - 55.95
     - -0.38
     - 74.2
     - 22.69
     - 107.4
   * - ss_hot_rc
     - 65.50
     - 65.75
     - -0.25
     - 64.8
     - 21.39
     - 107.9
   * - ss_cold_rc
     - 55.88
     - 56.19
     - -0.30
     - 71.6
     - 28.07
     - 139.2
   * - ff_cold_rc
     - 47.66
     - 47.86
     - -0.20
     - 82.8
     - 25.59
     - 125.9

``tx_mux4_pattern.sp``. The swing is the smallest differential sample at a slot centre, and the held margin the smallest excursion of a held bit toward zero across a slot boundary.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Smallest swing, mV
     - Held margin, mV
     - q to t, ps
     - Latency, ps
     - Current, mA
     - CPU, s
   * - tt
     - 0
     - 400
     - 352
     - 28.67
     - 542.6
     - 1.508
     - 119.2
   * - ss_hot
     - 0
     - 326
     - 291
     - 35.84
     - 552.8
     - 1.429
     - 109.8
   * - ss_cold
     - 0
     - 421
     - 381
     - 32.94
     - 548.0
     - 1.379
     - 96.8
   * - ff_cold
     - 0
     - 363
     - 300
     - 22.75
     - 534.0
     - 1.603
     - 101.3
   * - ss_cold_hv
     - 0
     - 451
     - 401
     - 29.77
     - 543.5
     - 1.481
     - 91.1
   * - ss_hot_hv
     - 0
     - 346
     - 302
     - 32.44
     - 548.3
     - 1.521
     - 105.5
   * - ff_hot_lv
     - 0
     - 346
     - 301
     - 28.19
     - 541.5
     - 1.537
     - 83.6
   * - ff_hot_lv_rc
     - 0
     - 425
     - 385
     - 29.20
     - 543.2
     - 1.436
     - 77.4
   * - ss_hot_rc
     - 0
     - 399
     - 366
     - 37.10
     - 553.3
     - 1.320
     - 70.9
   * - ss_cold_rc
     - 0
     - 341
     - 295
     - 30.11
     - 545.3
     - 1.474
     - 91.0
   * - ff_cold_rc
     - 0
     - 466
     - 410
     - 24.43
     - 535.8
     - 1.566
     - 86.7

Every transmitter block works at every crossed corner. The driver's step holds within 0.6 % of tt's once the supply is taken out, against the 3 % of the budget. The 4 GHz path stays within 0.92 ps of the data launch. The largest clock feedthrough, 7.22 mVpp without mismatch, is at ff_hot_lv_rc, above ff_cold's 6.17 mVpp, so the feedthrough bench (12 mismatch seeds, not built yet) should check that crossed corner as well as the locked ones.

Receiver
~~~~~~~~

``rx_slicer_overdrive.sp``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - Clock to q, ps
     - Supply, uA
     - CPU, s
   * - tt
     - 0
     - 29.8
     - 10.03
     - 1.8
   * - ss_hot
     - 0
     - 41.4
     - 9.80
     - 2.3
   * - ss_cold
     - 0
     - 37.8
     - 8.71
     - 2.7
   * - ff_cold
     - 0
     - 21.7
     - 10.79
     - 2.0
   * - ss_cold_hv
     - 0
     - 32.0
     - 9.63
     - 2.3
   * - ss_hot_hv
     - 0
     - 36.4
     - 10.86
     - 2.8
   * - ff_hot_lv
     - 0
     - 27.8
     - 11.09
     - 2.4
   * - ff_hot_lv_rc
     - 0
     - 30.1
     - 11.87
     - 2.5
   * - ss_hot_rc
     - 0
     - 37.9
     - 9.03
     - 3.2
   * - ss_cold_rc
     - 0
     - 34.7
     - 7.96
     - 2.5
   * - ff_cold_rc
     - 0
     - 23.5
     - 11.62
     - 2.4

``rx_data_gain.sp``. The gain is that of the outer levels, (out3 - out0) / 345 mV, and the level ratio the smallest over the largest step at the slicer input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Against tt
     - Level ratio
     - Peaking, dB
     - CTLE drop, mV
     - CTLE current, mA
     - CPU, s
   * - tt
     - 0.819
     - +0.0 %
     - 0.902
     - 3.09
     - 208.5
     - 1.264
     - 31.3
   * - ss_hot
     - 0.765
     - -6.6 %
     - 0.889
     - 2.62
     - 210.8
     - 1.503
     - 35.7
   * - ff_cold
     - 0.884
     - +7.9 %
     - 0.942
     - 2.32
     - 196.8
     - 1.403
     - 65.3
   * - ss_cold_hv
     - 0.884
     - +7.9 %
     - 0.958
     - 3.92
     - 196.4
     - 1.035
     - 77.0
   * - ss_hot_hv
     - 0.726
     - -11.3 %
     - 0.876
     - 2.77
     - 236.5
     - 1.686
     - 42.7
   * - ff_hot_lv
     - 0.697
     - -14.9 %
     - 0.815
     - 2.06
     - 219.2
     - 1.563
     - 40.5
   * - ff_hot_lv_rc
     - 0.683
     - -16.7 %
     - 0.777
     - 3.42
     - 224.7
     - 1.184
     - 35.0
   * - ss_hot_rc
     - 0.754
     - -8.0 %
     - 0.862
     - 2.73
     - 214.9
     - 1.133
     - 38.1
   * - ss_cold_rc
     - 0.862
     - +5.2 %
     - 0.972
     - 2.20
     - 175.2
     - 1.249
     - 37.5
   * - ff_cold_rc
     - 0.918
     - +12.1 %
     - 0.932
     - 3.98
     - 197.7
     - 1.042
     - 85.3

``rx_clock_chain.sp``. The swing is single-ended at ``ckp``, the duty is the range over ck and ckb and both offsets after 3 ns, and the settling time is the end of the last cycle outside 49 to 51 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, V
     - Duty, %
     - Settling, ns
     - Delay, ps
     - ck stopped, V
     - CPU, s
   * - tt
     - 0.461
     - 50.30 to 50.67
     - 2.71
     - 58.3
     - 0.700
     - 146.6
   * - ss_cold
     - 0.468
     - 49.62 to 49.79
     - 2.60
     - 76.5
     - 0.665
     - 136.9
   * - ss_cold_hv
     - no operating point
     -
     -
     -
     -
     -
   * - ss_hot_hv
     - 0.426
     - 50.41 to 50.89
     - 2.21
     - 68.3
     - 0.735
     - 153.1
   * - ff_hot_lv
     - 0.389
     - 50.66 to 50.93
     - 2.45
     - 49.7
     - 0.665
     - 182.9
   * - ff_hot_lv_rc
     - 0.406
     - 50.54 to 51.54
     - 7.33
     - 63.1
     - 0.665
     - 151.8
   * - ss_hot_rc
     - 0.407
     - 50.53 to 50.86
     - 2.47
     - 71.0
     - 0.665
     - 138.8
   * - ss_cold_rc
     - 0.458
     - 49.19 to 49.51
     - 2.08
     - 60.0
     - 0.665
     - 141.8
   * - ff_cold_rc
     - 0.514
     - 49.79 to 51.43
     - 4.20
     - 53.5
     - 0.326
     - 213.0

The slicer decides right at every crossed corner, with at most 37.9 ps from clock to q against 41.4 ps at ss_hot. The clock buffer gives at least 0.389 V of swing, and the duty stays within 47 to 53 % wherever the bench ran. The receiver's gain and the clock converter fail, as described below.

Failures
--------

**The receiver's gain leaves its 10 % band at four crossed corners.** ``rx_data_gain.sp`` reads -11.3 % at ss_hot_hv, -14.9 % at ff_hot_lv, -16.7 % at ff_hot_lv_rc and +12.1 % at ff_cold_rc, while the locked corners give -6.6 % and +7.9 % at their ends. At ff_hot_lv_rc the level ratio falls to 0.777 against 0.889 at ss_hot. Two effects add up. The CTLE's gain over its middle step follows gm/Id, which is lowest hot and highest fast and cold (0.764 to 0.900 against 0.841 at tt). The outer levels are compressed, because the CTLE's input pair leaves saturation. Its saturation margin is roughly the threshold less the load's drop and half the swing plus the 0.157 vdd between the supply and the pads' common mode, whatever the pair's size, so it is least where the threshold is lowest. At ff_hot_lv_rc the pair's drain-source voltage at the outer level is 82 mV, against 137 mV at tt and 154 mV at ss_hot (operating points of ``rx_data_gain.sp`` at each outer level, schematic). At the high supply, the data master's branches raise the CTLE's current by 33 % over tt at ss_hot_hv against the 24 % that vdd/R would give, so the drop rises to 236 mV. Scaling the CTLE's loads and degeneration by 0.85, with its capacitor by 1/0.85 (a copy of ``rx_data_buffer.sp``), lifted the level ratio at ff_hot_lv_rc only to 0.790, with the gain 15.0 % below the copy's own tt figure of 0.784, so it was not taken. This is the receiver's headroom at 0.665 V, which ``doc/failures.rst`` records for the locked corners. The mend is the one proposed there, a third stage or a gain set by feedback, so that no stage needs both the degeneration and the swing at once, or a higher receiver supply. Once it is in, the gain should become a row of the project's configuration, with ``rx_data_gain.sp`` as a deck and its ``at`` key on supply and temperature, which covers ss_hot_hv and ff_hot_lv at the locked corners' processes and passives.

**The receiver's clock chain found no operating point at ss_cold_hv.** gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with trouble at ``iref``, so the bench measured nothing. The bias, the clock buffer and the converter alone converge, with ck held high as intended, and with the twelve slicers they fail. With only the six slicers on ck, the converter idles with ck low instead of high, so its load decides its idle state. In every operating point that converges, at ss_cold as well, each slicer sits at its metastable point: with its clock high the StrongARM's nodes are equal (0.365 V at ss_cold_hv), and with its clock low the NOR latch's outputs are both 0.367 V. The operating point at the locked corners is therefore found by chance. A 1 Mohm pull from the slicer's q to vss gave an operating point at ss_cold_hv, but its latches stayed metastable. Idle pulls of 150 kohm in place of 300 kohm in ``rx_cml_to_cmos`` let the whole bench run at ss_cold_hv, with 0.509 V of swing, duty of 50.02 to 50.43 % and settling in 2.46 ns, and they hold ck high with the clock stopped, with only the six slicers on ck as well. The same copy gave 50.32 to 50.70 % at tt (50.30 to 50.67 % before), 49.52 to 49.89 % at ss_cold (49.62 to 49.79 % before) and 50.33 to 50.65 % at ff_cold, so the pulls cost no duty (copies of the circuits and the bench, schematic). The stronger pulls are the proposed mend for the converter. The slicers still need a defined state with the clock stopped. The case should become a row once it is mended, for example the chain's stopped-clock outputs with ``at`` on the supply, because a lane deck on the same circuits would meet the same operating point.

**The converter's idle state is lost at ff_cold_rc, and its duty loop settles in 4.2 ns there.** With the clock stopped, ck and ckb both sit at 0.326 V, half the supply, because the 300 kohm pulls, 345 kohm with the resistors 15 % high, no longer tip the second stage at fast cold devices. The 150 kohm pulls hold ck high there. With the clock running, the loop takes 4.2 ns to bring ckb within 49 to 51 %, against the 3 ns of the plan, with the old and the new pulls alike. The pump's bias current falls with R while its capacitors and the coupling network grow with R and C, but a pump bias 25 % stronger (12 kohm in place of 15 kohm, on the copy with the 150 kohm pulls) brought the settling only to 3.95 ns, with the duty at 49.59 to 51.28 %. The pump is therefore not the whole cause, and the loop's settling at high R and C is still open. At ff_hot_lv_rc the loop settles in time but to a residue of 51.1 %, just above the 1 % band, so the bench reads 7.3 ns. The duty stays within 47 to 53 % at both corners.

Clock chain after the duty loop was mended
------------------------------------------

``rx_clock_chain.sp`` was run again at the seven crossed corners on the converter with the faster duty loop and the slicers that start with ``q`` low (schematic, outside CI, one run at a time). Every run found its operating point, ss_cold_hv included, and kept ck high with the clock stopped. The settling time is that of ``measure.duty_settling``, 0.3 points about the mean of the last 8 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Duty from 3 ns (%)
     - ``ck`` delay (ps)
   * - ss_cold_hv
     - 2.84
     - 49.82 to 50.11
     - 67.97
   * - ss_hot_hv
     - 2.22
     - 49.83 to 50.75
     - 68.77
   * - ff_hot_lv
     - 2.45
     - 50.33 to 50.89
     - 50.08
   * - ff_hot_lv_rc
     - 3.46
     - 50.78 to 51.10
     - 62.97
   * - ss_hot_rc
     - 2.22
     - 50.02 to 50.66
     - 72.23
   * - ss_cold_rc
     - 1.84
     - 47.96 to 48.47
     - 65.04
   * - ff_cold_rc
     - 3.70
     - 50.06 to 50.90
     - 53.57

The loop settles within 3 ns at five of the seven, and misses at ff_hot_lv_rc and ff_cold_rc, where resistors and capacitors 15 % high slow the clock buffer's own start-up tail while the pump's current is lower. That case stands in ``signoff/pending`` as ``crossed_duty_loop_settling``. The chain at the locked corners and at both ends of the supply is now a row of the project's configuration (``chain_duty_settling``, ``chain_duty_low`` and ``chain_duty_high``), which covers ss_cold_hv's operating point at the locked corners' processes and passives.

Pending rows
------------

None of the crossed runs moves a row of ``signoff/pending``, because every row is judged at the locked corners. The receiver's compression at ff_hot_lv_rc (level ratio 0.777) is worse than at any locked corner, which bears on the step-ratio and trim-code rows once they are closed at the locked corners.
