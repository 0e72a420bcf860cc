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

All figures come from the schematic netlists (no layout exists) with estimated wire loads of 0.15 fF a net, and were made by the run named beside them. ngspice's devices are noiseless in transient, so a clean PRBS run proves only that its bits were received; it proves no error rate.

| Figure | Value | Run |
|---|---|---|
| Bit errors, both pairs, Gray-coded PRBS7 | 0 of 508 | lane bench at tt (`make lane`), schematic |
| Worst of six eyes at the slicer input, at the sampling instants | 61.1 mV | same run |
| Eye centre against the sampling instant | 3 ps before it, where the worst eye is 63.6 mV | same run |
| Sampling-clock duty at the slicer pins, per cycle | 50.24 to 51.21 % | same run |
| Transmitter energy of the group, clock buffers included | 0.50 pJ/bit | same run |
| Lane CPU time, both transients | 1810 s | same run |
| Level ratio at the pad, mid-scale trim, no mismatch | 0.998 | `benches/blocks/tx_driver_levels.sp` at tt, schematic |
| Trim range of one segment, no mismatch | -14.5 / +13.3 % of the step | `benches/blocks/tx_driver_trim.sp` at tt, schematic |
| Ghost clock CM1 - CM2 at the pads | 76.4 mVpp | `benches/blocks/tx_cm_switch_group.sp` at tt, schematic |
| Clock feedthrough onto held data, no mismatch | 5.7 mVpp | same run |
| Channel loss SDD21 at 4 GHz, without pads | 4.00 dB | `tests/test_channel.py`, ngspice AC of the ladder |

Signoff runs the lane at ss_hot, ss_cold and ff_cold too and prints those figures. The lane is closed at tt only. At ss_cold the lane bench (`CORNER=ss_cold make lane`, schematic) made 0 errors in 508 bits with a worst eye of 85.1 mV and 0.43 pJ/bit, but ck's duty reached 53.07 % in one cycle, over the 53 % limit, in 2000 CPU seconds. The slow-corner eye and that duty stand in `signoff/pending`.

![Eye at the slicer input, tt](doc/plots/eye_tt.png)

The signoff rows that are not met yet, and the parts not built yet, stand in `signoff/pending` with their reasons. The design review and its coverage are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.

## Using it

You need the machine's tools on `PATH`: ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command. `signoff` ends its report with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make venv` | Makes `.venv` and installs the `hacklet` package with numpy, scipy, scikit-rf, matplotlib, pytest and cocotb. |
| `make test` | Runs the pytest suite: measurements, PRBS and Gray mapping, the channel against its analytic model, the ngspice log checks. |
| `make lane` | Runs the lane at the typical corner and prints its results. `CORNER=ss_hot make lane` picks another corner. |
| `make lane-behavioural` | Runs the same bench with every block replaced by its behavioural stand-in from `circuits/behavioural/`. |
| `make blocks` | Runs every block testbench in `benches/blocks/` at `CORNER`. |
| `make channel` | Writes `circuits/channel_pair.sp` and `doc/plots/channel_loss.png` again. |
| `make plots` | Draws the eye at the slicer input from the last lane run at `CORNER`. |
| `make signoff` | Runs `signoff run signoff/hacklet.toml`, whole. |
| `bash .ci/run` | What CI runs: installs, tests, then signoff on every configuration in `signoff/`. |

## Layout

| Path | Contents |
|---|---|
| `circuits/` | One leaf block a file, the levels above them (`tx_pair`, `tx_group`, `rx_group`, `lane`) and the generated channel. |
| `circuits/behavioural/` | Behavioural stand-ins with the same ports. They are never part of a signoff bench. |
| `benches/blocks/` | Plain ngspice testbenches for single blocks, run with `python -m hacklet.block`. |
| `hacklet/` | Lane bench, measurements, PRBS, channel generator, plots and the ngspice runner. |
| `signoff/` | The configuration, a copy of the locked limits, and the pending list. |
| `tests/` | pytest suite, with its hand-written inputs in `tests/cases/`. |
| `doc/` | Design review, design failures, datasheet and plots. |
