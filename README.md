# hacklet

hacklet is the write-data transmitter of a DRAM interface, built on the ASAP7 predictive FinFET PDK at 0.7 V. Each differential pair sends PAM4 at 8 GBd (16 Gb/s, UI = 125 ps). Two pairs form a group, and the group's 4 GHz half-rate clock is forwarded on the two pairs' common modes as CM1 - CM2 (ghost signalling), so the clock crosses the same package and board as the data and sees the same skew. The full interface is eight pairs in four identical groups. Every block is a hand-written ngspice subcircuit of `nmos_lvt` and `pmos_lvt` devices, the receiver is a transistor-level bench model of the DRAM, and the channel is a coupled RLGC ladder written by a Python generator. The logic that brings the link up is synthesisable SystemVerilog.

```
 bench: 2 GHz quadrature clocks, 4 GHz clock, PRBS7 words (msb0..3, lsb0..3 per pair)
   |                                   |
   v                                   v
 tx_clock_buffer --q0..q3--> tx_mux4 --t1,t2,t3 (CML)--> tx_driver --pad--+-- tx_odt
   |                         (Gray to thermometer,        (3 segments,    |
   |                          25 % pulse select)           6-bit trim)    |
   |                                                          ^           |
   |                                logic: trim[3][6] per pair            |
   +--q0..q3, c4p/c4n --> tx_clock_phase --d4p/d4n (CML, 4 GHz)--> 2 x tx_cm_switch (Icm into own or partner pair)
                          (7-bit write-timing interpolator, logic: phase[7] per group)
                                                                          |
 tx_bias (swing-referenced replica) --nbias--> mux, driver, switch tails  |
                                                                          |
                        channel_pair: package + board, 4 dB at 4 GHz, 150 fF pads
                                                                          |
 rx_termination (50 ohm a leg, 5 kohm divider gives CMi) --> rx_data_buffer (CTLE)
   |                                                         --> rx_delay_match --> 6 x rx_slicer
   +-- CM1, CM2 --> rx_clock_buffer (AC coupled) --> rx_cml_to_cmos (duty correction) --> ck, ckb
 rx_bias (swing-referenced replica) --> every CML stage of the receiver
```

## Results

