# Bedra datasheet

Bedra is a 10-bit, 10 MS/s pipelined ADC macro on IHP SG13G2, built from sg13_lv devices on one 1.2 V supply (1.08
to 1.32 V, -20 to 85 C). It takes 1.2 Vpp differential full scale (Vref = refp - refn = 0.6 V). The chain is
SHA-less: eight 1.5-bit stages and a 2-bit flash. Each stage is a switched-capacitor MDAC with Cs = Cf on cap_cmim,
a two-stage OTA with switched-capacitor common-mode feedback, and two StrongARM comparators at plus and minus
Vref/4. The 1.5-bit redundancy absorbs comparator and OTA offsets up to Vref/4, so the accuracy rests on the
capacitor ratio and the OTA gain. A SystemVerilog block lines up the overlapping stage codes and adds them.

```
              refp refn vcm                   ibias        clk
               |    |    |                      |           |
            [ladder + decap]                 [bias]     [clockgen]
               | thresholds                     | vb*        | ph1 ph1e ph2 ph2e (+ complements)
vinp/vinn --> [stage 1] -> [stage 2] -> [stage 3] -> ... -> [stage 8] -> [flash]
               | 2 b        | 2 b        | 2 b               | 2 b         | 3 b
               +------------+------------+-------------------+-------------+--> [correction] --> dout[9:0]

stage k = mdacK (switches, Cs, Cf, OTA, CMFB, DAC decode) + two comparators
stages 3 to 8 use mdac3, stage 8 also drives a dummy mdac3 input network
```

Capacitance and OTA current halve from stage 1 to stage 3, and stages 3 to 8 repeat one cell (mdac3). The stage-1
input switch is a bootstrapped NMOS, and stages 2 to 8 use transmission gates.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| vinp, vinn | in | differential input, each side 0.25 to 0.85 V, common mode vcm +/- 20 mV |
| refp, refn, vcm | in | references at 0.85, 0.25 and 0.55 V, decoupled on chip by 20 pF of cap_cmim each |
| ibias | in | 20 uA into a diode-connected device of the bias mirror |
| clk | in | 10 MHz sampling clock, 50% +/- 5% duty cycle |
| rst_n | in | correction logic reset, synchronous, active low |
| dout[9:0] | out | offset-binary code, registered on the rising clk edge |

The references come from the SoC and do not track the supply. The input driver takes its common mode from the
macro's vcm, because the StrongARM thresholds move with the input common mode.

## Timing

One conversion takes one 100 ns cycle, which starts at the rising clk edge. The clock generator makes two
non-overlapping phases, ph1 (about clk high) and ph2 (about clk low), each with an early copy (ph1e, ph2e) that
falls first for bottom-plate sampling. Each branch of the non-overlap gate waits for the other phase's own output
pin, so the gap holds with any load. Both branches use identical long-channel delay cells with identical loads, so
the two gaps track over process (Ochiai, "A study of an optimal clock driver circuit, independent of element
variation, for a high-accuracy cyclic A/D converter", section 4.2). Every final phase and its complement are joined
by cross-coupled inverters, which line up their edges (same document, section 4.1).

| Rule | Value |
|---|---|
| gap between ph1 and ph2, early phases included | at least 1 ns (about 1.5 ns at tt) |
| lead of ph1e over ph1 and of ph2e over ph2 at their falling edges | at least 0.3 ns |
| stage-1 sampling instant | falling edge of ph1e, near the falling clk edge |
| stage-1 comparator decision | latched on the falling ph1e, ready within 2 ns at ss_cold |
| stage-1 amplification phase at 55% clk duty | about 42 ns, residue settled to 0.05% within 40 ns |
| stage k latch | (k - 1) half-cycles after stage 1, the flash 4 cycles after |
| latency | 6 cycles, fixed by the RTL |

Odd stages sample on ph1 and amplify on ph2, and even stages the reverse. A stage's DAC switches close only when its
amplification phase is high and both its comparators are ready, so Cs floats for the few hundred picoseconds until
the new code arrives and never sees the previous one, and refp and refn never conduct together.

The correction logic captures each stage's bits half a cycle after its latch edge (odd stages and the flash on the
rising clk edge, even stages on the falling edge), delays them to line up with the flash, and adds them. A sample
whose stage-1 sampling edge lies in the cycle that starts at rising edge n appears on dout at rising edge n + 6,
about 5.4 cycles after the sampling edge at 55% duty.

