Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it worked concrete cases by hand
(headroom, range, stability, logic sequences, CPU time), and each fault below comes with its failing case. A second
reading of the plan and the specification added S1 and S2. We keep the fix and the test or run that covers each
finding here. A finding marked "not yet covered" names the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Settling budgeted as one pole while the loop had 60 degrees of margin. At 60 degrees the error decays as
       1.27 exp(-0.75 wu t), so the stage-1 residue is still 0.4% off at 40 ns (ss, extracted). One reading at
       40 ns can also land on a zero crossing of the ringing.
     - blocker
     - Two-pole budget, loops designed for 70 degrees, beta GBW floors per cell with real loads, largest error
       after 40 ns, clk at 55% duty in every bench.
     - stage1_settling and loops at every corner, on the schematic. The extracted run waits for the drawn mdac1.
   * - R2
     - With the MDAC held in amplification, the summing and CMFB nodes see only capacitors, so .op puts the output
       common mode at a rail and the phase margins belong to another circuit.
     - major
     - The loops deck finds the DC point from a clocked transient, ties those nodes through 1 Tohm to it, and fails
       when the .op output common mode is more than 10 mV from the transient's.
     - loops at every corner.
   * - R3
     - mdac3 at a quarter of the stage-1 current drives another mdac3 (0.4 pF), so its GBW is 0.64 of stage 1's and
       stage 3 misses its 0.2% settling share, a 0.5 LSB DNL step at ss.
     - major
     - Each cell gets its own GBW floor with its real load; 400, 200 and 100 uA.
     - loops prints each stage's unity-gain frequency at every corner. The model testbench takes each cell's gain
       and settling from its own stage-gain run and holds DNL in the dnl row at every corner.
   * - R4
     - Stage 8 drives only the flash (0.16 pF against 0.4 pF), crosses over 2.5 times higher and loses 15 to 20
       degrees, and the loops deck measured one mdac3 only.
     - major
     - Stage 8 drives a dummy mdac3 beside the flash; pm3 is the worse of stages 3 and 8.
     - loops.
   * - R5
     - With the DAC switches enabled by ph_a alone, the SR latch still holds the previous code for up to 3 ns, so
       near Nyquist Cs first swings 1.2 V the wrong way and the OTA slews back.
     - major
     - DAC decode gated by ph_a and both comparators' ready; Cs floats until the new code arrives.
     - stage1_settling converts full-scale negative then positive and prints the DAC edge, at every corner.
   * - R6
     - The threshold of a 4-input StrongARM moves with the input common mode against the threshold pair's. At
       50 mV tolerance the shift is 75 to 99 mV at ss_cold, and stage 2 over-ranges.
     - major
     - Input common mode vcm +/- 20 mV from the macro's vcm; 40 mV of shift in the redundancy budget.
     - comparator prints the trip error at vcm - 20 mV and vcm + 20 mV at every corner. make sweep runs the error
       model at ss_cold with the comparators' input common mode 20 mV low (doc/sweep.md).
   * - R7
     - The record started at cycle 16, so a converter that passes startup (20 cycles) could put unsettled codes into
       the record.
     - major
     - The converter testbench prints startup_cycles, latency and the first record cycle, and fails when start-up
       and latency exceed the pre-roll. The pre-roll is set from the measured worst case, 5 cycles of start-up
       at ss_cold and 6 of latency, at 16 cycles rather than 27, to keep the run inside its
       time limit.
     - converter at every corner; tests/test_spectrum.py fails a record whose first samples are garbled, and
       tests/test_converter.py checks the start-up and latency measures on records with known answers.
   * - R8
     - Slow comparator ramps and faults aimed at long rows put CI near 60 to 70 minutes.
     - major
     - Comparator trip point by bisection; converter minutes = 45; faults aimed at short rows only.
     - The wall time of the CI run, with each bench's time in its log.
   * - R9
     - Noise and power budgets understated (later stages, stage-1 OTA; ladder, ibias and logic left out).
     - minor
     - Stage-by-stage noise budget; power counts vdd, the reference sources and ibias.
     - The converter prints each power share at every corner. The model testbench prints the input-referred noise
       of each stage at every corner, an estimate from .noise of each OTA and from 2kT/C.
   * - S1
     - stage1_gain measured the gain only in the middle region. At ss_cold a full-scale residue puts one output at
       0.85 V with 0.23 V left for two PMOS devices; 56 dB of OTA gain there gives 0.40% of gain error, which the
       middle reading never sees.
     - major
     - stage1_gain also converts two inputs 0.1 V apart near +Vref and near -Vref and prints the worst of the three
       regions as gain_error_pct. The model's gain against output voltage comes with the error model.
     - stage1_gain, 30 mismatch samples at every corner. The model testbench runs stage1_gain's testbench at its
       corner and takes the gain of all three regions as a gain error quadratic in the output.
   * - S2
     - The plan accepted tracking distortion of the input switch just under -55 dBc at ss_cold. With the 60.8 dB
       SNR that gives about 54 dB SNDR, under the 56 dB limit, and neither the model's terms nor the 8.0-bit
       transistor row would show it.
     - major
     - The switch budget is -65 dBc at every corner, judged by its own row. The model's sndr_db will take the
       distortion simulated at its corner.
     - input_switch (row input_switch_thd) at every corner. The model testbench runs the same testbench at its
       corner and applies a polynomial fitted to its held samples, so sndr_model carries the distortion.

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, and one whole sign-off run was made on a clean
clone. Each finding below failed or could fail in that run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The converter did not finish within its 45-minute limit at any corner, so function_typ, enob, startup and
       power had no value. The same deck converted in 105 minutes of one core at tt.
     - blocker
     - xtrtol=7 undoes the trtol cut that d_cosim triggers, gear at reltol=2e-3, a 32-point record at 15/32 of the
       clock after a 16-cycle pre-roll from the measured start-up and latency, the stage-8 dummy without its OTA,
       and a clock-generator input stage that no longer stops the transient.
     - converter at every corner, with its run time in the CI log; function_typ. The codes at reltol=2e-3 and
       1e-3 were compared at tt (doc/failures.md).
   * - C2
     - Decks that started from DC supplies failed their operating point at xclock.clk_n or reached it only by the
       transient fallback, so some rows gave no value or a value from a metastable latch.
     - blocker
     - Every deck starts from a supply ramp and reads after the common-mode loops have settled. The clock
       generator's input stage lost the cross-coupled pair that made it a Schmitt trigger. CI fails when any run
       log shows "Transient op".
     - every bench at every corner; the check in .ci/run.
   * - C3
     - stage1_gain took about 170 s a sample, and the whole run over 500 core-minutes, far beyond a 2-core machine
       in 120 minutes.
     - blocker
     - The whole run is budgeted at 200 core-minutes, and each bench is cut towards its share and timed.
       stage1_gain takes about 7,600 Newton iterations a sample at its own tolerances with a 2 ns largest step and
       three settle-in cycles, the extracted leaves are simulated with their fingers merged, the comparator search
       is one paused transient, and loops takes its phases from sources.
     - the CI log's wall time and each bench's run time (README). See signoff/pending for any share not yet met.
   * - C4
     - The OTA output is not reset while sampling, so the settling step was 0.96 V at ss_cold, and a larger step
       read as a smaller relative error.
     - major
     - settle_error_pct is referred to Vref (0.6 V); the deck prints the residue at the start of amplification and
       the recovery error: the mid-scale residue after a sample at 1.2 times full scale against the same residue
       after a mid-scale sample, relative to Vref.
     - stage1_settling at every corner; own row stage1_recovery (at most 0.05%).
   * - C5
     - The comparator bench could not fail for a swapped or dead comparator, because a pinned bisection gives the
       same offset in every sample and a sigma of zero.
     - major
     - A run whose search ends within one step of a bound prints no offset_mv, so the mismatch row gets no value,
       and prints the bound's distance from Vref/4 as offset_abs_mv. The row comparator_systematic holds that
       figure of the nominal sample to 10 mV.
     - comparator at every corner; the planted fault comparator_swapped_inputs.
   * - C6
     - input_switch printed thd_dbc, but no row judged it, so the bench was skipped.
     - major
     - The row input_switch_thd, at most -65 dBc at every corner.
     - input_switch at every corner.
   * - C7
     - The stage-8 dummy was a whole mdac3 with its OTA, burning current and adding about 90 devices.
     - minor
     - The dummy is the mdac3 input network alone (stage8_load).
     - loops (pm3 of stage 8) and the converter's power.
   * - C8
     - The documents describe a folded-cascode OTA and transmission-gate sampling switches, while the cells hold a
       two-stage OTA and a bootstrapped stage-1 switch.
     - minor
     - The documents describe what is built. The datasheet gives both departures with the figures that forced
       them.
     - README and doc/datasheet.md, which gives the single-stage gain at the swing ends (38 dB at ss_cold, hand
       run of benches/datasheet/single_stage_gain.sp) and the transmission-gate figure of -43.7 dBc.

