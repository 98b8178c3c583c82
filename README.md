# Bedra

Bedra is a 10-bit, 10 MS/s pipelined ADC macro on IHP SG13G2 for a video digitizer. It takes 1.2 Vpp
differential full scale (Vref = 0.6 V) from one 1.2 V supply, over 1.08 to 1.32 V and -20 to 85 C. The chain is
SHA-less: eight 1.5-bit stages and a 2-bit flash. Each stage is a switched-capacitor MDAC with Cs = Cf on
cap_cmim and two StrongARM comparators at plus and minus Vref/4. The 1.5-bit redundancy absorbs comparator and
OTA offsets up to Vref/4, so accuracy rests on capacitor ratio and OTA gain. A SystemVerilog block aligns and adds
the overlapping stage codes.

The OTA of every MDAC is a two-stage amplifier: a telescopic PMOS-input cascode whose outputs are shorted and reset
while sampling, then an NMOS common-source stage with RC Miller compensation and switched-capacitor common-mode
feedback. The stage-1 sampling switch is a bootstrapped NMOS; stages 2 to 8 use transmission gates. Both depart
from the folded-cascode OTA and the transmission-gate stage-1 switch that the specification names. With
transmission gates in place of the bootstrapped switches, the input_switch testbench read -43.7 dBc at ss_cold
against the -65 dBc row (hand run of the testbench, schematic, with the earlier 4 um top-plate switches). The OTA
choice rests on the gain that a single cascode stage keeps at the ends of the swing: a folded cascode with the
built OTA's lengths keeps 38 dB there at ss_cold and 1.08 V, against the 70 dB that the gain error needs (hand run
of benches/datasheet/single_stage_gain.sp on the schematic devices, doc/datasheet.md).

```
              refp refn vcm                   ibias        clk
               |    |    |                      |           |
            [ladder + decap]                 [bias]     [clockgen]
               | thresholds                     | vb*        | ph1 ph1e ph2 ph2e (+ complements)
vinp/vinn --> [stage 1] -> [stage 2] -> [stage 3] -> ... -> [stage 8] -> [flash]
               | 2 b        | 2 b        | 2 b               | 2 b         | 3 b
               +------------+------------+-------------------+-------------+--> [correction] --> dout[9:0]
```

## Results

Every figure below is from the whole `signoff run` of `bash .ci/run` on a clean clone of main (commit 84639b0), 8
cores, 37.3 minutes of wall time, simulated in ngspice 45 with the kit's models. signoff/mdac1.toml gave SIGNOFF
PASS and signoff/bedra.toml SIGNOFF OPEN, with every row met and one planted fault open (the array fault, which the
merged extraction of mdac1 cannot carry, signoff/pending). The blocks are schematics, except that every testbench holding stage 1
simulates the C-only extraction of mdac1 drawn whole, coupling between its wires included (the transistors with
their fingers merged). loops and the error model's OTA noise deck hold the stage-1 OTA apart, and there stage 1 is
its leaves' own extractions with estimated wire loads between them (signoff/pending, stage1_apart). Rows marked
model come from the error model, whose parameters the model testbench takes from its own block simulations at the
same corner (doc/model.md). The last four rows judge drawn cells alone (signoff/mdac1.toml).

