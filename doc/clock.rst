Clock bench
===========

The clock bench (``python -m hacklet.clock``, ``make clock``) runs the forwarded clock of one group from the transmitter's current switches through the two channel ladders to the slicer clock pins, with threshold mismatch on every transistor, and reports the duty cycle of ``ck`` and ``ckb``. Signoff runs it as the bench ``clock`` at every corner, with the cells it lists taken from ``$SIGNOFF_NETLIST``, and holds its figures to the rows ``clock_duty_low`` and ``clock_duty_high``.

The deck
--------

The deck is the lane without its two muxes. ``tx_clock_buffer`` drives both ``tx_cm_switch`` blocks as in ``tx_group``, each pair's ``tx_driver`` and ``tx_odt`` carry the pads' common modes, and the receiver is ``rx_group`` unchanged, with its terminations, bias, data paths, clock buffer, converter and twelve slicers. The muxes hold no part of the clock path and carry 40 % of the group's devices, so each driver's thermometer inputs come from DC sources through 100 ohm, at CML levels of vdd and vdd - 0.4 V as in the driver bench. Gate loads of the muxes' fin counts stand in for them on ``q0`` to ``q3`` and on ``nbias``. Every bench clock has its real edges, and the slicer thresholds are DC at vdd / 2.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Trim codes
     - Pair a at 24 and pair b at 40 on all three segments, 8 % of the segment current apart
   * - Held symbols
     - Pair a at level 3 and pair b at level 0, where each pair's legs sit furthest apart
   * - Mismatch
     - ``delvtrand`` on each of the 996 transistors, sigma = 30 mV / sqrt(nfin), seeds 1 to 12
   * - Run
     - 4.4 ns from an operating point, 3 ps largest step
   * - Measured
     - Every whole cycle of ``ck`` and ``ckb``, rise to rise, that starts at or after the later of 3 ns and that clock's own settling time (at least 4 a clock)

Each block instance draws its offsets from the seed and its own path in the deck, and the instance names follow ``tx_group`` and ``tx_pair``, so a block has the same offsets here as in the whole lane with ``--whole-lane``. The operating point is found as in the lane (``lane.run_deck``): gmin stepping from the bias loops' node sets, then the later ways, and a transient whose step collapses at 3 ps runs again at 2 ps. Each such deck is counted in ``deck_fallbacks``.

After the twelve seeds, the seed whose extreme lies further from 50 % runs again with ``wire_tx = 2``, which doubles the wire loads of ``tx_driver`` and ``tx_cm_switch`` alone.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``duty_min_pct``, ``duty_max_pct``
     - Lowest and highest duty over all seeds and both clocks. The line above them names the seed and clock of each.
   * - ``duty_min_wire2_pct``, ``duty_max_wire2_pct``
     - The same for the worse seed with ``wire_tx = 2``.
   * - ``wire_duty_shift_pct``
     - The larger move of that seed's lowest and highest duty, signed, wire 2 less wire 1.
   * - ``settling_ns``
     - The slowest seed's settling time, over both clocks. The line above it names the seed and clock. A clock has settled at the rising edge of the first whole cycle after which no cycle's duty lies more than 0.3 points from the mean of its last 4 cycles.
   * - ``deck_fallbacks``
     - Decks that needed a later operating-point way or a finer step. At ff_cold every deck starts at 2 ps.
   * - ``cpu_seconds``
     - CPU time of the bench and every simulator it ran.

A line a seed gives the range of each clock's duty over its measured cycles. ``--seeds 3,7`` runs some seeds alone while you design, and ``--whole-lane`` runs the lane with its muxes and held data for comparison.

Results
-------

These figures are from the schematic, run outside CI with ``python -m hacklet.clock`` on the circuits of the commit that made the converter's pump loads six high.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``duty_min_pct``
     - ``duty_max_pct``
     - ``wire_duty_shift_pct``
     - ``deck_fallbacks``
     - CPU seconds
   * - tt
     - 48.96 (seed 2, ``ck``)
     - 51.96 (seed 3, ``ckb``)
     - -0.001
     - 0
     - 1585
   * - ss_hot
     - 48.09 (seed 4, ``ckb``)
     - 52.52 (seed 12, ``ck``)
     - 0.000
     - 0
     - 1311
   * - ss_cold
     - 47.94 (seed 2, ``ck``)
     - 52.14 (seed 11, ``ckb``)
     - -0.001
     - 0
     - 1347

In the CI of commit 7cce490, after the converter's idle pulls were halved to 150 kohm, the bench gave 49.07 to 52.09 % at tt, 47.80 to 52.90 % at ss_hot, 48.01 to 52.08 % at ss_cold and 48.90 to 52.23 % at ff_cold, a wire shift of at most 0.001 points, and took 1910, 1604, 1689 and 3414 CPU seconds. At ff_cold all 13 decks ran again at 2 ps.

The bench takes about 90 to 130 CPU seconds a deck at tt, ss_hot and ss_cold, so a corner costs over twice the 10 CPU minutes that the plan gives a bench. The whole lane with held data took 265 CPU seconds a deck at tt. At ff_cold, which was run for seeds 1 and 4 alone (49.29 to 50.99 %), the transient loses its 3 ps step and runs again at 2 ps, which takes a deck to 230 to 260 CPU seconds.

The duty loop of the commit above was still moving in the measured window, and at ss_cold it rang. Seed 3 at tt, run on to 10 ns, settled by 6 ns at 51.37 % on ``ck``, and seed 2 at ss_cold reached 47.94 % between 4.1 and 4.7 ns and settled by 7 ns. The loop's integrating capacitors now go to the pump's common-mode sense node, which ends the ringing, and its trim branches are wider. With 12 seeds (schematic, outside CI, run as three processes of four seeds) the bench then gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``duty_min_pct``
     - ``duty_max_pct``
     - ``settling_ns``
     - ``deck_fallbacks``
     - CPU seconds
   * - tt
     - 48.94 (seed 2, ``ck``)
     - 51.69 (seed 12, ``ck``)
     - 3.198 (seed 1, ``ck``)
     - 0
     - 1074
   * - ss_hot
     - 47.74 (seed 4, ``ckb``)
     - 52.23 (seed 3, ``ck``)
     - 2.362
     - 0
     - 1103
   * - ss_cold
     - 47.29 (seed 8, ``ck``)
     - 51.37 (seed 3, ``ck``)
     - 2.982 (seed 4, ``ck``)
     - 0
     - 1278
   * - ff_cold
     - 49.02 (seed 7, ``ck``)
     - 51.84 (seed 3, ``ckb``)
     - 3.291 (seed 9, ``ckb``)
     - 0
     - 1168

The ff_cold row is from one run of ``python -m hacklet.clock`` with three workers and every deck at 2 ps, and the ss_cold row ran without its wire rerun. The slowest seed settles after 3 ns at tt and ff_cold, which ``clock_settling`` holds and ``signoff/pending`` lists, because the loop follows the clock buffer's own start-up tail (``doc/failures.rst``). Doubling the transmitter's wire loads moves the duty by less than 0.001 points, because the receiver's AC coupling takes out the common modes' DC and their 0.15 fF wire loads are small against the pads.
