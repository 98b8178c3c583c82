Bedra stage-1 input network, tracking distortion of a near-Nyquist tone
.include ../cells/levels/stage1.sp
.include ../cells/levels/dummy.sp
* The loads' input network is a part of the mdac3 cell, which no line here instantiates, so its file is read.
.include ../cells/mdac3.sp

* SHARED BLOCKS
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder

* STAGE 1 AND ITS LOAD
* Two stage-8 dummy loads side by side are the input network of mdac2, switch for switch and unit
* for unit.
xs1 vinp vinn r1p r1n hi1 lo1 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 stage1
xload_a r1p r1n ph2 ph2b ph2e ph2eb vcmi vdd 0 stage8_load
xload_b r1p r1n ph2 ph2b ph2e ph2eb vcmi vdd 0 stage8_load

* SUPPLY RAMP
vvdd vdd 0 pwl(0 0 100n {vdd})
vrefp refp_source 0 pwl(0 0 100n 0.85)
vrefn refn_source 0 pwl(0 0 100n 0.25)
vvcm vcm_source 0 pwl(0 0 100n 0.55)
rrefp refp_source refp 25
rrefn refn_source refn 25
rvcm vcm_source vcm 25
vibias ibias_source 0 pwl(0 0 100n {vdd})
iibias ibias_source ibias pwl(0 0 100n 20u)

* PHASES
* The phases come from the bench, with the clock generator's edges at tt for a clk rising at 0 ns:
* ph1 and ph1e rise at 3.8 ns, ph1e falls at 56.4 ns and ph1 at 57.2 ns, ph2 and ph2e rise at
* 58.8 ns, ph2e falls at 101.4 ns and ph2 at 102.1 ns. With the clock generator and the whole of
* stage 2 in place of the loads, the figure at tt moved by 0.9 dB (4 um top-plate switches), in four
* times the run time.
vph1 ph1_source 0 pulse(0 {vdd} 3.73n 100p 100p 53.3n 100n)
vph1b ph1b_source 0 pulse({vdd} 0 3.73n 100p 100p 53.3n 100n)
vph1e ph1e_source 0 pulse(0 {vdd} 3.73n 100p 100p 52.55n 100n)
vph1eb ph1eb_source 0 pulse({vdd} 0 3.73n 100p 100p 52.55n 100n)
vph2 ph2_source 0 pulse(0 {vdd} 58.7n 100p 100p 43.3n 100n)
vph2b ph2b_source 0 pulse({vdd} 0 58.7n 100p 100p 43.3n 100n)
vph2e ph2e_source 0 pulse(0 {vdd} 58.7n 100p 100p 42.6n 100n)
vph2eb ph2eb_source 0 pulse({vdd} 0 58.7n 100p 100p 42.6n 100n)
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph1e ph1e_source ph1e 50
rph1eb ph1eb_source ph1eb 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50
rph2e ph2e_source ph2e 50
rph2eb ph2eb_source ph2eb 50

* INPUT
* A -0.5 dBFS tone at 11/23 of the 10 MHz clock (4.783 MHz) starts after the ramp. The 23 samples
* from cycle 9 on hold exactly 11 periods, and harmonics 2 to 7 fall on bins 1, 2, 3, 8, 9 and 10.
vinp inp_source vcm sin(0 0.2832 4.7826087e6 100n)
vinn inn_source vcm sin(0 -0.2832 4.7826087e6 100n)
rinp inp_source vinp 50
rinn inn_source vinn 50

* At tt the figure at reltol=1e-3 is within 0.3 dB of that at 1e-4, in a third of the run time.
.option reltol=1e-3

.save v(ph1e) v(xs1.xmdac.sump) v(xs1.xmdac.sumn) v(xs1.xmdac.bsp) v(xs1.xmdac.bsn)
+ v(xs1.xmdac.bfp) v(xs1.xmdac.bfn)

.control
tran 1n 3.2u 0 2n
rusage time tranpoints
let half = vecmax(v(ph1e)) / 2

* HELD SAMPLES
* The top plates open as ph1e falls, and from then on the charge on Cs and Cf is the sample. Each is
* read as the differential voltage across Cs and Cf at that edge, so the tracking error of the
* switches, their bootstrap drivers and the source takes part.
let across_p = v(xs1.xmdac.bsp) + v(xs1.xmdac.bfp) - 2 * v(xs1.xmdac.sump)
let across_n = v(xs1.xmdac.bsn) + v(xs1.xmdac.bfn) - 2 * v(xs1.xmdac.sumn)
let across = (across_p - across_n) / 2
meas tran first_edge when v(ph1e)=$&half fall=1 td=900n
let held = vector(23)
let count = 0
while count < 23
  let instant = first_edge + count * 100e-9
  let after = floor(mean(time lt instant) * length(time) + 0.5)
  let before = after - 1
  let fraction = (instant - time[before]) / (time[after] - time[before])
  let held[count] = across[before] + (across[after] - across[before]) * fraction
  let count = count + 1
end

* COMMON MODE SETTLED
* The samples are taken against the top-plate common mode, which the bias block sets through vcmi.
* Its means at the sampling edges over the first and the last 11 cycles of the record must agree
* within 10 mV, or the record started before the bias had settled. The stage-1 output common mode
* is no guide here, because at ss_cold it moves by over 100 mV with the residue.
let common = (v(xs1.xmdac.sump) + v(xs1.xmdac.sumn)) / 2
let early_sum = 0
let late_sum = 0
let count = 0
while count < 23
  let instant = first_edge + count * 100e-9
  let after = floor(mean(time lt instant) * length(time) + 0.5)
  if count < 11
    let early_sum = early_sum + common[after]
  end
  if count > 11
    let late_sum = late_sum + common[after]
  end
  let count = count + 1
end
let common_drift_mv = abs(late_sum - early_sum) / 11 * 1000

* HARMONICS
let phase = 2 * pi * vector(23) / 23
let fundamental = sqrt(mean(held * cos(11 * phase))^2 + mean(held * sin(11 * phase))^2)
let harmonics = 0
let order = 2
while order <= 7
  let harmonics = harmonics + mean(held * cos(11 * order * phase))^2 + mean(held * sin(11 * order * phase))^2
  let order = order + 1
end
let thd_dbc = 20 * log10(sqrt(harmonics) / fundamental)
let tone_v = 2 * fundamental

* A record that does not hold the input tone, or whose common mode still moves, gives no figure.
if (abs(tone_v / 0.5664 - 1) < 0.1) & (common_drift_mv < 10)
  echo "thd_dbc = $&thd_dbc"
  echo "tone_v = $&tone_v"
  echo "common_drift_mv = $&common_drift_mv"
else
  echo "Error: the held samples carry a tone of $&tone_v V against 0.5664 V, or the top-plate common mode moved by $&common_drift_mv mV during the record"
end
.endc
.end
