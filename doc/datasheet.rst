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

The lane runs at these four corners alone. The bring-up bench also trains the logic on the group's trim and settled runs at fast devices, 0.665 V and 105 °C, with the resistors 15 % low and 15 % high, where the receiver's compression once pinned the level trim (``doc/failures.rst``). Both runs end ready with no flag, with segment 2 at code 22 and 20 and the settled steps at the slicer 0.949 and 0.939 of the middle one at mid-scale (bring-up bench on the tree of 429ba30, schematic, outside CI).

Lane at every corner
--------------------

The lane bench runs the model's transistor runs, trains the logic on the model in Icarus, and then runs both pairs with Gray-coded PRBS7 through the channel into the bench DRAM receiver at the trim, threshold and phase codes that the training found, with ``tx_clock_phase`` in the group's clock path. ``doc/lane.rst`` describes how it measures. The figures below are from ``signoff run`` in CI on a clean clone of commit 4e81976 on 2026-12-24, schematic, one run of 508 bits a corner. The machine was about 1.35 times slower that day than in the CI of 8d842a1 (README, CPU time).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Bit errors, both pairs, Gray-coded PRBS7
     - 0 of 508
     - 0 of 508
     - 0 of 508
     - 0 of 508

   * - Trained trim codes, pairs a and b
     - 32, 29, 32
     - 32, 21, 32
     - 32, 31, 32 and 32, 30, 32
     - 32, 29, 32

   * - Worst of six eyes at the sampling instants
     - 56.80 mV
     - 62.40 mV
     - 56.97 mV
     - 60.35 mV

   * - Model's worst eye over the same symbols
     - 61.64 mV
     - 64.69 mV
     - 60.19 mV
     - 71.35 mV

   * - Step ratio of the mean sampled levels at the slicer input, worse pair
     - 0.965
     - 0.952
     - 0.968
     - 0.962

   * - Step ratio in the middle of each symbol at the pads, worse pair
     - 0.969
     - 0.927
     - 0.977
     - 0.966

   * - Span of sampling offsets with all six eyes open, pair a
     - -45.3 to 53.7 ps
     - -42.4 to 54.0 ps
     - -47.9 to 46.7 ps
     - -46.8 to 55.0 ps

   * - Model's span against the lane's, worse pair, centre and width
     - 0.41 ps, 2.7 %
     - 2.96 ps, 4.8 %
     - 0.98 ps, 0.5 %
     - 1.55 ps, 1.0 %

   * - Sampling-clock duty at the slicer pins, per cycle
     - 48.90 to 51.61 %
     - 48.18 to 50.95 %
     - 48.12 to 50.19 %
     - 49.04 to 51.71 %

   * - Transmitter energy of the group, at 32 Gb/s
     - 0.643 pJ/bit
     - 0.617 pJ/bit
     - 0.501 pJ/bit
     - 0.853 pJ/bit

   * - CPU time of the bench (CI of 1df5475)
     - 1004 s
     - 1000 s
     - 1023 s
     - 1290 s

The bit errors, eyes, duty, energy and the model's eye and span meet their rows at every corner. The CI of 1df5475 gave every figure of this table again, and the lane's CPU within ``lane_cpu`` at every corner, since the settled run starts its levels 1 to 3 from a staircase; in the CI of 4e81976 the lane had missed it at ff_cold by 6 s. Training trims the settled steps of the group. The receiver compresses the outer levels most at ss_hot, where training cuts segment 2 to code 21 and the pads carry enough of the compression that their step ratio stands in ``signoff/pending``. The energy counts the current of the transmitter's ground return: both drivers with the current they pull through the far-end terminations, both muxes, the clock buffer, the interpolator, both common-mode switches and the bias, with its 100 uA reference. At tt it is 34 % of the 1.9 pJ/bit limit.

The eyes below are the slicer input at tt and at ss_hot, the worst corner, from the lane runs in the CI of commit 4326349, folded on the 127 sampling edges after the settling time. They show the lane at the fixed timing, before the group carried ``tx_clock_phase``, when the eye centre sat 29.4 ps after the sampling edge at tt (model bench, CI of 7cce490).

