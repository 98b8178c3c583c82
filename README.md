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
against the -65 dBc row (hand run of the testbench, schematic). The OTA choice rests on the gain that a single
cascode stage keeps at the ends of the swing at ss_cold and 1.08 V. That comparison has not been simulated yet
and is listed in signoff/pending with the datasheet.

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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's models.
The run that made each one is named beside it. `signoff sim` runs a single testbench of signoff/bedra.toml at one
corner, on the nominal sample.

| Row | Limit | tt | ss | ss_cold | ff | Run |
|---|---|---|---|---|---|---|
| converter.enob | at least 8.0 bit | 9.55 | 9.98 | 9.09 | 9.73 | CI |
| converter.startup_cycles | at most 20 | 3 | 4 | 12 | 4 | CI |
| converter.power_mw | at most 5 mW (tt) | 1.63 | | | | CI |
| stage1_gain.gain_error_pct, nominal | at most 0.3% | 0.0445 | 0.0751 | 0.0568 | 0.0332 | `signoff sim`, nominal sample |
| stage1_gain.gain_error_pct, 30 samples | at most 0.3% | worst 0.134 (ss_cold) | | | | CI |
| stage1_settling.settle_error_pct | at most 0.05% | 0.0015 | 0.0028 | 0.0029 | 0.0016 | CI |
| comparator.offset_mv, sigma of 30 samples | at most 20 mV | 8.4 to 9.6 (worst ss) | | | | CI |
| comparator.offset_abs_mv, nominal | at most 10 mV | 0.66 | 0.41 | 0.16 | 1.34 | CI |
| loops.pm1_deg / pm2_deg / pm3_deg | at least 60 deg | 83.1 / 81.0 / 73.6 | 83.0 / 81.5 / 74.1 | 89.1 / 87.0 / 73.2 | 82.6 / 80.5 / 71.5 | CI |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 140 / 140 / 128 | 140 / 138 / 129 | 140 / 141 / 130 | 143 / 142 / 128 | CI |
| input_switch.thd_dbc | at most -65 dBc | -72.5 | -71.2 | -66.4 | -86.6 | CI |
| clockgen.nonoverlap_ns | at least 1.0 ns | 1.60 | 2.42 | 1.96 | 1.14 | CI |
| clockgen.early_ns | at least 0.3 ns | 0.72 | 1.07 | 0.81 | 0.51 | CI |
| logic.failures / unknown_outputs | 0 / 0 | 0 / 0 | | | | CI, Icarus |

CI is the whole `signoff run signoff/bedra.toml` of `bash .ci/run` on a clean clone, 8 cores, 49 minutes of wall
time. The converter converts a 64-point record at 31/64 of the clock after a 20-cycle pre-roll, with the
correction logic in d_cosim; each corner took 46 to 48 minutes of one core. The loop figures of stage 3 are the
worse of stages 3 and 8. The error model's rows, model agreement and the flow rows have no figure yet (see
signoff/pending).

## Use

```
make typ      # the whole converter on transistors at tt: codes and ENOB
make check    # pytest, then signoff run signoff/bedra.toml
```

`make corners` runs the converter at every corner with the fixed-seed mismatch runs of stage 1 and the
comparator, and prints the table. `make layout` draws the two drawn leaves of mdac1, the OTA transistors
(mdac1_amp) and the Cs and Cf array (mdac1_array), then checks and extracts them with signoff/mdac1.toml. The
testbenches simulate that extraction with the fingers of each transistor merged into one instance
(layout/merge_fingers.py), because Magic writes every finger as a transistor and the stage-1 testbenches took
twice as long. `make model` and `make sweep` are not built yet and stop with an error.

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Icarus
Verilog, Magic, netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. What
is not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE (bias, clockgen, comparator, ladder, mdac1_amp, mdac1_array, mdac2, mdac3) |
| cells/levels/ | the rest of mdac1, stages, flash, the stage-8 dummy load and the top level, included by the testbenches |
| layout/ | Magic Tcl scripts of the drawn leaves, the drawing script and the finger merge |
| rtl/ | the correction logic |
| benches/ | ngspice testbenches, the d_cosim wrapper and the logic testbench |
| bedra/ | the converter testbench driver and the spectrum code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, layout plots |
| tests/ | pytest tests of the measurement code, planted faults |
