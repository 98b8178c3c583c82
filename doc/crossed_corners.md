# Crossed corners

The four locked corners pair the slow transistors with the low supply and the slow passives, and the fast
transistors with the high supply, the cold end and the fast passives. The specification allows any combination
of 1.08 to 1.32 V, -20 to 85 C, the processes tt, ss, ff, sf and fs, and the passives wcs and bcs. We ran each
block's shortest testbench once at six crossings that the locked corners do not take. These runs are made by
hand and never in CI. benches/crossed.toml includes signoff/bedra.toml and adds only the corners, so every bench
and row is the one that CI runs. It sits outside signoff/ so that `signoff run` never picks it up.

## Crossings

| Corner | Process | vdd | Temperature | res, cap, hbt | Crossing |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -20 C | wcs | slow and cold at the high supply |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs | fast and hot at the low supply |
| ss_bcs | ss | 1.08 V | 85 C | bcs | slow transistors, fast passives |
| ff_wcs | ff | 1.32 V | -20 C | wcs | fast transistors, slow passives |
| sf_lv_cold | sf | 1.08 V | -20 C | typical | slow nmos and fast pmos, low supply, cold |
| fs_lv_hot | fs | 1.08 V | 85 C | typical | fast nmos and slow pmos, low supply, hot |

## Results

Every figure below is from the schematic, on the cells and testbenches as they stood before the stage-1 OTA and
capacitor array were drawn, and was made by one run of
`signoff sim benches/crossed.toml BENCH --corner CORNER`. The comparator and stage1_gain ran with
`--samples 0`, so their figures are the nominal sample. The stage1_gain limit holds over 30 mismatch samples,
which were not run here. A run that ngspice stopped gives no value and counts as failed.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | sf_lv_cold | fs_lv_hot |
|---|---|---|---|---|---|---|---|
| clockgen.nonoverlap_ns | at least 1.0 ns | 1.39 | 1.87 | 2.42 | 1.14 | 1.71 | 2.12 |
| clockgen.early_ns | at least 0.3 ns | 0.60 | 0.87 | 1.07 | 0.51 | 0.72 | 0.97 |
| comparator.offset_abs_mv, nominal | at most 10 mV | 0.16 | 0.47 | 0.03 | 1.03 | 0.59 | 0.22 |
| input_switch.thd_dbc | at most -65 dBc | **-64.7** | -85.0 | -68.8 | -76.5 | **-58.5** | -83.4 |
| stage1_gain.gain_error_pct, nominal | at most 0.3% | 0.031 | 0.130 | 0.106 | 0.043 | 0.058 | 0.104 |
| stage1_settling.settle_error_pct | at most 0.05% | **no value** | 0.0014 | 0.0019 | 0.0004 | 0.0038 | 0.0010 |
| loops.pm1_deg / pm2_deg / pm3_deg | at least 60 deg | 87.8 / 85.8 / 79.3 | **no value** | 79.2 / 77.6 / 69.6 | 88.1 / 85.9 / 77.7 | **no value** | **no value** |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 136 / 136 / 128 | **no value** | 150 / 146 / 130 | 137 / 136 / 127 | **no value** | **no value** |

On one thread, with two runs sharing the machine, a run took 10 to 12 s for clockgen, 8 to 10 s for the
comparator's nominal sample, 49 to 66 s for input_switch, 50 to 62 s for a stage1_gain sample, 40 to 59 s for
stage1_settling and 195 to 230 s for the loops runs that finished.

The highest nominal gain error is at ff_hot_lv (0.130% against 0.075% at ss), where the stage-1 loop gain at
10 kHz is 58.5 dB. The 30-sample row was not run there.

## Failures

**Tracking distortion at sf_lv_cold and ss_cold_hv.** While stage 1 tracks, the top plates of Cs and Cf are
tied to vcmi through 4 um transmission gates. The tracking current of the 1 pF per side flows through them, and
the voltage it drops there is sampled with the input. Where both halves of the gate are weak, its resistance
depends on that voltage. At sf_lv_cold (vcmi at 0.46 V, slow nmos at 1.08 V) the top plates carried 40 mV of
differential signal at the sampling edge with -35 dBc of distortion, while the bottom plates were clean
(-91 dBc). At ss_cold_hv (vcmi at 0.59 V) the top plates carried 22 mV. Taking the comparators off the input,
or latching them 1 ns later, moved the ss_cold_hv figure by under 1 dB, so kickback is not the cause.

