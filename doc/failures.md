# Design failures

Each failure met while designing Bedra, with its cause and fix. Figures are from schematic runs.

## Clock generator

- **Early lead tied to the gap.** The first cut fed the early tap and the non-overlap gap from the same two delay cells, so the early phase's lead and the gap moved together: 0.99 ns of gap at ff with a 1.06 ns lead. A pre-delay cell now sits before the early tap, so each is set on its own.
- **Slow edges.** The first output drivers were about 2.5 times too weak and gave 350 ps edges at tt into 1.12 pF. The final drivers are now sized to their loads (32/80 um on ph1).
- **Early phase rose first.** ph1e rose 180 ps before ph1 because its driver was strong for its load. The driver-to-load ratios are now equal, and the main phase uses a copy of the early phase's gate with one input tied.
- **Complement skew.** With the phase gate driving the complement's final stage directly, the complement led by 35 to 68 ps with slow edges, and the cross-coupled pair could not pull it in. One inverter with a strong pull-up was added in the complement path, and the cross-coupled pairs are 0.4 of the final driver. Skew is now 14 to 32 ps.
- **Schmitt trigger at the input.** A weak cross-coupled pair across clk_n and clk_t made the input buffer a
  latch with hysteresis. Its flip at the threshold stopped the converter transient with "timestep too small"
  (node xclock.clk_n, at 655.9 ns at tt, gear, reltol=1e-3) and is the likely cause of the failed DC operating
  points seen earlier on the same node. The pair was removed; clk_t trails clk_n by one inverter, and every
  clockgen figure moved by under 1 ps.
- **Unequal delay-cell loads.** Phase gates sized differently in the two branches loaded the delay cells unequally (0.43 against 0.34 ns of lead), which breaks the matching of the branches. Both branches now have identical phase gates.

## Correction logic

- **Two processes on one register.** The capture vector was written from a posedge and a negedge block. Odd and even stages now have their own capture registers.
- **Weak first testbench.** It passed with the odd stages captured on the falling edge and with no reset on the even captures, because the data was stable across the wrong edge and the reset was long enough to flush x. The testbench now drives x around each latch edge and releases a short reset between a falling and a rising edge.

## Comparator and ladder

- **Shared tail.** With one tail under both pairs, the pair at the higher common mode took more of the current, and the trip point moved by +22 / -18 mV at ss_cold for an input common mode 20 mV off the taps. Separate tails brought it to +16 / -13 mV.
- **Logic on the metastable level.** A NAND SR latch and a NAND ready gate switched while both raw outputs sat near 0.5 V, and their kickback decided the latch: 6.6 mV of systematic offset. A pass-PMOS detector that stays off while the raw outputs are equal, and small raw-driven SR devices, removed it.
- **ready before q.** With the NAND detector, ready rose about 120 ps before q, and it still tied with a falling q after the fix above. A weak first inverter (0.15/0.5 um) in the ready path now holds ready at least 80 ps behind q.
- **Hysteresis.** SR NANDs sized for drive (0.6 um) gave 1.5 mV of hysteresis. 0.4 um raw-driven PMOS and raw-driven NMOS at the rail bring it to 0.5 to 0.75 mV.
- **Solver error read as offset.** At reltol=1e-4 a 0 V source moved the trip point by 1 mV. The comparator testbench sets reltol=1e-5 (about 0.2 mV).
- **Tap kickback.** With 2 pF on a tap, one comparator dipped it by 2.2 mV, and eight would give about 17 mV. t1p and t1n now carry 10 pF.

## Converter testbench

- **Run time.** The first cut took 105 minutes of one core at tt. The d_cosim instance makes ngspice reduce trtol
  from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which quadrupled the accepted timepoints. The deck
  sets xtrtol=7. With gear at reltol=1e-3 and a pre-roll of 14 cycles set from the measured start-up and latency,
  6 cycles cost 155 s instead of 508 s on the same loaded machine.
- **Trapezoidal integration.** trap at reltol=1e-3 was faster again (107 s for 6 cycles), but stopped with
  "timestep too small" in cycle 17 right after a falling clk edge, and again in cycle 8 after the clock-generator
  fix. The deck uses gear.
