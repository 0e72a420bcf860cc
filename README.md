# hacklet

hacklet is the write-data slice of a DRAM interface: a PAM4 transmitter on the ASAP7 predictive FinFET kit at 0.7 V. Each differential pair sends 8 GBd PAM4 (16 Gb/s, UI = 125 ps). Two pairs form a group, and the group's 4 GHz half-rate clock is forwarded on the pairs' common modes as CM1 - CM2 (ghost signalling), so clock and data cross the same package and board and see the same skew. The full interface is eight pairs in four identical groups.

Every block of the lane is a hand-written ngspice subcircuit of `nmos_lvt` and `pmos_lvt` devices. The receiver is a transistor-level bench model of the DRAM, and the channel is a coupled RLGC ladder written by a Python generator.

```
 bench: 2 GHz quadrature clocks, 4 GHz clock, PRBS7 words (msb0..3, lsb0..3 per pair)
   |                                   |
   v                                   v
 tx_clock_buffer --q0..q3--> tx_mux4 --t1,t2,t3 (CML)--> tx_driver --pad--+-- tx_odt
   |                         (Gray to thermometer,        (3 segments,    |
   |                          25 % pulse select)           6-bit trim)    |
   +--c4p/c4n (CML, 4 GHz)--> tx_cm_switch (Icm into own or partner pair) +
                                                                          |
                        channel_pair: package + board, 4 dB at 4 GHz, 150 fF pads
                                                                          |
 rx_termination (50 ohm a leg, 5 kohm divider gives CMi) --> rx_data_buffer (CTLE)
   |                                                         --> rx_delay_match --> 6 x rx_slicer
   +-- CM1, CM2 --> rx_clock_buffer (AC coupled) --> rx_cml_to_cmos (duty correction) --> ck, ckb
```

## Results

The lane trains itself. At its corner the lane bench runs the model's transistor runs, then the logic's bring-up in Icarus around the model, then the PRBS run on transistors with the trim and threshold codes that the training found, then the model against the transistors.

The figures below come from the lane, model, driver, feedthrough, clock and chain benches as `signoff run` ran them in CI on a clean clone of commit 683c727 on 2026-12-21, with an empty HOME, schematic, one run of 127 symbols a pair (508 bits) a corner. The whole `.ci/run` took 35 minutes (2106 s, 15,287 CPU seconds) on 8 cores and ended in SIGNOFF OPEN with exit 0: the spec group took 1850 s with every failing row in `signoff/pending`, and the faults group caught all three faults in 219 s. The logic bench ran its 9 cases with no failure and left 0 of its output bits unknown after reset. The shift of each margin with the wire loads of `tx_driver` and `tx_cm_switch` doubled is in the table "Doubled wire loads" of `doc/datasheet.rst`, and the runs at the crossed corners are in `doc/corners.rst`.

