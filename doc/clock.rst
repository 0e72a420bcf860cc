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
     - Every whole cycle of ``ck`` and ``ckb``, rise to rise, that starts at or after 3 ns (at least 4 a clock)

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
   * - ``deck_fallbacks``
     - Decks that needed a later operating-point way or the 2 ps step.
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

The duty loop is still moving in the measured window, and at ss_cold it rings. Seed 3 at tt, run on to 10 ns, settled by 6 ns at 51.37 % on ``ck`` and 51.50 % on ``ckb``, against 50.77 to 51.14 % and 51.71 to 51.96 % from 3 to 4.4 ns. Seed 2 at ss_cold, run on to 10 ns, reached its lowest duty (47.94 % on ``ck``, 47.96 % on ``ckb``) between 4.1 and 4.7 ns and settled by 7 ns at 48.45 % and 48.48 %. Doubling the transmitter's wire loads moves the duty by less than 0.01 points, because the receiver's AC coupling takes out the common modes' DC and their 0.15 fF wire loads are small against the pads.