- **Long steps into regeneration.** With trtol back at 7, gear at reltol=1e-3 stopped with "timestep too small"
  in cycle 31 at tt and in cycle 1 at ff, each time 0.5 to 0.9 ns after a falling clk edge, while the odd
  stages' comparators regenerate. A step of about 0.38 ns into the regeneration failed, and from there no step
  down to 1e-20 s converged. The same decks without the adc_bridge, or with the bridge on a constant input,
  passed. The clk source is now a PWL with extra corners on its flat parts from 0.3 to 4 ns after each edge,
  which restart the step there, and ff then passed the same cycles.
- **Latency from the tone's phase.** The first latency measure fitted the record's phase to the stage-1 sampling
  edge. With a 31/64 tone the candidate latencies lie only 3.2 ns of sampling time apart, and the fit was off by
  1.3 to 1.4 ns at every corner, so ss and ss_cold read 37 cycles instead of 6. The latency is now the delay at
  which twice the input that each code stands for, less the stage-1 residue of its sample, is a whole number of
  Vref: about 1 mV rms at 6 cycles at every corner.
- **Start-up against one final value.** At ss and ss_cold the output common mode of stage 1 moves with the
  residue (0.44 to 0.56 V at ss_cold), so it never stayed within 10 mV of one final value and start-up read the
  whole run. Each stage is now held to the band that its common mode covers over the second half of the run.
  Start-up then reads 3, 4, 12 and 4 cycles at tt, ss, ss_cold and ff.
- **Pre-roll too short at ss_cold.** The 14-cycle pre-roll was set from tt. At ss_cold start-up (12 cycles) and
  latency (6) need 18, and the record of the 14-cycle run read 8.01 bit. The pre-roll is now 20 cycles.
- **Looser charge tolerance and a long maximum step.** chgtol=1e-13 and a 10 ns maximum step each stopped the
  transient with "timestep too small" within two cycles, so both stay at their defaults.
- **Record length.** The 84-cycle run (a 64-point record after the 20-cycle pre-roll) took 46 to 48 minutes a
  corner with eight runs on eight cores. The record is now 32 points at 15/32 of the clock, so the run is 52
  cycles. At reltol=2e-3 it takes a fifth fewer Newton iterations than at 1e-3 (69,840 against 87,925 at tt, 21.0
  against 26.8 minutes on the loaded machine), and 2 of its 32 codes differed from those at 1e-3, by one LSB. A
  single LSB moves the SNDR of a 32-point record by about 1 dB (62.8 against 60.8 dB in these two runs).
- **Sporadic stops at ff.** In CI the ff run at reltol=2e-3 stopped with "timestep too small" in cycle 23, 0.86 ns
  after a falling clk edge, and the same deck at reltol=1e-3 stopped during the supply ramp at 37 ns. The other
  three corners passed. The clk corners that restart the step now come every 0.15 ns up to 1.2 ns after each
  edge, and the ff run then passed at 2e-3 (24.7 minutes on an idle machine, ENOB 10.00 bit). A run that still
  stops this way is made once more at reltol=1.5e-3, the figure solver_reltol says which tolerance gave the
  codes, and the first log is kept beside the second.
- **Common mode at ss_cold.** The stage-1 output common mode at the end of amplification drops by up to 100 mV
  while the residue alternates between about +0.5 V and -0.5 V from one cycle to the next, and returns to about
  0.55 V when the residue is small. At ss it moves by about 15 mV and at tt by under 8 mV. This set the 12-cycle
  start-up at ss_cold and so the 20-cycle pre-roll. With the top-plate switches widened from 4 to 8 um
  (doc/crossed_corners.md) the 15/32 record at ss_cold moved it by about 25 mV each way and start-up read 5
  cycles, so the pre-roll is now 16 cycles.
- **Cause of the common-mode shift.** The OTA output keeps the last residue through sampling, so with residues
  alternating between +0.5 V and -0.5 V the second stage swings about 1 V each cycle, and the floating cmfb, ld
  and first-stage nodes end each amplification with a charge set by the direction of the step. In a stage
  testbench at ss_cold the output common mode differed by 15.4 mV between the two signs. Larger CMFB sense
  capacitors (36 mV against 30 mV with the 4 um top-plate switches), an ideal vcmi buffer (45 mV) and a vcmi
  replica with four times the current and decoupling (36 mV) all made it worse. Shorting the outputs while
  stage 1 samples brought it to 2.5 mV, and the converter's stage-1 band at ss_cold from 48 to 27 mV with the
  same ENOB (9.65 bit) and start-up (5 cycles). The loops testbench then stopped with "timestep too small" on
  xclock.clk_n, at ff with 4 um and 8 um switches and at tt with 2 um and 4 um, while it passes without them.
  The reset was then left out of the cells.
