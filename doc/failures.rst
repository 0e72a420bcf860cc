Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. Entries are in the order they were met.

Behavioural lane
----------------

**The first behavioural lane ran for 12 minutes and 2 GB without finishing the 8 ns levels run.** The stand-ins used ``if`` expressions in B sources and an ideal switch for the slicer's track and hold, so every slot pulse and every sample edge was a discontinuity that cut the time step, and the deck saved every node of the two channel ladders. The stand-ins now use ``tanh`` edges and a current-mode track and hold, and the lane deck saves only the probed nodes.

**The behavioural lane first took 12 minutes for 50 ps.** The lossless lines that stand in for the mux retiming and the delay match set a breakpoint at every input change and cut the time step to femtoseconds. The lines now carry ``rel=10``, which tools notes give for lines behind a vector fit, and the run takes 42 s.

**The behavioural lane then made 12 to 41 bit errors with the eye at the sampling instants 77 mV open.** The stand-in slicer tracked its input for 4 ps with a 0.25 ps time constant while the lane's time step may reach 2 ps, so the trapezoidal step rang and a few holds kept the wrong sign. The track window is now about 8 ps with a 1 ps time constant, and the behavioural lane made no error in 508 bits at tt.

Transistor blocks
-----------------

**The slicer decided -5 mV wrongly after a +100 mV decision.** The NAND SR latch loaded the two regeneration nodes unequally, depending on its held state, which acted as several millivolts of hysteresis. Inverters now buffer the regeneration nodes, and the SR latch is a NOR latch.

**The receiver clock buffer reached only 0.21 to 0.26 V of swing at ss_hot with two stages.** Its gain fell from 12 at tt to 4.7 at ss_hot, because gm/Id is low at 105 °C and the load resistors are 15 % low. A third CML stage with a small cross-coupled boost pair brings the gain back to 12. The swing at ss_hot is still 0.23 to 0.27 V, below the 0.3 V aimed at, but ``rx_cml_to_cmos`` still gives rail-to-rail clocks with 50.2 to 50.4 % duty there.

**The first receiver data path compressed the PAM4 levels to a ratio of 0.90 at tt.** Its 240-fin input pair nearly left saturation at a 0.62 V input common mode, and its tails reached their knee near 0.4 V. A 60-fin pair with more degeneration and a single delay stage give 0.963. The buffer's gain still drifts over temperature, because gm/Id changes while the degeneration resistor does not, so the outer levels at the delay-match output are only 82 to 89 mV at ss_hot.

**The driver tails lose current at the slow corners.** At mid-scale trim a segment carries 1.89 mA at ss_hot and 2.14 mA at ss_cold against 2.3 mA, because the two-device tails need about 0.3 V while the tail node sits at vdd less the switch's gate voltage, about 0.21 V at ss_hot. The level step at ss_hot is about 80 mV rather than 98 mV, and the ghost clock is 56 mVpp there. A lower-density tail reference or a replica bias that sees the switch's source voltage is the planned fix, and the slow-corner rows stay pending until it is in.

**The odd-mode impedance of the first channel came out at 52.7 ohm.** The skin-effect stages add internal inductance (about 30 nH/m in the package and 15 nH/m on the board at 4 GHz), so the external inductance was lowered to 320 nH/m, and the skin loss was then scaled to give 4.0 dB at 4 GHz.

**The channel test's pulse peak time differed by 14 ps.** The top of the pulse response is flat, and a 1 % ripple above 25 GHz, beyond the ladder's band, moved the maximum. The test takes the peak time as the centroid of the part above half the peak (2 ps apart), and the peak value as the true maximum.

**The ngspice runner failed recovered operating points.** It took ``singular matrix`` and ``gmin stepping failed`` as aborts, although ngspice went on to converge by source stepping. The runner now fails on ``solution failed``, a time step too small, an aborted simulation, an error line or a missing vector, and its tests hold a printed figure named ``errors`` as no abort.

Lane
----

**The lane's operating point diverged to NaN once the real mux was in.** The bench clocks started with all four quadrature phases low, a state that never occurs, in which the mux's master and slave latches are both half enabled against their keepers. Each bench clock now starts in its steady phase at t = 0.

**With the clocks fixed, the PRBS run's operating point still failed where the levels run's converged.** The only difference was the first word, which set some latches against their held state. The PRBS run now begins with two words of level 3, the state of the levels run, before the periodic pattern.

**Step 8 of the block-by-block swap (real ``tx_odt`` and ``tx_bias`` or ``tx_cm_switch`` among behavioural transmitter blocks) never reached an operating point**, in either order of the two blocks. The behavioural driver's controlled current sources and a real bias mirror did not converge together. The step was left out, and the next step, with the bias, the switches and the driver all real, ran.

**With every block on transistors the lane made no error, but sampled 13 ps before the eye centre, with a worst eye of 41 mV where 64 mV was open at the centre.** The receiver's clock path (AC coupling, three CML stages and the CMOS converter) takes about 40 ps and the channel's common mode lags the data by 26 ps, while the data path (CTLE and one delay stage) takes about 6 ps, so the delay match could not be trimmed far enough. Loads on two inverters of ``rx_cml_to_cmos`` first added 32 ps, which overshot to 19 ps after the centre (worst eye 55 mV), and were halved. ``rx_delay_match`` is then trimmed to the centre at tt.

Other corners
-------------

**The first signoff run stopped the lane at ss_hot: "level 3 reads -11.0 mV before the first transition".** The mux flops start from whatever state the operating point gives them, so the slicer input shows a few stale symbols before the held level 3 arrives. At tt they had passed before the window read as level 3 began; at ss_hot the last stale symbol, a level 0, ended 130 ps before the launch, inside that window. The bench now finds the level 3 to 0 step as the last fall through half the final level 3, which the steps 0, 1, 2 and 3 after it never cross downwards, and reads level 3 just before it. Read again from that run's waveforms, the levels at ss_hot are -51.2, -18.6, 17.5 and 53.7 mV. A test with stale symbols that end 100 ps before the launch holds the case.

**The lane at ss_cold reached no operating point.** gmin stepping, source stepping and ngspice's default transient operating point all failed. Without a running forwarded clock, the AC-coupled ``rx_cml_to_cmos`` sat at its trip point, so the twelve slicers' clocks were at mid-rail and their latches passed through folds while gmin or the sources were stepped. Each part alone converged: the converter, and twelve slicers with their clocks from ideal sources at mid-rail or at the rails; the converter with a single slicer did not. A power-up transient of 12 ns with 2 ps steps reached a decided state, but left the transmitter's tail bias at 68 % of its value, since the 2 kohm filter drives the gates of every tail (a time constant of about 10 ns), and a 40 ns power-up cost 20 minutes. The fix is in the converter: a 1 Mohm pull on each coupling node, up on one side and down on the other, gives it a decided idle state, ck high and ckb low, so the slicers idle in a known state too. The lane's operating point at ss_cold then converges by gmin stepping in 109 s. Pulls of 2 and 3 Mohm still failed at ss_cold or ff_cold in a bench of the converter and twelve slicers. The cost is duty: in ``benches/blocks/rx_clock_chain.sp`` at ss_cold, ck moves from 50.70-51.09 % to 51.43-51.83 % and ckb from 51.02-51.37 % to 50.32-50.67 %. In the lane at ss_cold (0 errors in 508 bits, worst eye 85.1 mV) ck's duty is 51.72 % on average and 53.07 % in its worst cycle, over the 53 % limit; in CI the lane at ss_hot gave 52.54 % and 53.13 %, so ``duty_high`` is pending. A single pull, on one side only, failed at ss_cold or at ff_cold in the same bench, so the pulls stay until the converter's duty is centred at ss_cold.

Logic
-----

**Segments at 0.86 and 1.20 of nominal trained to ready.** Each slicer's 50 % point was rounded to its 1 mV code, so the mean step of six slicers carried about 0.3 mV of error, and the stop rule needed 0.5 mV of tolerance to settle. Those segments then ended 0.50 and 0.60 mV from the target and passed. Each search now takes one more probe at the neighbouring code and interpolates the 50 % point to 1/16 mV, and the tolerance is 6/16 mV, about one trim LSB of a 75 mV step. Both cases now end pinned with their flag.

**The first cocotb bench took 1.7 ms of CPU a word.** Vectors driven bit by bit through many continuous assignments (the PRBS compare and an unrolled LFSR) were evaluated again hundreds of times a word. Each vector now has one driver, the LFSR uses fixed tap masks, and the bench reads the wide code vectors only when they change. A word now costs about 50 µs in Icarus, and the logic bench about 240 CPU seconds.

**Icarus 13 rejected some SystemVerilog forms.** A variable index into a multi-dimensional packed array followed by another select, packed-array parameters and a constant function for the LFSR taps all failed. The RTL uses flat vectors with part-selects, generate indices and a literal tap table.

**Register writes made just after reset were lost.** The reset synchroniser holds the logic for two word clocks after ``rst_n`` rises, so a check limit written at once was ignored. The bench waits three words before it writes, and ``doc/logic.rst`` says when the port accepts writes.

**The first phase step stopped the training bench at its first word.** The register of errors seen at each phase code had no reset, because it is data path, and was first written at code 0 of the first sweep, so its unknown bits reached the bench's status word before the trim had begun. The phase step now clears it on every clock while it is idle, as it does its code and word counters, so it is known from the first clock after reset.

Model
-----

**The first pulse responses gave worst-case eyes of 7 to 17 mV.** Each slicer kicks about 20 mV back onto its input for about 25 ps after its clock edge, and that kick landed on every cursor of the pulses. The model's transistor runs then replaced the slicer input from 2 ps before to 30 ps after each clock edge with a straight line before the pulses were cut.

**The model read the ff_cold eye 44 % low.** The lane's worst eye at ff_cold was 42.37 mV and the model's 23.83 mV over the same symbols (CI of c844a7e, schematic, 508 bits). At ff_cold the clock samples 46 ps before the eye centre, just as the data's transitions end, and the lane's eye rises from -16 mV 8 ps before the sampling edge to 49 mV at it. The kickback window began 2 ps before each edge, so the staircase's own transition into the edge was replaced by a straight line to a point 30 ps later, and the model saw a slow edge. The window now starts 2 ps after the clock's mid-supply crossing, where the slicer's regeneration begins at the fastest corner (1.9 ps, from the timing bench). Recomputed from the stored staircase and PRBS runs of that CI, the model's error is 1.5, 7.6, 8.3 and 0.4 % at ff_cold, tt, ss_cold and ss_hot, against 43.8, 6.4, 13.0 and 1.0 % before. A window from the crossing itself gives 15.6, 6.3, 9.9 and 1.6 %, because single edges fall up to 1 ps either side of the mean instant. The model bench's timing margin at ff_cold moves from -0.159 to -0.114 UI, and by at most 0.003 UI elsewhere. A lane run at ff_cold with the new window (commit 3aa2175, schematic, 508 bits, outside CI) then read 42.44 mV on transistors and 41.80 mV from the model, an error of 1.5 %, with 0 bit errors.