**stage1_settling stopped at ss_cold_hv.** ngspice stopped with "timestep too small" on node ibias at 55 ns,
during the supply ramp, where the deck lets the step grow to 10 ns. With a 1 ns maximum step it runs through.
The coarse step also under-reads the figure, which is the largest error after 40 ns. With 1 ns steps the
unchanged cells read 0.0029, 0.0039, 0.0051 and 0.0023% at tt, ss, ss_cold and ff, against 0.0015, 0.0028,
0.0029 and 0.0016% from CI.

**loops stopped at ff_hot_lv and fs_lv_hot.** In the clocked run, at reltol=1e-3, ngspice stopped with
"timestep too small" on node xclock.clk_n at 101 ns, the first clk edge after the ramp. The clockgen testbench
passes at both corners at the sign-off tolerance. A 0.5 ns maximum step took these two corners through, but then
tt stopped the same way at 301 ns, so the step is not the fix. At reltol=1e-4 the run passes the edge.

**loops found no held operating point at sf_lv_cold.** The clocked run finished and the odd stages were
measured (86.4 / 78.1 deg differential, 143.6 / 130.0 deg common mode for stages 1 and 3). With the clock held
high for stages 2 and 8, dynamic gmin stepping, true gmin stepping and source stepping all failed, so the run gave
no value. This is still open. In one hand run of the same deck with the direct iteration tried before the even
stages, dynamic gmin stepping completed and gave 84.3 / 74.7 deg and 142.4 / 130.4 deg for stages 2 and 8, with
every held output common mode within 0.2 mV of the clocked run. The same line did not help once the clocked run
was made at reltol=1e-4, so it is not a fix.

## Mends

| File | Change | State |
|---|---|---|
| cells/levels/mdac1.sp | top-plate switches xtpn, xtpp, xtnn and xtnp from w=4u to w=8u | made |
| benches/stage1_settling.sp | `tran 10n 1510n 0 1n` | made |
| benches/loops.sp | no `option reltol=1e-3` before the clocked run | not made; with its phases from sources the testbench passes every crossing (above) |

The loops mend doubles the run time of a bench that is already over its share of the CI budget, and the four
locked corners pass without it, so the loops failures at three crossings were left listed. With its phases from
sources the testbench now passes there (above).

The top-plate change was run in a copy of the project with everything else unchanged. The figures with
4 um gates at tt, ss, ss_cold and ff are the CI figures recorded for the same cells. The settling figures of both
widths use the 1 ns step.

| Figure | Width | tt | ss | ss_cold | ff | sf_lv_cold | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| input_switch.thd_dbc | 4 um | -72.5 | -71.2 | -66.4 | -86.6 | -58.5 | -64.7 |
| input_switch.thd_dbc | 8 um | -81.1 | -84.5 | -74.6 | -91.0 | -74.5 | -77.4 |
| stage1_gain.gain_error_pct, nominal | 4 um | 0.0445 | 0.0751 | 0.0568 | 0.0332 | 0.058 | 0.031 |
| stage1_gain.gain_error_pct, nominal | 8 um | 0.0441 | 0.0749 | 0.0506 | 0.0333 | | |
| stage1_settling.settle_error_pct | 4 um | 0.0029 | 0.0039 | 0.0051 | 0.0023 | | 0.0025 |
| stage1_settling.settle_error_pct | 8 um | 0.0029 | 0.0041 | 0.0037 | 0.0023 | | 0.0025 |
| loops.pm1_deg / pm2_deg / pm3_deg | 4 um | 83.1 / 81.0 / 73.6 | 83.0 / 81.5 / 74.1 | 89.1 / 87.0 / 73.2 | 82.6 / 80.5 / 71.5 | | |
| loops.pm1_deg / pm2_deg / pm3_deg | 8 um | 83.2 / 81.0 / 73.6 | | 89.0 / 87.0 / 73.2 | 82.6 / 80.5 / 71.5 | | |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | 4 um | 140 / 140 / 128 | 140 / 138 / 129 | 140 / 141 / 130 | 143 / 142 / 128 | | |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | 8 um | 140 / 140 / 128 | | 140 / 141 / 130 | 143 / 142 / 128 | | |

At 12 um the distortion was -85.2 dBc at sf_lv_cold and -86.8 dBc at ss_cold_hv, in hand runs of the generated
decks. We propose 8 um, which leaves 9.5 dB at the worst crossing and adds less to the summing node.

The loops change was run in another copy, with the cells unchanged. These runs also carried
`optran 1 1 1 0 10u 0` before the even stages, which did not mend sf_lv_cold and can be left out.

| Figure | tt | ss_cold | ff_hot_lv | fs_lv_hot | sf_lv_cold |
|---|---|---|---|---|---|
| loops.pm1_deg / pm2_deg / pm3_deg | 83.1 / 81.0 / 73.6 | 89.1 / 87.0 / 73.2 | 78.4 / 75.9 / 67.3 | 80.1 / 77.9 / 69.4 | no value |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | 140 / 140 / 128 | 140 / 141 / 130 | 147 / 146 / 129 | 142 / 142 / 128 | no value |
| run time | 404 s | 567 s | 515 s | 502 s | over 630 s |