- **Output reset in the cells.** With the loops testbench on phase sources, the reset went into every MDAC: a
  transmission gate across the OTA outputs on the sampling phase, and the first-stage short made a transmission
  gate as well. The loops testbench then ran at tt, ss_cold and ff with no stop, and stage1_settling at tt started
  amplification from a residue of 0.065 V instead of the last one. In the converter run at ss_cold (schematic
  levels, stage-1 leaves extracted) the stage-1 output common mode at the end of amplification came within
  17.3 mV of vcm over the record, against 47.3 mV before, and ENOB rose from 9.31 to 9.69 bit. Stage 1 still sits
  under vcm on average, by 12 mV at tt, 10 mV at ss_cold and 20 mV at ff, so at ff it comes within 23.2 mV only.
  That offset was there before the reset (0.535 V at tt in the loops testbench, 0.539 V with it). It came from
  ph_s beside the load gates in the drawn amp leaf (below).

- **Stage-8 dummy load.** The dummy was a whole mdac3 with its OTA and common-mode loop. It is now the input
  network alone (cells/levels/dummy.sp), which removes 77 transistors and the OTA current.
- **Step ceiling and pre-roll.** With all seven stage-1 leaves extracted the converter took about 22.7 minutes
  at tt with six runs sharing eight cores, against a 20 minute share. A 4 ns step ceiling gave the same 32 codes
  in the same time, so the ceiling is not what sets the run time. A 13-cycle pre-roll, the largest start-up
  (5 at ss_cold) and the latency (6) with 2 to spare, passed the testbench's own check, but at ss_cold the first
  three codes of the record were 1.8 to 2.1 LSB off a fitted sine against under 1.4 for the rest, and ENOB read
  8.46 bit. The start-up figure, taken from the common-mode bands, does not see that tail. The pre-roll stays at
  16 cycles, and the converter stays over its share (signoff/pending, cpu_budget).
- **Start-up that could not fail.** Judged against the band that each common mode spans over the second half of
  the same run, a drift or a swing with the residue counted as settled. Start-up is again judged against one
  final value, the mean of the last 8 cycles, with the 10 mV band, and a test with a drift of half a millivolt a
  cycle now fails it (tests/test_converter.py). On the circuits of f645ef7 the stage-1 common mode at ss_cold
  moves over 0.502 to 0.555 V through the record, so start-up reads 48 cycles (the whole run), the testbench
  stops on its pre-roll check, and the figure waits for the output reset (signoff/pending). At ff it reads 4.
- **Output common mode away from vcm.** The new output_cm_mv figure reads 16.3, 12.1, 47.3 and 24.6 mV at tt, ss,
  ss_cold and ff on the circuits of f645ef7, always on stage 1 (stages 2 to 8 stay within 15 mV). At ss_cold the
  stage-1 common mode moves with the residue. At ff it does not move (0.526 to 0.528 V over the record) but sits
  23 to 25 mV below vcm, so the 20 mV row is missed there by an offset of stage 1's common-mode loop, which a reset
  of the outputs while sampling need not remove (signoff/pending).
- **Tolerance at ss_cold and ff.** On the circuits of f645ef7 the testbench's deck was run at its own reltol=2e-3
  and, from a scratch copy that differed only in reltol, at 5e-4, on the testbench's own tone and record. At
  ss_cold 2 of the 32 record codes differed, each by one LSB (cycles 28 and 32), and ENOB read 9.312 bit at 2e-3
  against 9.282 at 5e-4. At ff 2 of 32 differed by one LSB, one up and one down (cycles 33 and 45), and ENOB read
  9.781 against 9.856. No run needed the second tolerance. The runs took 26.6 (ss_cold) and 25.6 minutes (ff) at
  2e-3 and 33.5 and 31.9 minutes at 5e-4, with other runs sharing the machine. As at tt, 2e-3 keeps every code
  within one LSB and the record's ENOB within 0.08 bit.

