Lane bench
==========

The lane bench runs one group, two pairs and their ghost clock, from the bench clocks and data through the transmitter, two channel ladders and the bench DRAM receiver to the slicer outputs, after the logic has trained the group on the model. Signoff runs it as the bench ``lane`` at every corner, with its cells taken from ``$SIGNOFF_NETLIST``. The README gives its figures at every corner from CI, and the datasheet repeats them.

How it runs
-----------

The bench runs four stages at its corner and prints each as it starts.

1. The model's transistor runs (``hacklet/pulses.py``). A DC sweep of the driver's trim codes gives the trim law. The operating points of the whole group held at each of levels 0 to 3, the settled run, give the split of the swing between the segments that training trims. A 5.25 ns staircase of levels 3, 2, 1 and 0 on the whole group gives each segment's pulse response at the slicer input, the slicer-input common mode and the clock's phase and duty. Two wire runs give the shift with doubled wire loads (see Doubled wire loads). A run of ``tx_clock_phase`` at nine codes gives the phase law, and three drift runs give the drift between trainings (see Write timing).
2. Training. The RTL in ``rtl/`` runs at full width in Icarus under cocotb around the two pairs' models (``hacklet/training.py``). The bench prints whether the bring-up reached ready and its flags, and the lane fails if it did not.
3. The PRBS run on transistors, at the trim codes and the phase code that training found and at each slicer's switch point, its threshold code (1 mV a code) plus the training receiver's own offset for that slicer. ``tx_clock_phase`` sits in the group between the clock buffer and the two current switches, so the forwarded clock reaches the slicers at the trained phase. It starts with one word of level 3, and then both pairs carry Gray-coded PRBS7, the second pair 64 symbols after the first. The run is 18.995 ns long.
4. The model against the transistors. The model's worst eye and timing span over the same 127 symbols of each pair, each sampled on the clock edge that the lane used, are compared with the lane's.

The settled run holds every bench clock high, which opens all four slots of each mux and leaves its latches transparent. ``tx_clock_phase`` is held at code 32, which passes ``ck4``'s clock alone, and ``ck4`` is held high, so both common-mode switches feed pair a. The running clock gives each pair that current for half of each period, and with ``ck4`` low pair a would sit exactly as pair b sits with it high, so each settled level is the mean of the two pairs. Each level is read at the start of a transient, because only a transient's operating point holds every slicer's latch at its stated state. Level 0 is solved by gmin stepping from the bias loops' node sets, and its transient then steps the held level to 1, 2 and 3, 400 ps each. Each other level is a deck of its own, a 1 ps transient whose Newton's method starts from that staircase: the transmitter and the channel at the end of the level's hold, and the receiver at t = 0, since the slicers' latches resolve during the staircase. A level whose Newton's method fails falls back to gmin stepping, which the bench counts. The staircase reads each level only six symbols after a one-level step, while the receiver and the channel are still settling, so its steps serve for the pulse shapes and the total swing alone. The settled run's swing is larger than the running lane's (243.8 mV against the pulses' 221.9 mV at mid-scale for pair a in the lane's model runs at ss_hot, commit 9058c26, schematic), so training takes the settled run's split scaled to the swing of the staircase pulses, which the model analyses too. Otherwise the logic would set its outer thresholds beyond the middles of the model's eyes.

The training receiver gives each slicer an offset (3 mV rms), and the logic's threshold code makes up for it. The transistor slicers and the model have no such offset, so both are given the switch point, the level at which the receiver's slicer switched. The bench prints the codes and the switch points after training.

Before any transient the bench solves the two bias loops (``tx_bias`` and ``rx_bias``) on their own at the corner and gives their node voltages to the group as node sets. Every node also carries 10 Gohm to ground (``rshunt``), because the inner nodes of a trim stack whose enable is off float. The transients use a largest step of 3 ps, and 2 ps from the start at ff_cold, where a 3 ps step can begin partway through a slicer decision and one Newton attempt then runs away in the kit's device model.

From 3 ns on, each rising edge of ``ck`` and ``ckb`` at the slicer clock pins is a sampling instant. Without mismatch the duty loop settles within 1.98 to 2.96 ns at every corner and both ends of the supply (``rx_clock_chain.sp``), and the clock bench gives its settling with mismatch. The three slicers of an edge are read 100 ps later, which is well after their clock-to-q of at most 41 ps with 5 mV of overdrive at ss_hot. Their thermometer code gives the level, and the first 127 levels of each pair are aligned cyclically with the sent pattern.