Review of the drawn stage-1 leaves
----------------------------------

The seven drawn leaves of mdac1, the corners and the mismatch runs were read as at a design review, with one whole
sign-off run on a clean clone. The findings and their cover are below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The OTA outputs kept the last residue through sampling, and only the first-stage outputs were shorted by a
       2 um NMOS, so the stage-1 output common mode moved with the residue (a 48 mV band at ss_cold). That output
       is stage 2's comparator input, whose threshold budget assumes vcm +/- 20 mV.
     - major
     - A transmission gate across the OTA outputs while sampling in mdac1 (in the drawn cmfb leaf), mdac2 and
       mdac3, and the first-stage short as a transmission gate (in the drawn amp leaf).
     - converter at every corner: output_cm1_mv to output_cm8_mv, with the own row output_common_mode (at most
       20 mV), and enob.
   * - D2
     - vcmi was one node of about 50 kohm on 1.35 pF shared by every stage's summing nodes, with a time constant
       longer than a clock period, so the loop figures depended on when they were read.
     - major
     - Not fixed. A five-transistor unity-gain follower settled vcmi within 0.6 mV over the last cycle, but left
       the input_switch testbench without an operating point at ss_cold and a stage1_gain sample at ff stopped in
       the supply ramp, so it was taken out (doc/failures.md).
     - loops at every corner prints vcmi_drift_mv over its last three cycles; signoff/pending, vcmi_settling.
   * - D3
     - The wires between the leaves of mdac1 were lumped capacitances to ground, so no coupling into the summing
       nodes was simulated.
     - major
     - mdac1 drawn whole (layout/mdac1.tcl): mirrored halves, the summing nodes in their own channel between vss
       tracks, extraction with coupling capacitance. The converter's configuration takes mdac1's layout in
       place of the leaves'.
     - signoff/mdac1.toml: DRC, LVS, the row mdac1_dac_steps on mdac1 alone and the level fault
       mdac1_crossed_selects; every testbench holding stage 1 but loops and the model's noise deck simulates the
       whole extraction (signoff/pending, stage1_apart).
   * - D4
     - startup_cycles judged each stage against the band that the same run spanned, so a drift counted as
       settled.
     - major
     - Each stage's common mode is held to within 10 mV of the mean of its last cycles.
     - converter at every corner; tests/test_converter.py (a slow drift fails, a settled record passes).
   * - D5
     - The loop margins were measured at the DAC code that the clocked run left and a residue near zero only.
     - major
     - loops holds each probed stage at codes 0, -1 and +1 with no residue and at plus and minus full-scale
       residue, and each loop figure is the worst of them.
     - loops at every corner.
   * - D6
     - The clock-generator testbench loaded the phases with first-cut estimates, and nothing checked the
       amplification window that the stage-1 testbenches assume.
     - major
     - Loads counted from the cells and from the whole stage-1 extraction (benches/clock_loads.py); window_ns
       printed.
     - clockgen at every corner, own row clock_window (at least 41.25 ns).
   * - D7
     - The converter's reltol=2e-3 was compared with a tighter tolerance at tt only.
     - minor
     - Compared at ss_cold and ff on the testbench's own tone against reltol=5e-4.
     - doc/failures.md and the datasheet's notes on method (two of 32 codes one LSB apart at each corner).
   * - D8
     - On a fresh machine make check stopped at once, because only .ci/run made the Python environment, and the
       README did not say that the transistor ENOB is noiseless.
     - minor
     - make test, make typ and make check make .venv from requirements.txt; the README says what the transient
       leaves out and where the noise estimate is.
     - a clean clone with an empty HOME: make test, then make typ up to the converter's transient.
