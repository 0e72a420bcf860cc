Lane bench
==========

The lane bench (``python -m hacklet.lane``, ``make lane``) runs one group, two pairs and their ghost clock, from the bench clocks and data through the transmitter, two channel ladders and the bench DRAM receiver to the slicer outputs. Signoff runs it as the bench ``lane`` at every corner, with the cells it lists taken from ``$SIGNOFF_NETLIST``.

How it measures
---------------

The bench runs four stages at its corner, and prints each as it starts.

1. The model's transistor runs (``hacklet/pulses.py``): a DC sweep of the driver's trim codes, and a 5.25 ns staircase of levels 3, 2, 1 and 0 on the whole group, which gives each segment's pulse response at the slicer input, the settled levels, the slicer-input common mode and the clock's phase and duty. ``hacklet/model.py`` holds the model's equations.
2. Training: the real RTL (``rtl/``) in Icarus under cocotb, at full width, around the two pairs' models (``hacklet/training.py``). It prints whether the bring-up reached ready and its flags, and the lane fails if it did not.
3. The PRBS run on transistors, with the trim codes and the six threshold codes of each pair that training found (1 mV a code, each slicer its own). It starts with one word of level 3, then both pairs carry Gray-coded PRBS7, the second pair 64 symbols after the first. The run is 18.995 ns long.
4. The model against the transistors: the model's worst eye over the same 127 symbols of each pair, each sampled on the clock edge the lane used, against the lane's.

Before any transient the bench solves the two bias loops (``tx_bias`` and ``rx_bias``) on their own at the corner and gives their node voltages to the group as node sets, because the group's operating point was found from a guess with the amplifiers off only by chance at ff_cold. Every node also carries 10 Gohm to ground (``rshunt``), because the inner nodes of a trim stack whose enable is off float.

From 3 ns on, each rising edge of ``ck`` and ``ckb`` at the slicer clock pins is a sampling instant. The duty loop settles within 3 ns. The three slicers of that edge are read 100 ps later (their clock-to-q is at most 41 ps with 5 mV of overdrive at ss_hot), their thermometer code gives the level, and the first 127 levels of each pair are aligned cyclically with the sent pattern. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bit_errors``, ``bits_checked``
     - Gray bits wrong over 127 symbols on each pair, and the bits compared (508).
   * - ``eye_min_mv``
     - Smallest of the six eyes (three a pair) at the slicer input at the sampling instants: the lowest sample of the upper level less the highest sample of the lower one.
   * - ``eye_centre_offset_ps``, ``eye_centre_mv``
     - Where the worst eye is largest when every sampling instant is moved by the same offset, in 2 ps steps over one UI each way, and that eye. A positive offset means that the eye centre comes after the clock edge.
   * - ``duty_min_pct``, ``duty_max_pct``
     - Duty cycle of every whole cycle of ``ck`` and ``ckb`` at the slicer pins from 3 ns on.
   * - ``energy_pj_bit``
     - vdd times the mean current of the transmitter's ground return, over whole clock periods from 3 ns on, divided by 32 Gb/s. It holds every transmitter current, the driver current through the far-end termination and the bench's 100 uA reference.
   * - ``trim_*``, ``threshold_*_mv``
     - The trim codes and the thresholds that training found, and the lane used (``threshold_a2f_mv`` is the second threshold of pair a's ``ckb`` slicers).
   * - ``model_eye_min_mv``, ``model_eye_error_pct``
     - The model's worst eye over the same symbols, and its distance from ``eye_min_mv`` in % of ``eye_min_mv``.
   * - ``model_timing_margin_ui``
     - The model's timing margin at an estimated 1e-12 at the trained codes and thresholds (1 ps rms jitter and 1 mV rms noise assumed). It is printed only; the ``timing_margin`` row is the model bench's.
   * - ``deck_fallbacks``
     - How many decks of the run (the staircase and the PRBS run) needed a later way of finding the operating point or the 2 ps step. Each of them is named in a ``fell back:`` line above it. The model bench prints the same figure for its staircase.
   * - ``cpu_seconds``
     - CPU time of the bench and of every simulator it ran.

``make lane-old`` runs the first lane's procedure instead: a levels run at mid-scale trim sets the three thresholds of both edges, and the PRBS run settles for 5 ns.

A clean run proves only that those 508 bits were received. ngspice's devices are noiseless in transient, so it says nothing about an error rate.

Bring-up at tt
--------------

The lane was first closed with every block behavioural (``circuits/behavioural/``), and then each block was replaced by its transistor netlist, one at a time, with the lane run again at tt after each swap. The bench itself changed during the sequence (the clock start-up and the PRBS preamble below), so the rows are each run as it was made.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Bit errors of 508
     - Worst eye, mV
     - Note
   * - 0
     - none
     - 0
     - 77.4
     - behavioural lane
   * - 1
     - ``rx_termination``
     - 0
     - 77.4
     -
   * - 2
     - + ``rx_slicer``
     - 0
     - 77.4
     -
   * - 3
     - + ``rx_data_buffer``
     - 0
     - 38.1
     - the CTLE's gain is below 0 dB at DC
   * - 4
     - + ``rx_delay_match``
     - 0
     - 46.4
     -
   * - 5
     - + ``rx_clock_buffer``
     - 100
     - -49.7
     - sampling on the eye's edge, clock path 40 ps slower than the stand-in
   * - 6
     - + ``rx_cml_to_cmos``
     - 33
     - 1.3
     - sampling 27 ps before the eye centre
   * - 7
     - + ``tx_odt``
     - 33
     - 1.3
     -
   * - 8
     - + ``tx_bias`` or ``tx_cm_switch``
     - no run
     -
     - no operating point with the behavioural driver
   * - 9
     - + ``tx_bias``, ``tx_cm_switch``
     - 30
     - 2.1
     -
   * - 10
     - + ``tx_driver``
     - 96
     - -44.1
     -
   * - 11
     - + ``tx_mux4``
     - 98
     - -49.0
     - the real mux moves the data 28 ps later at the pads
   * - 12
     - all twelve
     - 0
     - 41.2
     - sampling 13 ps before the eye centre

Steps 5 to 11 show the receiver's clock path, 40 ps from the CM1 - CM2 crossing to the slicer clock, against a data path of about 6 ps. With the channel's even mode 26 ps behind the odd mode, the slicers sampled near the eye's edge whenever the transmitter side left the clock a little late. The fix and the centring are in the next section.

Centring at tt
--------------

With all twelve blocks on transistors, loads on two inverters of ``rx_cml_to_cmos`` slow the sampling clock by about 16 ps (``doc/failures.rst`` has how that was found). The lane was then run with the ``rx_delay_match`` trim at three values, all else equal:

.. list-table::
   :header-rows: 1

   * - ``delay_trim``
     - Bit errors of 508
     - Worst eye, mV
     - Eye centre against the sampling instant, ps
     - Worst eye at the centre, mV
   * - 1.0
     - 0
     - 61.1
     - -3
     - 63.6
   * - 1.3
     - 0
     - 52.0
     - +11
     - 63.8
   * - 1.6
     - 0
     - 31.5
     - +29
     - 63.6

That sweep was made on the first lane's receiver, for which ``delay_trim = 1`` put the sampling instant 3 ps after the eye centre. Each run took about 1810 CPU seconds, of which the PRBS run is about three quarters. The present receiver, with its swing-referenced bias and the delay match's stages of the clock buffer's kind, uses ``delay_trim = 2.5``. A lower trim narrows the eye, because the trim capacitors shape the pulse as well as delaying it, and the eye centre still sits 9 to 46 ps after the sampling instant over corners (the model bench's ``centring_error_ps``), which ``signoff/pending`` holds under ``timing_margin``.