| Row | Limit | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|---|
| converter.enob | at least 8.0 bit | 9.86 | 9.92 | 9.23 | 9.86 | transistors |
| converter.startup_cycles | at most 20 | 4 | 4 | 5 | 4 | transistors |
| converter.output_cm_mv, worst stage | at most 20 mV | 6.9 | 6.6 | 10.5 | 11.0 | transistors |
| converter.power_mw | at most 5 mW (tt) | 1.66 |  |  |  | transistors |
| converter.enob_gap (enob_model 10.05) | at most 0.5 bit (tt) | 0.19 |  |  |  | model and transistors |
| stage1_gain.gain_error_pct, worst of 30 samples | at most 0.3% | 0.108 | 0.114 | 0.097 | 0.117 | transistors |
| stage1_settling.settle_error_pct | at most 0.05% | 0.0037 | 0.0025 | 0.0021 | 0.0035 | transistors |
| stage1_settling.recovery_error_pct | at most 0.05% | 0.0023 | 0.0019 | 0.0028 | 0.0063 | transistors |
| comparator.offset_mv, sigma of 30 samples | at most 20 mV | 8.9 | 9.7 | 8.6 | 8.5 | transistors |
| comparator.offset_abs_mv, nominal | at most 10 mV | 0.66 | 0.34 | 0.03 | 1.66 | transistors |
| loops.pm1_deg / pm2_deg / pm3_deg, worst of five held cases | at least 60 deg | 72.5 / 75.5 / 70.5 | 70.8 / 74.9 / 69.3 | 71.4 / 74.7 / 61.9 | 68.3 / 72.8 / 67.7 | transistors |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 137 / 140 / 128 | 137 / 138 / 128 | 137 / 141 / 129 | 138 / 142 / 127 | transistors |
| input_switch.thd_dbc | at most -65 dBc | -85.2 | -81.3 | -81.7 | -91.8 | transistors |
| clockgen.nonoverlap_ns | at least 1.0 ns | 1.61 | 2.43 | 1.96 | 1.14 | transistors |
| clockgen.early_ns | at least 0.3 ns | 0.77 | 1.14 | 0.88 | 0.54 | transistors |
| clockgen.window_ns | at least 41.25 ns | 42.58 | 41.36 | 42.09 | 43.29 | transistors |
| model.dnl_cases | at least 38 of 40 | 40 | 40 | 40 | 40 | model |
| model.missing_codes | at most 0 | 0 | 0 | 0 | 0 | model |
| model.sndr_db, worst of 40 cases | at least 56 dB (58 dB stretch at ss, ss_cold) | 58.68 | 58.33 | 59.08 | 58.95 | model |
| model.dnl_worst_lsb / inl_worst_lsb, all 40 cases | | -0.69 / 0.58 | -0.66 / 0.63 | -0.63 / 0.57 | -0.53 / 0.51 | model |
| model.noise_total_uv (stage 1 alone) | | 249 (184) | 265 (196) | 229 (169) | 236 (174) | model, .noise estimate |
| logic.failures / unknown_outputs | 0 / 0 | 0 / 0 | | | | Icarus |
| flow.violations / setup_slack_ns / hold_slack_ns | 0 / at least 0 / at least 0 | 0 / 23.93 / 0.118 | | | | OpenROAD, slow and fast corners |
| amp.gm1_ms (mdac1_amp alone) | at least 0.45 mS | 0.580 | 0.492 | 0.592 | 0.678 | extracted, signoff/mdac1.toml |
| array.ratio_error_pct (mdac1_array alone) | at most 0.05% | 0.0057 | 0.0043 | 0.0046 | 0.0055 | extracted, signoff/mdac1.toml |
| array.top_parasitic_ff (mdac1_array alone) | at most 20 fF | 6.81 | 6.84 | 6.77 | 6.81 | extracted, signoff/mdac1.toml |
| mdac1.dac_step_error_mv (mdac1 whole) | at most 0.47 mV | 0.0004 | 0.0037 | 0.0022 | 0.0012 | extracted, signoff/mdac1.toml |

The converter converts a 32-point record at 15/32 of the clock after a 16-cycle pre-roll, with the correction logic
in d_cosim, and every corner read a latency of 6 cycles. One LSB moves the SNDR of so short a record by about 1 dB.
The transistor ENOB is noiseless, because ngspice's devices are silent in transient. The noise is an estimate from
.noise of each OTA and from 2kT/C, which the error model adds to its SNDR (model.sndr_db and model.noise_total_uv
above). doc/model.md describes the estimate, and the model testbench prints it for each stage (noise_stage1_uv to
noise_stage8_uv, and each MDAC's OTA noise as NAME_ota_noise_uv). The error model draws comparator offsets at the
20 mV sigma that the comparator row allows.

The OTA outputs of every stage are reset while sampling, so no stage's output common mode moves with the residue.
It was 47 mV from vcm at ss_cold before. ss_cold still converts at 9.23 bit against 9.86 to 9.92 elsewhere, and the
reset did not raise it on this record. start-up is judged against each stage's final common mode (within 10 mV of
the mean of its last 8 cycles). vcmi is the replica without a buffer and still drifts by 8 to 60 mV over the loops
testbench's last three cycles (signoff/pending, vcmi_settling). The loops testbench holds each probed stage at DAC
codes 0, -1 and +1 with no residue and at plus and minus full-scale residue, and each loop figure is the worst of
the five. Those of stage 3 are the worse of stages 3 and 8. The routed correction logic has 390 cells (6661 um2),
and the flow's power report gives 0.052 mW at the slow corner with its default activity, an estimate that comes on
top of the 1.66 mW above. doc/crossed_corners.md holds the hand runs at six crossed corners. The long linearity runs
and spectra of `make sweep` are in doc/sweep.md.

## Run time