The figures below are from `signoff run` in the CI of commit 4e81976 (a whole `.ci/run` on a clean clone with an empty HOME, on 8 cores with nothing else running), and the CI of 1df5475 gave every one of them again, with only `lane_cpu` changed and the new row `timing_margin_trained` added, schematic, with one PRBS run of 508 bits a corner in the lane, 12 mismatch seeds a corner in the clock and feedthrough benches and 16 in the driver bench. The lane, model, clock and bring-up benches gave each of these figures before that CI too, outside it on the tree of 429ba30, with the same values. The driver, feedthrough and phase benches, which hold no receiver block, give the same figures as in the CIs of be401eb to 8d842a1. The transistor group carries `tx_clock_phase` between the clock buffer and the current switches, and the lane's PRBS run samples at the phase code that the logic trained.

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors, both pairs, Gray-coded PRBS7 at the trained codes and phase (lane) | 0 of 508 | 0 of 508 | 0 of 508 | 0 of 508 | 0 |
| Worst of six eyes at the sampling instants (lane) | 56.80 mV | 62.40 mV | 56.97 mV | 60.35 mV | 40 mV at ss_hot and ss_cold |
| Model's worst eye over the same symbols, and its error (lane) | 61.64 mV, 8.5 % | 64.69 mV, 3.7 % | 60.19 mV, 5.7 % | 71.35 mV, 18.2 % | 20 % |
| Sampling-clock duty at the slicer pins, per cycle (lane) | 48.90 to 51.61 % | 48.18 to 50.95 % | 48.12 to 50.19 % | 49.04 to 51.71 % | 47 to 53 % |
| Sampling-clock duty, 12 mismatch seeds over the phase codes, pair codes 24 and 40, settled cycles (clock bench) | 48.12 to 52.49 % | 47.54 to 52.62 % | 46.84 to 51.52 % | 48.00 to 52.53 % | 47 to 53 % |
| Slowest seed's duty settling, two-cycle frames (clock bench) | 3.279 ns | 3.079 ns | 3.263 ns | 3.283 ns | 3 ns |
| Duty settling without mismatch, at 0.665 and 0.735 V (chain bench) | 2.46, 2.95 ns | 1.98, 2.22 ns | 2.35, 2.84 ns | 2.57, 2.94 ns | 3 ns |
| Clock feedthrough at the pads into 50 ohm to vdd and 150 fF at each pad, without the channel, held data, 12 mismatch seeds, worse pair (feedthrough bench) | 4.51 mVpp | 2.91 mVpp | 3.61 mVpp | 6.13 mVpp | 10 mVpp |
| Transmitter energy of the group, `tx_clock_phase` included (lane) | 0.643 pJ/bit | 0.617 pJ/bit | 0.501 pJ/bit | 0.853 pJ/bit | 1.9 pJ/bit at tt |
| Trained trim codes, pairs a and b (lane) | 32 29 32 | 32 21 32 | 32 31 32, 32 30 32 | 32 29 32 | 16 to 47 |
| Step ratio of the mean sampled levels at the slicer input, worse pair (lane) | 0.965 | 0.952 | 0.968 | 0.962 | 0.95 |
| Step ratio in the middle of each symbol at the pads, worse pair (lane) | 0.969 | 0.927 | 0.977 | 0.966 | 0.95 |
| Span of sampling offsets with all six eyes open, pair a, centre and width (lane) | 4.2 ps, 99.0 ps | 5.8 ps, 96.4 ps | -0.6 ps, 94.5 ps | 4.1 ps, 101.7 ps | |
| Sampling instant from the nearer end of the open span, worse pair (lane, `span_reach_ui`) | 0.362 UI | 0.339 UI | 0.373 UI | 0.374 UI | 0.1 UI |
| Model's span against the lane's, worse pair, centre and width (lane) | 0.41 ps, 2.7 % | 2.96 ps, 4.8 % | 0.98 ps, 0.5 % | 1.55 ps, 1.0 % | 5 ps, 20 % |
| Decks that needed a fallback (lane, model, driver, feedthrough, clock) | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 1, 0 | 0, 0, 0, 0, 0 | 0 |
| Timing margin at an estimated 1e-12, 1 ps rms jitter and 1 mV rms noise, at the phase that the model sets as training does (model bench) | 0.149 UI | 0.050 UI | 0.079 UI | 0.185 UI | 0.1 UI |
| Write-timing phase code and its error-free window, all twelve slicers (model bench) | 120, 42 codes | 112, 39 codes | 105, 40 codes | 7, 47 codes | |
| Drift between trainings, the worst of the other temperature, supply and both (model bench) | 4.48 ps | 14.25 ps | 12.46 ps | 6.49 ps | 4 ps in the plan |
| Eye centre at the reference phase code 0, after the sampling instant (model bench) | -15.3 ps | -30.7 ps | -47.3 ps | 15.2 ps | |
| Phase code that the logic trained on the model, group 0, and the model's margin there (lane) | 120, 0.138 UI | 112, 0.047 UI | 105, 0.078 UI | 7, 0.183 UI | 0.1 UI (`timing_margin_trained`) |
| Largest phase step, 127 to 0 included, and reversals (phase bench) | 0.0171 UI, 0 | 0.0173 UI, 0 | 0.0176 UI, 0 | 0.0179 UI, 0 | 0.02 UI, 0 |
| Wire term of the timing margin, from the wire runs (model bench) | 0.039 ps | 0.045 ps | 0.051 ps | 0.024 ps | |
| Worst of three peak-distortion eyes at the trained phase (model bench) | 57.25 mV | 60.64 mV | 58.23 mV | 63.83 mV | 45 mV at ss_hot, the project's row |
| Largest trim step, 16 mismatch seeds (driver bench) | 0.760 % | 0.569 % | 0.777 % | 0.795 % | 1 % |
| Smallest trim range, 16 mismatch seeds (driver bench) | 14.32 % | 12.93 % | 14.39 % | 14.22 % | 8 % |
| Level ratio after the logic's trim, worst seed (driver bench) | 0.9959 | 0.9949 | 0.9951 | 0.9953 | 0.95 |

In the same CI the bring-up bench ran at fast devices, 0.665 V and 105 °C, with the resistors 15 % low and 15 % high, and the logic ended ready with no flag both times, segment 2 at code 22 and 20 and the other codes at 32 (`bringup_ready`, `bringup_flags`).

In the same CI the logic bench ran its 13 cases, the write-timing cases among them, with no failure and left none of its output bits unknown after reset, in 201 CPU seconds.

