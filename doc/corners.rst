Crossed corners
===============

Signoff runs every bench at four locked corners, each of which ties a process to one supply, one temperature and one passive spread. The specification allows any supply from 0.665 to 0.735 V, any temperature from -40 to 105 °C and passives within ±15 %, so the block testbenches in ``benches/blocks/`` are also run at seven crossed corners that the locked four leave out. These runs are made outside signoff, and no row of ``signoff/hacklet.toml`` depends on them, but one open item of the project's own in ``signoff/pending`` comes from them. The bring-up bench is the one bench that signoff runs at a crossed corner.

The corners
-----------

The crossed corners are listed in ``benches/crossed_corners.toml`` with the same keys as the locked corners. Slow devices at the low supply with the design's passives, cold and hot, are the locked ss_cold and ss_hot, so they are not repeated.

============  ======  =======  ===========  =======  =======  =============================================================================================
Name          Models  Supply   Temperature  rfactor  cfactor  What it stresses
============  ======  =======  ===========  =======  =======  =============================================================================================
ss_cold_hv    ss      0.735 V  -40 °C       1.15     1.15     Slow cold devices at the high supply. The swing references set the least current.
ss_hot_hv     ss      0.735 V  105 °C       0.85     1.15     Slow hot devices at the high supply. The swing references set the most current of any corner.
ff_hot_lv     ff      0.665 V  105 °C       0.85     0.85     Fast hot devices at the low supply, with the most leakage and the lowest thresholds.
ff_hot_lv_rc  ff      0.665 V  105 °C       1.15     1.15     As ff_hot_lv, with the slowest RC against fast devices.
ss_hot_rc     ss      0.665 V  105 °C       1.15     0.85     Slow hot devices at the low supply with high resistors and low capacitors.
ss_cold_rc    ss      0.665 V  -40 °C       0.85     0.85     Slow cold devices at the low supply. The tails carry the most current at the least headroom.
ff_cold_rc    ff      0.735 V  -40 °C       1.15     1.15     Fast cold devices at the high supply with the slowest RC.
============  ======  =======  ===========  =======  =======  =============================================================================================

Running the benches
-------------------

You run one block testbench at one corner, locked or crossed, with::

    python -m hacklet.block benches/blocks/rx_data_gain.sp --corner ff_hot_lv

The run folder is ``build/blocks/BENCH/CORNER``. A corner that neither the limits nor ``benches/crossed_corners.toml`` names is refused before ngspice starts. ``make crossed`` runs every block testbench at every crossed corner, one run after another, and writes each run's figures and CPU seconds to ``build/blocks/crossed_summary.txt``. A run that aborts, including one that ngspice ends with exit code 0, is marked ``FAILED`` there, the remaining runs go on, and the target exits non-zero. You can narrow the runs with ``CROSSED_BENCHES`` or call ``python -m hacklet.crossed DECK ... --corners NAME ...`` directly.

Each block is run on the shortest testbench that shows whether it works. The pass conditions come from the specification's rows and from the budgets of the hacklet architecture (sections Blocks, Swing and headroom, and Timing budget). Every run must also end without an abort in its log.

============================  =======================================================  ===================================================================================================================================================================
Bench                         Blocks                                                   Pass condition
============================  =======================================================  ===================================================================================================================================================================
``tx_driver_levels.sp``       tx_driver, tx_odt, tx_bias                               Level step at mid-scale within 3 % of tt's once the supply's own share is taken out, level ratio at least 0.95.
``tx_driver_bias_step.sp``    tx_bias                                                  Replica drop at one level step, scaled with the supply, and the kick settled before the supply step.
``tx_cm_switch_group.sp``     tx_cm_switch                                             Ghost clock of about ±37.5 mV at the pads, and clock feedthrough without mismatch well inside the 10 mVpp that the ``clock_feedthrough`` row allows with mismatch.
``tx_clock_buffer_phase.sp``  tx_clock_buffer                                          The 4 GHz path against the data launch within the ±4 ps of path-delay drift.
``tx_mux4_pattern.sp``        tx_mux4                                                  No wrong thermometer code, and every held bit keeping its sign across slot boundaries.
``rx_data_gain.sp``           rx_termination, rx_bias, rx_data_buffer, rx_delay_match  Gain from the pads to the slicer input within 10 % of tt's.
``rx_clock_chain.sp``         rx_clock_buffer, rx_cml_to_cmos                          Clock swing of at least 0.3 V at the buffer's output, duty of 47 to 53 % after 3 ns, the duty loop settled within 3 ns, and a defined state with the clock stopped.
``rx_slicer_overdrive.sp``    rx_slicer                                                Every decision right with 5 mV of overdrive, before and after a 100 mV one.
============================  =======================================================  ===================================================================================================================================================================