The pad has no sampling clock of its own, so its UIs are found from the waveform. The UI boundaries are placed at the mean phase, taken on the circle, of the pad voltage's crossings of its own mean, and each UI is sampled half a UI later. The symbol that a UI carries follows from the lag at which the samples correlate best with the sent pattern, which must be at least 0.9. The bench fails if the preamble would still be at the pads at 3 ns.

Note that a clean run shows only that those 508 bits were received. ngspice's devices are noiseless in a transient, so the run says nothing about an error rate, which is the model's job.

Running it
----------

You run the lane at one corner with ``make lane`` (``CORNER=ss_hot make lane`` for another corner) or with::

    python -m hacklet.lane --corner ss_hot

The run folder is ``build/lane/CORNER``, and under signoff ``build/signoff/hacklet/spec/lane/CORNER``. It holds the PRBS run (``prbs.txt``), the model's runs under ``model/`` and the training result under ``training/``, from which ``make plots`` and ``make training-trace`` draw the eye and the training trace. ``--behavioural CELLS`` takes the listed cells from ``circuits/behavioural/`` (``make lane-behavioural`` takes all of them), and ``--wire-tx 2`` doubles the wire loads of ``tx_driver`` and ``tx_cm_switch``. ``--levels-run`` (``make lane-old``) runs the first lane's procedure instead, with thresholds from a levels run at mid-scale trim and 5 ns of settling, and ``--codes`` sets its trim codes.

What it prints
--------------

====================================================  ======  ================================================================================
Figure                                                Unit    Meaning
====================================================  ======  ================================================================================
``bit_errors``, ``bits_checked``                              Gray bits wrong over 127 symbols on each pair, and the bits compared (508).
``eye_min_mv``                                        mV      Smallest of the six eyes (three a pair) at the sampling instants, the lowest
                                                              sample of the upper level less the highest sample of the lower one.
``eye_centre_offset_ps``, ``eye_centre_mv``           ps, mV  The common offset of every sampling instant, in 2 ps steps over one UI each
                                                              way, at which the worst eye is tallest, and that eye. A positive offset puts
                                                              the eye centre after the clock edge. It is not the middle of the span below.
``duty_min_pct``, ``duty_max_pct``                    %       Duty of every whole cycle of ``ck`` and ``ckb`` at the slicer pins from 3 ns on.
``energy_pj_bit``                                     pJ/bit  vdd times the mean current of the transmitter's ground return over whole clock
                                                              periods from 3 ns on, divided by 32 Gb/s. It contains the driver current
                                                              through the far-end termination and the bench's 100 uA reference.
``energy_pj_bit_tx_driver`` and four more             pJ/bit  The same for each block's own 0 V ground source in the PRBS deck's
                                                              copies of ``tx_group`` and ``tx_pair`` (``_tx_mux4``, ``_tx_clock_buffer``,
                                                              ``_tx_cm_switch``, ``_tx_bias``). The bench fails if the blocks' mean
                                                              currents miss the ground return by more than 0.1 %.
``trim_*``, ``threshold_*_mv``                        mV      The trim codes that training found and the slicers' switch points that the
                                                              lane used (``threshold_a2f_mv`` is the second threshold of pair a's ``ckb``
                                                              slicers).
``trim_code_min``, ``trim_code_max``                          Lowest and highest of the six trim codes.
``slicer_step_ratio`` (and ``_a``, ``_b``)                    The slicer input's samples at the sampling instants are averaged for each
                                                              symbol sent, and the smallest of the three steps between these means is
                                                              divided by the largest. The figure without a suffix is the worse pair's.
``pad_step_ratio`` (and ``_a``, ``_b``)                       The same for the differential pad voltage, sampled in the middle of each of
                                                              127 UIs from 3 ns on.
``model_eye_min_mv``, ``model_eye_error_pct``         mV, %   The model's worst eye over the same symbols, and its distance from
                                                              ``eye_min_mv`` in % of ``eye_min_mv``.
``span_a_left_ps`` to ``span_a_centre_ps`` (and b)    ps      The span of common offsets of a pair's sampling instants over which all six of
                                                              its eyes stay above zero, found in 2 ps steps over 128 ps each way with each
                                                              edge interpolated. The open stretch that holds offset 0 is taken, or the
                                                              nearest one. A stretch that reaches the end of the scan, or a pair with no
                                                              open offset, prints no span, so its rows fail.
``model_span_a_left_ps`` and the rest                 ps      The model's span over the same symbols and edges, at the trained codes, with
                                                              every cursor's ISI and no noise or jitter.
``span_centre_error_ps``, ``span_width_error_pct``    ps, %   The larger over the two pairs of the distance between the lane's and the
                                                              model's span centres, and of their width difference in % of the lane's width.