The logic of the whole interface went through the stock OpenROAD flow for asap7 in the same CI (flow bench, routed logic, 5 % derate, extracted parasitics, one library corner at a time).

| Routed logic (flow) | Value | Limit |
|---|---|---|
| Worst setup and hold slack, slow corner | 0.0573 ns, 0.0442 ns | 0 |
| Worst setup and hold slack, fast corner | 0.2367 ns, 0.0118 ns | 0 |
| Detailed-route violations | 0 | 0 |
| Cells, cell area and core area | 33,774, 4533.6 µm², 8531.7 µm² | |
| Tie cells, hold buffers and flops | 884, 1814, 4306 | |

![Routed logic](doc/plots/routed_logic.png)

## Running it

On a fresh machine you need two commands. Both make the venv first.

```
make test
make lane
```

`make test` runs the pytest suite, and `make lane` runs the lane bench at tt (`CORNER=ss_hot make lane` picks another corner). You need ngspice 45 with OSDI, Python 3.11, Icarus Verilog and `signoff`, the project's sign-off command, on your `PATH`, and the ASAP7 PDK under `PDK_ROOT`. The logic's layout also needs `openroad`, `yosys` and OpenROAD-flow-scripts under `FLOW_HOME`. Only the last line of a `signoff` report, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## How the lane trains itself

The lane bench first makes the model's transistor runs at its corner: a DC sweep of the trim codes, the operating points of the whole group at each of the four held levels (the settled run), and a staircase that gives each segment's pulse response at the slicer input and the clock's phase and duty. The logic's bring-up then runs at full width in Icarus under cocotb, with the pair models of those runs in place of the DRAM. The logic checks the slicers and trims every segment one code a pass toward the median of its group's six steps, which the model takes from the settled run. It then trains the write timing of every group: with PRBS7 running and the middle slicers counted, it steps the group's `tx_clock_phase` code through all 128 codes and sets it at the centre of the longest error-free run, taken round the wrap. It sets each slicer's threshold code in the middle of the span in which that slicer makes no error, and sweeps the phase again with all twelve slicers counted. The cocotb receiver samples each pair at the instant that its group's phase code gives, through the phase law of `tx_clock_phase` from the phase bench's deck, with 1 ps rms jitter. Finally one group of transistors carries Gray-coded PRBS7 through the channel at the trained trim and threshold codes, and the model is compared with the transistors over the same symbols.

The pads sit at 0.843 vdd, so the CTLE in `rx_data_buffer` takes its gates from a divider to 0.8 of the pad voltage, which keeps its input pair in saturation at the outer levels, hot and at 0.665 V. The receiver still compresses the outer levels a little, most at ss_hot, so training cuts segment 2 until the steps at the slicers are equal, and the pads carry the rest. At ss_hot that is enough for the pads' step ratio to miss its row (`pad_step_ratio`). The bring-up bench trains the logic on the group's trim and settled runs at fast devices, 0.665 V and 105 °C, a corner that the lane does not run, and must end ready with no flag. The transistor group carries `tx_clock_phase`, so its PRBS run samples at the phase code that the logic trained, and the lane prints that code, the model's margin at it and how far the sampling instant sits from the ends of the span of offsets in which all six eyes stay open (`span_reach_ui`). The interpolator's own delay moves between trainings too, which holds the timing margin at the slow corners to 0.050 and 0.079 UI (`timing_margin` in `signoff/pending`).

![Training trace at tt](doc/plots/training_tt.png)

The training trace at tt shows segment 2 of every pair stepped down one code a pass.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The eye is the slicer input at tt at the trained codes, folded on the 127 sampling edges after the settling time.

![Eye at the slicer input, ss_hot](doc/plots/eye_ss_hot.png)

At ss_hot, the corner with the least swing, the worst of the six eyes is 48.89 mV.

![Bathtub at tt](doc/plots/bathtub_tt.png)

The bathtub is the model's estimated error rate of the worst slicer at tt against the offset from its sampling instant.

![Channel loss](doc/plots/channel_loss.png)

The channel plot gives the differential and common-mode loss of one pair's ladder against the analytic lines. The commands that draw each plot, and the run that each committed plot comes from, are in the command table below.

## CPU time

