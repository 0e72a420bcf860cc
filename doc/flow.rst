Logic layout
============

The logic in ``rtl/`` is laid out by the stock OpenROAD-flow-scripts (ORFS) for asap7 under ``$FLOW_HOME``. ``flow/config.mk`` holds the design's settings and ``flow/hacklet.sdc`` its constraints. ``hacklet.flow`` calls ORFS's own make targets one after another (``synth``, ``floorplan``, ``place``, ``cts``, ``route``, ``finish``), with ``WORK_HOME`` set to the run folder and ``FLOW_VARIANT`` set to ``base``. It then times the routed block at the slow and at the fast library corner, one corner to an OpenROAD session, with the parasitics that the flow extracted, and prints the figures.

Yosys reads the SystemVerilog with its built-in ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``) and synthesises at the slow corner. Placement, clock tree and routing repair timing at both corners at once (``CORNERS = slow fast``).

Running it
----------

``make flow`` runs the flow into ``build/flow`` with 4 OpenROAD threads. ``FLOW_RUN`` names another run folder and ``NUM_CORES`` another thread count. Signoff runs the same module as the command bench ``flow`` in its own folder (``$SIGNOFF_DIR``). You need ``openroad`` and ``yosys`` on ``PATH`` and ``FLOW_HOME`` set to ORFS's ``flow`` folder.

The script prints each stage as it starts and ends. It stops at the first stage that fails and names it. A stage has failed when make exits non-zero, when the stage's result database is missing, or when its log holds an error line, because some tools stop with exit code 0. ``python -m hacklet.flow --report-only --folder DIR`` reads a finished run again without running the flow.

``make routed-plot`` draws the metal layers M2 to M7 of ``6_final.gds`` in ``FLOW_RUN`` with the kit's KLayout colours into ``doc/plots/routed_logic.png``. It needs the klayout Python module (``$PYTHON_EXE`` has it).

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - ``clk_word``, ``clk_ser``
     - 1000 ps and 500 ps, both rising at 0, so the crossing in the serialiser is timed as a synchronous path
   * - Clock uncertainty
     - 20 ps on both clocks
   * - Input delay
     - 200 ps against ``clk_word`` on ``tx_word``, ``decision``, the register port and ``rst_n``
   * - Output delay
     - 200 ps against ``clk_word`` on ``trim``, ``ref_code``, ``reg_rdata``, ``ready`` and ``flags``, 100 ps against ``clk_ser`` on ``tx_msb`` and ``tx_lsb``
   * - Port drive and load
     - ``BUFx2_ASAP7_75t_L`` on every input, 2 fF on every output
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Cells
     - Low-threshold (``ASAP7_USE_VT = LVT``), as the analog blocks use the low-threshold devices
   * - Adders
     - Left to Yosys and ABC (``ADDER_MAP_FILE`` empty), in place of the platform's full-adder cells
   * - Corners
     - slow: SS libraries (0.63 V, 100 °C), fast: FF libraries (0.77 V, 25 °C)
   * - Core utilisation, aspect ratio, margin
     - 50 %, 1, 1 µm
   * - Place density
     - 0.60
   * - Repair margins
     - 10 ps for setup, 15 ps for hold
   * - Parasitics for the figures
     - Extracted by OpenRCX with the platform's rules (``6_final.spef``)

``rst_n`` is timed like any other input. Its release reaches the registers only through the two-flip-flop synchronisers in ``hacklet_top``, so the recovery and removal checks that matter are those of the synchronised resets, and the flow times them as well.

Figures
-------

The bench prints these figures as ``name = value`` lines. A stage that fails, a report that is missing and a line that cannot be read make it exit non-zero, and it then prints no figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Source
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``
     - Worst setup (recovery included) and hold (removal included) slack at the slow corner, with the derate
     - ``flow/report_corner.tcl`` on ``6_final.odb`` and ``6_final.spef``
   * - ``setup_slack_fast_ns``, ``hold_slack_fast_ns``
     - The same at the fast corner
     - as above
   * - ``route_violations``
     - Violations left by the detailed router
     - ``detailedroute__route__drc_errors`` in ``5_2_route.json``
   * - ``cells``
     - Cells of the routed block, fill and tap cells left out
     - ``report_cell_usage`` in ``6_report.log``
   * - ``stdcell_area_um2``, ``core_area_um2``
     - Area of the same cells, and the core area
     - ``report_cell_usage`` and ``finish__design__core__area`` in ``6_report.json``
   * - ``cpu_seconds``
     - CPU time of the bench and every tool it ran
     - ``getrusage``

The bench checks that every driver carries extracted parasitics, except the clock tree's dummy loads (``clkload*``), which drive no net, and that each timing report is of its own corner alone.

Results
-------

The figures below come from one run of the flow with the settings of commit 348f1cf, outside CI, with 4 OpenROAD threads, read again with ``--report-only``. The flow bench in the CI of commit 4326349, with 8 threads beside the spec group's benches, gave the same figures in 2068 s of wall time and 9169 CPU seconds, and the picture below is drawn from that run. In the CI of commit 4bbc42d, which starts the flow with the analog benches at the lowest priority beside it, they were the same again, in 1991 s and 8410 CPU seconds. They are of the routed logic, timed with the extracted parasitics. The CPU time is the sum of the user and system times in ORFS's stage logs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner
     - 0.0601 ns
     - 0
   * - Hold slack, slow corner
     - 0.0442 ns
     - 0
   * - Setup slack, fast corner
     - 0.2324 ns
     - 0
   * - Hold slack, fast corner
     - 0.0118 ns
     - 0
   * - Detailed-route violations
     - 0
     - 0
   * - Cells, fill and tap cells left out
     - 42 719
     -
   * - Standard-cell area, fill and tap cells left out
     - 5233.4 µm²
     -
   * - Core area
     - 9516.2 µm²
     -
   * - CPU time of the bench
     - 8822 s
     - 2400 s in the CPU budget
   * - Wall time
     - 2801 s
     -

Detailed routing took 2203 s of the 2801 s and about 6500 of the CPU seconds, so the flow is well over the plan's 2400 CPU seconds and its 25-minute aim. The router's first iteration left about 11 700 violations, mostly end-of-line keep-outs and spacing on M2, and needed five more iterations to reach none. Synthesis gave 36 445 cells. The routed block adds about 4 060 tie cells, because every flip-flop (``DFFASRHQNx1``) has both a set and a reset pin and each unused pin is given its own tie cell, and about 2 800 hold buffers at the fast corner.

.. image:: plots/routed_logic.png
   :width: 60 %

The picture shows M2 to M7 of ``6_final.gds``.

Layout fault
------------

``tests/faults/core_utilisation_typo.patch`` sets ``CORE_UTILIZATION`` to 500 in place of 50. The floorplan accepts it and makes a core of 949 µm², and the first placement step would stop with ``GPL-0301``. The bench reads the last ``Design area`` line of the floorplan stage, and stops the flow there when the cells take more than 100 % of the core, the most that the placer takes. Signoff counts a row without a value as an error, not as a row that went from pass to fail, so the fault's own test is ``python -m hacklet.flow --until floorplan``, which runs synthesis and the floorplan and stops. On a clean copy it passes at 52 %, and on the patched copy it fails with "the cells take 522 % of the core, and the placer takes at most 100 %" (``says`` in ``signoff/hacklet.toml``). On a scratch copy of the tree the patched run stopped 147 s after its start with 4 threads.
