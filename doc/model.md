# Error model

The error model (bedra/model.py) converts a record of differential input samples through the eight 1.5-bit stages and the 2-bit flash, with the gain, settling, offset, noise and distortion that block simulations at one corner give. It carries the figures that a transistor run cannot reach in CI: static DNL and INL over 40 mismatch cases, SNDR on long records, and noise referred to the input. Each effect is one function, and the record is vectorised over samples. The only sequential part is each OTA's settling from its previous output, which runs as a first-order recursive filter (scipy.signal.lfilter).

Its parameters come from one JSON file, written from block simulations at the corner. tests/cases/model_params_typical.json has the same keys with values typed in for the tests; its source field says so, and no figure from it stands for the circuit.

## Stage equations

A stage takes the differential input v and decides b in {0, 1, 2}, the number of its two comparators whose trip point lies below v. With D = b - 1:

- Capacitors. Cs and Cf of each side are sums of unit capacitors. Every unit is a separate instance with its own draw, C = C_unit (1 + sigma_unit z), where sigma_unit = capacitor_sigma_pct_um / 100 / sqrt(unit area in um2).
- Charge balance of one side, with an ideal OTA: v_side = ((Cs + Cf) v - Cs D Vref) / Cf. The differential output x is the mean of the two sides' equations.
- Finite OTA gain. The measured incremental gains G at a differential residue of -0.5, 0 and +0.5 V give the shortfall e = 1 - G/2 at those three points, and e(u) is the quadratic through them. The output is vout = x - (integral of e(u) du from 0 to x), so the incremental gain is (1 + Cs/Cf)(1 - e(x)) and equals the measured gain with nominal capacitors.
- Settling. One pole, from the output of the previous sample, because the OTA output is not reset while sampling: v[n] = vout[n] + (v[n-1] - vout[n]) exp(-t_amp / tau). tau_s = 0 means full settling.
- Sampling noise. The held input is v + n, with n of rms sqrt(2kT / (Cs + Cf)), C of one side at the corner's temperature. The comparators decide on v, since redundancy absorbs their own errors.
- OTA noise. The settled output gets the cell's ota_noise_v, added where the next stage samples it.

The flash counts its three comparators' trip points below the stage-8 output. The digital correction is the sum code = b_1 2^8 + b_2 2^7 + ... + b_8 2^1 + flash, which runs from 0 to 1023.

Every comparator's trip point is its level (plus or minus Vref/4 in a stage; -Vref/2, 0 and +Vref/2 in the flash) plus the systematic offset, a random draw of sigma_v and a common-mode shift. The shift is cm_shift_v_per_v times the common-mode error, scaled by the level over Vref/4. The figure is measured on the +Vref/4 comparator. The -Vref/4 comparator is the same cell with its threshold pair swapped, so it moves the other way, and the zero comparator does not move. The systematic offset is taken with the same sign in every comparator, because each takes the signal on the same inputs and its q output always means above the level. The common-mode error is a command-line option (0 by default) and is applied at every comparator. This is pessimistic for stages 2 to 8 and the flash, whose inputs are OTA outputs held by their common-mode loops.

The input network is a memoryless polynomial of the input sample, v_held = A (c1 x + c2 x^2 + ...) with x = v / A, applied before stage 1.

## Noise referred to the input

Stage k's sampling noise is divided by the nominal gains ahead of it (the measured middle-region gains of stages 1 to k - 1), and its OTA noise by the gains up to and including its own. The model prints each stage's root-sum-square of the two (noise_stage1_uv to noise_stage8_uv) and their total. snr_noise_db is a full-scale sine (Vref peak) against that total and the quantization noise, Vref / 512 / sqrt(12) = 338 uV. ngspice has no periodic noise analysis, so the OTA figure is an estimate from .noise of the OTA held in amplification, and every noise figure of the model carries that caveat.

## Parameters

| Key | Meaning | Source |
|---|---|---|
| corner, temp_c, vdd | the corner of the block simulations | the corner's definition |
| vref | refp - refn (V) | 0.6 V |
| capacitor_sigma_pct_um | cap_cmim mismatch, % times sqrt(um2) | the PDK's 1%/sqrt(area in um2) |
| cells.NAME.units, unit_f, unit_area_um2 | unit capacitors in Cs (and in Cf) of one side | the cell's netlist (125 fF, 9.13 um square) |
| cells.NAME.gain.bottom, middle, top | incremental stage gain with nominal capacitors at a residue of -0.5, 0 and +0.5 V | stage1_gain's testbench, with mdac2 or mdac3 in place of stage 1 for those cells |
| cells.NAME.tau_s | single-pole time constant (s) | the same run, from the settling tail of the top-region step |
| cells.NAME.amplify_s | time from the start of amplification to the next stage's sampling edge (s) | the same run |
| cells.NAME.ota_noise_v | differential output-referred rms noise in amplification (V) | .noise of the OTA held in amplification with its loads |
| stages | the cell of each of the eight stages | mdac1, mdac2, then mdac3 six times |
| comparator.offset_v | systematic trip-point offset (V) | comparator testbench, bisection |
| comparator.sigma_v | random offset sigma (V) | the comparator_offset row's limit, 20 mV |
| comparator.cm_shift_v_per_v | trip-point shift per volt of input common-mode error | comparator testbench at vcm plus and minus 20 mV |
| input_network.amplitude_v, frequency_hz, coefficients | tone of the fit, and c1, c2, ... of the held sample | input_switch testbench, held samples of a near-Nyquist tone |