## Sizing method at 1.2 V

We carry the 1.5-bit sizing method of Miyahara and Matsuzawa ("Study of pipelined ADCs: basic requirements for
capacitors and op-amps", sections 3 and 4) to sg13_lv at 1.2 V. In their notation the converter's full scale is 2
Vref, so Bedra's Vref is 0.6 V there too, and one LSB is 2 Vref / 2^10 = 1.17 mV. The figures in this section are
hand calculations, except for the two departures at the end, which name their runs.

### Capacitors from kT/C

Each stage samples onto Cs + Cf on each side, so its sampling noise is 2kT/(Cs + Cf) differential. Referred to the
input, stage k counts divided by 4^(k-1). We evaluate it at 85 C, the top of the range.

| Term | Cs = Cf, per side | Input-referred noise |
|---|---|---|
| stage 1 sampling | 0.5 pF | 99 uV |
| stage 1 OTA | | about 99 uV |
| stage 2 sampling | 0.25 pF | 70 uV |
| stage 3 sampling | 0.125 pF | 50 uV |
| stages 4 to 8 sampling | 0.125 pF each | 29 uV together |
| OTAs of stages 2 to 8 | | about 90 uV |
| total | | about 190 uV rms |

Stage 1 alone gives about 140 uV rms with its OTA's share, the specification's figure. Against the 338 uV of
quantization noise (LSB / sqrt(12)) the total leaves an SNR of about 60.8 dB, where an ideal 10-bit converter gives
61.96 dB.

What changed for this process:

- The reference sizes C from C >= 1.23e-19 (2^N / Vref)^2, at 400 K with the noise held to half the quantization
  power. The bound goes with 1/Vref^2, and at 1.2 V the full scale is small. At Vref = 0.6 V it already asks 0.36
  pF, where their 1 V example asks 0.1 pF.
- The reference assumes a single folded-cascode OTA whose noise is 1.7 kT/C over the whole chain. Bedra's OTA is a
  two-stage amplifier (see the departures below), and the budget gives the stage-1 OTA as much noise as its
  sampling, so we count each stage and each OTA on its own.
- Stages 3 to 8 repeat one cell, as the specification has them, instead of halving to the end. The sum is therefore
  the table above and not the reference's geometric 2kT/C.

### Capacitors from ratio matching

The kit gives cap_cmim a mismatch of 1%/sqrt(area in um2) per capacitor. The stage gain is G = 1 + Cs/Cf, so a
relative error in Cs/Cf moves G by half as much. With Cs and Cf drawn independently, the gain sigma is
sigma(dC/C) / sqrt(2).

| Quantity | Value |
|---|---|
| unit | 125 fF, 9.13 um x 9.13 um (83.4 um2, 1.5 fF/um2) |
| Cs and Cf of stage 1, per side | 4 units each, 333 um2, 0.5 pF |
| sigma of one unit | 0.11% |
| sigma of Cs or Cf | 0.055% |
| sigma of the stage-1 gain | 0.039% |
| worst of 30 seeded samples, about 2.1 sigma | 0.08% |

Every unit is its own instance, because copies made with m share one mismatch draw. In the drawn array the units of
Cs and Cf are interleaved in a common-centroid pattern with a ring of dummies.

What changed for this process:

- The reference models the matching as dC/C (3 sigma) = 6e-4 / sqrt(C in pF) and asks dC/C <= 2^-N for a quarter
  LSB, which gives 0.4 pF at 10 bits. At the kit's coefficient that rule would need at least 1.4 pF per capacitor.
  We budget the ratio inside the specification's 0.3% gain limit instead, and DNL is judged by the error model's
  row.
- For 0.08% at 2.1 sigma the capacitor needs about 344 um2, that is 0.52 pF. Ratio matching and kT/C therefore land
  on the same 0.5 pF, so neither equation pays for the other.

### OTA gain from the gain error

With finite OTA gain A the stage gain falls by 1/(A beta), where beta = Cf / (Cs + Cf + Cp) is the feedback factor
during amplification.

| Quantity | Value |
|---|---|
| Cs = Cf | 0.5 pF |
| Cp, OTA input and summing-node wiring | at most 0.25 pF |
| beta | 0.4 |
| A | 70 dB (3162) |
| gain error 1/(A beta) | 0.08% |

The stage-1 gain error budget is 0.21% against the specification's 0.3% limit: 0.08% from finite gain, 0.05% from
settling and 0.08% from the capacitor ratio.

What changed for this process:

- The reference reaches 70 dB for 10 bits from G > 6N + 10 dB at beta = 1/3. Bedra's input pair is wide for a gm/Id
  near 19 at about 85 fF of input load, which keeps Cp under 0.25 pF and beta at 0.4, so the same 70 dB gives 0.08%.
- At 1.2 V the gain must hold over the whole output swing, vcm +/- 0.3 V on each side (0.25 to 0.85 V), at ss_cold
  and 1.08 V. That leaves 0.23 V for the devices above the output and 0.25 V for those below. This, and not the gain
  at mid-swing, is what rules out a single cascode stage (departure (a) below).

### GBW from settling

A two-stage loop with 70 degrees of phase margin (second pole at 3 unity-gain frequencies) settles as 2 exp(-1.5 wu
t), where wu = 2 pi beta GBW. This is slower than one pole, so we budget with it. Of the 40 ns that the stage-1
residue has, 36 ns is left for linear settling after the decision and slewing.

| Cell | Settling error | beta GBW floor | GBW at beta = 0.4 |
|---|---|---|---|
| mdac1 (stage 1) | 0.05% | 24.5 MHz | 61 MHz |
| mdac2 (stage 2) | 0.1% | 22.5 MHz | 56 MHz |
| mdac3 (stages 3 to 8) | 0.2% | 20.5 MHz | 51 MHz |

The floors hold at ss, extracted, with each cell's real load. The specification's 100 MHz at typical leaves 75 MHz
after extraction, which clears the 61 MHz floor. We design every loop for at least 120 MHz at tt on the schematic
with its own load (1 pF for stage 1, that is the next stage's 0.5 pF, Cf in series, the comparators and wiring, and
about 0.4 pF for mdac3, which drives another mdac3) and for at least 70 degrees at every extracted corner.

What changed for this process:

- The reference uses one pole, exp(-t / tau) with tau = 1 / (beta wBW), and arrives at GBW > N fc, 10 to 15 times
  the conversion rate. A Miller-compensated two-stage OTA is not a single pole. At 60 degrees the error decays as
  1.27 exp(-0.75 wu t), and at the old one-pole floor the stage-1 residue would still be 0.4% off at 40 ns at ss,
  extracted. We therefore design for 70 degrees and budget with the two-pole envelope.
- Each cell gets its own floor with its real load. mdac3 at a quarter of the stage-1 current drives another mdac3,
  so its load is 0.4 pF, not a quarter of stage 1's. Stage 8 would drive only the flash and cross over too high, so
  it drives a dummy mdac3 input network beside the flash.

### Current from settling against slew

The OTA current halves with the capacitance: 400 uA for mdac1, 200 uA for mdac2 and 100 uA for each mdac3, 1.2 mA in
all. The floor is set by mdac3, which drives its own size, and the larger cells take twice and four times its
current. In stage 1 the first stage takes 60 uA and the class-A output stage 170 uA a side.

Settling sets the first stage. A Miller OTA has GBW = gm1 / (2 pi Cc), so 120 MHz with the 0.7 pF Miller capacitor
of mdac1 needs gm1 = 0.53 mS, which the input pair gives at 30 uA a side and a gm/Id near 19.

Slew is checked against the current that settling and the load leave. The output stage drives 170 uA into the 1 pF
load and the 0.7 pF Miller capacitor, 0.1 V/ns a side, the plan's slew floor. Note that the first stage is slower on
a large step. Its 60 uA tail moves each Miller capacitor with 30 uA, about 43 V/us a side or 86 V/us differential.
At that rate a full-scale step would slew for about 7 ns, more than the 4 ns that the settling budget sets aside,
and the GBW margin over its floor has to make up the rest. The stage1_settling testbench converts full-scale
negative then positive, so its figure includes that slewing, and doc/settling_tt.png shows it as the ramp at the
start of amplification.

What changed for this process:

- The reference takes the current for slew as Is > 12 C Vref fc and for settling as Is = 2.5 C N fc (at an effective
  overdrive of 0.2 V), and settling wins when N > 4.8 Vref. For stage 1 (C = 0.5 pF, fc = 10 MHz) that is 36 uA for
  slew against 125 uA for settling, and the condition holds by far (10 against 2.9), because a 1.2 V supply leaves a
  small full scale to slew.
- The reference assumes one stage, whose current sets both GBW and slew. In the two-stage OTA the first stage's
  current follows GBW through Cc, and the output stage carries about 85% of the current to drive the load. Its PMOS
  sources run at 1.5 uA/um, so they stay saturated down to 0.23 V from vdd at 1.08 V.

### Departure (a): two-stage OTA instead of a folded cascode

The specification names a fully differential folded-cascode OTA. Bedra uses a two-stage OTA: a telescopic PMOS-input
cascode whose outputs are shorted and reset while sampling, then an NMOS common-source stage with RC Miller
compensation and the switched-capacitor common-mode loop. The first stage sees only the small swing of the second
stage's input, so its cascodes keep their room, and the output stage needs only one device above and one below the
output.

The figure behind it is the gain that a single cascode stage keeps at the ends of the output swing. We ran a stage-1
folded cascode at 400 uA (160 uA in an NMOS input pair, 120 uA in each output branch) with the lengths that the
built OTA uses in the same roles: 0.2 um input pair, 0.2 um PMOS cascodes, 0.3 um PMOS sources, 0.5 um NMOS cascodes
and sinks, at current densities close to the cells' (table below). A second copy has every length but the input
pair's doubled at the same W/L. The cascode gate voltages were searched from 0.1 to 0.2 V of drain voltage on the
sinks and sources for the best gain at the ends, which favours the single stage, and the common-mode loop is ideal.

The deck is benches/datasheet/single_stage_gain.sp, a hand run on the schematic devices (no layout), made with
`signoff sim` at ss_cold (1.08 V, -20 C) and tt (1.2 V, 27 C) after adding it as bench single_stage to a copy of
signoff/bedra.toml, on commit 422b20e. The copy is not kept. The intrinsic gain gm/gds below is taken at fixed
current density with the drain 300 mV or 120 mV from its rail. 120 mV is about half of what the two devices on
either side of an output at the swing ends share at 1.08 V.

| Device | Length | Density | gm/gds at 300 mV, tt | at 300 mV, ss_cold | at 120 mV, tt | at 120 mV, ss_cold |
|---|---|---|---|---|---|---|
| NMOS input | 0.2 um | 2 uA/um | 13.7 | 15.8 | 8.2 | 10.5 |
| NMOS cascode | 0.5 um | 1 uA/um | 19.5 | 21.2 | 12.4 | 15.8 |
| NMOS sink | 0.5 um | 3 uA/um | 19.2 | 20.6 | 7.4 | 10.6 |
| PMOS cascode | 0.2 um | 1.2 uA/um | 31.0 | 29.6 | 8.0 | 9.4 |
| PMOS source | 0.3 um | 1.5 uA/um | 37.3 | 35.9 | 6.0 | 7.5 |
| NMOS sink, doubled | 1 um | 1.5 uA/um, same W/L and current | 24.5 | 25.8 | 8.8 | 14.0 |
| PMOS source, doubled | 0.6 um | 0.75 uA/um, same W/L and current | 62.5 | 60.6 | 7.9 | 10.9 |

| Folded cascode, differential DC gain | tt, 1.2 V | ss_cold, 1.08 V |
|---|---|---|
| built lengths, outputs at vcm | 45.6 dB | 44.1 dB |
| built lengths, outputs at vcm +/- 0.3 V | 41.6 dB | 38.1 dB |
| doubled lengths, outputs at vcm | 50.5 dB | 50.0 dB |
| doubled lengths, outputs at vcm +/- 0.3 V | 46.4 dB | 42.9 dB |
| needed for 0.08% at beta = 0.4 | 70 dB | 70 dB |

The gain at vcm is given at the cascode bias that is best for the ends. At ss_cold a single folded cascode keeps
38 dB at the swing ends, 32 dB short of the 70 dB that the gain error needs, and a gain error of 1/(79.9 x 0.4) = 3.1%.
Doubling the lengths buys under 5 dB at the ends. The intrinsic gain of the kit's devices at these lengths is about
14 to 37 at 300 mV and falls to 6 to 16 with 120 mV across them, which a single stage cannot multiply up to 70 dB,
so we take the gain in two stages, each with room for its devices. A telescopic stage stacks the input pair in the
same branch, one device more over the output, so it keeps less still. That case was not run.

### Departure (b): bootstrapped stage-1 switch instead of a transmission gate

The specification names transmission-gate sampling switches sized for the weak mid-rail gate at 1.08 V, slow and
cold. At ss_cold both devices of a transmission gate driven from 1.08 V are nearly off at mid-rail, so its
on-resistance moves with the input. With transmission gates at the stage-1 input, the input_switch testbench read
-43.7 dBc at ss_cold against the -65 dBc row. That figure is from a hand run of the testbench on the schematic, with
the earlier 4 um top-plate switches, as the README gives it.

Bedra's stage-1 input switches are bootstrapped NMOS devices (30 um, 0.13 um), whose gate is held at vin + vdd while
sampling by a 0.8 pF boost capacitor per side. The on-resistance then stays flat over the 0.25 to 0.85 V input
range. Stages 2 to 8 keep transmission gates, because their input is a settled residue and the mid-rail resistance
costs settling time, not distortion.

## Results

Every figure here is from one whole `signoff run` of `bash .ci/run` on a clean clone of main at commit 84639b0
(8 cores, 37.3 minutes of wall time), taken from its spec/table.md and spec/values.csv. signoff/mdac1.toml gave
SIGNOFF PASS, and signoff/bedra.toml SIGNOFF OPEN with every row met and the array fault open (signoff/pending).
Transistor figures are from schematic blocks with mdac1 drawn whole and extracted (C only, coupling included),
except in the loops testbench and the OTA noise deck, where stage 1 is its leaves' own extractions. Model figures come from the error model at each corner,
with parameters from the model testbench's own block simulations in the same run (doc/model.md).

### Converter

| Figure | Limit | tt | ss | ss_cold | ff | Source |
|---|---|---|---|---|---|---|
| ENOB near Nyquist, 32-point record | at least 8.0 bit | 9.86 | 9.92 | 9.23 | 9.86 | transistors |
| output common mode, worst stage, from vcm | at most 20 mV | 6.9 | 6.6 | 10.5 | 11.0 | transistors |
| start-up | at most 20 cycles | 4 | 4 | 5 | 4 | transistors |
| power at 10 MS/s | at most 5 mW (tt) | 1.66 | | | | transistors |
| model ENOB, same tone, noise off | | 10.05 | | | | model |
| model against transistor ENOB | at most 0.5 bit (tt) | 0.19 | | | | model and transistors |
| SNDR near Nyquist, worst of 40 cases | at least 56 dB | 58.68 | 58.33 | 59.08 | 58.95 | model |
| SNDR stretch row | at least 58 dB (ss, ss_cold) | | 58.33 | 59.08 | | model |
| cases with abs(DNL) at most 0.8 LSB, no missing code | at least 38 of 40 | 40 | 40 | 40 | 40 | model |
| missing codes, 40 cases | 0 | 0 | 0 | 0 | 0 | model |
| worst DNL / INL of 40 cases | | -0.69 / 0.58 | -0.66 / 0.63 | -0.63 / 0.57 | -0.53 / 0.51 | model |
| input-referred noise, total (stage 1) | | 249 (184) uV | 265 (196) uV | 229 (169) uV | 236 (174) uV | model, .noise estimate |

The power counts vdd, the reference sources and ibias: 1.63 mW from vdd at tt, of which the OTAs take most. The
routed correction logic adds an estimated 0.05 mW (the flow's power report at its slow corner with default
activity, 390 cells), so we put the macro at about 1.72 mW.

The transistor run is noiseless, so it shows quantization, distortion and settling. The model with its noise off
gives 10.05 bit on the same 32 samples, 0.19 bit above the transistors. With noise on and the mismatch cases, the
model's SNDR falls to 58.4 to 59.0 dB. Its noise estimate is above the hand budget of the sizing section: the
stage-1 OTA's .noise, held in amplification with its loads, gives 296 to 338 uV of differential output noise (148
to 169 uV at the input), where the budget took about 99 uV. The total of 230 to 266 uV against 338 uV of
quantization noise leaves an SNR of 59.9 to 60.3 dB. The model draws comparator offsets at the 20 mV sigma that
the comparator row allows. The DNL of about 0.17 LSB that alternates from code to code in the mismatch cases
comes from the flash comparators' offsets (a hand run of the model on the worst tt case with ideal flash levels
gives a median abs(DNL) of 0.001 LSB against 0.172 LSB as drawn), and
the larger steps from stage 1 (doc/model_dnl_inl.png).

