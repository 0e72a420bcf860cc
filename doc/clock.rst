Clock bench
===========

The clock bench runs the forwarded clock of one group from the transmitter's current switches through the two channel ladders to the slicer clock pins, with a threshold offset on every transistor, and reports the duty cycle of ``ck`` and ``ckb``. Signoff runs it as the bench ``clock`` at every corner, with its cells taken from ``$SIGNOFF_NETLIST``. The rows ``clock_duty_low``, ``clock_duty_high``, ``clock_settling`` and ``clock_deck_fallbacks`` hold its figures.

The deck
--------

The deck is the lane without its two muxes. ``tx_clock_buffer`` drives both ``tx_cm_switch`` blocks as in ``tx_group``, each pair's ``tx_driver`` and ``tx_odt`` carry the pads' common modes, and the receiver is ``rx_group`` unchanged, with its terminations, bias, data paths, clock buffer, converter and twelve slicers. The muxes hold no part of the clock path and carry 40 % of the group's devices, so each driver's thermometer inputs come from DC sources through 100 ohm at CML levels of vdd and vdd - 0.4 V. Gate loads of the muxes' fin counts stand in for them on ``q0`` to ``q3`` and on ``nbias``. Every bench clock has its real edges, and the slicer thresholds are DC at vdd / 2.

================  ==========================================================================================
Setting           Value
================  ==========================================================================================
Trim codes        Pair a at 24 and pair b at 40 on all three segments, 8 % of the segment current apart
Held symbols      Pair a at level 3 and pair b at level 0, where each pair's legs sit furthest apart
Mismatch          ``delvtrand`` on each of the 996 transistors, sigma = 30 mV / sqrt(nfin), seeds 1 to 12
Run               4.4 ns from an operating point, 3 ps largest step (2 ps from the start at ff_cold)
Measured          Every whole cycle of ``ck`` and ``ckb``, rise to rise, from the later of 3 ns and that
                  clock's own settling time, and at least 4 cycles a clock
================  ==========================================================================================

Each block instance draws its offsets from the seed and its own path in the deck. The instance names follow ``tx_group`` and ``tx_pair``, so a block has the same offsets here as in the whole lane that ``--whole-lane`` runs. The operating point is found as in the lane, and a deck that needs a later way or a finer step is counted in ``deck_fallbacks``. After the twelve seeds, the seed whose extreme lies further from 50 % runs again with ``wire_tx = 2``, which doubles the wire loads of ``tx_driver`` and ``tx_cm_switch`` alone.

The duty loop
-------------

``rx_cml_to_cmos`` corrects the duty with one differential charge pump for each clock. Each clock and its own complement steer a tail between two loaded sides, and the control moves the trim branches of the third inverter. The trim branches are 16 fins beside a 1-fin fixed pair, so they carry almost all of the drive and the loop can follow the clock buffer's own start-up tail. The 10 fF integrating capacitors go from each pump side to the pump's common-mode sense node ``cmp``, which the sides feed through 5 Mohm sense resistors. This keeps the common-mode loop from lagging the load gates on ``cmp``, which made the duty ring at ss_cold when the capacitors went to vss. With the clock stopped, 150 kohm idle pulls on the second stage hold ``ck`` high and ``ckb`` low.

Running it
----------

You run the bench at one corner with ``make clock`` (``CORNER=ss_cold make clock`` for another corner) or with::

    python -m hacklet.clock --corner ss_cold

The run folder is ``build/clock/CORNER``, with one folder a seed. The seeds run as three parallel workers. ``--seeds 3,7`` runs some seeds alone while you design, and ``--whole-lane`` runs the lane with its muxes and held data instead of the reduced deck.

What it prints
--------------

A line a seed gives the range of each clock's duty over its measured cycles and of the interpolator's output duty, and the bench then prints:

=================================================  ====  ====================================================================
Figure                                             Unit  Meaning
=================================================  ====  ====================================================================
``duty_min_pct``, ``duty_max_pct``                 %     Lowest and highest duty over every seed and both clocks. The line
                                                         above them names the seed and clock of each.
``duty_min_wire2_pct``, ``duty_max_wire2_pct``     %     The same for the worse seed with ``wire_tx = 2``.
``wire_duty_shift_pct``                            %     The larger move of that seed's lowest and highest duty, signed,
                                                         wire 2 less wire 1.
``settling_ns``                                    ns    The slowest seed's settling time over both clocks, with its seed
                                                         and clock named above it. A clock has settled at the rising edge
                                                         of the first whole cycle after which no cycle's duty lies more
                                                         than 0.3 points from the mean of its last 4 cycles.
``period_alternation_ps``                          ps    The largest difference of a clock's even and odd periods, with its
                                                         seed and clock named above it.
``phase_duty_worst_pct``                           %     The duty of ``tx_clock_phase``'s output (d4p over d4n) furthest
                                                         from 50 % over every seed and cycle from 3 ns on, with its seed
                                                         and phase code named above it: the error that the receiver's
                                                         duty loop must take out.
``deck_fallbacks``                                       Decks that needed a later operating-point way or a finer step.
``cpu_seconds``                                    s     CPU time of the bench and every simulator it ran.
=================================================  ====  ====================================================================

Results
-------

The figures below are from ``signoff run`` in the CI of commit 1df5475, schematic, 12 mismatch seeds a corner, with ``tx_clock_phase`` in the clock path and each seed at its own phase code.

=======  =========================  ========================  ========================  =========================  ========================  ==============  ===========
Corner   ``duty_min_pct``           ``duty_max_pct``          ``settling_ns``           ``period_alternation_ps``  ``phase_duty_worst_pct``  Deck fallbacks  CPU seconds
=======  =========================  ========================  ========================  =========================  ========================  ==============  ===========
tt       48.117 (seed 1, ``ckb``)   52.490 (seed 12, ``ck``)  3.279 (seed 3, ``ck``)    6.17 (seed 2, ``ck``)      42.464 (seed 1, code 0)   0               1119
ss_hot   47.538 (seed 4, ``ckb``)   52.616 (seed 3, ``ck``)   3.079 (seed 10, ``ckb``)  8.67 (seed 2, ``ck``)      39.582 (seed 1, code 0)   0               1039
ss_cold  46.843 (seed 10, ``ckb``)  51.516 (seed 12, ``ck``)  3.263 (seed 6, ``ckb``)   8.83 (seed 2, ``ck``)      38.474 (seed 1, code 0)   0               1275
ff_cold  47.997 (seed 1, ``ckb``)   52.527 (seed 12, ``ck``)  3.283 (seed 5, ``ck``)    4.38 (seed 2, ``ck``)      45.522 (seed 1, code 0)   0               1551
Limit    47                         53                        3                                                                              0               1300 budget
=======  =========================  ========================  ========================  =========================  ========================  ==============  ===========

``clock_duty_low`` misses at ss_cold and ``clock_settling`` at every corner, so both stand in ``signoff/pending``. The loop follows the clock buffer's own start-up tail, whose duty at ``ckp - ckn`` is 47.5 % at 2.5 ns and 49.9 % at 8 ns at tt, and the settling time moves in whole clock cycles of 0.25 ns. The attempts at a faster loop are in Design failures, section Duty loop and latch states. The interpolator's own output duty is furthest from 50 % at seed 1, whose code 0 passes the in-phase clock, the xor of ``q0`` and ``q1``: 38.47 % at ss_cold, and the highest is 58.35 % at ss_hot (seed 5, code 43). The receiver's loop takes most of it out, so ``ck`` and ``ckb`` stay within 46.84 to 52.62 %. Doubling the transmitter's wire loads moves the duty by at most 0.001 points, because the receiver's AC coupling takes out the common modes' DC and 0.15 fF of wire is small against the pads.