``model_timing_margin_ui``                            UI      The model's timing margin at an estimated 1e-12 at the logic's trim codes,
                                                              the slicers' switch points and the logic's phase code, with 1 ps rms
                                                              jitter and 1 mV rms noise: the row ``timing_margin_trained``. The
                                                              ``timing_margin`` row is the model bench's, at its own training.
``model_wire_term_ps``                                ps      The wire term that the model takes off that margin.
``deck_fallbacks``                                            Decks of the run (the staircase, the wire runs and the PRBS run) that needed a
                                                              later operating-point way or the 2 ps step, each named in a ``fell back:``
                                                              line. The model bench prints the same figure for its own decks.
``cpu_seconds``                                       s       CPU time of the bench and of every simulator it ran.
====================================================  ======  ================================================================================

Settled steps
-------------

Training trims the settled run's steps, scaled to each code by the trim law. What the receiver still compresses of the outer levels sets where training leaves the codes. The figures below are from the lane in the CI of commit 4e81976, schematic, 508 bits a corner.

===================================================  ===================  ===================  ===================  ===================
Figure                                               tt                   ss_hot               ss_cold              ff_cold
===================================================  ===================  ===================  ===================  ===================
Settled steps at the slicer input, mid-scale (mV)    100.7, 102.7, 100.7  93.7, 98.9, 93.7     99.2, 100.2, 99.2    105.9, 107.8, 105.9
Settled steps at the pads, mid-scale (mV)            114.9, 115.0, 114.9  108.5, 108.9, 108.5  108.9, 109.0, 108.9  120.9, 121.0, 120.9
Trained codes, both pairs                            32 29 32             32 21 32             32 31 32             32 29 32
Mean sampled steps at the slicer input, pair a (mV)  99.2, 97.9, 95.7     86.1, 85.5, 84.4     102.3, 102.5, 99.3   97.5, 95.5, 93.8
Mean steps at the pads, pair a (mV)                  119.7, 117.7, 117.8  123.0, 114.0, 119.6  105.9, 105.1, 104.2  135.9, 133.5, 133.6
``slicer_step_ratio``, pair a / pair b               0.9645 / 0.972       0.9804 / 0.9516      0.9683 / 0.9682      0.9623 / 0.9707
``pad_step_ratio``, worse pair                       0.9692               0.9266               0.9767               0.9657
Bit errors, worst eye                                0 of 508, 56.80 mV   0 of 508, 62.40 mV   0 of 508, 56.97 mV   0 of 508, 60.35 mV
===================================================  ===================  ===================  ===================  ===================

With equal steps at the pads, the outer steps at the slicer input are 0.980 of the middle one at tt, 0.947 at ss_hot, 0.990 at ss_cold and 0.982 at ff_cold. The CTLE takes its gates from a divider to 0.8 of the pad voltage, so its input pair stays in saturation at the outer levels (0.977 at its own output at ss_hot, ``rx_data_gain.sp``), and most of what is left at ss_hot comes from ``rx_delay_match``, whose input common mode is the CTLE's output. Training therefore cuts segment 2 to code 21 at ss_hot, and there the pads carry enough of the compression that ``pad_step_ratio`` misses its row. The attempts at a more linear receiver are in Design failures.

Doubled wire loads
------------------

No analog block is drawn, so the layout step of the design is a rerun with every local wire load of ``tx_driver`` and ``tx_cm_switch`` doubled (``wire_tx = 2``) and every other block at 1. The model's transistor runs end with two wire runs (``hacklet/wire.py``), at ``wire_tx`` 1 and 2. Each holds the transmitter group, both channel ladders and the receiver's front end (``rx_bias``, both terminations, both ``rx_data_buffer`` stages and ``rx_clock_buffer``), which loads the channel and the common modes as in the lane. The stages behind the front end are the same at both loads, so a shift at the receiver's inputs and at the clock buffer's outputs is the shift at the slicers. Both pairs carry levels 0, 1, 2 and 3 for two symbols each from the first slot on, in runs of 1.9 ns. The operating point is found once by gmin stepping, and both runs start plain Newton from a node set on every node, because capacitance does not change the operating point.

Each segment's pulse at the receiver's input at wire 2 is fitted by least squares as the pulse at wire 1 moved in time and scaled, and the clock buffer's crossings are matched one to one from 1.2 ns on. The model then moves and scales each staircase pulse at the slicer by its segment's figures, moves both sampling instants by the mean move of the rising and falling crossings, and analyses the eyes again at the same codes, thresholds and phase. The wire term is the largest move of an eye's centre against its sampling instant over the slicers whose window is open at both loads, and it comes off the timing margin. Where no window is open at both loads, the wire term is the margin that wire 2 takes off, and never below zero. The model bench prints:

===================================================================  ====  ==========================================================================
Figure                                                               Unit  Meaning
===================================================================  ====  ==========================================================================
``wire_term_ps``                                                     ps    The wire term taken off ``timing_margin_ui``.
``wire_data_shift_ps``, ``wire_clock_shift_ps``                      ps    Mean move of the segments' pulses and of the sampling instants from wire 1
                                                                           to wire 2, later positive.
``wire_pulse_gain_min``                                                    Smallest scale of a segment's pulse at wire 2 against wire 1.
``wire_eye_min_mv``, ``wire_eye_min_shift_mv``                       mV    The worst eye at wire 2, and it less ``eye_min_mv``.
``wire_timing_margin_ui``, ``wire_timing_margin_shift_ui``           UI    The timing margin at wire 2, whose pulses and instants carry the shift, so
                                                                           no wire term comes off it, and it less the margin at wire 1 before the term.
===================================================================  ====  ==========================================================================

The driver bench runs its nominal sweep and its sweep at the trained codes again with ``wire = 2`` on the driver and prints ``level_ratio_wire2``, ``wire_level_ratio_shift`` and ``wire_nominal_step_shift_mv``. Both are DC sweeps, so these figures show only that nothing else in the deck moved. The datasheet, section Doubled wire loads, gives every shift at every corner from CI. The fit resolves the shift, not the simulator's step noise. A run at ``wire_tx = 5`` (four times the added load) at tt, with each level held three symbols, moved the pulses 0.149 to 0.157 ps and the clock 0.045 ps, four times the 0.038 and 0.0116 ps that the model bench gave at wire 2 on commit 665a10c (schematic, outside CI).

Write timing
------------

``tx_clock_phase`` moves the group's forwarded clock, and with it both sampling edges at the slicers, through one clock period (250 ps) in 128 codes, and the code wraps from 127 to 0. Every group deck holds the code at ``PHASE_REFERENCE`` (code 0, set in ``hacklet/group.py``), so the staircase measures the sampling instants at that code. At code c the model moves both instants by law(c) less law(0), folded into one period about the ``ck`` instant at the reference code.

The phase law
~~~~~~~~~~~~~

The model's runs take the interpolator's delay at nine codes, the start and the middle of each quadrant and code 127 (0, 16, 32, 48, 64, 80, 96, 112 and 127), from the phase bench's deck (``hacklet/phase.py``), and interpolate linearly between them, as the trim law is taken at five codes. The delay at each code is the mean of ``d4``'s rising edge and its falling edge less half a period, because the receiver's duty loop centres ``ck`` and ``ckb`` on that mean whatever the duty that arrives. The larger step at each quadrant boundary (2.08 ps at tt, against 1.9 to 2.0 ps inside a quadrant) is therefore seen only at the wrap from 127 to 0, and the interpolation spreads the others over the quadrant. Each step between measured codes is read as a rise of less than one period. The steps round the wrap must then add up to exactly one period, and a law that folds back adds up to two and fails the run. The model checks the law against nothing else, because the phase bench sweeps all 128 codes and holds the steps and reversals to its own rows.

Drift between trainings
~~~~~~~~~~~~~~~~~~~~~~~

Training removes any fixed difference between the clock and data paths, but not a change after it. Three drift runs repeat the first 3.3 ns of the staircase at the corner's process and passives, one at the other end of the temperature range, one at the other end of the supply range, and one at both. The ranges are the ends of the locked corners, -40 to 105 °C and 0.665 to 0.735 V. tt lies inside both, so its runs take the farther end, 105 °C, and the low supply, because 0.665 and 0.735 V are equally far from 0.70 V.

Each run's header is the corner's with its ``.temp`` line and its ``.param vdd`` line replaced, and each of those lines must appear exactly once. The same code therefore serves the tree's headers and signoff's ``$SIGNOFF_HEADER``. The bias loops' node sets are solved again at the run's own temperature and supply.

The sampling instant in the symbol is read from each run, and from the corner's own staircase over the same window. It is the mean phase of the rising edges of ``ck`` and ``ckb`` from 3 to 3.3 ns, after the duty loop has settled, less the data latency. The latency is taken from the first step (level 3 to 2), where the slicer input falls through two thirds of level 3. Because both clocks' edges are averaged, a change of duty drops out, and the duty term carries it. The drift term is the largest change of that instant over the three runs and both pairs, and it comes off the timing margin in place of the budget's 4 ps allowance. For each run the bench also prints the clock's move and each pair's data move (``drift.split``); the instant's change is the clock's move less the data's, so the print places the drift on the clock path or on the data path.

