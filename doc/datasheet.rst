hacklet datasheet
=================

hacklet sends PAM4 write data at 8 GBd (16 Gb/s) on each differential pair, with the group's 4 GHz half-rate clock on the two pairs' common modes as CM1 - CM2. This sheet gives what has been simulated so far. Every figure comes from the schematic netlists on the ASAP7 predictive models, with 0.15 fF of estimated wire load on every local net and no layout. Each figure names the run that made it. The rows that are not met yet stand in ``signoff/pending``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - nominal
     - nominal
   * - ss_hot
     - ss
     - 0.665 V
     - 105 °C
     - -15 %
     - +15 %
   * - ss_cold
     - ss
     - 0.665 V
     - -40 °C
     - +15 %
     - +15 %
   * - ff_cold
     - ff
     - 0.735 V
     - -40 °C
     - -15 %
     - -15 %

Lane at every corner
--------------------

The lane bench runs both pairs with Gray-coded PRBS7 through the channel into the bench DRAM receiver, with every segment at mid-scale trim. ``doc/lane.rst`` describes how it measures. The figures below are from ``signoff run`` in CI on a clean clone of commit 85d9b1a on 2026-12-20, schematic, one run of 508 bits a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Bit errors
     - 0 of 508
     - 0 of 508
     - 0 of 508
     - 0 of 508
   * - Levels at the slicer input, pair a (mV)
     - -110.9, -39.5, 38.1, 114.7
     - -51.2, -18.6, 17.5, 53.7
     - -157.2, -56.7, 55.1, 162.1
     - -101.3, -36.8, 34.6, 105.9
   * - Reference thresholds, pair a (mV)
     - -75.2, -0.7, 76.4
     - -34.9, -0.6, 35.6
     - -107.0, -0.8, 108.6
     - -69.1, -1.1, 70.3
   * - Worst of six eyes at the sampling instants
     - 61.8 mV
     - 27.0 mV
     - 85.1 mV
     - 51.6 mV
   * - Eye centre against the sampling instant
     - 3 ps before
     - 11 ps before
     - 5 ps after
     - 3 ps before
   * - Sampling-clock duty at the slicer pins
     - 49.64 to 51.80 %
     - 49.18 to 53.13 %
     - 49.19 to 53.07 %
     - 49.95 to 51.06 %
   * - Transmitter energy of the group, at 32 Gb/s
     - 0.50 pJ/bit
     - 0.42 pJ/bit
     - 0.43 pJ/bit
     - 0.56 pJ/bit
   * - CPU time of the bench
     - 2384 s
     - 2236 s
     - 2556 s
     - 2580 s

The eye at ss_hot (limit 40 mV) and the duty at ss_hot and ss_cold (limit 53 %) are not met, and stand in ``signoff/pending``. At ss_hot the levels at the slicer input are half those at tt, because the driver tails lose current and the receiver's gain falls at 105 C. The worst cycles are those of ck, whose mean duty is 51.33 % at tt, 52.54 % at ss_hot and 51.72 % at ss_cold; it varies from cycle to cycle with the data on the forwarded clock, by up to 1.4 % at ss_cold. The converter's idle pulls add 0.7 % to ck at ss_cold (``doc/failures.rst``).

The energy counts the current of the transmitter's ground return: both drivers with the current they pull through the far-end terminations, both muxes, the clock buffer, both common-mode switches and the bias, with its 100 uA reference. The figure is 26 % of the 1.9 pJ/bit limit.

.. image:: plots/eye_tt.png

Transmitter blocks
------------------

The figures below are each block's own testbench in ``benches/blocks/``, schematic, at tt unless a corner is named, with the loads named there.