ss_cold converts at 9.23 bit against 9.86 to 9.92 elsewhere. The OTA outputs are now reset while sampling, and the
stage-1 output common mode no longer moves with the residue (10.5 mV from vcm at worst, 47 mV before), but the ENOB
at ss_cold did not rise on this record.

### Stage 1

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| interstage gain error, worst of 30 mismatch samples | at most 0.3% | 0.108% | 0.114% | 0.097% | 0.117% |
| residue settling error after 40 ns, of Vref | at most 0.05% | 0.0037% | 0.0025% | 0.0021% | 0.0035% |
| over-range recovery error, of Vref | at most 0.05% | 0.0023% | 0.0019% | 0.0028% | 0.0063% |
| input network tracking distortion | at most -65 dBc | -85.2 dBc | -81.3 dBc | -81.7 dBc | -91.8 dBc |
| loop phase margin, differential / common mode, worst held case | at least 60 / 45 deg | 72.5 / 137 | 70.8 / 137 | 71.4 / 137 | 68.3 / 138 |

All from transistors. The model testbench's stage-gain runs give mdac1 a nominal gain of 1.9984 to 1.9993 over
the corners in all three output regions, and a settling time constant of 1.1 to 3.5 ns.

### Other blocks

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| comparator offset, sigma of 30 samples | at most 20 mV | 8.9 mV | 9.7 mV | 8.6 mV | 8.5 mV |
| comparator offset, nominal | at most 10 mV | 0.66 mV | 0.34 mV | 0.03 mV | 1.66 mV |
| stage-2 loop phase margin, differential / common mode | at least 60 / 45 deg | 75.5 / 140 | 74.9 / 138 | 74.7 / 141 | 72.8 / 142 |
| stages 3 to 8 loop phase margin, differential / common mode | at least 60 / 45 deg | 70.5 / 128 | 69.3 / 128 | 61.9 / 129 | 67.7 / 127 |
| clock non-overlap | at least 1.0 ns | 1.61 ns | 2.43 ns | 1.96 ns | 1.14 ns |
| amplification window | at least 41.25 ns | 42.58 ns | 41.36 ns | 42.09 ns | 43.29 ns |
| early-phase lead | at least 0.3 ns | 0.77 ns | 1.14 ns | 0.88 ns | 0.54 ns |