The plan budgets the whole run at 200 core-minutes, so that it fits 120 minutes on a 2-core machine. The CI run on
84639b0 took 235.7 CPU-minutes (user and system time of the whole `.ci/run`, set-up and drawing included), over the
budget (signoff/pending, cpu_budget). Each run is on one thread, with eight sharing eight cores, and the times below
are each run folder's span in that run.

| Testbench | Runs | Share each | Measured each | Core-minutes |
|---|---|---|---|---|
| converter | 4 corners, the error model's block runs at tt | 20 min | 25.9 to 28.5 min | 108.0 |
| stage1_gain | 30 samples at 4 corners | 20 s | 21 to 41 s (median 27.3) | 56.0 |
| loops | 4 corners, five held cases a stage | 3 min | 7.6 to 11.6 min | 36.0 |
| comparator | 30 samples and the nominal one at 4 corners | 7 s | 4.5 to 9.3 s (median 6.7) | 13.9 |
| model | 4 corners | 3 min | 2.3 to 2.8 min | 9.9 |
| input_switch | 4 corners | 1 min | 59 to 65 s | 4.2 |
| stage1_settling | 4 corners | 1 min | 52 to 67 s | 3.9 |
| flow | 1 | 5 min | 2.9 min | 2.9 |
| clockgen | 4 corners | 1 min | 12 to 17 s | 1.0 |
| logic | 1 | 1 min | under 1 s | 0.0 |
| planted faults | the model at 4 corners, stage1_settling at 4, comparator at 4, logic once | 254 s of wall time in all | |
| signoff/mdac1.toml | DRC, LVS, extraction, 4 rows, 3 faults | 5 min | about 2.3 min of wall time | about 9 (measured by hand, 8.8) |

The testbench spans add up to about 236 core-minutes before the faults and signoff/mdac1.toml. The converter
(about 27 minutes a corner with the whole stage-1 extraction and the output reset), stage1_gain and loops (five
held cases a stage, each with its own held operating point by gmin stepping) run over their shares, which
signoff/pending lists.

## Use

```
make typ      # the whole converter on transistors at tt: codes and ENOB
make check    # pytest, then signoff run signoff/bedra.toml
```

Both make the Python environment in .venv from requirements.txt when it is missing (numpy, scipy, matplotlib and
pytest, from the package registry).

`make corners` runs the converter at every corner with the fixed-seed mismatch runs of stage 1 and the
comparator, and prints the table. `make layout` draws the seven leaves of mdac1 (the OTA transistors, the OTA's
capacitors and resistors, the Cs and Cf array, the bootstrap, the signal switches, the output common-mode network
and the DAC decode) and mdac1 whole (layout/mdac1.tcl places the leaves and draws the wires between them), then
checks and extracts them with signoff/mdac1.toml. The testbenches simulate the C-only extraction of the whole
MDAC, coupling between its wires included, with the fingers of each transistor merged into one instance
(layout/merge_fingers.py), because Magic writes every finger as a transistor and the stage-1 testbenches took
twice as long. The loops testbench and the error model's OTA noise deck break into the stage-1 OTA, which the flat
extraction cannot give, so there stage 1 is its leaves' own extractions joined with estimated wire loads
(benches/mdac1_apart.sp). `make picture` writes doc/mdac1_layout.png, the whole MDAC.

`make model CORNER=ss MC=40` runs the error model's block simulations at one corner, prints SNDR, DNL, INL and
the noise of each stage for MC mismatch cases, and writes the DNL and INL plot of the worst case to build/model/.
`make sweep` runs the model at every corner, and at ss_cold with the comparators' input common mode 20 mV low,
with long code-density runs and spectra, and writes doc/sweep.md. `make flow` takes the correction logic through
the PDK's stock OpenROAD flow, and `make plots` redraws the datasheet's plots.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Icarus
Verilog, Magic, netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. What
is not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE (bias, clockgen, comparator, ladder, mdac1 and its seven drawn leaves mdac1_*, mdac2, mdac3) |
| cells/levels/ | stages, flash, the stage-2 and stage-8 loads and the top level, included by the testbenches |
| layout/ | Magic Tcl scripts of the drawn leaves and of mdac1 whole, the drawing script, the finger merge and the layout picture |
| rtl/ | the correction logic |
| benches/ | ngspice testbenches, the d_cosim wrapper and the logic testbench |
| bedra/ | the converter testbench driver, the error model, its block simulations and the measurement code |
| flow/ | the correction logic's OpenROAD flow script, configuration and constraints |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, error model note, design review, failure notes, sweep results, plots and their generator |
| tests/ | pytest tests of the measurement code, planted faults |
