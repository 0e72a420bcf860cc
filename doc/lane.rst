Lane bench
==========

The lane bench (``python -m hacklet.lane``, ``make lane``) runs one group, two pairs and their ghost clock, from the bench clocks and data through the transmitter, two channel ladders and the bench DRAM receiver to the slicer outputs. Signoff runs it as the bench ``lane`` at every corner, with the cells it lists taken from ``$SIGNOFF_NETLIST``.

How it measures
---------------

The bench runs four stages at its corner, and prints each as it starts.

1. The model's transistor runs (``hacklet/pulses.py``): a DC sweep of the driver's trim codes, a DC sweep of the whole group through levels 0 to 3 (the settled run), and a 5.25 ns staircase of levels 3, 2, 1 and 0 on the whole group, which gives each segment's pulse response at the slicer input, the slicer-input common mode and the clock's phase and duty, and the two wire runs (see Doubled wire loads). The steps that training trims are the settled run's, scaled to each code by the trim sweep. ``hacklet/model.py`` holds the model's equations.
2. Training: the real RTL (``rtl/``) in Icarus under cocotb, at full width, around the two pairs' models (``hacklet/training.py``). It prints whether the bring-up reached ready and its flags, and the lane fails if it did not.
3. The PRBS run on transistors, with the trim codes and the six threshold codes of each pair that training found (1 mV a code, each slicer its own). It starts with one word of level 3, then both pairs carry Gray-coded PRBS7, the second pair 64 symbols after the first. The run is 18.995 ns long.
4. The model against the transistors: the model's worst eye and timing span over the same 127 symbols of each pair, each sampled on the clock edge the lane used, against the lane's.

The staircase reads each level only six symbols after a one-level step, while the receiver and the channel are still settling, so its steps are kept for the pulse shapes alone. In the settled run every bench clock is held high, which opens all four slots of each mux and leaves its latches transparent, and ``ck4`` and ``ck4b`` are held equal, so each common-mode switch splits its current evenly between the pairs, as it does on average. The sweep solves each level by gmin stepping from the bias loops' node sets, at every corner on the first set of options, and takes 130 to 230 CPU seconds. The bench prints its levels beside the staircase's.

Before any transient the bench solves the two bias loops (``tx_bias`` and ``rx_bias``) on their own at the corner and gives their node voltages to the group as node sets, because the group's operating point was found from a guess with the amplifiers off only by chance at ff_cold. Every node also carries 10 Gohm to ground (``rshunt``), because the inner nodes of a trim stack whose enable is off float.

From 3 ns on, each rising edge of ``ck`` and ``ckb`` at the slicer clock pins is a sampling instant. The duty loop settles within 3 ns without mismatch (``rx_clock_chain.sp``), while with mismatch at ss_cold it rings for about 7 ns (``doc/clock.rst``). The three slicers of that edge are read 100 ps later (their clock-to-q is at most 41 ps with 5 mV of overdrive at ss_hot), their thermometer code gives the level, and the first 127 levels of each pair are aligned cyclically with the sent pattern. The bench prints:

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
   * - ``trim_code_min``, ``trim_code_max``
     - Lowest and highest of the six trim codes.
   * - ``slicer_step_ratio``, ``slicer_step_ratio_a``, ``slicer_step_ratio_b``
     - The samples of the slicer input at the sampling instants are averaged for each symbol sent, and the smallest of the three steps between these means is divided by the largest. The figure without a suffix is the worse pair's.
   * - ``pad_step_ratio``, ``pad_step_ratio_a``, ``pad_step_ratio_b``
     - The same for the differential pad voltage (``v(a_padp) - v(a_padn)``), sampled in the middle of each of 127 UIs from 3 ns on.
   * - ``model_eye_min_mv``, ``model_eye_error_pct``
     - The model's worst eye over the same symbols, and its distance from ``eye_min_mv`` in % of ``eye_min_mv``.
   * - ``span_a_left_ps``, ``span_a_right_ps``, ``span_a_width_ps``, ``span_a_centre_ps`` (and pair b)
     - The span of common offsets of a pair's sampling instants over which all six of its eyes (three on the ``ck`` samples, three on the ``ckb`` samples) stay above zero, found in 2 ps steps over 128 ps each way with each edge interpolated between steps. The open stretch that holds offset 0 is taken, or the nearest one. A stretch that reaches the end of the scan, or a pair with no open offset, prints no span, so its rows fail.
   * - ``model_span_a_left_ps`` and the rest
     - The model's span over the same symbols and edges, with the pulses scaled to the trained codes as for ``model_eye_min_mv``, every cursor's ISI, and no noise or jitter.
   * - ``span_centre_error_ps``, ``span_width_error_pct``
     - The larger over the two pairs of the distance between the lane's and the model's span centres, and of their width difference in % of the lane's width.
   * - ``model_timing_margin_ui``
     - The model's timing margin at an estimated 1e-12 at the trained codes and thresholds (1 ps rms jitter and 1 mV rms noise assumed). It is printed only; the ``timing_margin`` row is the model bench's.
   * - ``model_wire_term_ps``
     - The wire term that the model takes off that margin, from the wire runs (see Doubled wire loads).
   * - ``deck_fallbacks``
     - How many decks of the run (the staircase, the wire runs and the PRBS run) needed a later way of finding the operating point or the 2 ps step. Each of them is named in a ``fell back:`` line above it. The model bench prints the same figure for its own decks.
   * - ``cpu_seconds``
     - CPU time of the bench and of every simulator it ran.