All from transistors. The correction logic passes its Icarus testbench with no failure and no unknown output
after reset. Through the PDK's stock OpenROAD flow it routes with no violation, and at its slow and fast corners
with a 5% derate the worst setup slack is 23.93 ns and the worst hold slack 0.118 ns.

In signoff/mdac1.toml the drawn stage-1 leaves are DRC and LVS clean. The drawn OTA's first-stage gm is 0.492 to
0.678 mS (at least 0.45 mS), and the drawn array's Cf against Cs is within 0.0057% with 6.8 fF of summing-node
wiring (extracted).

mdac1 drawn whole is DRC and LVS clean in the same configuration. It measures 391 by 319 um (124,608 um2), and
its extraction holds 2830 fF of wiring capacitance, about 1000 fF of it in the wires between the leaves. Half the
difference of its two DAC steps at a mid-scale input is 0.0004 to 0.0037 mV at the residue over the four corners
(at most 0.47 mV, extracted). The
extraction at ee29bee (`signoff extract`, read by hand) puts no capacitance between either summing node and any DAC select, ph_s or ph_sb, and less than
0.01 fF from ph_a and ph_ab. ph_se and ph_seb, the gates of the top-plate switches inside the switch leaf, couple
0.25 to 0.32 fF each.

## Notes on method