Each bench runs its independent decks (seeds, and the model's transistor runs) as three parallel workers, each in a run folder of its own with one ngspice thread. CI starts every job of the spec group at once (`signoff run -j 40`), and every ngspice run then waits for one slot of a pool of one a core on the machine (`hacklet.spice.Slot`, lock files under `$TMPDIR/hacklet-slots-UID`). Waiting runs are served by their bench's rank, the lane first, then the clock, feedthrough, model, phase, driver and bring-up benches, and in the order they came within a rank, so the longest chains start first and a second run on the machine shares the same cores rather than adding simulators. The analog benches run at the lowest priority (`nice -n 19` in `signoff/hacklet.toml`), so the flow's serial stages keep a core each. A deck's limit is in CPU seconds, and a bench's `minutes` are twice the CPU budgets of the benches served before it and its own over 8 cores, which leaves room for a busy machine or for 4 cores. The lane and the model bench make the same transistor runs at each corner, so they share them: inside the model's runs, a deck whose text and included files are the same as those of a run already made from the tree is taken from that run (`build/shared-runs`, one lock a deck), and the bench that takes it prints so. Every bench prints its CPU seconds, its own, those of every simulator it ran and those of the shared runs it took, so each bench's figure is what it would cost alone. At ff_cold every group transient starts at a largest step of 2 ps. The lane's and the model's transient decks and the wire runs solve with KLU at a pivot threshold of 1e-2, which gives Sparse's time points, waveforms within 2 mV and the same figures in about two thirds of its CPU time; the settled runs and the other benches' decks keep Sparse (`doc/failures.rst`, Lane).

The table gives the CPU seconds a corner in the CI of commit 7d97773, a whole `.ci/run` on a clean clone with an empty HOME on 8 cores with nothing else running. It took 3369 s in all, its spec group 3043 s and the faults 272 s. The CI of 1df5475, on the same decks, took 3701 s, about two minutes over the 60 minutes that the whole run must keep, and in it the feedthrough bench at ss_cold and ff_cold (1568 and 1823 CPU seconds) and the phase bench at tt (316) ran over their budgets, so a bench's CPU moves by 15 to 25 % from one CI to another with the machine alone; the flow, at 5960 CPU seconds against its 2400 (`flow_cpu_budget`), is the largest excess. The CI of 4e81976 had missed `lane_cpu` at ff_cold (1506 against 1500 CPU seconds), and most of that was the settled run, whose four transient operating points took 282, 216, 313 and 331 CPU seconds at tt, ss_hot, ss_cold and ff_cold in the CI of 1cde3b6. The settled run now finds only level 0 by gmin stepping and starts the other levels from a staircase in level 0's deck, and it took 98.7, 87.2, 102.3 and 112.7 CPU seconds at the same corners (`python -m hacklet.settled`, outside CI), so the lane now takes 937 to 1241 CPU seconds a corner (`doc/failures.rst`, Lane). In the model bench most of the model's transistor runs at each corner were taken from the lane's identical runs, and each bench's figure below counts them as its own, so the lane's and the model bench's figures overlap by the model's runs.

| Bench | tt | ss_hot | ss_cold | ff_cold | Budget at tt (ff_cold may take 30 % more) |
|---|---|---|---|---|---|
| lane (model runs, training and PRBS run) | 937 | 954 | 957 | 1241 | 1500 (`lane_cpu`) |
| model (most of its runs shared with the lane) | 524 | 506 | 535 | 666 | 700 |
| driver | 239 | 221 | 255 | 251 | 450 |
| feedthrough | 1096 | 1017 | 1232 | 1344 | 1400 |
| clock | 1104 | 1024 | 1290 | 1542 | 1300 |
| phase | 273 | 259 | 260 | 286 | 300 |
| bring-up (resistors 15 % low and high, at 0.665 V and 105 °C) | | | | 210, 121 | 300 a run |
| flow (one run, 8 OpenROAD threads, 1492 s of wall time) | 5960 | | | | 2400, missed: `flow_cpu_budget` in `signoff/pending` |
| logic (one run) | 199 | | | | 300 |

`tx_clock_phase` in every group deck costs about a fifth of the lane's CPU (1400 against 1162 CPU seconds at ss_cold, a lane run at e95af58 beside two helpers' benches, against the CI of 9282bab), and more in the clock and feedthrough benches, whose reduced lanes it makes larger in proportion.

## Faults

