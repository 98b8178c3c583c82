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

Every figure below is from the whole `signoff run` of `bash .ci/run` on a clean clone of main (commit 6f56824), 8
cores, 27.2 minutes of wall time, simulated in ngspice 45 with the kit's models. Both configurations gave SIGNOFF
PASS. An earlier run on c7aaa69, whose circuits, testbenches and model are the same, gave the same value in every row. The blocks are schematics, except that every testbench holding stage 1 simulates the C-only extraction of the
seven drawn leaves of mdac1 (the transistors with their fingers merged). The wires between the leaves keep
estimated loads. Rows marked model come from the error model, whose parameters the model testbench takes from its
own block simulations at the same corner (doc/model.md). The last three rows judge drawn leaves alone
(signoff/mdac1.toml, where all seven are DRC and LVS clean).

| Row | Limit | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|---|
| converter.enob | at least 8.0 bit | 9.80 | 9.92 | 9.31 | 9.78 | transistors |
| converter.startup_cycles | at most 20 | 3 | 4 | 5 | 4 | transistors |
| converter.power_mw | at most 5 mW (tt) | 1.65 |  |  |  | transistors |
| converter.enob_gap (enob_model 10.05) | at most 0.5 bit (tt) | 0.25 |  |  |  | model and transistors |
| stage1_gain.gain_error_pct, worst of 30 samples | at most 0.3% | 0.118 | 0.148 | 0.158 | 0.127 | transistors |
| stage1_settling.settle_error_pct | at most 0.05% | 0.0022 | 0.0015 | 0.0072 | 0.0024 | transistors |
| stage1_settling.recovery_error_pct | at most 0.05% | 0.0010 | 0.0037 | 0.0096 | 0.0025 | transistors |
| comparator.offset_mv, sigma of 30 samples | at most 20 mV | 8.9 | 9.7 | 8.6 | 8.5 | transistors |
| comparator.offset_abs_mv, nominal | at most 10 mV | 0.66 | 0.34 | 0.03 | 1.66 | transistors |
| loops.pm1_deg / pm2_deg / pm3_deg | at least 60 deg | 79.7 / 80.8 / 73.6 | 79.7 / 81.4 / 74.1 | 85.6 / 86.7 / 73.3 | 79.0 / 79.9 / 71.7 | transistors |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 135 / 140 / 128 | 135 / 138 / 128 | 135 / 142 / 130 | 136 / 142 / 127 | transistors |
| input_switch.thd_dbc | at most -65 dBc | -85.1 | -81.1 | -77.5 | -92.6 | transistors |
| clockgen.nonoverlap_ns | at least 1.0 ns | 1.60 | 2.42 | 1.96 | 1.14 | transistors |
| clockgen.early_ns | at least 0.3 ns | 0.72 | 1.07 | 0.81 | 0.51 | transistors |
| model.dnl_cases | at least 38 of 40 | 40 | 40 | 40 | 40 | model |
| model.missing_codes | at most 0 | 0 | 0 | 0 | 0 | model |
| model.sndr_db, worst of 40 cases | at least 56 dB (58 dB stretch at ss, ss_cold) | 58.66 | 58.36 | 58.97 | 58.89 | model |
| model.dnl_worst_lsb / inl_worst_lsb, all 40 cases | | -0.69 / 0.58 | -0.66 / 0.65 | -0.66 / 0.61 | -0.53 / 0.54 | model |
| model.noise_total_uv (stage 1 alone) | | 250 (185) | 266 (196) | 230 (170) | 236 (175) | model, .noise estimate |
| logic.failures / unknown_outputs | 0 / 0 | 0 / 0 | | | | Icarus |
| flow.violations / setup_slack_ns / hold_slack_ns | 0 / at least 0 / at least 0 | 0 / 23.93 / 0.118 | | | | OpenROAD, slow and fast corners |
| amp.gm1_ms (mdac1_amp alone) | at least 0.45 mS | 0.580 | 0.492 | 0.592 | 0.678 | extracted, signoff/mdac1.toml |
| array.ratio_error_pct (mdac1_array alone) | at most 0.05% | 0.0057 | 0.0043 | 0.0046 | 0.0055 | extracted, signoff/mdac1.toml |
| array.top_parasitic_ff (mdac1_array alone) | at most 20 fF | 6.81 | 6.84 | 6.77 | 6.81 | extracted, signoff/mdac1.toml |