**A ripple at the clock period never died out in the pulses.** It is 6 to 9 % of the level peak to peak and changes sign with the level, because the ghost clock's common-mode current modulates the receiver's gain. It is removed per volt of level before the pulses are cut, and the model applies it back as a gain on each clock edge's levels (-3.0 to +2.6 % at tt).

**The first staircase read the top step low, and the trim codes spread from 20 to 60.** Level 3 was still creeping when the first step came at 1.1 ns, because the mux shows stale symbols from its operating point and the bias settles after the clocks start. The first step is now launched at 2.1 ns.

**The trim sweep hung for more than 6 minutes at ff_cold.** The inner nodes of a trim stack whose enable is off are floating, which made the DC sweep singular. The sweep now takes five codes (0, 16, 32, 48 and 63) with ``.option rshunt=1e12`` and a time-out, and interpolates between them. It takes 20 s.

**The drift between trainings is up to 14.8 ps, against the 4 ps that the timing budget allows.** With the phase held, the drift runs move the sampling instant in the symbol by +5.01 ps at tt (0.665 V) and +5.99 ps at ff_cold (0.665 V) (model bench, commit d953393), and by -13.55 ps at ss_hot (-40 °C and 0.735 V) and -14.81 ps at ss_cold (105 °C and 0.735 V) (model bench with an even phase law in place of the phase bench's and a 3.5 ns drift window, commit 534c217). The receiver's clock path to ``ck`` changes more with the supply than the data path does. In the runs of commit 534c217 the clock came 17.6 ps earlier at ss_cold and 0.735 V while the data came only 4.9 ps earlier, and at ff_cold and 0.665 V the clock came 9.2 ps later and the data 3.1 ps later. Most of it is in ``rx_cml_to_cmos``, whose CMOS stages have no counterpart in the data path: ``rx_timing.sp`` gives the converter 69.4 ps at ss_hot and 59.4 ps at ss_hot_hv (0.735 V), while the data path moves from 6.2 to 5.6 ps and the clock buffer by 0.3 ps. Heating moves the data 10 to 13 ps later and the clock only 7 to 10 ps. At ss_cold both runs' changes therefore move the instant earlier, and in the run at both ends they add. The model takes the measured drift off the timing margin in place of the allowance, and the margin falls to 0.092 UI at ss_hot and 0.088 UI at ss_cold against the 0.1 UI of ``timing_margin``, while tt and ff_cold keep 0.169 and 0.175 UI. All of these runs are on the schematic, outside CI, with the group decks still without ``tx_clock_phase``. No change to the clock path's supply sensitivity was made or tried here.

Receiver
--------

**The data buffer's input pair left saturation at the outer levels.** The pad common mode (0.59 V) sits only 110 mV below vdd, so with a 210 mV load drop the input device at the positive peak runs at about 45 mV from drain to source. That compresses the outer levels (smallest over largest step 0.89 to 0.90 at the slicer) and makes the gain rise at cold, where the larger gate voltage restores saturation. A weak-inversion pair of 600 fins made it worse (0.85). A smaller drop gives 0.93 to 0.95 but costs gain, so it was not taken, and the training's trim absorbs the rest.

**The receiver's gain still spreads -6.8 to +18.4 % over corners.** A swing-referenced bias holds current times resistance constant, so a degenerated stage's gain follows gm/Id, which falls when hot and rises when cold. Eight sizings were swept and none stayed within 10 % (best -11.9 / +12.5 % at a gain of 0.76). The sizing with the most gain at ss_hot was kept. A temperature-proportional term in the replica's target, or a gain set by feedback around two stages, is the fix still open.

**The first rx_bias amplifier was 6.4 % off at ss_hot.** A plain five-transistor amplifier driving the tails directly left a 10.7 mV error there, and stacking devices for gain ran out of headroom. A PMOS source into a diode at the mirror's density brought the error to 1.5 % or less.

**A step timing read the data path's delay as about 0 ps.** The equaliser's early zero crossing moved the 50 % point of a 30 ps step. Both paths are now timed on 4 GHz sines.

**The clock buffer gave 0.19 V of swing at ss_hot.** Three 300 µA stages with 48-fin pairs had a gain of about 2 a stage there. Stages of 400 µA with wider pairs fixed it. Stage 1 stays at 64 fins, because 200 fins loaded the common-mode divider and added 22 ps from the pad to CM.

**The group's operating point failed under gmin stepping.** With ``noopiter`` the group failed at tt, ss_cold and ff_cold in turn, because the new bias loops start from a state where their amplifier is off. Plain Newton with node sets on the rx_bias amplifier's nodes solves all four corners.

**The receiver's gain leaves its 10 % band at four crossed corners.** ``rx_data_gain.sp`` gave -11.3 % against tt at ss_hot_hv, -14.9 % at ff_hot_lv, -16.7 % at ff_hot_lv_rc and +12.1 % at ff_cold_rc, with the level ratio down to 0.777 at ff_hot_lv_rc. The CTLE's gain follows gm/Id, which falls hot, its input pair leaves saturation at the outer levels where the threshold is lowest (82 mV drain-source at ff_hot_lv_rc), and the data master's current grows faster than vdd / R at the high supply. CTLE loads and degeneration scaled by 0.85 gave 0.667 and 0.790 at ff_hot_lv_rc and were not taken. It is the same cause as the receiver's compression, and stands open (``doc/corners.rst``).

Clock path
----------

**The clock bench's first run at tt gave 53.37 % on one mismatch seed.** The two PMOS loads of each pump of the duty detector carried unequal currents, an offset that the loop can't see, and the lossy integrator's loop gain of about 1.4 left much of every other offset in place. With mismatch on the pump loads alone the same seed gave 52.76 %. The load stacks are now six high and 22 fins, the same W/L at four times the area, which halves their mismatch and doubles their output resistance. The same twelve seeds then gave 48.96 to 51.96 % at tt, and the converter's delay moved by 0.1 ps (clock bench and ``rx_clock_chain.sp``, schematic, outside CI).

**At the crossed corners the converter lost its stopped-clock state.** At ss_cold_hv the clock chain found no operating point by any of its four ways, and at ff_cold_rc ``ck`` and ``ckb`` both sat at 0.326 V with the clock stopped, because the 300 kohm idle pulls (times R + 15 %) no longer tipped the second stage against fast or slow cold devices at 0.735 V. With 150 kohm pulls the chain solves at ss_cold_hv, holds ck high and ckb low at both crossings, and keeps its duty at tt (50.26 to 50.62 %) and its settling there (2.71 ns). The loop still takes 3.70 ns to settle at ff_cold_rc, against 3 ns, and that stands open (``doc/corners.rst``).

**A pull on the slicer's q did not give the slicers a state at ss_cold_hv, and a stronger pump did not speed the loop at ff_cold_rc.** Every operating point of the clock chain that converged left each slicer at its metastable point, and a 1 Mohm pull from ``q`` to vss found an operating point at ss_cold_hv with the latches still metastable. The slicers now start from an ``.ic`` (see Duty loop and latch states). On the 150 kohm pulls and the loop of that time, a pump bias 25 % stronger (12 kohm in place of 15 kohm) took the settling at ff_cold_rc only from 4.2 to 3.95 ns, so the pump was not the whole cause (``rx_clock_chain.sp`` on copies of the circuits, schematic).

**A five-transistor integrator stalled the duty loop.** At l = 20n its DC gain was about 2, and the loop stopped at the end of its range with 1 to 3 % of duty error left. A charge pump replaced it.

**The charge pump's common mode collapsed to 0.11 V.** The first pump had one-fin loads three high under a 40 µA tail. The loads are now 11 fins wide.

**The converter lost its idle state with 500 kohm pulls.** The operating point at ss_cold left both clocks at mid-rail. 450 kohm still held them, and 300 kohm is used.

**A trim ahead of the deciding stage broke the operating point at ff_cold.** The integrator always runs to the end that fights the idle state, so no trim may sit ahead of the stage that decides it. The trim acts on the third inverter.

**The old 4 GHz inverter chain drifted 25 ps against the data over corners** and sat 18 ps late at tt. The new path copies the data path stage by stage (q inverters, pulse gate, slot gate, a select stage like one mux channel, a predriver) and drifts ±0.5 ps.

**The duty loop seemed to miss its settling time at the cold corners.** Runs of the clock chain bench made before the clock buffer's 400 µA stages and the swing-referenced bias read 3.12 ns at ss_cold and 3.96 ns at ff_cold, and those figures stood in the pending list after the circuits had changed. Run again on the circuits of 3aa2175, the same bench settles in 2.46, 1.72, 2.35 and 2.44 ns at tt, ss_hot, ss_cold and ff_cold, and every cycle after 3 ns lies within 49.62 to 50.68 %.

**The clock chain bench's offset tested nothing.** Its 5 mV of offset of either sign sat between the clock buffer and the converter from the operating point on, where the clock swings 0.5 V, so it moved a crossing by about 0.1 ps and both signs gave the same figures. The offset now steps in at the buffer's input as the clock starts, as the ghost clock's idle offset does, and the delays are taken from the common-mode crossing less the offset. The two signs then settle 0.25 ns apart at tt and ff_cold, and the loop settles within 1.97 to 2.71 ns over the four corners with every cycle after 3 ns within 49.62 to 50.72 % (schematic, circuits of 3aa2175).

**A subthreshold PMOS across the delay stage's degeneration held the gain over corners, but the operating point was lost at ff_cold.** Both receiver stages spread. The buffer's 1/gm is 22 to 37 % of its degeneration over corners, and the delay stage's tail sits near triode (158 mV at ss_cold), so its output conductance shunts the degeneration more at the slow corners. A current or sizing change alone traded ss_cold against ss_hot at about 2.5 to 1. A 16-fin PMOS with its gate at vss across the delay stage's degeneration, with 10 mV more buffer drop, gave -7.4 / +5.8 / +3.7 % at a gain of 0.809, with the peaking and the delay unchanged (``rx_data_gain.sp`` and ``rx_path_delay.sp`` on copies of the circuits, schematic). The operating point at ff_cold then failed in both block benches under every stepping method, for every PMOS form strong enough to matter, so the change was not taken.

**Tail headroom was not the delay stage's main spread.** Raising the delay stage's tail node by 22 mV with a 240-fin input pair, or stacking its tail, took its gain at ss_cold only from +9.4 % to about +8 % against tt. The stage's small-signal gain rises 7.9 % at ss_cold against 3.1 % at ff_cold, and headroom accounts for about 2 points of that.

**A subthreshold device across the degeneration worked on small signals and failed on large ones.** With its gate at 0.8 of the input common mode, an NMOS across the delay stage's degeneration flattened the small-signal gain at ss_cold. Its conduction grew faster than linearly with the outer PAM4 levels, most at cold, so the path gain at ss_cold stayed 15 % above tt's. Two 1.5 kohm resistors in series with it made it linear (level ratio 0.997), but ss_cold still read +15.5 %, and the operating point of ``rx_path_delay.sp`` failed at ff_cold. The change was not taken.

**A data master of its own held the receiver's gain within 8 %.** Scaling the data tails' current alone in ``rx_data_gain.sp`` showed that ss_cold wants about 15 % less current, while ss_hot takes none, because 4 % more lowered its level ratio by 0.011 and 7 % less took its gain to -11 %. A target that rises with temperature therefore raises ss_hot's current as much as it cuts ss_cold's, and a PMOS held at 0.75 of vdd less its Vsg gave only -11.1 / +11.8 / +9.8 %. The data tails now take a tenth of the loop's current, a PTAT branch of about 20 uA and a 28 uA branch whose PMOS is in triode at tt and hot but limits its current at the cold corners, while the clock line stays on the loop's diode. ``rx_data_gain.sp`` then reads 0.819 at tt and -6.6 / +7.4 / +7.9 % at ss_hot, ss_cold and ff_cold, with the level ratio within 0.001 and the peaking within 0.03 dB of before, and ``rx_path_delay.sp`` and ``rx_timing.sp`` find their operating point at every corner with the data delay within 0.7 ps (schematic, circuits of a5207b2). A lane run at ff_cold on the same circuits (schematic, 508 bits, outside CI) gave 0 bit errors, a worst eye of 41.84 mV against 42.44 mV before, and a model error of 4.8 %. Its group decks found their operating point on the first set of options, although both still lost their step at 3 ps and ran again at 2 ps, and the bench took 1461 CPU seconds against 1982 before.

**The converter's corner spread sets the centring error.** The stage-by-stage timing bench (``benches/blocks/rx_timing.sp``) put the clock path from the pads to ``ck`` at 70.8, 87.4, 91.0 and 52.4 ps at tt, ss_hot, ss_cold and ff_cold, of which the converter is 44 to 67 ps and the clock buffer 20 to 31 ps, while the eye centre sits 100 ps after the pad clock crossing within 1.2 ps at every corner. With the delay capacitors removed, the converter takes 19 to 38 ps and the eye centre would be 36 to 58 ps late. Centring that with the data path would need 70 to 80 ps more CML delay, which costs eye bandwidth, and no mix of CML and CMOS stages gives a corner-independent 100 ps. A delay locked to the clock period is needed.

**Lowering the delay-match trim cost 10 mV of eye.** At a trim of 0.7 instead of 2.5, the worst eye at ss_hot fell from 48.2 to 38.0 mV, and the eye moved later rather than earlier, because the trim capacitors shape the pulse as well as delaying it.

**A quarter-period delay loop in the converter broke the duty at tt.** A mixer of ``ck`` and ``ckb`` against ``ckp`` and ``ckn`` set controlled pull-downs in the first two inverters, and cut the clock spread over corners to 0.8 to 3.4 ps and the worst timing margin from -0.159 to 0.036 UI (model bench, schematic, at tt, ss_hot and ff_cold). The duty per cycle then ran from 46.67 to 52.17 % at tt, because the two loops interact after the clock starts, and faster duty pumps made it worse (45.91 to 52.84 %). The lock also sat about 16 ps early. A lock target later than a quarter period deadlocked at start-up, because the mixer reads 50 % agreement while ``ck`` is idle and the loop ran its control to the slow end, and a cross-coupled load on the loop's integrator made the lock hysteretic. The loop was not taken into the design.

**Locking ahead of the third inverter centred the eye, and the duty then drifted at tt and ss_cold.** Driving the delay loop's mixer from the second inverters' outputs instead of ``ck`` and ``ckb`` puts the third inverter and the output driver after the locked point, and their delay grows at the slow corners as the centring error did. The centring error fell to -1.7, 4.8 and 5.5 ps and the margin rose to 0.148, 0.144 and 0.157 UI at tt, ss_hot and ff_cold (model bench, schematic). The duty per cycle then ran from 45.88 to 53.21 % at tt and from 43.59 to 53.96 % at ss_cold, where the margin was -0.029 UI. The delay loop settles within 0.7 ns of the clock's start, so it does not chase the duty loop. The ghost clock's idle offset steps when the clock starts, and that step passes the clock buffer's two AC couplings and leaves a tail of about 1.5 ns (+59 mV of ``ckp`` - ``ckn`` at 0.5 ns, -24 mV at 2 ns at tt). The loop's weak, starved pull-downs make the first inverter's delay depend on its input level, which turns that tail into opposite duty errors on ``ck`` and ``ckb``, and the duty loop's control sits near its floor and cannot follow. A strong first inverter with the control on the second one removed that sensitivity, but the two loops then rang with a period of about 1 ns, or fell into a 2 ns limit cycle with a slower delay loop. None of these loops is in the design.

**Held data split the ghost clock's current unequally, which put the clock on the data.** The two legs of a pair shared one tail in ``tx_cm_switch``, so at held data their drain voltages, 120 to 170 mV apart, split the switch current through the short devices' output resistance. On the group at tt without mismatch that was 133 uA peak to peak, 3.3 of the 4.8 mVpp at the pads. Each leg now has a tail of its own, so the switch device works as a cascode on it. The switch's share fell to 0.78 mVpp, and the feedthrough bench's worst at tt from 6.61 to 4.42 mVpp, with the ghost swing and the tails' headroom unchanged (feedthrough bench and ``tx_cm_switch_group.sp``, schematic, outside CI).

**The first feedthrough windows caught the mux's start-up and a late slot.** From the operating point the mux latches hold other levels, which put glitches on the pads until about 0.65 ns, and held inputs that changed near the latch window of slot 2 sent one slot a frame late on one seed, which read 119 mVpp. The bench now launches each level 50 ps after a ``ck0`` edge as the lane does, measures over the frame after it reaches the pads, and refuses a run whose four held levels are not in order.

**The CTLE fault stopped the model bench instead of failing its row.** With the CTLE's capacitor dropped every eye at ss_hot is closed, so no slicer had an open window at both wire loads, the wire term had no centre to compare, and the model bench exited with an error before it printed ``eye_min_mv``. Signoff then had no value for ``model_eye_worst`` and could not see the fault (CI of 7cce490). Where no window is open at both loads, the wire term is now the margin that wire 2 takes off, never below zero, so the bench prints every figure and the margin is that of the worse load.

**The first wire runs cost about 100 CPU seconds each.** A third of that was gmin stepping, and a staircase that began at level 3 spent about 1 ns on the 0 to 3 step from the mux's start-up state, while a 0.1 ps fit grid read the real shift of about 0.04 ps as zero. The wire runs now find the operating point once, start both transients by plain Newton from a node set on every node, step up from level 0, and refine the fit on a parabola between grid points, so both runs take 143 to 161 CPU seconds together.

Transmitter mux
---------------

**A shared pull-up per slot was not taken.** One 48-fin PMOS shared by a slot's six gates would remove 20 more devices, but it made the latency 1.5 ps earlier and the edges 2.5 ps faster, because the pulse line lost 48 of its 120 fins of load. Restoring the timing needs a smaller pulse NAND, which changes the load on the q lines.

Lane
----

**The group's operating point failed at ff_cold in the first CI run of the trained lane.** The new bias loops (``tx_bias`` and ``rx_bias``) give the group several ways to fail from a guess with their amplifiers off, and at ff_cold gmin and source stepping succeeded or failed with the order of the deck's source lines. Node sets from the bias loops' own operating point, and 1 Tohm to ground on every node, each rescued one deck and not the next. The bench now tries three ways in turn (gmin stepping from the bias node sets, plain Newton without them, and gmin stepping with 1 Gohm to ground), each with 10 or 1 Gohm from every node to ground, and says in its log which one found the operating point. The model bench at ff_cold then ran through on the second way. A sturdier start-up for the two bias amplifiers is still the real fix.

**A 4 ps largest time step stopped the PRBS run at 0.7 ns.** ngspice reported the time step too small at ``iref_rx``, and with 100 fF on both reference nodes at a channel ladder node at the same instant. Gear integration at 4 ps got to 2.06 ns. The lane uses 3 ps, which ran the whole tt lane, and a run whose step collapses is made again at 2 ps.

**The 3 ps step still collapses at ff_cold, so the lane there takes twice the CPU.** The staircase deck of ff_cold, cut at 2 ns, stops at 1.2725 ns with a time step of 4e-24 s. With 1 pF added on ``iref_rx`` it stops at the same instant at a channel ladder node, so the named node is incidental. Gear integration stops at 20 ps, and a largest step of 2.9 ps runs through. No source has a breakpoint at that instant. A step chosen just below a failing one would pass this deck by luck, so the fall-back to 2 ps stays.

**The group's operating point costs a minute a deck.** The lane at ff_cold took 1471 CPU seconds in the CI of 9282bab and 1683 in the CI of the landing of c6e4031, against the 1500 of ``lane_cpu``, and ``tx_clock_phase`` in the group adds about a fifth. On the PRBS deck of ff_cold, cut to its operating point, gmin stepping takes 2167 Newton iterations and 57 CPU seconds, and each group deck of the lane pays that once. Plain Newton first failed and then cost 68 s, 500 iterations for it 89 s, a tenfold stronger gmin step 46 s, longer steps 74 s, and source stepping and the KLU solver found no operating point. With every one of the deck's 3452 node voltages as a node set, from its own operating point, plain Newton converged in 35 iterations and 5 s. The receiver's 208 nodes alone, the other 3244 alone, or every node from the PRBS deck's operating point in the staircase deck did not converge, so a node set saves time only for the same deck again. The wire runs' deck, which leaves out the receiver's delay stages, converter and slicers, solves in 14 s, so the converter's duty loop and the slicers make the operating point hard. The stronger gmin step was tried on one deck only and was not taken (decks of the CI of 9282bab run again, cut to their operating points, schematic). ``lane_cpu`` stands in ``signoff/pending``.

**Training trimmed the top step against levels that were still settling.** The model's staircase read levels 2 and 1 six symbols after each one-level step, while the channel and the receiver were still settling, so its top step read 11 % short at tt and 14 % at ss_hot. Training raised segment 3 to codes 50 to 62, and the PRBS runs at those codes gave step ratios of 0.86 to 0.92 at the pads (CI of 4d4b6e5, read again with the step-ratio measurement). Training now trims the steps of the settled run, a DC sweep of the whole group through the four held levels.

**With settled steps, training cut segment 2 to code 9 at ss_hot and left the pads unequal.** The receiver compresses the outer levels. With equal steps at the pads, the outer steps at the slicer input are 0.897 of the middle one at tt and 0.892 at ss_hot at DC (0.908 already at the CTLE's output). Training equalises the slicer's steps, so it moved that compression to the pads (``pad_step_ratio`` 0.886 at tt and 0.879 at ss_hot) and took segment 2 below code 16 (lane, schematic, outside CI). Because the outer symbols swing less on average in PRBS than when held, the PRBS samples see less compression than the DC steps, and the slicer's ratio came out at 0.9498 at ss_hot. This is open, and stands in ``signoff/pending``.

**Moving gain from the CTLE to the delay stage linearised the CTLE but not the path.** At ss_hot the CTLE's input pair enters triode at the outer levels (Vds 102 mV against a Vdsat of 123 mV), because the pad common mode puts its gate 105 mV below vdd while its drain falls by the load's drop and the swing. A 215 ohm CTLE load lifted the CTLE's own ratio from 0.910 to 0.983, but the delay stage then needed 1.5 times its gain at 0.2 mA a side, so its 1/gm share and its tail's headroom held the path at 0.90 to 0.95. The best split tried gave ``path_level_ratio`` of 0.948, 0.940, 0.970 and 0.964 at tt, ss_hot, ss_cold and ff_cold, with the gain at ss_hot 11.9 % below tt's, outside the receiver's 10 % budget (``rx_data_gain.sp`` on parameterised copies, schematic). It was not taken.

**Lower-density data tails, an ideal load bleed and an ideal level shift did not linearise the receiver either.** Doubling or tripling every data tail from a wider data master raised the master's current by 9 to 12.5 % at ss_hot, so both load drops grew and ``path_level_ratio`` fell to 0.873 and 0.867. With the current held by an ideal copy it stayed at 0.887, because the CTLE's input pair, not the tails, sits 44 mV into triode at the outer level. A 30 % ideal current bleed on the CTLE's loads with an ideal 60 mV shift before the delay stage reached 0.959 at ss_hot with the gain 11.9 % below tt's. At 0.665 V, with the pads at 0.843 vdd, two CML stages cannot hold both the saturation margin and the degeneration at a path gain of 0.82, so a third stage, a gain set by feedback or a higher receiver supply is needed (probe decks on parameterised copies of ``rx_data_gain.sp``, schematic, none taken).

**Loads on the slicer only moved the collapse of the 3 ps step at ff_cold.** The staircase deck collapses at 1.2725 ns and the PRBS deck at 0.66 ns, each at the first clock edge at which a group of slicers decides. With the behavioural slicer both decks run through, and 0.5 fF on the latch nodes kept the staircase at 3 ps, but with 1 fF on the slicer's tail the PRBS deck still collapsed, at 0.8975 ns. The collapse stays at the same instant with ``itl4=100`` and with KLU, so Newton fails there whatever the step or the solver. The loads also cost clock-to-q (41.4 to 52.1 ps at ss_hot) and were not taken. The fall-back to 2 ps stays, and the benches count it.

**Defining the slicer's tail and the converter's stack nodes did not keep the 3 ps step at ff_cold either.** A reset device that also pulls the slicer's ``tail`` to vdd moved the collapses to 0.8975 ns (staircase) and 0.7725 ns (PRBS), and 200 kohm keepers on the duty-trim stack nodes of ``rx_cml_to_cmos``, which sit 0.1 V beyond the rails at the collapse, left the PRBS deck failing at 0.66 ns. A replay of the receiver alone, its inputs driven by the lane's waveforms, collapses in 8 s of CPU at the same instant, but only for some resamplings of its input, and only when several slicers evaluate together on one clock edge. A single device swept through Vds = 0 at ff_cold is smooth. The operating point also leaves every ``ck`` slicer's latch at its balance point (``xn`` = ``xp`` = 0.363 V) while ``ck`` is high, so which way each falls in the first 50 ps is set by numerical noise. Neither was shown to be the cause, and no change was taken (short decks and replays, schematic).

**The collapse of the 3 ps step at ff_cold is one Newton attempt that diverges inside a slicer decision, not a node without a defined state.** At ff_cold a decision pulls the slicer's ``tail`` from 0.42 V to 0 and ``dp`` from 0.75 V to 0 in 1 to 3 ps. When a 3 ps step begins partway through that fall (``tail`` 0.15 to 0.19 V, ``dp`` 0.37 to 0.52 V, at 1.2725 ns in the staircase deck and 0.663 ns in the PRBS deck), the first Newton iterate carries ``dp`` to -0.36 to -0.48 V. There the input and latch devices see more than 1.1 V of gate drive, which at ff_cold is past the peak of their drain current, so the linearised model barely pulls the node back. The kit's compiled BSIM-CMG limits no terminal voltage, so the iterates reach tens of volts and then NaN within six iterations, and ngspice starts every shorter retry from that vector, so no retry recovers. Neither failure was the deck's first decision (the ``ck`` slicers had decided at 0.766 and 1.019 ns), and whether an edge fails depends on where the step boundaries fall. In receiver replays the step was lost in 18 of 36 cases at 3 ps, 2 at 2.5 ps and 1 at 2 ps. In a three-device reproducer, 5 fF on ``tail`` cut the losses from 37 of 40 cases to 1, but loads of that size cost clock-to-q the slicer has not got (41.42 ps at ss_hot against 41 ps). Clamps on ``dp`` and ``tail``, a tail resistor, backward Euler, gear and a retry from the accepted solution did not help. This was the third attempt (device-evaluation traces of both lane decks at ff_cold, replays and reproducer decks, schematic). No change was taken, and the fall-back to 2 ps stays and is counted.

**The lane's CPU at ff_cold sat on its limit, so its pending row failed CI on a faster machine.** With ``tx_clock_phase`` in the group the lane took 1542 and 1646 CPU seconds at ff_cold in the CIs of dc1ad76 and 3097759, each alone on this machine, against the 1500 of ``lane_cpu``, and less than 1500 in the landing's CI of 3097759, where the pending row then found nothing failing and signoff failed. The decks themselves take about 1280 s: each deck of the CI of dc1ad76 at ff_cold, run again eight at a time, took 467 s for the PRBS run, 166 for the staircase, 312 for the three drift runs, 141 for the settled runs, 89 for the wire runs and 42 for the phase law, and training 52; the rest is the load of a full machine. In the wire deck ngspice spent about half of its time evaluating devices and most of the rest stamping and factoring with the Sparse solver (perf). A largest step of 3 ps collapsed the staircase and PRBS decks, as before, and made the drift decks slower; abstol 1e-10 and vntol 1e-5 saved under 5 %; plain Newton from the wire runs' node sets took four times as long as gmin stepping on the other decks; and other gmin factors saved the settled run about a tenth of its Newton iterations. KLU with its default pivot threshold of 1e-3 lost the PRBS deck's step at 0.27 ns. With a threshold of 1e-2 it ran every transient deck of the lane and the model's runs through at all four corners, on the same time points as Sparse: the waveforms agree within 0.11 mV at ss_hot and ss_cold and within 1.9 mV at tt, apart from one latch output of the tt PRBS deck in its first 20 ps, before any decision is read, and every figure read from the PRBS decks of tt and ff_cold is the same to six digits. It took 113 s for the staircase and 68 to 73 s for each drift run at ff_cold, against 166 and 95 to 111 s, and the wire runs' operating point 3 s against 20. For the settled runs its gmin stepping took 256 to 265 s against 27 to 41 s, so they stay on Sparse. The lane bench at ff_cold on KLU then took 1046 CPU seconds alone, with every figure as before (0 errors in 508 bits, worst eye 64.61 mV, model margin 0.160 UI, schematic), and 804 to 1042 at the four corners in the CI of 8d842a1, and ``lane_cpu`` left ``signoff/pending``.

Driver bench
------------

**The driver bench's DC sweep was lost at ff_cold.** The sweep of mismatch seed 5 stopped at trim index 52.75 of level 3, after 32 fallbacks to gmin stepping. ngspice named node ``iref`` only because its last fallback, a transient operating point from zero, failed there. The ``tx_bias`` nodes stayed within 0.1 mV along the sweep, and the solution matched a fresh operating point within 1 µV, so the loop had neither a second state nor any drift. At -40 °C a quarter-supply step of a trim gate turns a cell's enable from on to off in one step, its 9-high stack collapses, and Newton from the previous point fails. The sweep now visits the four levels at each code before it moves the code, moves the trim bits in eighth steps, solves with KLU, and runs a lost sweep again with halved steps and node sets for ``tx_bias``.

**With KLU and no node sets, the first operating point of the trim fault's netlist failed at ff_cold.** It was 1 of 102 first points checked at three corners. Node sets from ``tx_bias`` alone solved it, but they slowed every sweep point by up to a half, so only the retry carries them.

**The first trim stack fault was not caught in CI.** Its short stack sat in segment 2's middle unary cell, whose 31 to 32 carry lies where training takes segment 2. At tt, ss_cold and ff_cold the trim step read 1.66 to 1.68 %, but training then stalled on the 3 LSB carry and the driver bench stopped without a level ratio, so signoff had no value at three of the four corners and judged the item an error rather than a failure (at ss_hot, where training reached ready, it read 1.37 %). The fault now sits in segment 2's top unary cell, whose 47 to 48 carry lies far from the codes that training reaches.

Duty loop and latch states
--------------------------

**The duty loop rang at ss_cold and settled only by about 7 ns.** The pump's common-mode sense, 500 kohm into the 264 fins of load gate on ``cmp``, made a slow common-mode pole that coupled into the control voltages, so the duty overshot by about 1 point. The integrating capacitors now go from each pump side to ``cmp`` instead of vss, with 5 Mohm sense resistors, and the response has no overshoot (``rx_clock_chain.sp``, schematic).

**A smaller or larger integrating capacitor slowed the loop.** At 5 fF it took 3.35 to 3.58 ns at tt, ss_cold and ff_cold, and at 20 fF 3.33 to 3.46 ns at tt, against the 3 ns asked. At 0.735 V, 5, 7, 14 and 20 fF gave 3.95, 3.45, 2.95 and 3.21 ns at tt. The control already ripples 0.12 to 0.26 V peak to peak, and more ripple lowers the loop's effective gain, while the duty's final creep, with a time constant of about 0.7 ns, grew longer with less capacitance. The capacitors stay at 10 fF.

**More pump current did not speed the loop.** Doubling the pump tail without resizing the loads pulled ``cmp`` from 0.29 to 0.25 V and moved the duty at ss_cold to 47.2 to 47.7 %. A 1.5 times tail with four-high loads gave 3.58 ns at tt, and an 11 kohm pump bias resistor in place of 15 kohm 3.33 ns at tt and 0.735 V. None was taken.

**Wider trim branches bought speed with delay.** 16-fin trim branches beside the 2-fin fixed pair cost 0.6 ps but still settled in 3.08 ns at tt. With a 1-fin fixed pair the loop settles in 2.71 ns, and the converter's delay grows by 1.6 ps at tt, 4.6 ps at ss_cold and 1.2 ps at ff_cold (rising edge, ``rx_clock_chain.sp``). That design was taken. Twelve-high 44-fin pump loads helped little and moved the duty at ss_cold to 47.6 to 47.9 %, so they were not.

**A zero in the integrator made the duty overshoot.** A 20 or 50 kohm resistor in series with each integrating capacitor, with 2 fF across it, let the duty overshoot by about 2 points on its way in, and it settled in 4.2 to 4.3 ns at tt and 0.735 V. It was not taken. A shorter input coupling (self-bias resistors of 30 or 20 kohm, or 10 fF coupling capacitors) gave 3.08 to 3.33 ns, and was not taken either.

**The clock bench still settles after 3 ns at tt and ff_cold.** With the loop above, the block bench settles within 2.96 ns at every locked corner and both ends of the supply, but with the clock bench's 12 mismatch seeds the slowest seed settles in 3.20 ns at tt (seed 1, ``ck``) and 3.29 ns at ff_cold (seed 9, ``ckb``), against 2.36 at ss_hot and 2.98 at ss_cold. The loop follows the clock buffer's own start-up tail: ``ckp - ckn`` has 47.5 % duty at 2.5 ns and 49.9 % at 8 ns at tt, so the converter corrects a duty that is itself still moving. The settling time can only take the values of the clock's rising edges, 0.25 ns apart, so one cycle decides the row. This is open, and stands in ``signoff/pending``.

**Recentring the duty at ss_cold gained too little.** The tighter loop lowered the duty's centre at ss_cold by about 0.7 points, to 47.29 % at the worst seed. A 7/4 steer ratio moved ck's final duty by -0.12 points, a 5-fin complement side by +0.18 and a 1p/1n complement inverter by +0.30. The last moved ss_hot's ``ck`` by +0.44 points and delayed settling by one cycle, to 3.07 ns at 0.735 V at tt and ff_cold. A shift that is the same at every corner gains at most about 0.24 points, because ss_cold sits at the low end and ss_hot's ``ck`` at the high end. The 1p/2n ratio stays.

**A nodeset on the slicer's latch did nothing.** ngspice applies a ``.nodeset`` only in the first step of gmin stepping and then drops it, and every group deck starts with ``noopiter``, which goes straight to gmin stepping, so every latch still came out at its balance point. On a bistable test deck with ``noopiter``, the nodeset gave 0.377 and 0.377 V and an ``.ic`` 0.735 and 0 V. The slicer now holds ``q`` low and ``qb`` high with an ``.ic`` through the transient's operating point, which ngspice keeps through every gmin and source step and releases at t = 0, and ``xn`` is a nodeset only.

**Holding the slicer's ``xn`` as well broke the operating point.** With an ``.ic`` on ``xn``, the clock chain at ss_cold_hv failed with "Pivot not found" whenever six or more slicers shared their inputs. ``xn`` is therefore a nodeset, not an ``.ic``.

**The settled run could not be made to start each level from the one before.** Three attempts were made. A 61-point sweep in steps of 0.05 level, with ramped Gray bits, still found 22 of its first points from scratch and had cost 1112 CPU seconds when it was stopped. A transient settled run lost its time step at 1.125 ns, during the first level ramp, with trouble at ``iref``. Pulls of 1 Mohm on the slicers' ``q`` with 300 mV reference offsets let a sweep that changes nothing continue, but not the level sweep. Two causes were found. ``noopiter`` applies to every point of a DC sweep, and the slicers on ``ck``, which is held high in the settled run, sit in evaluation, where a DC analysis leaves each StrongARM at its balance point and no ``.ic`` applies. The settled run therefore found each of its four levels by gmin stepping from scratch, on the first set of options (``make settled-skew``, schematic), until levels 1 to 3 were started from a staircase in level 0's deck ("The settled run's transient operating points put the lane at ff_cold 6 CPU seconds over ``lane_cpu``"). A defined state of an evaluating StrongARM needs a deliberate asymmetry in the slicer, which was not made.

**The faster duty loop moved the sampling instant, and with it the eyes and margins.** The 1-fin fixed pair of the converter's third inverters makes the forwarded clock 1.6 ps later at tt, 4.6 ps at ss_cold and 1.2 ps at ff_cold (rising edge, ``rx_clock_chain.sp``). The eye centre sits after the sampling instant at every corner, so the model bench's timing margin rose from -0.010, 0.099, 0.123 and -0.098 UI (CI of 7cce490) to 0.001, 0.119, 0.161 and -0.094 UI at tt, ss_hot, ss_cold and ff_cold (CI of 683c727, schematic). At ff_cold the clock samples 42 ps before the eye centre, on the eye's steep leading edge, so the lane's worst eye there rose from 44.34 to 52.20 mV and the model bench's peak-distortion eye from 32.14 to 38.78 mV. At ss_cold the lane's worst eye fell from 56.48 to 54.07 mV. The clock bench's duty moved from 47.80 to 52.90 % to 47.74 to 52.23 % at ss_hot and from 48.01 to 52.08 % to 47.29 to 51.37 % at ss_cold, because the tighter loop lowered the duty's centre at ss_cold. The lane's duty per cycle moved with the loop as well, to 49.80 to 50.57 % at tt and 48.70 to 49.36 % at ss_cold (49.95 to 50.80 % and 48.98 to 51.09 % before), and the model's eye error and the span centres moved with the eyes. The driver bench's figures, the energy, the trained codes and the pads' step ratios came out as in the CI of 7cce490, the slicers' step ratio within 0.0015, and the feedthrough moved only at ff_cold, from 5.69 to 5.72 mVpp, because every deck there now runs at 2 ps.

**Sense sources in the drawn group netlists broke the settled run at ff_cold.** A 0 V source in the ground of each transmitter block in ``tx_group`` and ``tx_pair`` changed none of the circuit's solutions, but it changed the matrix that gmin stepping walks, and the settled run at ff_cold then found no operating point for level 1 ("singular matrix" in the clock buffer, then "timestep too small" at ``iref``), so the lane and model benches failed there (CI of e95e5e8). The same deck with the netlists as drawn found all four levels. The lane bench now puts the sense sources into copies of the two netlists for its PRBS deck alone, and every other deck keeps the netlists as drawn.

Logic layout
------------

**Regular-threshold cells missed the slow corner by 280 ps.** The path is the level trim's compare of the step sum less the target, about 40 cells deep through ripple chains of full-adder cells. Repair during clock-tree synthesis stopped at -287 ps after 800 iterations. The flow now uses the low-threshold cells (``ASAP7_USE_VT = LVT``), as the analog blocks use the low-threshold devices.

**Low-threshold cells with the platform's full-adder map still missed after global routing.** The slack was -9.2 ps at 50 % utilisation and -25.8 ps at 40 %, and repair gave up (RSZ-0062). With ``ADDER_MAP_FILE`` left empty, Yosys and ABC build the adders, and the slack became +76 ps after placement and +60 ps after routing (flow with the settings of 348f1cf, outside CI).

**Lower utilisation did not shorten detailed routing and cost setup slack.** At 40 % and a place density of 0.50 the router's first pass left 9374 violations against 9870 at 50 %, and took 31 CPU minutes against 29. The flow stays at 50 % and 0.60.

**The first annotation check failed on 224 drivers without parasitics.** All were the clock tree's dummy loads (``clkload*``), whose outputs drive no net. The timing reader now passes over exactly those names.

**The flow takes 8822 CPU seconds against the plan's 2400.** Detailed routing took 2203 s of the 2801 s of wall time and about 6500 CPU seconds at 4 threads, with about 11,700 violations after its first pass, most of them end-of-line keep-outs on M2. The block has 42,719 cells, because every register is a ``DFFASRHQNx1`` whose unused set pin takes a tie cell (about 4060) and the fast corner adds about 2800 hold buffers. Cell padding, ``ROUTING_LAYER_ADJUSTMENT`` and ``SKIP_REPAIR_TIE_FANOUT`` were not tried. The budget stays missed, and CI runs the flow with 8 threads beside the spec group.

**CI took 64 minutes because the flow started last.** Signoff starts its jobs in the order of the rows, eight at a time, and the flow's rows come last in the locked limits, so in the CI of 4326349 the flow started 1537 s into the spec group and ran alone for its last 1766 s, on 4.4 cores on average. CI now starts all 30 jobs at once (``signoff run -j 30``), and the analog benches run at ``nice -n 19``, so the flow's serial stages keep their cores and the ngspice workers fill the rest. Their decks are limited in CPU seconds, since their wall time now waits on the flow. The layout fault's test stops at the floorplan instead of after placement. The CI of 4bbc42d took 55 minutes (3283 s), with the same figures, and the CI of 20cf0ed 59 minutes (3555 s), so the margin to the hour is small.

**The layout fault was not counted as caught.** With the utilisation typed as 500 the flow bench stopped at placement and exited with no figure, and signoff took ``setup_slack_slow`` as a row without a value, an error rather than a row that went from pass to fail, so the faults check failed (CI of 4326349). The fault is now caught by a test of its own that passes on a clean copy and fails on the patched one. It first ran the flow's first three stages (``--until place``), 480 s on a clean copy, and now stops at the floorplan (``--until floorplan``), whose stage fails when its cells take more than 100 % of the core.

**The reset style cut the tie cells but not the routing.** With the asynchronous reset only on the registers that steer the bring-up or drive a port, 812 of the 4060 flip-flops keep the set-and-reset cell, and the routed block has 814 tie cells, 2071 hold buffers and 37 163 cells against about 4060, 2800 and 42 719. The flow bench still took 8273 CPU seconds and 2634 s at 4 threads (``hacklet.flow --threads 4`` on commit bf2b544, outside CI). Detailed routing took 6540 of them, because its first pass still left 10 599 violations (4470 of them end-of-line keep-outs on M2) and needed four more passes. Pin access, which global routing computes, took 644 CPU seconds on 22 386 groups of abutting cells. Most hold buffers delay the ``decision`` inputs, whose 200 ps input delay arrives before the 190 to 290 ps clock tree at the fast corner.

**A one-site cell padding shortened pin access but not detailed routing.** With ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`` the detailed placer leaves a gap between neighbouring cells, so pin access ran on 37 112 groups, nearly all of them single cells, in 22 CPU seconds. The router's first pass still left 10 699 violations, 4551 of them end-of-line keep-outs on M2, and routing took 6592 CPU seconds. The bench took 7675 CPU seconds and 2464 s at 4 threads, with the same slack within 4 ps. The padding is kept.

**Reserving M2 and M3 from the global router cut routing by a quarter, and the flow stays over its budget.** ``flow/fastroute.tcl`` takes 70 % of M2 and 40 % of M3 from the global router, against the platform's 25 % on every layer. Global routing then put 58 000 units of demand on M2 against 117 000, and moved it to M4 to M6. The router's first pass left 7939 violations (3162 end-of-line keep-outs on M2), the second 825, and routing took 5037 CPU seconds. The bench took 6150 CPU seconds and 2119 s at 4 threads (``hacklet.flow --threads 4``, outside CI), still 2.6 times the plan's 2400. Setup slack at the slow corner rose from 37.2 to 46.5 ps, and the other slacks moved by less than 1 ps. The adjustment is kept. Detailed routing alone takes twice the budget, so the budget needs a smaller block or a larger allowance.

**With the phase step in the logic, detailed routing took 6062 of the flow's 7649 CPU seconds, and its first three passes each worked over the whole block.** In the CI of 8c0f937 (8 threads) the block had 40 302 cells, 884 tie cells, 2517 hold buffers and 4386 flip-flops. The router's passes left 8634, 1116, 588, 20, 2, 2 and 0 violations and took 1690, 2247, 1307 and 544 CPU seconds for the first four. The first pass left 3663 end-of-line keep-outs and 1783 markers left for a recheck on M2, while global routing had filled M2 to 66 % and M3 to 47 % of what it was given, without overflow. The stages other than detailed routing took about 1600 CPU seconds together. Of the hold buffers, 1535 delay the ``decision`` inputs, 489 ``tx_word`` and 60 ``reg_wdata``. Clock-tree synthesis inserts them against its estimate with placement parasitics, which puts the ``decision`` register's hold slack at -126 ps (-78 ps in the next run). In the routed block of the next run the worst of those paths keeps 73 ps of hold slack at the slow corner and 101 ps at the fast corner through five hold buffers, and every path from an input keeps at least 60 ps, so most of the buffers are not needed there. The synthesis report is flat, and Yosys on each module alone gave 16 590 generic cells in ``sequencer``, 8873 in ``level_trim``, 2563 in ``prbs``, 1803 in ``registers``, 1661 in ``phase_train`` and 324 in ``serialiser``.

**Reserving 90 % of M2 from the global router did not lower the first pass's violations.** With M2 at 90 % in ``flow/fastroute.tcl`` (M3 still at 40 %), global routing put 24 700 units of demand on M2 against 62 200 and took 520 CPU seconds against 432. The router's first pass still left 8711 violations (3423 end-of-line keep-outs on M2) and took 1622 CPU seconds at 3 threads. The same pass on the global route of the CI took 1739 CPU seconds at 3 threads and 1690 at 8, so the thread count changes its CPU time by little. The run was stopped in the second pass, after about 3000 CPU seconds, so it has no slack or cell figures (``hacklet.flow --threads 3`` on commit f2ca866 with the one setting changed, outside CI). M2 stays at 70 %.

**Counting each slicer's threshold run shrank the block by a sixth and cut the flow's CPU by 29 %.** The sequencer found each slicer's run length by subtracting the run's first code from the sweep code, a 10-bit subtractor and a 9-bit multiplexer for each of the 48 slicers. It now counts the run's length and keeps the code where the best run ends, and the centre is that code less half the length, which gives the same codes. ``prbs`` now keeps only the 64 compare bits that the error counters read, and its history shifts without a clear, because the checker reads an entry only once its valid bit is set. Synthesis gave 31 664 cells against 38 365, and the logic bench gave the same figures for all 13 cases. The routed block has 33 774 cells, 884 tie cells, 1814 hold buffers and 4306 flip-flops. The router's passes left 6193, 702, 375, 6, 1, 1 and 0 violations, with 2559 end-of-line keep-outs on M2 in the first, and took 4340 CPU seconds. The bench took 5448 CPU seconds and 2240 s at 3 threads, with setup slack of 58.0 and 236.0 ps and hold slack of 44.4 and 11.9 ps at the slow and fast corners (``hacklet.flow --threads 3`` on commit 441ff60, outside CI). The change is kept. The flow is still 2.3 times the plan's 2400.

**Six access points on each cell pin ended detailed routing two passes earlier, with 9 % less CPU in all.** Detailed routing now asks pin access for at least six access points on each cell pin, against three by default (``-min_access_points 6``), so that it can spread the M2 stubs of neighbouring pins. On the global route of commit 441ff60 the first pass then left 6071 violations against 6193, with 2475 end-of-line keep-outs on M2 against 2559. In the flow the passes left 6071, 693, 467, 12 and 0 violations, so the three closing passes that had taken 212 CPU seconds were not needed, and detailed routing took 3999 CPU seconds against 4340. The bench took 4952 CPU seconds and 2035 s at 3 threads, with the same cells and slack within 1 ps (``hacklet.flow --threads 3`` on commit 652fc85, outside CI). The stages before detailed routing, the same in both runs, took 763 CPU seconds against 900, so about half of the cut is the spread between runs. The setting is kept. The flow is 2.1 times the plan's 2400, and detailed routing alone still takes 1.7 times it.

Write-timing interpolator
-------------------------

The figures of these notes are from runs of ``tx_clock_phase`` in the phase bench's deck at tt unless a corner is named, schematic, made while the block was designed and not committed, except where a commit is named.

**The first in-phase clock came 24 ps early.** Its xor took ``q0`` and ``q1`` straight from the clock buffer, while ``c4`` passes the clock buffer's pulse and slot gates after the same input inverters, so the quadrants spanned 86 ps instead of 62.5 ps and the first steps were 3.15 ps. Half-size copies of both gates, with half their loads, now stand before the xor, and a copy of the predriver after it. The quadrants span 61.3 to 63.7 ps at every corner.

**Alternate in-phase edges were 13.5 ps apart.** One gate chain fed the xor, and an inverter after it made the complement, so a rising and a falling edge of ``q0`` reached the xor through different arcs of the two gates. Each xor input and its complement now have a chain of their own, as the clock buffer's select stage has. What remains is the complement inverter's own difference of rise and fall against that of ``q0``, which its p to n ratio of 8 to 4 sets to 0.17 ps at tt, while ss_cold keeps 0.78 ps at code 0 (``doc/phase.rst``).

**A strong-inversion mixer bowed the law.** With 64-fin pairs at 6 µA a fin the steps over eight codes of a quadrant were 16.4, 12.1, 12.2 and 14.5 ps where 14.5 ps were even. In strong inversion a pair's gain goes as the root of its current, so the weights were not the currents. The mixer's pairs are now 256 fins, in weak inversion, where the gain follows the current, and the edges are rounded ahead of the mixer, in the select stages and a second pole, rather than at its output. The steps over eight codes then stayed within 7 % of even at tt.

**The xor went weak at ss_hot.** With 8-fin switches, two in series left its tails at 41 mV, so the in-phase clock swung 158 mV against the quadrature clock's 255 mV, and the first eight steps of a quadrant came to 20 ps against 11 ps for the last seven. The switches are now 16 fins, with the gate chains at half size to drive them, and the in-phase clock swings 229 mV there.

**The output swung 134 mVpp at ss_hot.** One limiter lifted the mixer's 27 mV there to only 80 mV, far short of what switches the predriver copy fully. A second limiter like the clock buffer's select stage now feeds it, and its pair is 48 fins, so ``d4`` swings 492 mVpp at ss_hot against the 510 mVpp of ``c4`` into the switches before (``tx_clock_phase_law.sp``).

**The bench read one half of a 2 GHz cycle for some codes and the other for the rest.** Each code was held two periods and read in the last, and where the crossing passed the window's edge the read moved to the other half, which at ff_cold gave a step of 0.51 ps between codes 2 and 3 beside steps of 1.6 to 1.8 ps. A window that ran on past the next code's edge also read a crossing that the next code had moved. Each code is now held three periods and read over the two before the next code moves, as the mean of both halves.

**The quadrant boundaries stepped 0.45 ps above their neighbours.** The phase bench at commit 1525daa gave 2.24 to 2.28 ps at the four boundaries at tt and 2.32 ps at ss_hot, beside steps of 1.8 ps. A mixer pair with no current still couples its phase to the output through its gate-drain capacitance, and the selects change both phases at a boundary. Four 128-fin devices with source and drain tied, each on the other output, cancel most of it, and the largest step fell to 2.10 ps at tt and 2.17 ps at ss_hot. At ff_cold the boundaries still step 2.23 ps beside 1.5 to 1.6 ps, with 128 or 256-fin neutralisation alike, and the cause there is not found.

**The interpolator draws 2.73 mA against the plan's 2.0 mA.** The copied stages keep their resistor tails, 0.4 mA in the xor, 0.45 mA in the predriver copy and 0.48 mA in the output stage, beside 0.69 mA in the two limiters and 0.4 mA in the mixer. At ff_cold, where the resistors are 15 % low, it draws 3.54 mA. It was not cut, because every stage sets a swing that the law or the switches need, and the group's energy stays far inside its limit.

**The group with the interpolator in its clock path did not settle at every code.** With ``tx_clock_phase`` between the clock buffer and the current switches and the clock bench's 12 seeds spread through the codes (a trial at tt, schematic, outside CI, not taken), seeds 1 and 2, at codes 0 and 11, still drifted at 4.4 ns: ``ckb`` went from 47.0 to 49.97 % over the last 2 ns, and alternate periods were 252.5 and 246.5 ps, because at those codes the output follows the in-phase clock, which is doubled from the 2 GHz quadrature clocks and keeps their mismatch as a 2 GHz alternation. Reading the settling over two-cycle frames removed the alternation but not the drift. In the same trial pair a's settled outer steps fell 9 % below pair b's with the clocks held, so training took pair a's outer segments to code 52 against the 47 of ``trim_code_max``. The lane still reached ready at phase code 120 and gave 0 errors in 508 bits. A second trial followed, in the notes below.

**With the clocks held, the current switches sent the whole common-mode current to one pair.** The settled run holds every bench clock high and ``ck4`` equal to ``ck4b``, so that each current switch splits its current evenly, as it does on average. With ``tx_clock_phase`` at the reference code 0 its output follows the in-phase clock, the xor of ``q0`` and ``q1``, which sits at one state when the clocks are held, so the switches steered all the common-mode current into one pair. That was the cause of pair a's 9 % lower outer steps in the first trial. In a second trial (branch ``lane2``, schematic, outside CI) the settled run set code 32, which passes ``ck4``'s clock alone, and both pairs settled to steps of 88.1, 98.9 and 88.1 mV at the slicer and 115.5 mV at the pads at tt.

**With the interpolator balanced, the settled run lost operating points.** In the same trial the DC sweep of the settled run found level 0 and then failed every way of finding an operating point at level 1, with singular-matrix warnings at the interpolator's MOS-capacitor loads, after 524 CPU seconds at tt, while each level on its own solved in 31 to 53 CPU seconds. With a deck for each level, gmin stepping alone lost level 3 at ff_cold, and Newton's method first lost level 0, each at its limit of 600 CPU seconds. Code 32 with ``ck4`` equal to ``ck4b`` holds the interpolator's limiters and output stage at their balance point, where the gain is highest. Holding ``ck4`` high and then low, and taking each level as the mean of the two operating points, as the running clock averages the two halves of its period, solved all eight at tt, ss_hot and ff_cold, with steps within 0.2 mV of the balanced state's, but at ss_cold level 1 with ``ck4`` low failed every way again. The trial ended there. The failing point showed singular-matrix warnings between ``vdd_tx`` and the inner nodes of the interpolator's PMOS capacitor loads. The fix uses the pairs' symmetry instead. At tt, level 1, the operating point with ``ck4`` low gave pair a exactly what the one with ``ck4`` high gave pair b (-48.836 against -50.047 mV at the slicer and -57.849 against -57.675 mV at the pads, the same to the microvolt in both orders), because the two pairs are mirror images when one of them carries the switches' current. The settled decks now hold ``ck4`` high alone, and each level is the mean of the two pairs, which is the mean of the two clock halves. At ss_cold all four levels then solved on the first way, and the settled run takes four operating points instead of eight.

**At the in-phase codes the forwarded clock alternated its periods.** At codes where the interpolator passes mostly the in-phase clock, that clock is the xor of ``q0`` and ``q1``, and each input's complement came from a local inverter. The inverter's own difference between rise and fall delays moved alternate zero crossings of the xor's inputs apart, so alternate 4 GHz periods differed, which no duty loop can remove. Without mismatch, at code 0 in the model bench's staircase run at tt with the interpolator in the group, the periods of ``ck`` alternated between 248.9 and 251.0 ps, the clock's spread was 3.26 ps and the timing margin 0.123 UI. With mismatch, in the clock bench at tt, seed 2 at code 11 alternated by -7.6 ps on ``ck``, and seed 7 at code 64 had not settled at 4.4 ns. The complements are now ``q2`` and ``q3`` from the clock buffer, so every crossing takes one rising and one falling edge. In the trial the staircase run's periods then stayed within 249.9 to 250.1 ps, the spread was 1.50 ps and the margin 0.145 UI at tt, and the phase bench's two halves at code 0 differ by 0.01 ps (commit 0a54b1a, schematic, outside CI). The random part remains, 6.2 ps at most on ``ck`` over the clock bench's 12 seeds at tt.

**With the interpolator's mismatch the clock bench's duty fell below 47 % at ss_cold.** In the trial with ``q2`` and ``q3``, the clock bench at ss_cold gave 46.84 % on ``ckb`` at seed 10 (code 96), against 47.29 % without the interpolator in the CI of 8c0f937, and its periods alternated by up to 8.8 ps (seed 2, code 11). At tt every seed stayed within 48.1 to 52.5 %. The lane at tt reached ready at phase code 121 with 0 errors in 508 bits and the sampling instant 0.374 UI from the nearer end of its open span, but the model's margin at the logic's own codes and phase came to 0.019 UI against the model bench's 0.145, because the logic set the outer thresholds of pair a's ``ck`` slicers and pair b's ``ckb`` slicers 12 to 13 mV further out than the model's middles, which narrows those slicers' windows by about 15 ps. Its cause was not found.

**The duty below 47 % at ss_cold came from the converter's start, not from the interpolator's duty.** The clock bench at ss_cold reproduced 46.84 to 47.40 % on ``ckb`` at seed 10 (code 96) at commit 09d5093 (schematic, outside CI), and the same deck with the interpolator's nodes saved gave these differential duties:

.. list-table::
   :header-rows: 1

   * - Node
     - Duty
     - Swing (mVpp)
   * - ``c4p - c4n``
     - 49.41 %
     - 645
   * - ``xp - xn`` (select output)
     - 51.20 %
     - 84
   * - ``xfp - xfn`` (mixer input)
     - 52.57 %
     - 32
   * - ``mixp - mixn``
     - 55.71 %
     - 125
   * - ``d4p - d4n``
     - 54.60 %
     - 672

The interpolator adds 5.2 points to the clock's duty at this seed. The low-pass selects pass the DC part of a duty error while they cut the fundamental, so the error doubles on its way to the mixer, and the mixer pair's offset of 1.2 mV moves the crossings of a 32 mVpp sine by another 3.1 points (2.18 points at ``d4`` with mismatch only under ``xlane.xtx.xphase``). The receiver takes this out, however. With mismatch only in the receiver, ``d4`` held 50.00 % and ``ckb`` read 46.66 to 47.15 %, and with ``c4`` on the current switches as before it read 47.99 to 48.24 %. The same two decks run to 8 ns settle ``ckb`` at 47.73 to 47.98 % and at 47.73 to 48.06 %, so the interpolator changes the way ``ckb`` approaches its final duty and not the duty itself. At code 96 ``ckb`` starts at 45.8 % and still rises by 0.1 to 0.4 points a cycle between 3 and 4.4 ns, where with ``c4`` it starts at 49.7 % and falls. The bench's two-cycle frames stayed within the 0.3-point band and took it as settled at 2.84 ns.

Three changes in ``tx_clock_phase`` were tried at seed 10 and none was kept:

#. AC coupling from the mixer to the first limiter (100 fF and 5 kohm to the outputs' common mode) removed the offset, and ``d4`` went toward 50 %. The capacitors keep the held clock's level from the operating point, so ``d4`` stayed stuck until 1.5 ns and then recovered with a time constant of about 0.8 ns, and ``ck`` had not settled at 4.4 ns (35.66 to 48.68 %).
#. A duty loop of its own, ``d4`` through poles of 1 and 0.5 ns onto a 32-fin pair with 100 µA at the mixer's outputs, held ``d4`` stuck until 2.2 ns for the same reason and then rang between 45.4 and 50.0 %, so neither receiver clock settled.
#. Twice the select stages' swing (1.2 kohm loads, 53.5 fF, and 2 kohm and 30 fF in the second poles) raised the mixer's input to 57 mVpp, and ``d4`` fell only to 53.87 % because the doubled DC part remains. ``ckb`` read 46.78 %.

With every seed run to 8 ns at ss_cold (the clock bench's decks, commit 09d5093, schematic, 1668 CPU seconds), the duties after 6 ns lie between 47.08 and 51.37 %, while between 3 and 4.4 ns they reach down to 46.29 % (seed 1, ``ckb``). The lowest settled figure is seed 2 (code 11) on ``ckb``, whose cycles alternate between 47.08 and 48.75 % because its periods alternate by 8.9 ps at an in-phase code. With mismatch only under ``xlane.xtx.xphase`` that seed's ``ck`` periods alternate by 5.32 ps, and with mismatch only under ``xlane.xtx.xclock`` by 2.70 ps, so most of the alternation comes from the interpolator's own gate chains and xor. ``clock_duty_low`` at ss_cold therefore depends on the receiver's duty loops settling within the deck (``clock_settling``) and on that alternation, not on the interpolator's duty at code 96.

**A feedthrough deck at ss_cold needed its second way to the operating point.** With ``tx_clock_phase`` in the group, seed 2 of the feedthrough bench at ss_cold failed gmin stepping from the bias node sets and solved by plain Newton, the second way, so ``feedthrough_deck_fallbacks`` read 1 (CI of be401eb, schematic). The log named the inner nodes of the interpolator's PMOS capacitor loads (``Npulseload0_p`` and its neighbours, drain, source and bulk on vdd), as the settled run did at ss_cold with ``ck4`` low. A likely cause, not shown, is that with the channel off at DC those inner nodes hang on the drain and source resistances alone. This is open, and the row stands in ``signoff/pending``.

**The CTLE fault stopped the model bench again, this time at its phase sweep.** With the degeneration capacitor dropped, no phase code opened every eye at ss_hot, so the model bench exited at its phase sweep with no worst eye, and signoff counted ``ctle_cap_dropped`` as an error rather than a catch (CI of 8c0f937). A design whose sweep finds no window is now analysed at the reference phase code, as training leaves it before it flags, and prints ``phase_window_codes = 0``, which the project's row ``model_phase_window`` (at least the logic's 24 codes) fails.

**The logic's outer thresholds sat 4 to 12 mV beyond the model's eye middles, because training ran on a larger swing.** The pair model that training runs on took its steps from the settled run, whose held clocks give a swing of 243.8 mV at mid-scale at ss_hot, while the staircase pulses that the model analyses carry 221.9 mV, and the transistor lane's mean sampled levels (-105.9 to 104.1 mV for pair a) agree with the pulses. The logic set every threshold within 1.1 mV of the middle of the eye its receiver saw, so only the swing was wrong. The lane also handed the threshold codes to the transistors and the model as thresholds, although each code makes up for the training receiver's own slicer offset (3 mV rms), which neither of them carries. The pair model now keeps the settled run's split between the segments, which the trim relies on, scaled to the pulses' swing, and the lane gives each slicer's switch point (code plus offset). With stages 2 and 4 repeated on the model runs at ss_hot, the model's margin at the logic's codes and phase went from 0.018 to 0.062 UI, and to 0.066 UI with the switch points, while the trim codes (32, 9, 32) and the phase code 4 stayed. The lane at ss_hot then gave 0.066 UI, 0 errors in 508 bits and the same 48.89 mV worst eye (commit 9058c26, schematic, outside CI). Two causes of the rest of the gap to the model bench's 0.088 UI were left. The model centres an even window one code later than the logic (code 5 against 4), which is worth 0.011 UI here. The staircase's unsettled steps put the model's middle thresholds at +3 mV, where the transistor lane's are within 2 mV of zero. The other corners were not run again.

Bring-up hot at the low supply
------------------------------

**Bring-up ended pinned at fast devices, 0.665 V and 105 °C.** The bring-up bench at ``ff_hot_lv`` trained the logic on the group's settled steps at the slicer, 70.08, 84.57 and 70.08 mV at mid-scale (0.829), while segment 2's code 0 gives 0.841 of its mid-scale step at the pad, so the level trim ended with ``ready`` 0 and flags 8 (``pinned``), segment 2 at code 0 on both pairs (schematic). The CTLE's input pair left saturation at the outer levels, since its gates sat at the pads' 0.843 vdd while its drains fell by the load's drop and the swing, and the threshold is lowest fast and hot. ``rx_data_gain.sp`` gave a path ratio of 0.815 there and 0.777 with the resistors 15 % high. The CTLE now takes its gates from a divider to 0.8 of the pad voltage (1.1 kohm over 4.4 kohm a side, 91 fF across the upper resistor), which moves them about 110 mV down, and a 380 ohm load with 590 ohm of degeneration makes up the gain. ``rx_data_gain.sp`` then gives a path ratio of 0.944 at ``ff_hot_lv``, 0.933 at ``ff_hot_lv_rc`` and 0.939 at ss_hot, the gain within 5.0 % of tt's at every corner, and the bring-up ends ready with no flag at both (circuits of 429ba30, schematic). The lane's steps then meet ``slicer_step_ratio`` and ``trim_code_min`` at every locked corner, and ``pad_step_ratio`` everywhere but ss_hot (``doc/lane.rst``).

**A PMOS bleed on the loads linearised the CTLE and cost the path its gain.** A copy of the CTLE's tail current into a PMOS mirror took about 30 % of the load current off each 330 ohm load, and the CTLE's own ratio rose to 0.919 at ``ff_hot_lv``. The delay stage's input common mode rose with it, so the path reached only 0.839, and with a bleed on the delay stage's loads as well 0.896. The bleed devices sit 160 mV below vdd, near triode, and their output conductance took 11 to 16 % of the path's gain at every corner (0.684 at tt against 0.819). It was not taken (``rx_data_gain.sp`` on parameterised copies, schematic).

**With the divider in the CTLE, the settled run lost level 1 at ``ff_hot_lv`` and level 3 at ff_cold.** In each of those decks dynamic and true gmin stepping and source stepping all failed, and ngspice's transient fallback ran past the 600 CPU seconds of the deck. Level 3 of ff_cold solved with the old CTLE, with the divider at the old load and degeneration, and with the new load and degeneration alone, so no one node was at fault. A DC point leaves the latches of the slicers in reset free, since ``.ic`` holds only in a transient's operating point, and with ``ck`` held high half the slicers sit in reset. Node sets on the CTLE's gates solved level 1 at ``ff_hot_lv`` and not level 3 at ff_cold. Each settled level is now read at the start of a 1 ps transient, whose operating point holds every latch at its stated state. All 24 decks of the six corners then solved, two of them at ``ff_hot_lv`` by source stepping, and the levels equal the DC points within 1 nV where both solved (the decks of the bring-up bench, schematic).

**With 1 kohm over 4 kohm in the divider, the lane's PRBS deck at ff_cold needed the third way to its operating point.** Gmin and source stepping failed, and so did ngspice's transient fallback. The same deck, at the codes, thresholds and phase that training had found, also failed with the old CTLE in place, and solved on the first way with the divider at 1.1 kohm over 4.4 kohm or with a 370 ohm load. The group's operating point at ff_cold depends on the whole deck in this way, as in "The group's operating point failed at ff_cold in the first CI run of the trained lane". The divider is 1.1 kohm over 4.4 kohm, which also leaves the pair at 98.2 ohm rather than 98.0, and the lane, model, clock and bring-up benches then ran at every corner with no deck on a later way (the tree of 429ba30, schematic, outside CI).

**The settled run's transient operating points put the lane at ff_cold 6 CPU seconds over ``lane_cpu``.** In the CI of 4e81976 the lane took 1506 CPU seconds at ff_cold against the 1500 of ``lane_cpu``, on a day when the benches without a changed block ran 1.31 to 1.39 times slower than in the CI of 8d842a1. Each settled level's transient operating point took 61 to 94 CPU seconds at ss_cold and ff_cold, where a DC point took about 35 with the old CTLE, and the DC point with the divider failed at ff_cold. Without noopiter the operating point took longer, and with gminsteps at 0 or 50 it failed. A second CI, of 1cde3b6, in which the driver and phase benches took within 3 to 10 % of their CPU in the CI of 8d842a1, gave the lane 1579 CPU seconds at ff_cold, so the row was missed by this change and not by the machine alone. Only level 0 is now found by gmin stepping. Its transient then steps the held level to 1, 2 and 3, 400 ps each, and each other level's deck starts Newton's method from that staircase, the transmitter and the channel at the end of the level's hold and the receiver at t = 0. The settled run then took 98.7, 87.2, 102.3 and 112.7 CPU seconds at tt, ss_hot, ss_cold and ff_cold (``python -m hacklet.settled``, schematic), where the lane's four settled decks took 282, 216, 313 and 331 in the CI of 1cde3b6, with one point of four found by gmin stepping at each corner. Every node of every level came within 0.5 mV of the points that gmin stepping found in that CI, and the settled levels within 7 nV. The bring-up bench gave the same figures as in that CI at ``ff_hot_lv`` and ``ff_hot_lv_rc`` in 218.1 and 127.7 CPU seconds, against 316.8 and 224.4 there.

**Started from the level before, a settled level fell back to gmin stepping.** Level 1 at ff_cold, with node sets of every node from level 0's point and no ``noopiter``, failed Newton's method and took 71.8 CPU seconds by gmin stepping. Started from level 1's own point it solved in 5.8 seconds, and from level 0's point with only the 114 nodes that differ by more than 0.1 V taken from level 1's, all of them in the transmitter's mux and driver, in 6.7. The mux's gates flip between levels, and Newton's method does not flip them, so the seeds come from a staircase that has flipped them.

**Seeds from the staircase put the slicers' latches in the wrong state.** During the staircase, the slicers resolve from their stated state, so levels 1 to 3 started from the staircase's nodes solved in 5 to 6 CPU seconds at ff_cold with every latch resolved, ``xpb`` 0.6 V from the points that gmin stepping found, although the settled levels agreed within 5 nV. Leaving the slicers' nodes without node sets took 1472 to 2925 Newton iterations, 147 to 200 CPU seconds. The receiver's nodes now start from level 0's point at t = 0, where every latch holds its stated state; the slicers' ``qb`` nets lie outside the slicers' instances, so the rule takes the whole receiver.

**With 100 ps holds, the staircase left the mux switching at the slow corners.** At ss_cold the mux's gates were still mid-swing 80 ps after each step (``t1p`` at 0.432 V on its way to 0.665 V), and every level there and level 1 at tt fell back to gmin stepping, so the settled run took 367.5 CPU seconds at ss_cold. The holds are now 400 ps, and no level fell back at tt, ss_hot, ss_cold, ff_cold, ``ff_hot_lv`` or ``ff_hot_lv_rc``.

Rows that stay open
-------------------

Each binding row below stands in ``signoff/pending`` with its best figure. Its attempts are the notes named here, and its analysis is the last sentence of its entry.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure (schematic)
     - Attempts recorded above
     - Why the present design cannot meet it
   * - ``pad_step_ratio``
     - 0.9266 at ss_hot, the only corner that misses (lane on the tree of 429ba30, schematic, 508 bits a corner, outside CI)
     - "With settled steps, training cut segment 2 to code 9 at ss_hot", "Moving gain from the CTLE to the delay stage linearised the CTLE but not the path", "Lower-density data tails, an ideal load bleed and an ideal level shift did not linearise the receiver either", "Bring-up ended pinned at fast devices, 0.665 V and 105 °C" (the divider now in the CTLE)
     - With the CTLE's gates on their divider the CTLE itself holds 0.977 at ss_hot, and ``rx_delay_match``, whose input common mode is the CTLE's output, takes the path to 0.939. Training equalises the steps at the slicers, so the pads carry that residue. A delay stage with more headroom, at the cost of its match to the clock buffer's stages, is what is left.
   * - ``clock_settling``
     - 3.198 ns at tt and 3.291 ns at ff_cold against 3 ns (clock bench in the CI of 683c727, 12 seeds)
     - "A smaller or larger integrating capacitor slowed the loop", "More pump current did not speed the loop", "A zero in the integrator made the duty overshoot" (with the shorter input coupling)
     - The loop follows the clock buffer's own start-up tail (47.5 % of duty at 2.5 ns, 49.9 % at 8 ns at tt). A faster loop tracks that tail, and a slower one settles later, so the time is set by the AC couplings ahead of the loop.
   * - ``timing_margin``
     - 0.176, 0.088, 0.086 and 0.166 UI at tt, ss_hot, ss_cold and ff_cold (model bench in the CI of 529a037); 0.149, 0.050, 0.079 and 0.185 UI with ``tx_clock_phase`` in every group deck (CI of 4e81976)
     - "The old 4 GHz inverter chain drifted 25 ps against the data over corners", "A quarter-period delay loop in the converter broke the duty at tt", "Locking ahead of the third inverter centred the eye, and the duty then drifted at tt and ss_cold"
     - The receiver's clock path to ``ck`` takes 52 to 91 ps over corners against a two-stage CML data path, and no mix of CML and CMOS stages gives a corner-independent delay ("The converter's corner spread sets the centring error"). Write-timing training with a phase interpolator on the forwarded clock is the design change. The model now sets the phase as the training does, and what is left is the drift between trainings, 14.3 ps at ss_hot and 12.5 ps at ss_cold in the CI of 4e81976, where the margin is 0.050 and 0.079 UI ("The drift between trainings is up to 14.8 ps").
   * - ``timing_margin_trained``
     - 0.138, 0.047, 0.078 and 0.183 UI at tt, ss_hot, ss_cold and ff_cold (lane in the CI of 4e81976)
     - Those of ``timing_margin``, and "The logic's outer thresholds sat 4 to 12 mV beyond the model's eye middles, because training ran on a larger swing"
     - The same drift between trainings as ``timing_margin``, at the logic's codes and phase; the model bench's own margin is within 0.003 UI of it at ss_hot and ss_cold. At ss_hot the drift runs move the clock -11.69, -18.17 and -30.16 ps against the data's -6.35 to -16.53 ps (``make model CORNER=ss_hot``, schematic, outside CI).