.. image:: plots/eye_tt.png

Against the first lane's procedure
----------------------------------

The trained procedure was run against the first lane's at tt on the circuits of commit 23d0a97, outside CI, on the schematic, 508 bits a run. ``make lane-old`` holds mid-scale codes, and ``--levels-run --codes`` holds the codes that training found in CI, so the second old-way run differs from the trained run only in the procedure: thresholds from a 6.8 ns levels run, 5 ns of settling and a 21 ns PRBS run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trained (CI, 2 ps step)
     - Old way at the trained codes
     - Old way at mid-scale
     - Trained (3 ps step)
   * - Trim codes, pair a / b
     - 31 26 52 / 33 23 54
     - 31 26 52 / 33 23 54
     - 32 32 32 / 32 32 32
     - 32 26 52 / 33 24 54
   * - Bit errors of 508
     - 0
     - 0
     - 0
     - 0
   * - ``eye_min_mv``
     - 60.8
     - 60.79
     - 57.98
     - 59.23
   * - ``eye_centre_offset_ps``, ``eye_centre_mv``
     - 55, 65.23
     - 55, 65.23
     - -5, 59.97
     - 53, 65.41
   * - ``duty_min_pct`` to ``duty_max_pct``
     - 49.94 to 50.96
     - 50.09 to 50.85
     - 50.12 to 50.83
     - 49.92 to 50.93
   * - ``energy_pj_bit``
     - 0.5929
     - 0.593
     - 0.5862
     - 0.5934
   * - CPU seconds
     - 1759
     - 1410
     - 1380
     - 1142

At equal codes the eye, its centre and the energy agree within 0.01 mV, 0 ps and 0.0001 pJ/bit, so dropping the levels run and cutting the settling to 3 ns moved none of them. The duty range is 0.15 points wider with 3 ns of settling, because the first cycles after 3 ns still carry the last of the duty loop's settling. The CPU times were taken on a shared machine and vary by about a fifth with its load. The CI figure ran beside three other corners.

Note that the levels run, which reads each level 1.5 ns after its step, put pair a's steps at 80.6, 90.7 and 96.2 mV at the trained codes, while the model's staircase, which reads each level six symbols after a one-level step, had trimmed them to within a code of each other. Why the two differ by up to 8 mV in the top step was not found. The eyes at the trained codes are 2.8 mV larger than at mid-scale.

The PRBS and staircase runs use a largest time step of 3 ps. Against 2 ps, a 5 ns slice of the tt PRBS run took about a quarter fewer time points, gave the same decisions and clock edges within 0.6 ps, and moved the slicer input at the sampling instants by 1 to 2 mV rms. The whole trained lane at tt moved its worst eye from 60.8 to 59.23 mV, with two segments one code apart. A run whose time step collapses at 3 ps is run again at 2 ps.

In the CI of commit 289e2c2 the lane took 1033, 1029, 1021 and 1982 CPU seconds at tt, ss_hot, ss_cold and ff_cold, within the 25 minutes a corner that the plan allows except at ff_cold, where the staircase and PRBS runs both lost their 3 ps step and ran again at 2 ps. The spec group took 2072 s and the whole of CI 42 minutes (2517 s), against the 30 minutes that the specification aims at.