Results
-------

The first three tables are from one run of each testbench at tt and at the seven crossed corners, schematic, without mismatch, on the circuits of commit 5ce239c. ``rx_path_delay.sp``, ``rx_timing.sp`` and ``tx_driver_trim.sp`` were not run at the crossed corners. Since that commit, ``tx_cm_switch`` has had a tail for each leg and ``rx_slicer`` a stated start state, and neither was run again at the crossed corners, so the feedthrough column is that of the shared-tail switch. The locked corners' figures are in the datasheet.

Transmitter (``tx_driver_levels.sp`` and ``tx_driver_bias_step.sp``). The step is the mean of the three level steps scaled to 0.70 V. The replica drop is the bias loop's target, one level step, and the kick is a 100 uA pulse into nbias at 5 ns, whose residue is read 13 ns later.

============  ===================  ==========  ===========  ==============  ===========================  =============  =====================
Corner        Step at 0.70 V (mV)  Against tt  Level ratio  Lowest pad (V)  Replica drop at 0.70 V (mV)  Kick dip (mV)  Residue at 13 ns (mV)
============  ===================  ==========  ===========  ==============  ===========================  =============  =====================
tt            115.14               +0.00 %     0.9991       0.520           115.2                        9.45           0.056
ss_cold_hv    115.02               -0.10 %     0.9995       0.547           115.1                        7.29           0.007
ss_hot_hv     115.03               -0.09 %     0.9973       0.552           115.8                        11.76          0.535
ff_hot_lv     115.66               +0.46 %     0.9981       0.494           115.9                        12.82          0.221
ff_hot_lv_rc  115.79               +0.56 %     0.9986       0.494           116.0                        11.45          0.164
ss_hot_rc     115.31               +0.15 %     0.9981       0.496           115.6                        14.47          0.257
ss_cold_rc    114.99               -0.13 %     0.9989       0.497           115.2                        10.38          0.084
ff_cold_rc    115.02               -0.10 %     0.9994       0.542           115.1                        6.01           -0.028
============  ===================  ==========  ===========  ==============  ===========================  =============  =====================

Transmitter (``tx_cm_switch_group.sp``, ``tx_clock_buffer_phase.sp`` and ``tx_mux4_pattern.sp``). The feedthrough is the worse pair's differential peak-to-peak at the pads with the data held. The clock against data is the data launch less the ghost clock's edge at the pads. The swing is the mux's smallest differential sample at a slot centre, and the held margin the smallest excursion of a held bit toward zero across a slot boundary.

============  ==================  ==================  =======================  ==========  ===================  ================
Corner        Ghost clock (mVpp)  Feedthrough (mVpp)  Clock against data (ps)  Mux errors  Smallest swing (mV)  Held margin (mV)
============  ==================  ==================  =======================  ==========  ===================  ================
tt            79.1                5.41                -0.43                    0           400                  352
ss_cold_hv    84.2                4.50                -0.03                    0           451                  401
ss_hot_hv     71.3                5.69                -0.50                    0           346                  302
ff_hot_lv     73.4                6.89                -0.92                    0           346                  301
ff_hot_lv_rc  77.9                7.22                -0.38                    0           425                  385
ss_hot_rc     70.1                5.72                -0.25                    0           399                  366
ss_cold_rc    65.8                4.34                -0.30                    0           341                  295
ff_cold_rc    87.8                6.28                -0.20                    0           466                  410
============  ==================  ==================  =======================  ==========  ===================  ================