| Figure, schematic | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors, both pairs, Gray-coded PRBS7 at the trained codes (lane) | 0 of 508 | 0 of 508 | 0 of 508 | 0 of 508 | 0 |
| Worst of six eyes at the sampling instants (lane) | 56.73 mV | 48.89 mV | 54.07 mV | 52.20 mV | 40 mV at ss_hot and ss_cold |
| Model's worst eye over the same symbols, and its error (lane) | 52.47 mV, 7.5 % | 49.49 mV, 1.2 % | 57.64 mV, 6.6 % | 47.88 mV, 8.3 % | 20 % |
| Sampling-clock duty at the slicer pins, per cycle (lane) | 49.80 to 50.57 % | 48.55 to 51.17 % | 48.70 to 49.36 % | 49.88 to 50.66 % | 47 to 53 % |
| Sampling-clock duty, 12 mismatch seeds, pair codes 24 and 40, settled cycles (clock bench) | 48.94 to 51.69 % | 47.74 to 52.23 % | 47.29 to 51.37 % | 49.02 to 51.84 % | 47 to 53 % |
| Slowest seed's duty settling (clock bench) | 3.198 ns | 2.362 ns | 2.982 ns | 3.291 ns | 3 ns |
| Duty settling without mismatch, at 0.665 and 0.735 V (chain bench) | 2.46, 2.95 ns | 1.98, 2.22 ns | 2.35, 2.84 ns | 2.57, 2.94 ns | 3 ns |
| Clock feedthrough at the pads, held data, 12 mismatch seeds, worse pair (feedthrough bench) | 4.42 mVpp | 3.45 mVpp | 3.23 mVpp | 5.72 mVpp | 10 mVpp |
| Transmitter energy of the group (lane) | 0.576 pJ/bit | 0.563 pJ/bit | 0.456 pJ/bit | 0.765 pJ/bit | 1.9 pJ/bit at tt |
| Trained trim codes, both pairs (lane) | 32 12 32 | 32 9 32 | 32 26 32 | 32 18 32 | 16 to 47 |
| Step ratio of the mean sampled levels at the slicer input, worse pair (lane) | 0.964 | 0.948 | 0.962 | 0.953 | 0.95 |
| Step ratio in the middle of each symbol at the pads, worse pair (lane) | 0.885 | 0.879 | 0.957 | 0.912 | 0.95 |
| Span of sampling offsets with all six eyes open, pair a, centre and width (lane) | 28.7 ps, 99.9 ps | 9.8 ps, 96.6 ps | 7.3 ps, 98.1 ps | 43.7 ps, 101.8 ps | |
| Model's span against the lane's, worse pair, centre and width (lane) | 0.50 ps, 0.1 % | 0.82 ps, 0.9 % | 0.95 ps, 1.7 % | 0.31 ps, 1.7 % | 5 ps, 20 % |
| Decks that needed a fallback (lane, model, driver, feedthrough, clock) | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0 |
| Timing margin at an estimated 1e-12, 1 ps rms jitter and 1 mV rms noise (model bench) | 0.001 UI | 0.119 UI | 0.161 UI | -0.094 UI | 0.1 UI |
| Eye centre after the sampling instant (model bench, `centring_error_ps`) | 27.5 ps | 9.9 ps | 5.6 ps | 42.2 ps | |
| Wire term of the timing margin, from the wire runs (model bench) | 0.031 ps | 0.043 ps | 0.043 ps | 0.019 ps | |
| Worst of three peak-distortion eyes at the sampling instants (model bench) | 49.42 mV | 47.86 mV | 53.02 mV | 38.78 mV | 45 mV at ss_hot, the project's row |
| Largest trim step, 16 mismatch seeds (driver bench) | 0.760 % | 0.569 % | 0.777 % | 0.795 % | 1 % |
| Smallest trim range, 16 mismatch seeds (driver bench) | 14.32 % | 12.93 % | 14.39 % | 14.22 % | 8 % |
| Level ratio after the logic's trim, worst seed (driver bench) | 0.9959 | 0.9955 | 0.9951 | 0.9953 | 0.95 |

Each bench runs its decks as three parallel workers, and prints its CPU seconds, this process and every simulator it ran. The same CI gave:

| Bench, CPU seconds | tt | ss_hot | ss_cold | ff_cold | Plan's budget at tt (ff_cold 30 % more) |
|---|---|---|---|---|---|
| lane (model runs, training and PRBS run) | 834 | 774 | 854 | 1067 | 1500, held by `lane_cpu` at every corner |
| model | 357 | 323 | 399 | 451 | 700 |
| driver | 220 | 203 | 229 | 240 | 450 |
| feedthrough | 871 | 763 | 860 | 1077 | 1400 |
| clock | 881 | 783 | 1039 | 1171 | 1300 |

Training trims the settled steps, from a DC sweep of the whole group through the four held levels. The receiver compresses the outer levels by about 10 % at tt and ss_hot, so training cuts segment 2 to equalise the steps at the slicers, and the pads then carry the compression: the pads' step ratio and the lowest trained code miss at tt, ss_hot and ff_cold, and the slicers' ratio misses by 0.002 at ss_hot (`doc/lane.rst`, Settled steps). The model's span of open sampling offsets agrees with the transistors' within 0.95 ps and 1.7 % at every corner. The lane and the model's runs use a largest time step of 3 ps, and 2 ps at ff_cold from the start, because there a 3 ps step can begin partway through a slicer decision, where one Newton attempt runs away in the kit's device model (`doc/failures.rst`). `doc/lane.rst` compares the trained procedure with the first lane's at tt.