Every testbench of signoff/bedra.toml starts from a supply ramp. vdd, the references and ibias rise together over
100 ns, because the cross-coupled clock stages left the DC operating point without a solution at some corners, and
ngspice's transient fallback leaves latches metastable. A run whose log shows "Transient op finished" fails. Figures
are read only after the common-mode loops have settled.

- clk and the inputs come from sources through 50 ohm with 100 ps edges. clk runs at 55% duty, which gives the short
  stage-1 amplification phase.
- Block testbenches that do not measure the clock generator drive the phases from sources through 50 ohm with the
  generator's timing and 100 to 200 ps edges.
- refp, refn and vcm are driven through 25 ohm, and ibias comes from a 20 uA source.
- Each block is loaded by its next stage. Stage 1 drives stage 2 (the whole stage in stage1_settling, its input
  network in stage1_gain and input_switch), and stage 8 drives the flash and a dummy mdac3 input network.
- Wires that are not drawn are estimated at 0.1 fF per um of route. Each is an ideal capacitor named cw_ with the
  route length beside it, and it leaves a cell when the cell is drawn.
- mdac1 is drawn whole (layout/mdac1.tcl places its seven leaves and draws the wires between them) and is
  simulated as its C-only extraction from Magic, coupling between nets included, with the fingers of each
  transistor merged into one instance. loops and the model's OTA noise deck hold the stage-1 OTA apart from its
  network, and there stage 1 is the leaves' own extractions joined with estimated wire loads
  (benches/mdac1_apart.sp). Every other block is a schematic with junction areas from the kit's device
  subcircuits.