The spans below were found by ``hacklet/span.py`` and ``model.lane_spans`` from the waveform files of the lane runs in the CI of commit 4d4b6e5 (schematic, the PRBS run and the model's transistor runs, reloaded at the codes that training set in that run). That CI run itself printed no span figures.

.. list-table::
   :header-rows: 1

   * - Span, schematic and model
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Lane, pair a, left to right (ps)
     - -19.8 to 80.3
     - -35.9 to 60.9
     - -36.9 to 60.3
     - -6.5 to 96.0
   * - Lane, pair b, left to right (ps)
     - -19.2 to 80.2
     - -35.4 to 59.8
     - -37.2 to 60.5
     - -5.6 to 95.9
   * - Model, pair a, left to right (ps)
     - -20.1 to 80.9
     - -36.4 to 61.4
     - -39.1 to 61.2
     - -6.4 to 94.9
   * - Model, pair b, left to right (ps)
     - -19.3 to 80.7
     - -35.3 to 61.1
     - -39.2 to 60.7
     - -5.8 to 95.3
   * - ``span_centre_error_ps``
     - 0.2
     - 0.7
     - 0.9
     - 0.5
   * - ``span_width_error_pct``
     - 0.9
     - 1.2
     - 3.2
     - 1.1

The lane's span centres lie within 1.8 ps of the model bench's ``centring_error_ps`` in the same CI run at tt, ss_hot and ff_cold, and 2.5 ps after it at ss_cold (11.7 and 11.6 ps against 9.2 ps). ``eye_centre_offset_ps`` is where the worst eye is tallest, which is not the middle of the span (53 ps at tt in the same run).

The pad has no sampling clock of its own, so its UIs are found from the waveform. The UI boundaries are placed at the mean phase, taken on the circle, of the pad voltage's crossings of its own mean, and each UI is sampled half a UI later. The symbol that a UI carries follows from the whole number of UIs between its slot's launch and the pad, which is the lag at which the samples correlate best with the sent pattern (at least 0.9). The bench fails if the preamble would still be at the pad at 3 ns.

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

Note that the levels run, which reads each level 1.5 ns after its step, put pair a's steps at 80.6, 90.7 and 96.2 mV at the trained codes, while the model's staircase, which reads each level six symbols after a one-level step, had trimmed them to within a code of each other. The staircase's top step was short because the receiver and the channel were still settling six symbols after each step (see Settled steps). The eyes at the trained codes are 2.8 mV larger than at mid-scale.

The PRBS and staircase runs use a largest time step of 3 ps. Against 2 ps, a 5 ns slice of the tt PRBS run took about a quarter fewer time points, gave the same decisions and clock edges within 0.6 ps, and moved the slicer input at the sampling instants by 1 to 2 mV rms. The whole trained lane at tt moved its worst eye from 60.8 to 59.23 mV, with two segments one code apart. A run whose time step collapses at 3 ps is run again at 2 ps.

In the CI of commit 289e2c2 the lane took 1033, 1029, 1021 and 1982 CPU seconds at tt, ss_hot, ss_cold and ff_cold, within the 25 minutes a corner that the plan allows except at ff_cold, where the staircase and PRBS runs both lost their 3 ps step and ran again at 2 ps. The spec group took 2072 s and the whole of CI 42 minutes (2517 s), against the 30 minutes that the specification aims at.

In the CI of commit eacddf5, with the settled run added, the lane took 1194, 1039, 1083 and 1604 CPU seconds at tt, ss_hot, ss_cold and ff_cold. At ff_cold only the PRBS deck lost its 3 ps step, and the settled run took 130 to 230 s at each corner. The spec group took 1606 s and the whole of CI 39 minutes (2326 s).

Settled steps
-------------

Training trims the settled steps of the settled run. The staircase read its top step 11 % short at tt and 14 % at ss_hot, and training on it raised segment 3 to codes 50 to 62. With the settled steps, the lane gave the figures below (lane in the CI of eacddf5, schematic, 508 bits a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settled steps at the slicer input, mid-scale (mV)
     - 88.4, 98.5, 88.4
     - 77.9, 87.3, 77.9
     - 93.5, 96.5, 93.5
     - 100.8, 108.4, 100.8

   * - Staircase steps, pair a (mV)
     - 87.6, 90.1, 79.8
     - 76.5, 78.9, 67.8
     - 92.0, 90.2, 84.2
     - 98.4, 97.8, 87.9

   * - Settled steps at the pads, mid-scale (mV)
     - 114.8, 114.9, 114.8
     - 108.7, 109.1, 108.7
     - 108.9, 109.0, 108.9
     - 120.6, 120.7, 120.6

   * - Trained codes, both pairs
     - 32 12 32
     - 32 9 32
     - 32 26 32
     - 32 18 32

   * - Mean sampled steps at the slicer input, pair a (mV)
     - 80.9, 79.1, 78.2
     - 71.4, 67.8, 69.1
     - 92.0, 90.6, 88.5
     - 80.0, 77.6, 75.8

   * - Mean steps at the pads, pair a (mV)
     - 119.9, 106.2, 117.9
     - 121.3, 108.2, 119.5
     - 105.4, 101.9, 104.2
     - 135.2, 125.0, 133.3

   * - ``slicer_step_ratio``, pair a / pair b
     - 0.967 / 0.963
     - 0.9498 / 0.977
     - 0.962 / 0.970
     - 0.948 / 0.967

   * - ``pad_step_ratio``, worse pair
     - 0.886
     - 0.879
     - 0.958
     - 0.912

   * - Bit errors, worst eye
     - 0 of 508, 58.37 mV
     - 0 of 508, 49.79 mV
     - 0 of 508, 56.23 mV
     - 0 of 508, 42.15 mV

The receiver compresses the outer levels. At DC the outer steps at the slicer input are 0.897 of the middle one at tt, 0.892 at ss_hot, 0.969 at ss_cold and 0.930 at ff_cold (the settled run alone at ss_cold and ff_cold), while the channel passes the pad steps within 0.3 %. At ss_hot most of it is at the output of ``rx_data_buffer`` (0.908), and ``rx_delay_match`` adds the rest (DC sweep of the group with the receiver's inner nodes probed, schematic). The median target therefore equals the outer steps, and training cuts segment 2 by about 11 %. The pads then carry the receiver's compression, and segment 2 falls below code 16.

In the PRBS run the outer symbols swing less on average than a held level, so the samples see less compression than the settled run: the slicer's step per pad step is 0.92 to 0.94 of the middle one at ss_hot. The middle step then ends 2 to 5 % below the outer ones at the slicer. The staircase's pulses compress like held levels, with main cursors of the outer segments 0.89 to 0.905 of the middle one at ss_hot.

Doubled wire loads
------------------

No analog block is drawn, so the layout step of the design is a rerun with every local wire load of ``tx_driver`` and ``tx_cm_switch`` doubled (``wire_tx = 2``) and every other block at 1. The model's transistor runs end with two such runs, the wire runs (``hacklet/wire.py``), at ``wire_tx`` 1 and 2. Each holds the transmitter group, both channel ladders and the front end of the receiver (``rx_bias``, both terminations, both ``rx_data_buffer`` stages and ``rx_clock_buffer``), which loads the channel and the common modes as in the lane. The stages behind the front end are the same at both loads, so a shift at the receiver's inputs and at the clock buffer's outputs is the shift at the slicers. Both pairs carry levels 0, 1, 2 and 3, from the first slot on and two symbols each, and each run is 1.9 ns long. Level 0 is also what the mux gives from its operating point, so the receiver sees no start-up step.

Capacitance does not change the operating point, so it is found once, by gmin stepping as in the lane, and both runs start plain Newton from a node set on every node. That takes about 5 iterations, where gmin stepping took about 1500 (33 CPU seconds at tt) in each run.

Each segment's pulse at the receiver's input (the waveform less itself one UI earlier, from 0.75 UI before its step to 1.5 UI after it) at wire 2 is fitted by least squares as the pulse at wire 1 moved in time and scaled. The clock buffer's crossings are matched one to one from 1.2 ns on. The model then moves and scales each staircase pulse at the slicer by its segment's figures, moves both sampling instants by the mean move of the rising and falling crossings (the duty loop takes out a change of duty), and analyses the eyes again at the same codes, thresholds and phase. The wire term is the largest move of an eye's centre against its sampling instant, over the slicers whose window is open at both loads. It comes off the timing margin, in place of the 2 ps that the budget allowed before the wire runs existed. The model bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``wire_term_ps``
     - The wire term taken off ``timing_margin_ui``.
   * - ``wire_data_shift_ps``, ``wire_clock_shift_ps``
     - Mean move of the segments' pulses and of the sampling instants from wire 1 to wire 2 (later is positive).
   * - ``wire_pulse_gain_min``
     - Smallest scale of a segment's pulse at wire 2 against wire 1.
   * - ``wire_eye_min_mv``, ``wire_eye_min_shift_mv``
     - The worst eye at wire 2, and it less ``eye_min_mv``.
   * - ``wire_timing_margin_ui``, ``wire_timing_margin_shift_ui``
     - The timing margin at wire 2, whose pulses and instants carry the shift themselves, so no wire term comes off it, and it less the margin at wire 1 before the wire term.

The driver bench runs its nominal sweep and its sweep at the trained codes again with ``wire = 2`` on the driver, and prints ``level_ratio_wire2``, ``wire_level_ratio_shift`` and ``wire_nominal_step_shift_mv``. Both are DC sweeps, which capacitance does not change, so these figures only show that nothing else in the deck moved.

The model bench gave the figures below at tt and ss_hot (schematic, commit 665a10c, outside CI, on a shared machine). The margins before the wire runs are those of the same bench with the 2 ps allowance, at tt on commit 5ce239c and at ss_hot in the CI of 6d8365a.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - ``timing_margin_ui`` with the 2 ps allowance
     - -0.02333
     - 0.08823
   * - ``timing_margin_ui`` with the wire term
     - -0.007555
     - 0.1039
   * - ``wire_term_ps``
     - 0.0279
     - 0.0429
   * - ``wire_data_shift_ps``
     - 0.038
     - 0.0559
   * - ``wire_clock_shift_ps``
     - 0.0116
     - 0.0145
   * - ``wire_pulse_gain_min``
     - 1.0000
     - 0.99996
   * - ``eye_min_mv``, ``wire_eye_min_mv``
     - 52.78, 52.79
     - 49.06, 49.06
   * - ``wire_eye_min_shift_mv``
     - 0.0074
     - 0.0036
   * - ``wire_timing_margin_shift_ui``
     - -0.00023
     - -0.00034
   * - CPU seconds of the wire runs (operating point and both runs)
     - 143
     - 161

Each local net carries 0.15 fF, so doubling it adds 0.15 fF to nets that already hold several femtofarads of device capacitance, and the pads hold 150 fF. The three segments of a pair move alike within 0.002 ps. A run at ``wire_tx = 5`` (four times the added load) at tt, with levels held three symbols, moved the pulses 0.149 to 0.157 ps and the clock 0.045 ps, four times the figures at wire 2, so the fit resolves the shift and not the simulator's step noise. The driver bench at tt (16 seeds) printed a level ratio of 0.9959 at both loads, and a shift of 0 in the nominal step.