The figures at tt and ss_cold match CI's. The clocked run at the sign-off tolerance takes about twice as long (404 s at tt
against 203 s at reltol=1e-3), which adds to the loops share of the CI budget. At ff_hot_lv pm3 is 67.3 deg,
inside the limit but under the 70 deg that every loop is designed for.

## Loops with phases from sources

The loops testbench now takes its phases from sources, holds each probed stage in five cases (DAC codes 0, -1
and +1 with no residue, and +1 and -1 with plus and minus full-scale residue) and takes the worst, with every
cell of commit 47e897a: the OTA output reset, a buffered vcmi (taken out since, doc/failures.md), and stage 1 as
its drawn leaves' extractions. It was run once at each crossing on that commit, with
`signoff sim benches/crossed.toml loops --corner CORNER -j 1`, six runs sharing the machine. Every run finished,
with no transient fallback in any log, so the three stops and the missing operating point of the first runs are
gone.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | sf_lv_cold | fs_lv_hot |
|---|---|---|---|---|---|---|---|
| loops.pm1_deg / pm2_deg / pm3_deg | at least 60 deg | 78.2 / 80.4 / 75.3 | 66.4 / 69.9 / 64.1 | 67.6 / 71.2 / 65.6 | 73.6 / 77.8 / 72.9 | 70.0 / 75.1 / 71.7 | 68.8 / 72.4 / 66.1 |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 134 / 136 / 128 | 142 / 147 / 129 | 142 / 147 / 130 | 134 / 136 / 127 | 138 / 143 / 130 | 138 / 141 / 128 |
| loops.vcmi_drift_mv | | 0.44 | 0.42 | 4.1 | 2.2 | 2.1 | 1.2 |
| run time | | 532 s | 347 s | 502 s | 445 s | 493 s | 493 s |

Every loop meets its limit. At the hot and low-supply crossings the worst case (a full-scale residue) leaves
stages 3 to 8 under the 70 deg design target, with 64.1 deg at ff_hot_lv. vcmi moves by at most 0.7 mV over the
last cycle at every crossing. The larger drift figures come from the cycle before it, while vcmi still settles.

After the follower was taken out, loops was run again at each crossing on commit 1260c42 (the cells of the CI run
on 84639b0), in the same way. Every run finished with no transient fallback, and every loop meets its limit.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs | sf_lv_cold | fs_lv_hot |
|---|---|---|---|---|---|---|---|
| loops.pm1_deg / pm2_deg / pm3_deg | at least 60 deg | 78.5 / 80.9 / 76.1 | 66.8 / 70.2 / 64.6 | 67.4 / 71.5 / 65.5 | 74.2 / 78.7 / 73.9 | 69.8 / 75.3 / 71.6 | 68.7 / 72.4 / 66.1 |
| loops.cm_pm1_deg / cm_pm2_deg / cm_pm3_deg | at least 45 deg | 134 / 136 / 128 | 141 / 147 / 129 | 144 / 146 / 130 | 134 / 136 / 127 | 139 / 142 / 130 | 138 / 142 / 128 |
| loops.vcmi_drift_mv | | 18.6 | 3.5 | 25.9 | 39.3 | 24.8 | 5.4 |
| run time | | 455 s | 366 s | 434 s | 399 s | 555 s | 441 s |

Without the follower vcmi still drifts over the last cycles (signoff/pending, vcmi_settling).

## Not run

- The converter (about 45 minutes a corner) was not run at any crossing, nor with the wider top-plate switches.
- Apart from loops, nothing here was rerun with the drawn stage-1 leaves or mdac1 drawn whole.
- No mismatch samples were run at the crossings (stage1_gain and comparator_offset).
- With the wider switches, input_switch was not rerun at ff_hot_lv, ss_bcs, ff_wcs and fs_lv_hot, which pass
  with 4 um, and loops was not rerun at ss.

## Repeating the runs

`make crossed` runs them all, one after another. From the project root, one bench at one corner per command,
for example:

```
signoff sim benches/crossed.toml input_switch --corner sf_lv_cold --out build/crossed/input_switch.sf_lv_cold
signoff sim benches/crossed.toml stage1_gain --corner sf_lv_cold --samples 0 --out build/crossed/stage1_gain.sf_lv_cold
```

clockgen, input_switch, stage1_settling and loops run as the first line, and comparator and stage1_gain as the
second, at each of the six corners.