## Comparator, input-switch and clock testbenches

- **One ramped run per decision.** From a supply ramp, a whole run per decision cost about 690 timepoints and
  20 s a sample. The three trip-point searches now share each run, with a 5 ns step ceiling between decisions
  and reltol=3e-5.
- **Twelve ramps a sample.** The shared runs still took 12.3 s a sample in CI against a 7 s share, and the ramp
  and tap settling were repeated in each of the twelve runs. The search is now one transient that pauses after
  each decision, and alter sets the next level, at reltol=1e-4 and vntol=1e-5 (nine ss_cold and five ff runs gave
  the same trip points as at 3e-5 and 1e-6). About 6 s a sample. Each vcm decision now follows the cm decision
  before it rather than a fresh ramp, which moved the ss_cold trip points by +0.1 to +1.3 mV. Its first version
  held the inputs 100 mV apart through the ramp and set the first level while the latch was still held, against
  its own comment. The inputs now sit at the common mode until the latch falls at 110 ns.
- **A voided run is no catch.** The deck first voided a run whose search was pinned at its bound, with an
  Error line. signoff counts a voided run as a run that could not be made, not as a failed figure, so the planted
  swapped input pair was not caught. A pinned run now prints the bound's distance from Vref/4 as offset_abs_mv,
  which fails the systematic row, and no offset_mv.
- **A pinned search passed.** ngspice's echo keeps the quotes when it expands a vector of several elements, so
  the error line of a search pinned at its bound began with a quote and the run was not voided. The message now
  expands scalars only.
- **Input-switch settling guard.** The spread of the output common mode read 7.5 mV at tt and 34 mV at ss_cold,
  from the residue and not from settling. The guard now compares the top-plate common mode over the two halves of
  the record.
- **A static switch bench.** The first input-switch bench held the switch on without sampling and read -102 dBc.
  The clocked bench, which measures the held samples, reads -72.5 dBc at tt.
- **Forced 20 ps step.** The clock-generator bench spent 52 s on a forced 20 ps step. A 1 ns ceiling gives the
  same figures within 1 ps in about 11 s.

## Loop testbench

- **Separate clock supply.** The first deck worked round the failed operating point with its own clock supply
  and 1 milliohm links to the phase nets. It now starts from the common supply ramp, and `optran 1 1 1 0 10u 0`
  turns off ngspice's transient fallback, so a failed operating point stops the deck instead of passing.
- **Slow transient.** 500 ns at reltol=1e-4 took 228 s at tt. The transient now runs at reltol=1e-3 and the
  operating points at 1e-4; the margins move by 0.03 degrees or less.
- **Summing nodes not yet settled.** Odd stages read in cycle 4 had summing nodes 12 to 18 mV off their final
  value (pm3 0.33 degrees high, loop gain 0.84 dB low). Every stage is now read in cycle 5.
- **An operating point per sweep.** Every ac analysis solves the held operating point again, by gmin stepping
  because direct Newton diverges. The sweeps were halved by injecting the differential and common-mode tests
  together.
- **Mixed injections leaked.** Injections of 0.5 V and 1 A leaked from one mode into the other through the
  one-sided first-stage switch (xsd), so pm3 read 47.6 degrees instead of 73.5. The currents are scaled to
  100 uA and 50 uA, and the mixed sweeps agree with separate injections within 0.02 degrees at tt.
- **S-parameter analysis.** ngspice's sp analysis would give every injection from one operating point, but it
  took 126 s for 9 ports and hung at 16, and `meas sp` crashed. It is not used.
- **Clock generator in the clocked run.** With all seven stage-1 leaves extracted the loops testbench took about
  215 s at tt, 171 s of it in the clocked run, against a 3 minute share. A tighter step ceiling (5 ns) made the
  run slower, and reltol=2e-3 saved only a tenth. Phase sources with the generator's timing at ss, as in the
  stage-1 testbenches, halved the clocked run. Started after the ramp, they gave one clocked cycle fewer before
  the reading, and at ss_cold stage 8 was still at an invalid code (hi and lo both high), so its held operating
  point was 59 mV off the run. The phases now start with the ramp, scaled by vdd, and the figures at tt are within
  0.1 degree and 0.1 dB of the generator's.