The configuration plants four faults from `tests/faults/`, and each must fail a row or a test: a logic slip (`level_trim_away`, caught by `logic_failures`), a trim cell one stack device short (`trim_stack_short`, caught by `trim_step`), the CTLE's degeneration capacitor dropped (`ctle_cap_dropped`, caught by the model bench's worst eye at ss_hot, which the first design review holds at 45 mV) and the logic's core utilisation typed as 500 for 50 % (`core_utilisation_typo`). The flow bench stops at a floorplan whose cells take more than 100 % of the core, the most that the placer takes, and gives no figure. Signoff counts a row without a value as an error rather than a catch, so the layout fault has a test of its own, `python -m hacklet.flow --until floorplan`, which passes on a clean copy at 51 % and fails on the patched one at 513 % (a scratch copy of commit 652fc85 with 3 threads, outside CI, against 510 % with the logic before and 522 % before the reset style of commit bf2b544). All four were caught in the CI of commit 4e81976, in 314 s, the CTLE fault by a worst eye of 29.79 mV at ss_hot (`model_eye_worst`, at least 45 mV), where the CTLE's input divider still gives about 1 dB of peaking without the degeneration capacitor. They were also caught in the CIs of be401eb, b91dd74 and dc1ad76, before the divider, with a worst eye of 4.9 mV.

## Commands