Keys beyond these are allowed and ignored. A missing file, a missing key, a wrong type, a number that is not finite or out of range, and text that is not JSON all stop the model with the key's name and a non-zero exit.

## Measurements

Static DNL and INL (bedra/linearity.py) come from a slow ramp with 64 points per LSB, each half a step off the ideal transitions, reaching 128 LSB beyond both ends of the full scale, so that a stage-1 gain 20% low still reaches both end codes, with noise off. The hits of each code give the transition levels. DNL is each code's width over the mean width of codes 1 to 1022, less one. INL is end-point: each transition's distance from the line through transitions 1 and 1023, in the same LSB, positive when the transition lies above the line. A missing code is one of codes 1 to 1022 with no hit. Codes 0 and 1023 are the end bins and are never counted. The ramp resolves each transition to 1/64 LSB.

The code-density method takes a sine that over-ranges both ends and finds transition k at -cos(pi H/N), where H is the count of samples below code k and N the total, before the same DNL and INL. Any record that never reaches code 0 or code 1023, or holds values that are not codes, is refused.

SNDR uses bedra/spectrum.py on a coherent record of 4096 samples with 1919 cycles, the odd count nearest to the converter testbench's 15 in 32 (4.685 MHz at 10 MS/s), at -0.5 dBFS and with noise on. Each case draws its noise from its own fixed seed.

## Figures

`python3 -m bedra.model PARAMS.json` runs 40 cases, case i with seed 1 + i, and prints:

| Figure | Meaning |
|---|---|
| dnl_cases | cases with every abs(DNL) at most 0.8 LSB and no missing code |
| missing_codes | missing codes summed over the cases |
| sndr_db, sndr_median_db | worst and median SNDR of the cases |
| dnl_worst_lsb, inl_worst_lsb | the largest static DNL and INL of all cases, with their sign |
| noise_stage1_uv to noise_stage8_uv, noise_total_uv | input-referred noise, differential rms |
| snr_noise_db | full-scale SNR from quantization and thermal noise |

--plot writes the DNL and INL of the case with the worst static DNL. --sweep adds a code-density run of 2^20 samples of a sine at 1.03 times full scale and a 65536-point spectrum, each for the nominal converter and for the worst case (by static DNL and by SNDR respectively). --noise off, --tone converter (the testbench's 32-point record) and --cm-offset-mv change the run accordingly.

For the comparison with the transistor run, converter_enob() converts the nominal converter (no random draw, noise off) on the converter testbench's own record: 15 cycles in 32 samples at -0.5 dBFS, the input taken as A sin(2 pi f t) from the start of the transient. By default the samples are taken at the stage-1 sampling edge, 55 ns into cycles 10 to 41, because the testbench records the codes of cycles 16 to 47 and the latency is 6 cycles. Four earlier cycles are converted first, so that each OTA starts from the residue that it would hold.

## Checks

tests/test_model.py and tests/test_linearity.py hold the model to known answers:

- ideal stages reproduce the ideal quantizer code for code, with zero DNL and INL;
- ideal stages give 61.96 dB within 0.05 dB at full scale on a 65536-point record, with the noise averaged over eight amplitudes an eighth of an LSB apart (a single amplitude swings by about 0.07 dB with where the peaks fall in the end codes: 61.90 dB at exactly 512 LSB, 62.03 dB at 511.6 LSB);
- a stage-1 ratio error Cs = Cf (1 + d) on both sides gives DNL steps summing to 256 d LSB, with the sign of d, at stage 1's transitions (codes 384 and 640, inputs of minus and plus Vref/4) and nowhere else;
- stage comparator offsets up to 0.14 V leave the transfer ideal;
- the finite-gain integral returns the measured incremental gains, the noise figure of a conversion matches the referred figure, and each unit capacitor has its own draw;
- every kind of garbled parameter file fails with the key's name.

## Left out

- The second pole. tau is fitted to the early settling tail. A loop that rings does not follow one pole, so near the phase-margin limit the model's settling error can be off either way; at the designed 70 degrees the ringing is small. At tt the fit gives 2.27 ns for mdac1, where the loops testbench's crossover of 52.3 MHz gives 1/(2 pi f) = 3.04 ns (both schematic runs with the stage-1 leaves extracted, `signoff sim signoff/bedra.toml model` and `loops` at tt). Either leaves a settling error below 1e-5 after 41 ns, so the figures do not depend on the choice.
- Slewing, and the reference and common-mode settling. The references are driven through 25 ohm onto 20 pF of decoupling, and their code-dependent droop is not modelled.
- Clock jitter and aperture skew. Every sample is taken at an exact instant, and the stage-1 comparators' skew is absorbed by redundancy.
- Flicker noise, comparator noise and hysteresis. Flicker noise moves the low bins of a spectrum rather than the near-Nyquist error, and comparator errors in the stages are absorbed by redundancy. The flash's noise reaches the input divided by 256.
- Frequency dependence of the input network. The polynomial is fitted near Nyquist and applied to every input, so the ramp's INL carries a tracking distortion that a slow input would not have.
- The gain error beyond a residue of plus or minus 0.5 V is the quadratic extrapolated, and the OTA's output swing does not clip.

## Run time

On this machine, pinned to one core with the test parameter file, the 40 cases (then a 67584-point ramp, now 81920 points, and a 4096-point sine each) take 3.1 s of CPU. The whole command takes 4.9 s of wall time, 7.3 s with --plot and 8.5 s with --sweep, of which importing scipy.signal takes 2.1 s.