- **Code of the held stage.** Each probed stage is held at the code that its run leaves, -1 at every corner. A
  run whose phases started a cycle later left stage 8 at code 0 at ss_cold, and read pm 65.4 degrees there
  against 73.3 at code -1. The limit is 60 degrees, but the design target of 70 is not met at code 0, and the
  testbench does not cover that code (signoff/pending, loops_dac_code).
- **Held code misnamed.** The decode and the correction logic read hi and lo as a thermometer, so the code is
  hi + lo - 1. Every clocked run leaves hi low and lo high, which is code 0 with the bottom plates at vcm, not -1.
  hi and lo both low is code -1, and both high is +1, a valid code. The notes above use the old names. The
  testbench now holds each probed stage at codes 0, -1 and +1 with no residue and at +1 and -1 with plus and minus
  full-scale residue, and prints the worst.
- **Codes away from 0.** With the bottom plates on refp and refn (code -1 or +1) and no residue, mdac3's margin at
  ss_cold is 62.3 degrees (stage 3) against 73.3 at code 0, and at minus full scale every stage loses 3 to 11
  degrees at ff (pm1 68.1). The 60 degree limit holds at every corner, but the 70 degree design target does not
  (signoff/pending, loops_dac_code).
- **Full-scale residue lost in a list.** ngspice's compose read "0.6 -0.6" as one difference, so the list of held
  residues had four entries, the plus_fs case held no residue, and the last case stopped on its index. Negative
  entries are now written in parentheses.

- **Iteration limit per gmin step.** A limit of 15 Newton iterations for each gmin step (option itl2=15) cut the
  held operating points' iterations by a third at four corners, with every figure unchanged. After the amp leaf's
  ph_s riser was moved, the CI run on 47e897a found no held operating point at tt with it (every stepping
  failed), so the limit is taken out again and the testbench keeps ngspice's default.

## Stage-1 testbenches

- **Kickback in the reading.** The gain was read at the 50% crossing of the sampling edges, where the kickback of
  the stage-1 and stage-2 comparators is already on the nodes, so a few ps of edge timing moved a region's figure
  by up to 0.055%. Each input and residue is now read 0.5 ns before its edge; from 0.3 to 1 ns before, the
  figure agrees within 0.001%.
- **Run ended before the last edge.** stage1_gain stopped 1.4 ns before the last ph2e edge, so its last reading
  failed. The run now ends after it.
- **Final value after the run.** At ss the 400 ns amplification phase of stage1_settling read its final value
  after the run had ended. The final value is now read at 385 ns and the window ends at 380 ns.
- **Solver settings.** gear at reltol=1e-3 moved gain_error_pct by 0.036%, trap at reltol=1e-4 by 0.011% and trap
  with trtol=20 by 0.088% (ringing), against gear at reltol=1e-5. Both stage-1 testbenches keep gear at
  reltol=1e-4, which is within 0.006% of the reference.
- **Mismatch draws follow the netlist.** Taking a block out ahead of stage 1 changes which mismatch draw each
  device gets for a seed, so one seed's figure went from 0.0248% to 0.0512%. Seeds are compared only between
  decks with the same devices up to stage 1; otherwise only spreads are compared.
- **Input network as the settling load.** With stage2_load as its load, stage 2's bottom plates held the last
  residue instead of the DAC levels, which changed the starting charge and moved settle_error_pct at ss from
  0.0028% to 0.0071%. The settling testbench keeps the whole of stage 2; the gain testbench, which reads the
  residue where stage 2 samples it, uses stage2_load.
- **Step too long for the residue's tail.** stage1_gain ran with the 10 ns default largest step, which misread the
  slow tail of the residue and put the gain error up to 0.011% high at ss and 0.023% high on one ss_cold sample.
  The run now takes at most 1 ns a step, and each region agrees within 0.001% with a run at a 0.5 ns step.