How the model sets the phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs no logic, so it sets each group's phase as the training does:

1. It sweeps all 128 codes with only the two middle slicers of each pair counted, at a threshold of zero, the middle of the held levels.
2. It sets every slicer's threshold at the middle of its error-free span at the centre code of that sweep.
3. It sweeps all 128 codes again with all twelve slicers counted at those thresholds.

A code is open when every counted slicer, on its own clock edge, clears its threshold over the 127 PRBS symbols of each pair, with every cursor's ISI, by Q times the 1 mV rms slicer noise (7.0 mV at 1e-12). The longest run of open codes is taken round the wrap, and the phase is the code half the run's length (rounded down) after its first code. A sweep in which every code is open or none is, or in which two runs are longest, fails the bench. The eyes, the bathtub and the timing margin are then analysed at that phase and at those thresholds. The ripple gains stay as measured at the reference code, because the ghost clock that leaks onto the levels moves with the phase as the slicers' clock does.

The timing margin is the worst slicer's distance from the nearer edge of its window at 1e-12, less the random jitter (7.0 ps), with the falling-edge instants moved by the duty shift, and less the clock spread, the wire term and the drift term. The lane bench gives the model the logic's trim codes, the slicers' switch points and the logic's phase code, so ``model_timing_margin_ui`` is the model's margin where the logic left the lane. ``model.run_model`` takes a phase code (``phase=``) for that, and ``model.lane_spans`` and ``model.lane_eye_mv`` take it too.

Timing tables for training
~~~~~~~~~~~~~~~~~~~~~~~~~~

``model.pair_models`` gives each pair model a ``PairTiming``, from which the cocotb receiver samples at each phase code. It holds:

- the cursors at every offset from -125 to +125 ps in 1 ps steps from the ``ck`` instant at the reference code, taken from the staircase pulses at that offset and normalised as the pair model's own cursors are,
- the offset of the ``ck`` instant at code 0 (``clock_ps``) and the extra offset of the ``ckb`` instant (``falling_ps``),
- the law at all 128 codes from code 0 (``phase_ps``).

The model bench prints:

==========================  ====  =====================================================================================
Figure                      Unit  Meaning
==========================  ====  =====================================================================================
``phase_law_span_ps``       ps    The law's delay from code 0 to code 127.
``phase_law_step_ps``       ps    The largest step of the interpolated law, the wrap from 127 to 0 included.
``phase_code``                    The phase that the model sets.
``phase_window_codes``            Length of the longest run of open codes in the second sweep.
``phase_shift_ps``          ps    Move of the sampling instants from the reference code to ``phase_code``.
``eye_centre_ps``           ps    Centre of the worst ``ck`` slicer's window against its instant at the reference code,
                                  positive when the eye is late, as the model found it before the phase was trained.
``centring_error_ps``       ps    The same at ``phase_code``.
``drift_ps``                ps    The drift term.
``timing_margin_ui``        UI    The timing margin at ``phase_code``, which the ``timing_margin`` row holds at 0.1 UI.
==========================  ====  =====================================================================================

The figures below are from the model bench in the CI of commit be401eb, schematic, with ``tx_clock_phase`` in the group decks, so the sampling instants at the reference code carry the interpolator's delay at code 0. The CPU seconds were taken with one other bench running beside the CI, and count the runs taken from the lane as the bench's own.

=============================  =========  =========
Figure                         tt         ff_cold
=============================  =========  =========
``phase_law_span_ps``          247.9      247.8
``phase_law_step_ps``          2.10       2.24
``eye_centre_ps``              -15.64     15.26
``phase_code``                 120        7
``phase_shift_ps``             -15.68     14.44
``phase_window_codes``         40         46
``centring_error_ps``          -0.43      1.03
``drift_ps``                   5.54       7.91
``timing_margin_ui``           0.145      0.166
``cpu_seconds``                795        979
=============================  =========  =========

The drift runs at tt moved the instant -5.45 ps at 105 °C, +5.54 ps at 0.665 V and +0.48 ps at both, and at ff_cold -7.91, +7.35 and +0.42 ps. The phase centres the common window of all twelve slicers over the PRBS symbols, while ``centring_error_ps`` measures the worst slicer's peak-distortion window, which at tt is centred 0.43 ps before the trained instant. The slow corners and the drift's share of their margin are described in Design failures, section Model.