.. image:: plots/eye_tt.png

.. image:: plots/eye_ss_hot.png

Energy by block
---------------

In the lane bench's PRBS deck each transmitter block returns its current to the group's ground through a 0 V source of its own, which the bench puts into copies of ``tx_group`` and ``tx_pair`` for that deck alone. The bench reads these currents and averages each over the same whole clock periods after the 3 ns settling time as the transmitter's ground return, which gives the total above. The drivers' figure contains the current that they pull through the terminations at both ends of the channel, and the bias figure contains its 100 µA reference. The bench fails, with no energy figure, if a block's current is missing or if the blocks add up to the ground return with a gap of more than 0.1 %.

The figures are from the lane bench at every corner, as ``signoff run`` ran it in the CI of commit 4e81976, schematic, at the trained codes and phase, over 508 bits a corner. At every corner the blocks add up to the ground return within 0.1 %.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``tx_driver``, both, with the terminations' current
     - 0.4095 pJ/bit
     - 0.4049 pJ/bit
     - 0.3206 pJ/bit
     - 0.5406 pJ/bit
   * - ``tx_mux4``, both, CML and CMOS
     - 0.0674 pJ/bit
     - 0.0658 pJ/bit
     - 0.0534 pJ/bit
     - 0.0886 pJ/bit
   * - ``tx_clock_buffer``
     - 0.0212 pJ/bit
     - 0.0194 pJ/bit
     - 0.0160 pJ/bit
     - 0.0283 pJ/bit
   * - ``tx_clock_phase``
     - 0.0596 pJ/bit
     - 0.0549 pJ/bit
     - 0.0447 pJ/bit
     - 0.0813 pJ/bit
   * - ``tx_cm_switch``, both
     - 0.0670 pJ/bit
     - 0.0529 pJ/bit
     - 0.0518 pJ/bit
     - 0.0917 pJ/bit
   * - ``tx_bias``, with its reference
     - 0.0181 pJ/bit
     - 0.0187 pJ/bit
     - 0.0148 pJ/bit
     - 0.0224 pJ/bit
   * - Transmitter, ground return
     - 0.643 pJ/bit
     - 0.617 pJ/bit
     - 0.501 pJ/bit
     - 0.853 pJ/bit

Against the energy budget of the architecture plan, the drivers take 0.41 pJ/bit where the plan gives 0.37 to the segments and predrivers together, because each predriver draws 2.53 mA instead of the planned 1.5 mA. The muxes and the clock buffer take 0.067 and 0.021 pJ/bit against 0.15 and 0.13, the switches and the bias are close to their 0.07 and 0.01, and ``tx_clock_phase`` takes 0.060 pJ/bit against 0.04, so the total is 0.643 pJ/bit against the budget's 0.77.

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
     - ``tx_clock_buffer_phase.sp``, ``tx_cm_switch_group.sp``
     - CM1 - CM2 is 80.5 mVpp at the pads at tt, 61.3 at ss_hot, 69.4 at ss_cold and 95.5 at ff_cold. Each leg has a tail of its own, so held data no longer splits the clock's current: the group's feedthrough without mismatch is 4.06 mVpp at tt and 3.90 at ss_hot.
   * - ``tx_odt``
     - 2
     - ``tx_driver_levels.sp``
     - 50 ohm from each pad to vdd.

Write-timing interpolator
-------------------------