The converter converts a 32-point record at 15/32 of the clock after a 16-cycle pre-roll, with the correction logic
in d_cosim, and every corner read a latency of 6 cycles. One LSB moves the SNDR of so short a record by about 1 dB.
The transistor ENOB is noiseless, because ngspice's devices are silent in transient. The noise is an estimate from
.noise of each OTA and from 2kT/C, which the error model adds to its SNDR (model.sndr_db and model.noise_total_uv
above). doc/model.md describes the estimate, and the model testbench prints it for each stage (noise_stage1_uv to
noise_stage8_uv, and each MDAC's OTA noise as NAME_ota_noise_uv). The error model draws comparator offsets at the
20 mV sigma that the comparator row allows. The loops testbench now holds each probed stage in five cases (DAC
codes 0, -1 and +1 with no residue, and codes +1 and -1 with a full-scale residue of plus and minus Vref), and each
loop figure is the worst of them. The table's loop figures are from the run on 6f56824, which held each stage at
code 0 alone. Those of stage 3 are the worse of stages 3 and 8. Start-up is now judged against each stage's final
common mode (doc/datasheet.md), and on the circuits of f645ef7 it reads 48 cycles at ss_cold, where the stage-1
common mode moves with the residue. The table's start-up figures are from the earlier measure. The routed
correction logic has 390 cells (6661 um2), and the flow's power report gives 0.052 mW at the slow corner with its
default activity, an estimate that comes on top of the 1.65 mW above. doc/crossed_corners.md holds the hand runs at
six crossed corners, made on the schematic before any leaf was drawn. The long linearity runs and spectra of `make
sweep` are in doc/sweep.md.

## Run time

The plan budgets the whole run at 200 core-minutes, so that it fits 120 minutes on a 2-core machine. The CI run on
6f56824 took 182.5 CPU-minutes (user and system time of the whole `.ci/run`, set-up and drawing included), and the
one on c7aaa69 took 200.0. Each run is on one thread, with eight sharing eight cores, and the times below are each
run folder's span in the run on 6f56824.

| Testbench | Runs | Share each | Measured each | Core-minutes |
|---|---|---|---|---|
| converter | 4 corners, the error model's block runs at tt | 20 min | 21.7 to 23.2 min | 88.5 |
| stage1_gain | 30 samples at 4 corners | 20 s | 17 to 35 s (median 27.3) | 52.5 |
| comparator | 30 samples and the nominal one at 4 corners | 7 s | 4.3 to 7.9 s (median 4.9) | 10.6 |
| loops | 4 corners | 3 min | 1.8 to 2.4 min | 8.3 |
| model | 4 corners | 3 min | 1.6 to 1.7 min | 6.6 |
| stage1_settling | 4 corners | 1 min | 48 to 56 s | 3.5 |
| input_switch | 4 corners | 1 min | 36 to 38 s | 2.5 |
| flow | 1 | 5 min | 2.0 min | 2.0 |
| clockgen | 4 corners | 1 min | 10 to 12 s | 0.7 |
| logic | 1 | 1 min | under 1 s | 0.0 |
| planted faults | the model at 4 corners, stage1_settling at 4, comparator at 4, logic once | | | 8.8 |
| mdac1 drawn leaves | DRC, LVS, extraction, 3 rows, 1 fault | 5 min | about 75 s of wall time | about 1.4 in its testbenches |

The testbench spans add up to about 185 core-minutes with the faults and mdac1. The converter and stage1_gain run
over their own shares, which signoff/pending lists. The run on c7aaa69 was a tenth slower in every testbench but
stage1_gain, and sat at the budget, so the margin depends on the machine's speed on the day.

The loops testbench with its five held cases a stage took 8.2 minutes at tt (on the shared eight-core machine),
against 1.8 to 2.4 minutes for one case, so it adds about 24 core-minutes to the run, which the budget
above does not hold.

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