- Mismatch runs use the kit's mismatch models with fixed seeds.

ngspice's devices are silent in a transient, so the transistor ENOB is noiseless. It holds quantization, distortion
and settling errors, but no thermal or kT/C noise. The noise figure is an estimate from .noise runs of the blocks,
carried into the SNDR by the error model, because ngspice has no periodic noise analysis. The model's ENOB is
compared with the transistors' on the same tone with the model's noise off.

The converter testbench converts a coherent -0.5 dBFS sine at 15/32 of the clock (4.69 MHz) after a 16-cycle
pre-roll that covers start-up and latency, with the correction logic in d_cosim (Icarus). The record is 32 codes,
analysed without a window. So short a record is sensitive to single codes. One code off by one LSB adds LSB^2/32 of
mean-square error, about a third of the quantization noise (LSB^2/12), and moves the SNDR by about 1 dB. In the
tolerance comparison of doc/failures.md, 2 of 32 codes moved by one LSB between reltol=1e-3 and 2e-3 and the SNDR
read 62.8 against 60.8 dB. Long records and linearity belong to the error model.

The loops testbench holds each probed stage in amplification in five cases: DAC codes 0, -1 and +1 with no
residue, and codes +1 and -1 with a residue of plus and minus Vref (0.6 V differential), where the low output sits
near 0.25 V. The code is set on the comparator outputs, which the decode reads as a thermometer (code = hi + lo - 1).
The summing-node ties split the two nodes by the output's error from its target, so the held OTA's own gain sets
the residue (within 0.14 mV of full scale at tt). Each loop row takes the worst of the five cases, and every case is
printed (pm1_deg_code0, pm1_deg_minus_fs and so on). vcmi_drift_mv is the spread of v(vcmi) read at the same
instant of the clocked run's last three cycles.