The faults are a logic slip (`level_trim_away`, caught by `logic_failures`), a trim cell one stack device short (`trim_stack_short`, caught by `trim_step`) and the CTLE's degeneration capacitor dropped (`ctle_cap_dropped`, caught by the model bench's worst eye at ss_hot, which the first design review holds at 45 mV). `doc/plots/training_tt.png` is the training trace of the lane at tt and `doc/plots/bathtub_tt.png` the model bench's bathtub at tt, both from the CI of eacddf5. The trace shows segment 2 of every pair stepped down one code a pass to the compressed outer steps. The rows not met yet stand in `signoff/pending`.

![Training trace at tt](doc/plots/training_tt.png)

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye above is the slicer input at tt from the lane run of the CI of commit eacddf5, at the trained codes, folded on the 127 sampling edges after the settling time.

The first lane's figures, at mid-scale trim with the thresholds from a levels run, are kept below for comparison.

| Lane, schematic | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors, both pairs, Gray-coded PRBS7 | 0 of 508 | 0 of 508 | 0 of 508 | 0 of 508 | 0 |
| Levels at the slicer input, pair a (mV) | -110.9, -39.5, 38.1, 114.7 | -51.2, -18.6, 17.5, 53.7 | -157.2, -56.7, 55.1, 162.1 | -101.3, -36.8, 34.6, 105.9 | |
| Worst of six eyes at the sampling instants | 61.8 mV | 27.0 mV | 85.1 mV | 51.6 mV | 40 mV at ss_hot and ss_cold |
| Eye centre against the sampling instant | 3 ps before | 11 ps before | 5 ps after | 3 ps before | |
| Sampling-clock duty at the slicer pins, per cycle | 49.64 to 51.80 % | 49.18 to 53.13 % | 49.19 to 53.07 % | 49.95 to 51.06 % | 47 to 53 % |
| Transmitter energy of the group | 0.50 pJ/bit | 0.42 pJ/bit | 0.43 pJ/bit | 0.56 pJ/bit | 1.9 pJ/bit at tt |
| Lane CPU time, both transients | 2384 s | 2236 s | 2556 s | 2580 s | |

That run (commit 85d9b1a) missed the eye at ss_hot and the duty at ss_hot and ss_cold, and CI took 45 minutes, over the 30 minutes the specification aims at. The block figures below are also the first lane's; `doc/datasheet.rst` has the present blocks.

| Block figure, schematic | Value | Run |
|---|---|---|
| Level ratio at the pad, mid-scale trim, no mismatch | 0.998 | `benches/blocks/tx_driver_levels.sp` at tt |
| Trim range of one segment, no mismatch | -14.5 / +13.3 % of the step | `benches/blocks/tx_driver_trim.sp` at tt |
| Ghost clock CM1 - CM2 at the pads | 76.4 mVpp | `benches/blocks/tx_cm_switch_group.sp` at tt |
| Clock feedthrough onto held data, no mismatch | 5.7 mVpp | same run |
| Channel loss SDD21 at 4 GHz, without pads | 4.00 dB | `tests/test_channel.py`, ngspice AC of the ladder |


The signoff rows that are not met yet, and the parts not built yet, stand in `signoff/pending` with their reasons. The design review and its coverage are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.

## Using it