- **Newton iterations on the edges.** stage1_gain spent about 20,000 Newton iterations a sample, most of them on
  comparator regeneration and phase edges. Its own reltol=3e-4, chgtol=1e-12 and abstol=1e-9 bring that to 6,500
  to 7,000. Three settle-in cycles instead of four moved the middle region by 0.0034% at ss_cold, and converting
  the top region first moved it by 0.0073%, so four cycles and the order stayed at first. With every leaf
  extracted and chgtol=1e-13 the whole run came to about 200 core-minutes, so stage1_gain now takes three
  settle-in cycles, which cut its iterations by a tenth and moved the worst ss_cold gain error of 30 samples
  from 0.148% to 0.158%.

- **Loose current tolerance.** With abstol=1e-9 as well, one stage1_gain sample at tt stopped with "timestep
  too small" on ibias in CI. The testbench keeps the default abstol, which took that sample through with 7,261
  iterations.
- **Top-plate switches at a crossed corner.** At sf, 1.08 V and -20 C the 4 um top-plate switches of stage 1 let
  the tracking current of Cs and Cf drop a distorted 40 mV across them, and input_switch read -58.5 dBc. At 8 um
  it reads -74.5 dBc there (doc/crossed_corners.md).
- **Settling step at a crossed corner.** stage1_settling stopped in the supply ramp at ss, 1.32 V and -20 C with its
  10 ns default step, which also read the figure up to 1.8 times low. It now takes at most 1 ns a step.

- **Recovery read across an input step.** stage1_settling read the over-range recovery as the spread of the
  residue over a 340 ns window, and that window took in the input step to the next level at 935 ns, which couples
  a 5 mV glitch through the open input switches. It read 0.83% at tt. The deck now compares the mid-scale residue
  after the over-range sample with the one after a mid-scale sample, and each input level is set just after an
  amplification phase ends. Read at the end of the phase, after stage 2's early phase had fallen, both residues
  carried the kick of stage 2's top-plate switches (0.04 mV within 0.1 ns), and the figure read 0.0130% at
  ss_cold. Read 0.5 ns before that edge, as stage1_gain reads, it is 0.0010% at tt and 0.0096% at ss_cold.
- **Record start in the tracking test.** input_switch read -80.0 dBc at tt on 31 samples from cycle 5 and -88.6 dBc
  on the same record from cycle 9, because the bias was still settling (the drift of vcmi, listed in
  signoff/pending). The record is now 23 samples from cycle 9 (-85.2 dBc at tt), which also costs a tenth less
  run time.

- **Input network read from another cell.** With the input networks of mdac2 and mdac3 as subcircuits of those
  cells, stage1_gain stopped with "unknown subckt" on mdac2_input. signoff adds a cell's netlist only to a deck
  that instantiates the cell, and stage1_gain holds stage2_load but no mdac2. stage1_gain and input_switch now
  read the cell file that holds their loads' input network, as the loops testbench reads mdac2.sp.
- **Charge tolerance with the leaves extracted.** With all seven stage-1 leaves extracted, stage1_gain at
  chgtol=1e-12 stopped with "timestep too small" on ibias in one CI sample of 120 (ss_cold sample 13, at 202 ns,
  with a 2 ns step) and, in a hand run of 60 samples with a 1 ns step, in tt sample 26. A rerun inside the deck
  is no remedy, because signoff voids a run whose log holds the stop. chgtol=1e-13 with a 2 ns step ran both
  samples and 37 more.

- **Buffered vcmi.** A five-transistor unity-gain follower (a 40 uA tail from vbp, an input pair of four copies
  of the replica, a 1 um NMOS mirror) drove vcmi from the replica, and vcmi moved by under 0.6 mV over the loops
  testbench's last cycle at every corner. In the CI run on 47e897a the input_switch testbench at ss_cold then
  found no operating point at t=0 (dynamic gmin, true gmin and source stepping all failed) and fell back to the
  transient one, and stage1_gain's mismatch sample 25 at ff stopped in the supply ramp with "timestep too small"
  on ibias at 40 ns. The previous bias cell passes both in the same tree, so the follower was taken out and
  vcmi is the replica again (signoff/pending, vcmi_settling).

## Stage-1 layout

- **Full-width buses.** Metal4 buses running the whole 300 um row of the OTA coupled ph_s into inp (24.7 fF) and
  ap into inn (24.8 fF). The residue fell to 0.542 V instead of 0.601 V, with a -58 mV recovery offset. Each bus
  now spans only its own risers, the clock bus is at the bottom and bias rails shield the signal buses.
