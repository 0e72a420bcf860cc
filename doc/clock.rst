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