``tx_clock_phase`` moves the group's forwarded 4 GHz clock over one whole clock period in 128 steps, so that the logic can put both clock edges at the centre of the data eyes. It is a CML phase interpolator. Its in-phase clock is ``q0`` xor ``q1``, made by a CML xor after half-size copies of the clock buffer's pulse and slot gates, and then a copy of the clock buffer's predriver. Its quadrature clock is the clock buffer's ``c4p`` and ``c4n``, a quarter period later. Both paths pass the same kinds of stage from the bench clocks on, so the quadrants span 61.3 to 63.7 ps at every corner against the ideal 62.5 ps. Two select stages take the quadrant's first phase and the next, each one of +i, +q, -i and -q, and round their edges toward a sine with load capacitors and a second RC pole. The five low code bits steer 32 units of tail current from the first phase to the next in a weak-inversion mixer, whose gain follows its current. Two limiters and an output stage like the clock buffer's predriver drive both ``tx_cm_switch`` blocks. ``doc/phase.rst`` describes how the law is measured.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground
   * - ``q0``, ``q1``
     - in
     - the clock buffer's 2 GHz quadrature CMOS clocks, which also drive both muxes. The interpolator adds 23 fins of gate to each, beside the muxes' 88.
   * - ``c4p``, ``c4n``
     - in
     - the clock buffer's 4 GHz CML clock, a quarter period after ``q0`` xor ``q1``
   * - ``nbias``
     - in
     - the tail bias line of ``tx_bias``, for the select stages and the mixer's 32 units of 12.5 µA at tt
   * - ``phase0`` to ``phase6``
     - in
     - the phase code, static CMOS levels from the logic, ``phase0`` the least significant bit. ``phase6`` and ``phase5`` pick the quadrant, and the delay rises with the code, wrapping from 127 to 0.
   * - ``d4p``, ``d4n``
     - out
     - the phased 4 GHz CML clock for both current switches (224 fins of gate on each output)

The figures below are from the phase bench, ``python -m hacklet.phase`` at each corner, on the circuits of commit ae2b0ed, schematic, outside signoff. The delays are from the ck4 rise of the bench clocks, over all 128 codes and both edges of ``d4p - d4n``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Largest step, worse edge, 127 to 0 included
     - 2.10 ps (0.0168 UI)
     - 2.17 ps (0.0174 UI)
     - 2.23 ps (0.0178 UI)
     - 2.23 ps (0.0178 UI)
     - 0.02 UI
   * - Smallest step
     - 1.81 ps
     - 1.79 ps
     - 1.75 ps
     - 1.48 ps
     -
   * - Reversals
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Range, sum of the 128 steps
     - 2.000 UI
     - 2.000 UI
     - 2.000 UI
     - 2.000 UI
     -
   * - Delay at code 0, rising and falling edge
     - 93.30, 218.30 ps
     - 98.43, 223.43 ps
     - 110.73, 235.68 ps
     - 71.16, 196.16 ps
     -
   * - Supply current
     - 2.73 mA
     - 2.64 mA
     - 2.15 mA
     - 3.54 mA
     -
   * - Energy at 32 Gb/s
     - 0.060 pJ/bit
     - 0.055 pJ/bit
     - 0.045 pJ/bit
     - 0.081 pJ/bit
     -
   * - Deck fallbacks
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time of the bench
     - 239 s
     - 244 s
     - 239 s
     - 273 s
     - 300 s at tt

With the in-phase complements taken from ``q2`` and ``q3`` (commit 95436de), the phase bench in the CI of commit 529a037 gave a largest step of 0.0171, 0.0173, 0.0176 and 0.0179 UI at tt, ss_hot, ss_cold and ff_cold, no reversal, and a supply current of 2.72, 2.64, 2.15 and 3.54 mA, so the largest steps differ from the table's by 0.04 ps at most. The largest step lies inside a quadrant at tt, ss_hot and ss_cold, and at a quadrant boundary at ff_cold, where they reach 2.23 ps beside steps of 1.5 to 1.6 ps. At code 0 the two halves of a 2 GHz cycle differ by 0.01 ps at tt (phase bench, commit 0a54b1a, outside CI), because the in-phase clock's complements are ``q2`` and ``q3``, so every zero crossing of the xor's inputs takes one rising and one falling edge. With local inverters of ``q0`` and ``q1`` they differed by 0.17 ps at tt and 0.78 ps at ss_cold. The block bench (``tx_clock_phase_law.sp``) gives the same delays at its codes and a swing at ``d4`` of 718 mVpp at tt and 492 mVpp at ss_hot, where the clock buffer's ``c4`` swung 510 mVpp into the switches. The interpolator draws 2.73 mA at tt against the 2.0 mA (0.04 pJ/bit) of the architecture plan's energy budget, see ``doc/failures.rst``. Its 3354 fins take 4.89 µm² of active area, and it has 668 fF of ideal capacitors. ``tx_group`` holds it between the clock buffer and the current switches, and the group's energy above counts it.