- **Device dropped without a box.** A `gencell` call with no box set silently dropped the first device (m21), and
  LVS caught it (7 against 8 nmos). The script sets the box before every device, and layout/draw.sh fails on any
  Magic error.
- **Gate contacts on one end.** PMOS devices with gate contacts on one end failed pSD.i (24 errors). They now have
  contacts on both ends.
- **Via end caps.** 0.2 um vias at the ends of straps and risers failed V1, V2, V3 and M2.c1. The metal runs
  0.05 um past each via.
- **No room on the 0.3 um switch.** xsd has no room for a via on its stripes, so its metal1 runs sideways to pads.
- **Small gate metal.** The single gate contact of the one-finger shorting switch failed the metal2 minimum area
  (M2.d). A metal2 bar lies under it.
- **Vias near the MIM plates.** A Via4 closer than 0.81 um to a MIM is refused (MIM.i), and a TopVia1 must be
  1.17 um from a MIM contact. The nearest bottom-plate track is 0.6 um outside the plates, and the dummies' plate
  ties sit in the 2.4 um side gaps.
- **Ratio read in solver noise.** The array testbench read Cf/Cs from integrated charge, and at reltol=1e-4 the
  ratio carried about 0.01% of noise. That short deck sets reltol=1e-6.
- **Every finger a transistor.** Magic's extraction of the OTA held 212 transistors instead of 15, and a stage-1
  testbench took 109 s instead of 61 s. layout/merge_fingers.py merges the fingers of each transistor before the
  testbenches read the extraction, which moved settle_error_pct at tt from 0.00272% to 0.0028%.

- **Stale cell view.** Redrawing into a folder that still held the previous .mag merged the old paint with the
  new, because Magic's `load -force` reads the file back, and every net of mdac1_cmfb was shorted. Extraction of
  that short then hung in ext2spice for over 10 minutes instead of failing. layout/draw.sh deletes the .mag
  before each drawing, so the leaf scripts no longer guard against it each on its own.
- **Well spacing.** The vbp well of xs2nc sat 1.68 um from the vdd well of xs2nbp, and NW.b1 needs 1.8 um. The
  quiet-node procedure of layout/cmfb.tcl leaves 2.0 um after its last column.
- **Clock beside the quiet nodes.** With the rows of layout/row.tcl alone, the gate riser of each common-mode
  switch lay between two cmfb risers, which put 6.5 fF between cmfb and ph_sb and 4.6 fF between vbp and ph_ab.
  Those switches now take their gate and drain risers on the far side of the device (1.3 and 1.4 fF).
- **Resistor without its marker.** Magic writes rppd without EXTBlock (111/0), and LVS then found no resistor.
  layout/comp_extblock.py draws the marker over each resistor body after Magic writes the GDS. A first version
  ended with `sys.exit` on failure, which KLayout's batch mode turns into exit status 0, so it raises instead.
- **ph_s beside the load gates.** The stage-1 output common mode sits about 20 mV under vcm at ff (0.531 V in the
  loops testbench) with the extracted OTA leaf, and at 0.552 V with its schematic. The extraction puts 1.1 fF
  between ph_s and ld, from the diode switch's gate riser 0.7 um beside the ld riser, so the end of sampling
  kicks the load gates down and the first stage's common mode sits 12 mV over them (3 mV on the schematic).
  Moving that riser 1.6 um off cut the coupling to 0.54 fF and brought the testbench's figure at ff to 0.543 V,
  but the loops testbench at tt then stopped in the supply ramp with "timestep too small" on ibias (50 ns), so
  the leaf was first left as drawn. With mdac1 drawn whole the converter at ff read the stage-1 common mode
  25.1 mV from vcm (output_cm_mv, at most 20). The riser was then moved 2.3 um off the ld riser (0.53 fF in the
  whole extraction), the loops testbench ran at tt with no stop, and the converter at ff read 11.5 mV.
- **A procedure named switch.** A layout procedure named `switch` would replace Tcl's own `switch` command, which
  the kit's generators use. The wide-device procedure of layout/switch.tcl is named `wide`.