.. list-table::
   :header-rows: 1

   * - Block
     - In a group
     - Testbench
     - Figures
   * - ``tx_driver``
     - 2
     - ``tx_driver_levels.sp``, ``tx_driver_trim.sp``
     - Step at mid-scale 115.10 mV at tt, 108.88 at ss_hot, 109.23 at ss_cold and 120.81 at ff_cold, within 0.42 % of tt's once the supply is taken out. Level ratio at mid-scale 0.9991. Predriver current 2.53 mA a driver. 7.85 ps rise at the pad.
   * - ``tx_bias``
     - 1
     - ``tx_driver_bias_step.sp``
     - A quarter-scale replica segment into 200 ohm sets nbias so that its drop is one level step. A 100 µA kick of 200 ps moves nbias by 9.5 mV at tt and 11.5 mV at ss_hot.
   * - ``tx_mux4``
     - 2
     - ``tx_mux4_pattern.sp``
     - 334 devices (446 before). 1.51 mA, 400 mV CML swing, 28.7 ps from a q edge to the tK crossing, word latency 542.6 ps.
   * - ``tx_clock_buffer``
     - 1
     - ``tx_clock_buffer_phase.sp``
     - The 4 GHz path copies the data path stage by stage. Its delay against the data's launch at the pads is -0.43, -0.32, +0.27 and -0.77 ps at tt, ss_hot, ss_cold and ff_cold (the old inverter chain: -18.2 to -34.3 ps).
   * - ``tx_cm_switch``
     - 2
     - ``tx_clock_buffer_phase.sp``
     - CM1 - CM2 is 80.5 mVpp at the pads at tt, 61.3 at ss_hot, 69.4 at ss_cold and 95.5 at ff_cold.
   * - ``tx_odt``
     - 2
     - ``tx_driver_levels.sp``
     - 50 ohm from each pad to vdd.

Trim
----

Each segment has a fixed part of 0.84 I and a 6-bit trim with an LSB of 0.5 % of I, its top two bits three unary cells. Without mismatch (``tx_driver_trim.sp``) the range is -16.2 / +15.6 % of the mid-scale step at tt, -14.9 / +13.6 % at ss_hot, -16.4 / +15.7 % at ss_cold and -16.0 / +15.5 % at ff_cold.

With 16 mismatch seeds (driver bench, ``python -m hacklet.driver``, schematic, outside CI, on the circuits of commit 8b5e8cf) the worst seed's largest step and smallest range are below. Each run took 494 to 597 CPU seconds, about 170 of them in the two training calls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Smallest range
     - Level ratio after training
   * - tt
     - 0.760 %
     - 14.32 %
     - 0.9959
   * - ss_hot
     - 0.569 %
     - 12.93 %
     - 0.9955
   * - ss_cold
     - 0.777 %
     - 14.39 %
     - 0.9951
   * - ff_cold
     - 0.795 %
     - 14.22 %
     - 0.9953

Receiver (bench DRAM model)
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, pad to slicer (``rx_data_gain.sp``)
     - 0.819
     - 0.765
     - 0.880
     - 0.884
   * - Gain against tt
     -
     - -6.6 %
     - +7.4 %
     - +7.9 %
   * - Smallest over largest level step at the slicer input, same runs
     - 0.902
     - 0.889
     - 0.965
     - 0.942
   * - Peaking at 4 GHz, same runs
     - 3.09 dB
     - 2.62 dB
     - 3.80 dB
     - 2.32 dB
   * - Clock swing at the buffer's output, single-ended (``rx_path_delay.sp``)
     - 0.452 V
     - 0.386 V
     - 0.452 V
     - 0.485 V
   * - Clock minus data path delay (``rx_path_delay.sp``)
     - 12.3 ps
     - 6.4 ps
     - 11.6 ps
     - 13.9 ps
   * - Duty of ck and ckb after 3 ns, 5 mV input offset stepping in with the clock (``rx_clock_chain.sp``)
     - 50.30 to 50.67 %
     - 50.09 to 50.68 %
     - 49.62 to 49.80 %
     - 50.26 to 50.72 %
   * - Duty loop settling, same runs
     - 2.71 ns
     - 1.97 ns
     - 2.60 ns
     - 2.69 ns

The data stages' tails take their current from a master of their own in ``rx_bias``, which holds the gain within 10 % of tt's at every corner (circuits of a5207b2, schematic). The clock stages stay on the swing-referenced loop, so their swing and duty are as before. The duty loop settles within the 3 ns that the plan allows at every corner (circuits of 3aa2175, schematic).

Channel
-------

The channel of each pair is a coupled RLGC ladder of 60 sections of 1 mm: 10 mm of package and 50 mm of board, with skin and dielectric loss, written by ``hacklet/channel.py``. Its differential loss is 4.00 dB at 4 GHz and its common-mode loss 3.56 dB. The odd-mode impedance is 50.2 to 50.5 ohm, and the even mode is 26 ps slower than the odd mode at 1 GHz. The ladder agrees with the analytic mixed-mode lines from scikit-rf within 0.21 dB (SDD21) and 0.24 dB (SCC21) up to 12 GHz. No compliance with any standard is claimed.

.. image:: plots/channel_loss.png

Not yet given
-------------

Energy per bit block by block from the lane and area are not given yet. They stand in ``signoff/pending``.