The trained phase codes of the CI of commit be401eb are given below. The logic trains them on the model, whose phase law comes from the phase bench's deck at nine codes, and the lane's PRBS run then samples at the logic's code. The clock path carries the interpolator's own delay, so the codes are counted from its code 0, where the eye centre sits 15.6 ps before the sampling instant at tt.

.. list-table::
   :header-rows: 1

   * - Phase code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trained by the logic on the model, group 0 (lane)
     - 121
     - 112
     - 104
     - 7
   * - Set by the model as training does (model bench)
     - 120
     - 112
     - 104
     - 7

Trim
----

Each segment has a fixed part of 0.84 I and a 6-bit trim with an LSB of 0.5 % of I, its top two bits three unary cells. Without mismatch (``tx_driver_trim.sp``) the range is -16.2 / +15.6 % of the mid-scale step at tt, -14.9 / +13.6 % at ss_hot, -16.4 / +15.7 % at ss_cold and -16.0 / +15.5 % at ff_cold.

With 16 mismatch seeds (driver bench, ``python -m hacklet.driver``, in the CI of commit e95e5e8, schematic) the worst seed's largest step and smallest range are below.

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

Each segment's own figures are below, from the driver bench with seeds 1 to 16 at every corner, as ``signoff run`` ran it in the CI of commit e95e5e8, schematic. The range runs from the narrowest seed's move down to code 0 to its move up to code 63, each from that seed's own mid-scale step and in % of the nominal mid-scale step (115.13 mV at tt). Segment 1 is the worst at every corner and gives the figures of the table above, which the run repeated, level ratio included. The bench took 198, 186, 205 and 214 CPU seconds at tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Segment 1, largest step
     - 0.760 %
     - 0.569 %
     - 0.777 %
     - 0.795 %
   * - Segment 1, range
     - -15.12 to +14.32 %
     - -14.31 to +12.93 %
     - -15.24 to +14.39 %
     - -14.96 to +14.22 %
   * - Segment 2, largest step
     - 0.709 %
     - 0.551 %
     - 0.734 %
     - 0.729 %
   * - Segment 2, range
     - -15.08 to +14.49 %
     - -14.28 to +13.12 %
     - -15.18 to +14.56 %
     - -14.92 to +14.40 %
   * - Segment 3, largest step
     - 0.693 %
     - 0.542 %
     - 0.715 %
     - 0.717 %
   * - Segment 3, range
     - -14.88 to +14.43 %
     - -14.20 to +13.02 %
     - -14.97 to +14.51 %
     - -14.73 to +14.31 %

Receiver (bench DRAM model)
---------------------------