- **Bus ends read from one strip.** layout/mdac1.tcl first took a leaf's bus as the widest metal4 rectangle of the
  .mag under its label. Magic stores a via as a contact tile of its own, so the bus came apart into short strips,
  the right-end drops of the switches' n buses landed 0.1 um past the bus, and KLayout reported V4.c1 five times.
  The script now joins the metal4, via3 and via4 pieces across the label's band.
- **Two vias side by side.** The voutn drop of the common-mode network sat 0.1 um from the leaf's own via4 on the
  same bus, and the two cuts merged into one 0.29 um via (V4.a). Both outputs now drop on that via and its mirror.
- **Fingers merged twice.** Once signoff/mdac1.toml named mdac1's merged netlist in `extracted`, `signoff extract`
  handed that netlist back instead of Magic's, and merging it again gave every transistor ng=1. The mdac1 row then
  read 3.4 to 13.5 mV over the corners (at tt all three residues within 33 mV of zero), against 0.004 to
  0.009 mV. make draw now extracts with mdac1_netlist empty, which gives Magic's netlist, and layout/merge_fingers.py refuses
  a netlist whose devices already count their fingers.
- **Clock track beside vbp.** In the first channel order of layout/mdac1.tcl the ph_sb track ran beside the vbp
  track (6.6 fF between them), and the stage-1 output common mode in stage1_gain at tt read 0.600 to 0.606 V
  against 0.536 to 0.543 V with the leaves alone. Removing the 17 fF between cmfb and vbp from the extraction
  moved it by 1 mV. With vss tracks between vbp, cmfb and the clocks (0.37 fF from ph_sb) it reads 0.537 to
  0.542 V.
- **Array fault under the merged extraction.** With mdac1 simulated from its merged extraction, the array fault
  of signoff/bedra.toml built by `bash layout/draw.sh array` left that netlist as it was, and a trial row on the
  mdac1 testbench's DAC step did not move under the patch. Built by make draw instead, it stops, because
  `signoff extract` refuses the patched array (area 250.07 against 333.43 in the schematic). The Miller fault
  changes the schematic too and is rebuilt by make draw. signoff/mdac1.toml catches the array fault on the leaf.

## Error model and its testbench

- **Noise testbench with an ideal common-mode loop.** The first .noise testbench drove cmfb from an ideal loop on
  the output common mode. Over the noise band that loop acted too, and mdac2's closed-loop gain read 1.93 with 8 MHz
  of bandwidth, where the open-loop gain was 75 dB at a 120 MHz crossover, so its noise spectrum was wrong.
  cmfb now reaches the loop through 1 GH and sits on 1 nF, as on a source: the gain reads 1.9991 and mdac2's
  output noise is √2 times mdac1's, as the halved current and capacitors give. Without a clamp on the loop's output
  the operating point then ended at a rail (output common mode 1.18 V), so the loop is clamped to the supplies.
- **Integrated noise read as a power.** ngspice's onoise_total is already an rms voltage. Its square root gave
  17.9 mV for mdac1; the testbench now takes it as it is (321 uV at tt).
- **Settling tail inside the overshoot.** Three residue readings 8, 13 and 18 ns into amplification gave no single
  pole, because the later two lie on either side of the settled value (0.4022 and 0.4019 V against 0.4011 V), and
  the logarithm failed. The time constant now comes from the errors 4 and 8 ns in, against the residue at the end
  of the phase.
- **Planted array fault with a floating plate.** A first fault that left out the via4 cuts of one Cs unit left its
  bottom plate on a node of its own, so the operating point of the stage-gain run converged only by the transient
  fallback and the model testbench gave no figure. The fault is now a Cs unit typed as Cf in the placement pattern,
  which moves the figure itself (stage-1 gain 1.775, dnl_cases 0 of 40).
- **Ramp too short for a gain loss.** With 16 LSB of over-range the model's static ramp never reached code 0 when
  stage 1's gain was 11% low, and the measure stopped. The ramp now reaches 128 LSB past each end.
- **Settling time constant through an overshoot.** With the output reset, mdac3 at ff overshoots its settled
  residue by 8 ns into amplification, so the two errors that give the model's time constant had opposite signs
  and the logarithm failed. The model now fits the pole to the sizes of both errors.