The clock generator testbench loads each phase with the gates that it drives in the converter and the wires inside
the cells, counted from the cell netlists and, for stage 1, from the extraction of mdac1 drawn whole. The gate
charge per um was taken from a transient of one 10/0.13 um device at tt with source and drain at 0.55 V: 1.34
fF/um for nmos and 1.07 fF/um for pmos. The loads are fixed capacitors, so they do not follow the corner (about 4%
less at ss and 4% more at ff). The amplification window is read from a phase's rise to its early phase's fall, for
ph2 at 55% clk duty (stage 1's short phase) and for ph1 at 45%, and the shorter one is held to the 41.25 ns that
the stage-1 testbenches assume.

The converter testbench judges start-up against each stage's final output common mode, the mean of its last 8
cycles. Start-up is the first cycle from which every stage stays within 10 mV of it, so a common mode that still
drifts or moves with the residue by more than the band does not count as settled. output_cm_mv is the largest
distance of any stage's output common mode from vcm over the record, read at the end of each amplification phase.
The tolerance comparison was repeated at ss_cold and ff against reltol=5e-4 on the circuits of f645ef7, and 2 of
the 32 codes moved by one LSB at each corner (doc/failures.md).

## Figures

| File | Shows | Made by | Blocks |
|---|---|---|---|
| doc/spectrum_tt.png | output spectrum of the converter's 32-point record at tt, in dBFS, with the SNDR in its title | `signoff sim signoff/bedra.toml converter --corner tt --out build/plots/converter` on commit 422b20e, then `.venv/bin/python doc/plots.py spectrum build/plots/converter/spec/converter/tt/codes.txt doc/spectrum_tt.png` | schematic, stage-1 leaves extracted |
| doc/settling_tt.png | stage-1 residue in the stretched amplification phase at tt, and its error against the 0.05% band with the 40 ns mark | `signoff sim signoff/bedra.toml stage1_settling --corner tt --out build/plots/settling` on commit 422b20e, its deck rerun by `.venv/bin/python doc/plots.py settling build/plots/settling doc/settling_tt.png` with one added wrdata line | schematic, stage-1 leaves extracted |
| doc/model_dnl_inl.png | DNL and INL of the worst of 40 mismatch cases from the error model at tt | `signoff sim signoff/bedra.toml model --corner tt --out build/plots/model` on commit 6fcd70b, then `.venv/bin/python -m bedra.model build/plots/model/spec/model/tt/model_params.json --plot doc/model_dnl_inl.png` (`make plots`) | model |
| doc/mdac1_layout.png | the stage-1 MDAC drawn whole, every level shown | `make picture` | layout |