The gain, step, peaking, swing and path-delay rows are from one run of each testbench at each corner on the circuits of commit 429ba30, schematic, without mismatch (``python -m hacklet.block``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain, pad to slicer (``rx_data_gain.sp``)
     - 0.900
     - 0.898
     - 0.930
     - 0.903
   * - Gain against tt
     -
     - -0.2 %
     - +3.3 %
     - +0.3 %
   * - Smallest over largest level step at the slicer input, same runs
     - 0.982
     - 0.939
     - 0.989
     - 0.985
   * - Peaking at 4 GHz, same runs
     - 3.72 dB
     - 2.64 dB
     - 4.23 dB
     - 3.07 dB
   * - Clock swing at the buffer's output, single-ended (``rx_path_delay.sp``)
     - 0.451 V
     - 0.385 V
     - 0.452 V
     - 0.485 V
   * - Clock minus data path delay (``rx_path_delay.sp``)
     - 11.6 ps
     - 4.8 ps
     - 9.7 ps
     - 13.7 ps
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

The CTLE takes its gates from a divider to 0.8 of the pad voltage, because the pads' common mode (0.843 vdd) left its input pair in triode at the outer levels hot and at low supply. The path still compresses the outer level steps at DC at ss_hot (the step row above), mostly in ``rx_delay_match``, whose input common mode is the CTLE's output. Training equalises the steps at the slicers, so the pads carry this compression, and the lane's step ratio at the pads at ss_hot stands in ``signoff/pending``. The attempts at a more linear path are in ``doc/failures.rst``.

The data stages' tails take their current from a master of their own in ``rx_bias``, which with the CTLE's divider holds the gain within 3.3 % of tt's at the locked corners and within 5.0 % at the crossed ones (circuits of 429ba30, schematic, ``doc/corners.rst``). The clock stages stay on the swing-referenced loop, so their swing and duty are as before. Without mismatch, the clock chain (``rx_clock_chain.sp``) settles within 1.98 to 2.96 ns at every corner and both ends of the supply, the rows ``chain_duty_settling``, ``chain_duty_low`` and ``chain_duty_high`` of the same CI.

Channel
-------

The channel of each pair is a coupled RLGC ladder of 60 sections of 1 mm: 10 mm of package and 50 mm of board, with skin and dielectric loss, written by ``hacklet/channel.py``. Its differential loss is 4.00 dB at 4 GHz and its common-mode loss 3.56 dB. The odd-mode impedance is 50.2 to 50.5 ohm, and the even mode is 26 ps slower than the odd mode at 1 GHz. The ladder agrees with the analytic mixed-mode lines from scikit-rf within 0.21 dB (SDD21) and 0.24 dB (SCC21) up to 12 GHz. No compliance with any standard is claimed.

.. image:: plots/channel_loss.png

Mismatch benches
----------------

Two benches run the group with a threshold offset on every transistor, drawn for 12 fixed seeds with sigma = 30 mV / sqrt(nfin). The feedthrough bench holds both pairs at each of the four levels at mid-scale trim with every clock running, and gives the peak-to-peak differential voltage at the pads of the worse pair, at the worst level and seed. Each pad is loaded with 50 ohm to vdd and 150 fF, without the channel. The clock bench (``doc/clock.rst``) runs the forwarded clock from the current switches through the channel to the slicer pins, with the pairs' trim codes at 24 and 40, and gives the lowest and highest duty of ``ck`` and ``ckb`` over every cycle from 3 ns on. The clock bench reads each clock from the later of 3 ns and its own settling time. The figures are from ``signoff run`` in CI on a clean clone of commit 4e81976, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Clock feedthrough, worse pair, worst level and seed
     - 4.51 mVpp
     - 2.91 mVpp
     - 3.61 mVpp
     - 6.13 mVpp
     - 10 mVpp
   * - Sampling-clock duty, lowest and highest over 12 seeds
     - 48.12 to 52.49 %
     - 47.54 to 52.62 %
     - 46.84 to 51.52 %
     - 48.00 to 52.53 %
     - 47 to 53 %
   * - Slowest seed's duty settling
     - 3.279 ns
     - 3.079 ns
     - 3.263 ns
     - 3.283 ns
     - 3 ns
   * - Interpolator's output duty furthest from 50 %, over 12 seeds (``phase_duty_worst_pct``, CI of 1df5475)
     - 42.46 %
     - 39.58 %
     - 38.47 %
     - 45.52 %
     - no row
   * - CPU time of the feedthrough and clock benches (CI of 1df5475)
     - 1391 s, 1119 s
     - 1275 s, 1039 s
     - 1568 s, 1275 s
     - 1823 s, 1551 s
     - 1400 s, 1300 s at tt

Every deck of both benches found its operating point on the first way and kept its step, with every deck at ff_cold started at 2 ps, except seed 2 of the feedthrough bench at ss_cold, which needed its second way (``feedthrough_deck_fallbacks``). The settling misses its 3 ns at every corner and the lowest duty its 47 % at ss_cold, and both stand in ``signoff/pending``, see ``doc/failures.rst``. The feedthrough figures are those of the CIs of be401eb to 8d842a1 too, since the bench holds no receiver block. The CI of 1df5475 gave every figure of this table again. The interpolator's output duty is furthest from 50 % at seed 1, whose code 0 passes the in-phase clock, and the receiver's duty loop takes most of it out.

Doubled wire loads
------------------

Nothing analog is drawn, so the layout step of this design is a rerun with every local wire load of ``tx_driver`` and ``tx_cm_switch`` doubled (``wire_tx = 2``, every other block at 1). Each bench that makes a margin reruns its own case and prints the shift, wire 2 less wire 1. The figures are from the same CI run, of commit 683c727.

.. list-table::
   :header-rows: 1

   * - Shift
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, source
   * - Wire term, the largest move of an eye centre against its sampling instant
     - 0.031 ps
     - 0.043 ps
     - 0.043 ps
     - 0.019 ps
     - model bench, from its wire runs on the schematic
   * - Worst eye (``wire_eye_min_shift_mv``)
     - +0.069 mV
     - +0.014 mV
     - +0.021 mV
     - -0.091 mV
     - model bench
   * - Timing margin (``wire_timing_margin_shift_ui``)
     - -0.0003 UI
     - -0.0003 UI
     - -0.0003 UI
     - -0.0001 UI
     - model bench
   * - Level ratio at the trained codes (``wire_level_ratio_shift``)
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - driver bench, schematic, DC
   * - Mid-scale level step (``wire_nominal_step_shift_mv``)
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
     - 0.0000 mV
     - driver bench, schematic, DC
   * - Feedthrough, worst seed (``wire_feedthrough_shift_mvpp``)
     - +0.048 mVpp
     - +0.014 mVpp
     - +0.041 mVpp
     - +0.046 mVpp
     - feedthrough bench, schematic
   * - Duty, worse seed (``wire_duty_shift_pct``)
     - -0.000
     - -0.000
     - +0.001
     - 0.000
     - clock bench, schematic

The trained codes come from the settled steps, which are DC sweeps on which a capacitance has no effect, so they do not move, as the driver bench's DC reruns show for the levels. The model replaces the timing budget's allowance of 2 ps for doubled wire loads with the measured term, which is below 0.05 ps at every corner because 0.15 fF a net is small against the 150 fF pads.

Area
----

The area of each analog block is estimated before layout as its fin count times the fin pitch and the contacted gate pitch. The pitches are 27 nm and 54 nm, rules FIN.S.1 and GATE.S.1 of the ASAP7 PDK Design Rule Manual (sections 3.3 and 3.4), and the fin pitch agrees with ``fpitch`` in the kit's model cards. A transistor counts nfin times its multiplicity. The figures are active area only, without diffusion breaks, wells, taps, contacts or routing. Resistors and capacitors are ideal elements in these netlists and are left out, so the terminations show no area and neither do the 3 pF of compensation and filter capacitance in ``tx_bias``. The tables are written by ``make area`` from the cells in ``circuits/``.

.. include:: area_table.rst

The routed logic of the whole interface (``hacklet_top``, four groups) is 42719 standard cells of the asap7 low-threshold library, fill and tap cells left out, with 5233.4 µm² of cell area in a core of 9516.2 µm² (flow bench in the CI of commit 4326349, routed logic).

Logic
-----

The logic runs through the stock OpenROAD flow for asap7 (``doc/flow.rst``). The flow bench in the CI of commit 4326349 gave the figures below, from the routed logic with its extracted parasitics and a 5 % derate, one library corner at a time. It took 9169 CPU seconds with 8 OpenROAD threads beside the spec group's benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow corner
     - 0.0601 ns
     - 0
   * - Worst hold slack, slow corner
     - 0.0442 ns
     - 0
   * - Worst setup slack, fast corner
     - 0.2324 ns
     - 0
   * - Worst hold slack, fast corner
     - 0.0118 ns
     - 0
   * - Detailed-route violations
     - 0
     - 0

.. image:: plots/routed_logic.png

The picture shows the routed layout of a later run of the flow bench with the settings of commit 70d762e (``hacklet.flow --threads 4``, outside CI), whole on the left and in a 4 µm window about its centre on the right.