Receiver (``rx_slicer_overdrive.sp`` and ``rx_data_gain.sp``). The gain is that of the outer levels, (out3 - out0) / 345 mV, and the level ratio is the smallest over the largest step at the slicer input. The slicer's columns are from the circuits of commit 5ce239c. The gain, level ratio and peaking are from the circuits of commit 429ba30, in which the CTLE takes its gates from a divider to 0.8 of the pad voltage (``make crossed`` and ``python -m hacklet.block`` at tt).

============  =============  ===============  =====  ==========  ===========  ============
Corner        Slicer errors  Clock to q (ps)  Gain   Against tt  Level ratio  Peaking (dB)
============  =============  ===============  =====  ==========  ===========  ============
tt            0              29.8             0.900  +0.0 %      0.982        3.72
ss_cold_hv    0              32.0             0.911  +1.2 %      0.990        4.69
ss_hot_hv     0              36.4             0.869  -3.5 %      0.961        3.15
ff_hot_lv     0              27.8             0.855  -5.0 %      0.944        2.54
ff_hot_lv_rc  0              30.1             0.856  -4.9 %      0.933        4.25
ss_hot_rc     0              37.9             0.898  -0.3 %      0.952        2.96
ss_cold_rc    0              34.7             0.940  +4.5 %      0.979        2.33
ff_cold_rc    0              23.5             0.933  +3.6 %      0.981        4.93
============  =============  ===============  =====  ==========  ===========  ============

Clock chain (``rx_clock_chain.sp``, schematic, without mismatch, one run a corner, recorded with commit 683c727). These runs have the faster duty loop and the slicers that start with ``q`` low. The settling time is 0.3 points about the mean of the last 8 cycles. Every run found its operating point and kept ``ck`` high with the clock stopped.

============  =============  ==================  =================
Corner        Settling (ns)  Duty from 3 ns (%)  ``ck`` delay (ps)
============  =============  ==================  =================
ss_cold_hv    2.84           49.82 to 50.11      67.97
ss_hot_hv     2.22           49.83 to 50.75      68.77
ff_hot_lv     2.45           50.33 to 50.89      50.08
ff_hot_lv_rc  3.46           50.78 to 51.10      62.97
ss_hot_rc     2.22           50.02 to 50.66      72.23
ss_cold_rc    1.84           47.96 to 48.47      65.04
ff_cold_rc    3.70           50.06 to 50.90      53.57
============  =============  ==================  =================

Every transmitter block works at every crossed corner. The driver's step holds within 0.6 % of tt's once the supply is taken out, against the 3 % of the budget, and the 4 GHz path stays within 0.92 ps of the data launch. The slicer decides right everywhere, with at most 37.9 ps from clock to q against 41.4 ps at ss_hot.

Open items
----------

The receiver's gain stays within 5.0 % of tt's at every crossed corner. Before the divider, the CTLE's input pair left saturation at the outer levels hot and at low supply, because its gates sat at the pads' 0.843 vdd while its drains fell by the load's drop and the swing, and the gain left its 10 % band at four crossed corners with the level ratio down to 0.777 at ff_hot_lv_rc. At ff_hot_lv the logic's level trim then pinned segment 2 at code 0, so the bring-up bench (``hacklet/bringup.py``) trains the logic on the group's trim and settled runs at fast devices, 0.665 V and 105 °C with the resistors 15 % low and high, and the rows ``bringup_ready`` and ``bringup_flags`` hold it to ready with no flag. The bench runs outside signoff too, at ``ff_hot_lv`` or ``ff_hot_lv_rc`` (``make bringup CORNER=ff_hot_lv``).

The duty loop misses its 3 ns at ff_hot_lv_rc and ff_cold_rc, where resistors and capacitors 15 % high slow the clock buffer's own start-up tail while the pump's current is lower. It stands in ``signoff/pending`` as ``crossed_duty_loop_settling``. The chain at the locked corners and at both ends of the supply is a row of the project's configuration (``chain_duty_settling``, ``chain_duty_low`` and ``chain_duty_high``).

The largest feedthrough of the shared-tail switch without mismatch, 7.22 mVpp, was at ff_hot_lv_rc, above the 6.17 mVpp of ff_cold in the same run. The feedthrough bench, which runs 12 mismatch seeds at the locked corners, should check that crossed corner as well.