You need the machine's tools on `PATH`: ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, Python 3.11, `signoff`, the project's sign-off command, and for the logic's layout `openroad`, `yosys` and OpenROAD-flow-scripts under `FLOW_HOME`. `signoff` ends its report with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make venv` | Makes `.venv` and installs the `hacklet` package with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. |
| `make test` | Runs the pytest suite: measurements, PRBS and Gray mapping, the channel against its analytic model, the ngspice log checks. |
| `make lane` | Runs the lane at the typical corner: the model's transistor runs, the logic's training on the model, the PRBS run at the trained codes and the model against the transistors. `CORNER=ss_hot make lane` picks another corner. |
| `make lane-old` | Runs the lane by the first lane's procedure (levels run, mid-scale trim, 5 ns of settling), for comparison. |
| `make logic` | Runs the logic bench: the RTL's bring-up at full width in Icarus under cocotb around the pair model, and the reset test. |
| `make model` | Runs the model's transistor runs and the peak-distortion model at `CORNER`. `make bathtub` draws its bathtub. |
| `make driver` | Runs the driver bench (trim sweeps with 16 mismatch seeds, training, pad levels) at `CORNER`. |
| `make feedthrough` | Runs the feedthrough bench (the group with both pairs held at each level, 12 mismatch seeds) at `CORNER`. |
| `make clock` | Runs the clock bench (the forwarded clock to the slicer pins, 12 mismatch seeds, pair codes 8 % apart) at `CORNER`. |
| `make crossed` | Runs every block testbench at the seven crossed corners of `benches/crossed_corners.toml`, outside signoff (see `doc/corners.rst`). |
| `make lane-behavioural` | Runs the same bench with every block replaced by its behavioural stand-in from `circuits/behavioural/`. |
| `make blocks` | Runs every block testbench in `benches/blocks/` at `CORNER`. |
| `make channel` | Writes `circuits/channel_pair.sp` and `doc/plots/channel_loss.png` again. |
| `make settled-skew` | Writes a longer channel with 3.6 ps of skew inside each pair under `build/channel/skewed/`, runs the settled sweep of the group on it at `CORNER` and prints for each level whether its operating point was found on the first try or from scratch. No signoff bench uses this channel. `python -m hacklet.model --channel FILE` runs the model on it. |
| `make plots` | Draws the eye at the slicer input from the last lane run at `CORNER`. |
| `make flow` | Runs the logic through the stock OpenROAD flow for asap7 into `build/flow` (`FLOW_RUN`), with `NUM_CORES` threads (4), and prints the slack at the slow and fast corners, the route violations, cells and areas (see `doc/flow.rst`). |
| `make routed-plot` | Draws the routed logic of the run in `FLOW_RUN` into `doc/plots/routed_logic.png`. |
| `make signoff` | Runs `signoff run signoff/hacklet.toml`, whole. |
| `bash .ci/run` | What CI runs: installs, tests, then signoff on every configuration in `signoff/`. |

Every bench runs its independent decks (seeds, and the model's transistor runs) three at a time, each in a run folder of its own under the bench's folder, because signoff runs up to eight bench jobs side by side on the 8 cores. A transient prints its simulated time once a nanosecond while it runs. At ff_cold every group transient starts at a largest step of 2 ps, and at the other corners a deck whose 3 ps step collapses runs again at 2 ps and counts in `deck_fallbacks`.

## Layout

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, the levels above them (`tx_pair`, `tx_group`, `rx_group`, `lane`) and the generated channel. |
| `circuits/behavioural/` | Behavioural stand-ins with the same ports. They are never part of a signoff bench. |
| `benches/blocks/` | Plain ngspice testbenches for single blocks, run with `python -m hacklet.block`. |
| `rtl/` | The logic in SystemVerilog, one module a file, with `hacklet_top` at the top (see `doc/logic.rst`). |
| `flow/` | The logic's settings and constraints for OpenROAD-flow-scripts, its timing script and the routed-logic picture (see `doc/flow.rst`). |
| `hacklet/` | Lane, model, driver and logic benches, the group's decks and the workers that run them (`group.py`), the pair model, the cocotb training bench, measurements, PRBS, channel generator, plots and the ngspice runner. |
| `signoff/` | The configuration, a copy of the locked limits, and the pending list. |
| `tests/` | pytest suite, with its hand-written inputs in `tests/cases/`. |
| `doc/` | Design review, design failures, datasheet and plots. |