| Command | What it does |
|---|---|
| `make venv` | Makes `.venv` and installs the `hacklet` package with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. |
| `make test` | Runs the pytest suite: measurements, PRBS and Gray mapping, the channel against its analytic model, the ngspice log checks. |
| `make lane` | Runs the lane at `CORNER` (tt by default): the model's transistor runs, the logic's training on the model, the PRBS run at the trained codes and the model against the transistors, in `build/lane/CORNER`. |
| `make lane-old` | Runs the lane by the first lane's procedure (levels run, mid-scale trim, 5 ns of settling) in `build/lane/old-CORNER`. |
| `make bringup` | Runs the bring-up bench at `CORNER`, a crossed corner too (`CORNER=ff_hot_lv`): the trim run and the settled run of the transistor group, then the logic's bring-up in Icarus on pair models made from them, in `build/bringup/CORNER`. |
| `make logic` | Runs the logic bench: the RTL's bring-up at full width in Icarus under cocotb around the pair model, and the reset test. |
| `make model` | Runs the model's transistor runs and the peak-distortion model at `CORNER`, in `build/model/CORNER`. |
| `make driver` | Runs the driver bench (trim sweeps with 16 mismatch seeds, training, pad levels) at `CORNER`. |
| `make feedthrough` | Runs the feedthrough bench (the group with both pairs held at each level, 12 mismatch seeds) at `CORNER`. |
| `make clock` | Runs the clock bench (the forwarded clock to the slicer pins, 12 mismatch seeds, pair codes 8 % apart) at `CORNER`. |
| `make phase` | Runs the phase bench (`tx_clock_phase`'s delay at all 128 codes, [Phase bench](doc/phase.rst)) at `CORNER`. |
| `make blocks` | Runs every block testbench in `benches/blocks/` at `CORNER`. |
| `make crossed` | Runs every block testbench at the seven crossed corners of `benches/crossed_corners.toml`, outside signoff ([Crossed corners](doc/corners.rst)). |
| `make lane-behavioural` | Runs the lane with every block replaced by its behavioural stand-in from `circuits/behavioural/`. |
| `make channel` | Writes `circuits/channel_pair.sp` again, and draws `doc/plots/channel_loss.png` from its own ngspice AC run of the ladder in `build/channel/plot`, which is where the committed plot comes from. |
| `make settled-skew` | Writes a longer channel with 3.6 ps of skew inside each pair under `build/channel/skewed/`, and runs the settled run of the group (operating points at levels 0 to 3) on it at `CORNER`. No signoff bench uses this channel. |
| `make plots` | Draws `eye_CORNER.png` from the PRBS run of the lane run in `LANE_RUN`. The committed `eye_tt.png` and `eye_ss_hot.png` come from the lane runs at tt and ss_hot in the CI of commit 4326349 (`RUNS=build/signoff/hacklet/spec`). |
| `make training-trace` | Draws `training_CORNER.png` from the training result of the lane run in `LANE_RUN`. The committed `training_tt.png` comes from the lane run at tt in the CI of commit 4326349. |
| `make bathtub` | Draws `bathtub_CORNER.png` from the model run in `MODEL_RUN`. The committed `bathtub_tt.png` comes from the model bench at tt in the CI of commit 4326349. |
| `make flow` | Runs the logic through the stock OpenROAD flow for asap7 into `build/flow` (`FLOW_RUN`), with `NUM_CORES` threads (4), and prints the slack at the slow and fast corners, the route violations, the cells, tie cells, hold buffers and flip-flops, and the areas ([The logic's layout](doc/flow.rst)). |
| `make routed-plot` | Draws the routed logic of the flow run in `FLOW_RUN` into `doc/plots/routed_logic.png`. The committed picture comes from a run of the flow bench with the settings of commit 652fc85, outside CI. |
| `make area` | Writes `doc/area_table.rst`, the active area of each analog block from its fins and the kit's fin and gate pitch, an estimate before layout. |
| `make signoff` | Runs `signoff run -j 40 signoff/hacklet.toml`, whole, as CI does. |
| `bash .ci/run` | What CI runs: installs, tests, then signoff on every configuration in `signoff/`. |

The plot targets write to `PLOTS` (`doc/plots` by default). `LANE_RUN` and `MODEL_RUN` default to `RUNS/lane/CORNER` and `RUNS/model/CORNER` with `RUNS=build`, the folders that `make lane` and `make model` use. `signoff run` leaves each bench's run folder at `build/signoff/hacklet/spec/BENCH/CORNER`, so `make plots training-trace bathtub RUNS=build/signoff/hacklet/spec` draws all three from a sign-off run. `python -m hacklet.model --channel FILE` runs the model on another channel.

## Layout

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, the levels above them (`tx_pair`, `tx_group`, `rx_group`, `lane`) and the generated channel. |
| `circuits/behavioural/` | Behavioural stand-ins with the same ports. They are never part of a signoff bench. |
| `benches/blocks/` | Plain ngspice testbenches for single blocks, run with `python -m hacklet.block`. |
| `rtl/` | The logic in SystemVerilog, one module a file, with `hacklet_top` at the top ([Logic](doc/logic.rst)). |
| `hacklet/` | Lane, model, driver, feedthrough, clock and logic benches, the group's decks and the workers that run them (`group.py`), the pair model, the cocotb training bench, measurements, PRBS, channel generator, plots and the ngspice runner. |
| `flow/` | The logic's settings and constraints for OpenROAD-flow-scripts, its one-corner timing script and the routed-logic picture's script. |
| `signoff/` | The configuration, a copy of the locked limits, and the pending list. |
| `tests/` | pytest suite, with its hand-written inputs in `tests/cases/`. |
| `doc/` | Datasheet, bench pages, design review, design failures and plots. |

## Release state

The rows that are still open stand in `signoff/pending`, each with its reason, and `doc/failures.rst` (Rows that stay open) names the attempts behind each open binding row. Five binding rows are open: `timing_margin` and `timing_margin_trained` (the model's margin at the logic's own codes and phase), which write-timing training meets at tt and ff_cold but not at ss_hot and ss_cold, where the drift between trainings is 14.3 and 12.5 ps; `pad_step_ratio` at ss_hot, set by what the receiver's delay stage still compresses; `clock_settling`, set by the clock buffer's start-up tail; and `clock_duty_low` at ss_cold, where the receiver's duty loop is still creeping when the clock bench reads it, since the interpolator's duty error with mismatch starts it further out. The project's own row `feedthrough_deck_fallbacks` (one deck at ss_cold) is open. The project's own open items are the crossed corners' duty-loop settling, the flow's CPU over its budget, the interpolator's supply current, the converter's drift and the interpolator's resistor tails (the plan's fixes after the review of write timing, not built yet), and the agreement of the two model margins at tt.

`signoff run -j 30 signoff/hacklet.toml --release` ran once, on a clean clone of commit 4bbc42d before write timing, and ended in **SIGNOFF FAIL** after 3500 s, with a lane run at tt beside it. It has not been run since. Its spec group failed on the five binding rows then open, with the same figures as CI then, because a release admits an unmet row only with the lock's record of its three attempts (`out_of_reach`), which none of them has yet. The faults check passed with all four faults caught, and the lock check passed. The release bars are therefore not met, and hacklet is not signed off. The last `.ci/run`, on a clean clone of 4e81976, ended in **SIGNOFF FAIL** (exit 1) after about 67 minutes on a machine about 1.35 times slower than in the CI of 8d842a1, on one row outside `signoff/pending`: `lane_cpu` at ff_cold, 1506 against 1500 CPU seconds (CPU time, above).
