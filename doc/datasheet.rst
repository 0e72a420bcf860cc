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

The currents below are each block's supply current at tt from its own testbench in ``benches/blocks/``, with the loads named there.

.. list-table::
   :header-rows: 1

   * - Block
     - In a group
     - Current at tt
     - Testbench
     - Notes
   * - ``tx_driver``
     - 2
     - 6.87 mA through the pads, 0.92 mA at vdd
     - ``tx_driver_levels.sp``
     - Steps 114.3, 114.6 and 114.3 mV at mid-scale trim, level ratio 0.998, 9.9 ps rise (20 to 80 %).
   * - ``tx_mux4``
     - 2
     - 1.51 mA
     - ``tx_mux4_pattern.sp``
     - 400 mV CML swing, 28.4 ps from a q edge to the tK crossing, word latency 542.7 ps.
   * - ``tx_clock_buffer``
     - 1
     - 1.21 mA
     - ``tx_clock_buffer_phase.sp``
     - q duty 50.37 %, c4p/c4n swing 457 mV, 65.8 ps from ck4 to c4p.
   * - ``tx_cm_switch``
     - 2
     - 1.5 mA
     - ``tx_cm_switch_group.sp``
     - CM1 - CM2 is 76.4 mVpp at the pads, with 8.7 ps edges.
   * - ``tx_bias``
     - 1
     - 0.1 mA
     - all transmitter testbenches
     - Two diode-connected bias units and an RC filter.
   * - ``tx_odt``
     - 2
     - none of its own
     - ``tx_driver_levels.sp``
     - 50 ohm from each pad to vdd.

Trim
----

Each segment's 6-bit trim moves its level step as below, from the DC sweep of segment 1 in ``benches/blocks/tx_driver_trim.sp`` without mismatch. The figures are shares of that corner's step at code 32.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step at code 32
     - Range down / up
     - LSB
   * - tt
     - 111.8 mV
     - -14.5 / +13.3 %
     - 0.415 to 0.464 %
   * - ss_hot
     - 78.5 mV
     - -10.6 / +8.6 %
     - 0.255 to 0.361 %
   * - ss_cold
     - 118.9 mV
     - -13.1 / +11.4 %
     - 0.346 to 0.432 %
   * - ff_cold
     - 99.6 mV
     - -14.9 / +14.4 %
     - 0.462 to 0.467 %

Channel
-------

The channel of each pair is a coupled RLGC ladder of 60 sections of 1 mm: 10 mm of package and 50 mm of board, with skin and dielectric loss, written by ``hacklet/channel.py``. Its differential loss is 4.00 dB at 4 GHz and its common-mode loss 3.56 dB. The odd-mode impedance is 50.2 to 50.5 ohm, and the even mode is 26 ps slower than the odd mode at 1 GHz. The ladder agrees with the analytic mixed-mode lines from scikit-rf within 0.21 dB (SDD21) and 0.24 dB (SCC21) up to 12 GHz. No compliance with any standard is claimed.

.. image:: plots/channel_loss.png

Not yet given
-------------

Energy per bit block by block from the lane, trim ranges with mismatch and area are not given yet. They stand in ``signoff/pending``.
