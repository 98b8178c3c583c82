Bedra stage-1 interstage gain in the middle region and near both ends of the range
.include ../cells/levels/stage1.sp
.include ../cells/levels/stage2_load.sp
* The load's input network is a part of the mdac2 cell, which no line here instantiates, so its file is read.
.include ../cells/mdac2.sp

* SHARED BLOCKS
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder

* STAGE 1 AND ITS LOAD
xs1 vinp vinn r1p r1n hi1 lo1 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 stage1
xs2 r1p r1n t1p t1n ph2 ph2b ph2e ph2eb vcmi vdd 0 stage2_load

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
* Sources stand in for the clock generator with its timing at ss, the slowest corner, which serves
* every corner: 2.4 ns between phases, early phases falling 1.1 ns ahead, 200 ps edges. Clocking
* starts after the ramp, and the complements are referred to vdd so that they follow it.
vph1 ph1_source 0 pulse(0 {vdd} 105.5n 200p 200p 52.3n 100n)
vph1b ph1b_source vdd pulse(0 {-vdd} 105.5n 200p 200p 52.3n 100n)
vph1e ph1e_source 0 pulse(0 {vdd} 105.5n 200p 200p 51.2n 100n)
vph1eb ph1eb_source vdd pulse(0 {-vdd} 105.5n 200p 200p 51.2n 100n)
vph2 ph2_source 0 pulse(0 {vdd} 160.45n 200p 200p 42.35n 100n)
vph2b ph2b_source vdd pulse(0 {-vdd} 160.45n 200p 200p 42.35n 100n)
vph2e ph2e_source 0 pulse(0 {vdd} 160.45n 200p 200p 41.25n 100n)
vph2eb ph2eb_source vdd pulse(0 {-vdd} 160.45n 200p 200p 41.25n 100n)
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph1e ph1e_source ph1e 50
rph1eb ph1eb_source ph1eb 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50
rph2e ph2e_source ph2e 50
rph2eb ph2eb_source ph2eb 50

* PHASE WIRE LOADS
cw_ph1 ph1 0 120f $ wire 1200 um, along the pipeline
cw_ph1b ph1b 0 120f
cw_ph1e ph1e 0 120f
cw_ph1eb ph1eb 0 120f
cw_ph2 ph2 0 120f
cw_ph2b ph2b 0 120f
cw_ph2e ph2e 0 120f
cw_ph2eb ph2eb 0 120f

* INPUT
* The output common mode is within a few mV of its final value after three clocked cycles, so the
* first pair is sampled in cycle 4. Inputs 0.1 V apart: middle (cycles 4, 5), top (6, 7), bottom (8, 9).
* A fourth settle-in cycle moved the middle region by 0.0034% at ss_cold.
vinp inp_source vcm pwl(0 0 380n 0 380.1n -0.025 480n -0.025 480.1n 0.025 580n 0.025 580.1n 0.25
+ 680n 0.25 680.1n 0.3 780n 0.3 780.1n -0.3 880n -0.3 880.1n -0.25)
vinn inn_source vcm pwl(0 0 380n 0 380.1n 0.025 480n 0.025 480.1n -0.025 580n -0.025 580.1n -0.25
+ 680n -0.25 680.1n -0.3 780n -0.3 780.1n 0.3 880n 0.3 880.1n 0.25)
rinp inp_source vinp 50
rinn inn_source vinn 50

* SOLVER
* The comparators' regeneration and the phase edges took most of the Newton iterations, so the
* relative and charge tolerances are loosened. A looser current tolerance (abstol=1e-9) stopped one
* sample at tt with "timestep too small" on ibias. The residue's slow tail sets the largest step: a
* 10 ns step read the gain error up to 0.02% high, 4 ns up to 0.023% and 3 ns up to 0.004%, and 2 ns
* stayed within 0.0003% of 1 ns. With every stage-1 leaf extracted, chgtol=1e-12 stopped a sample on
* ibias at either step (ss_cold sample 13 at 2 ns, tt sample 26 at 1 ns). At chgtol=1e-13 and 2 ns both
* ran, with a fifth more iterations, and the worst ss_cold gain error of 13 samples moved by 0.004%
* against 1 ns and chgtol=1e-12.
.options reltol=3e-4 chgtol=1e-13

.save v(vinp) v(vinn) v(r1p) v(r1n) v(ph1e) v(ph2e)

.control
tran 10n 1002.5n 0 2n
rusage trantime tranpoints traniter
let half = vecmax(v(ph1e)) / 2
let input = v(vinp) - v(vinn)
let residue = v(r1p) - v(r1n)
let common = (v(r1p) + v(r1n)) / 2

* SAMPLING EDGES
* Each input is read 0.5 ns before its stage-1 sampling edge and each residue 0.5 ns before stage 2
* samples it. At the edge itself the comparators' kickback is already on both nodes, and a few ps of
* edge timing moved the gain by up to 0.04%.
meas tran sample4 when v(ph1e)=$&half fall=1 td=410n
meas tran sample5 when v(ph1e)=$&half fall=1 td=510n
meas tran sample6 when v(ph1e)=$&half fall=1 td=610n
meas tran sample7 when v(ph1e)=$&half fall=1 td=710n
meas tran sample8 when v(ph1e)=$&half fall=1 td=810n
meas tran sample9 when v(ph1e)=$&half fall=1 td=910n
meas tran hold3 when v(ph2e)=$&half fall=1 td=390n
meas tran hold4 when v(ph2e)=$&half fall=1 td=490n
meas tran hold5 when v(ph2e)=$&half fall=1 td=590n
meas tran hold6 when v(ph2e)=$&half fall=1 td=690n
meas tran hold7 when v(ph2e)=$&half fall=1 td=790n
meas tran hold8 when v(ph2e)=$&half fall=1 td=890n
meas tran hold9 when v(ph2e)=$&half fall=1 td=990n
let read_in4 = sample4 - 0.5n
let read_in5 = sample5 - 0.5n
let read_in6 = sample6 - 0.5n
let read_in7 = sample7 - 0.5n
let read_in8 = sample8 - 0.5n
let read_in9 = sample9 - 0.5n
let read_out3 = hold3 - 0.5n
let read_out4 = hold4 - 0.5n
let read_out5 = hold5 - 0.5n
let read_out6 = hold6 - 0.5n
let read_out7 = hold7 - 0.5n
let read_out8 = hold8 - 0.5n
let read_out9 = hold9 - 0.5n

* INPUTS AND RESIDUES
meas tran in4 find input at=$&read_in4
meas tran in5 find input at=$&read_in5
meas tran in6 find input at=$&read_in6
meas tran in7 find input at=$&read_in7
meas tran in8 find input at=$&read_in8
meas tran in9 find input at=$&read_in9
meas tran out4 find residue at=$&read_out4
meas tran out5 find residue at=$&read_out5
meas tran out6 find residue at=$&read_out6
meas tran out7 find residue at=$&read_out7
meas tran out8 find residue at=$&read_out8
meas tran out9 find residue at=$&read_out9
meas tran common3 find common at=$&read_out3
meas tran common4 find common at=$&read_out4
meas tran common9 find common at=$&read_out9

* GAIN IN EACH REGION
let gain_middle = (out5 - out4) / (in5 - in4)
let gain_top = (out7 - out6) / (in7 - in6)
let gain_bottom = (out9 - out8) / (in9 - in8)
let gain_error_middle_pct = abs(gain_middle / 2 - 1) * 100
let gain_error_top_pct = abs(gain_top / 2 - 1) * 100
let gain_error_bottom_pct = abs(gain_bottom / 2 - 1) * 100
let gain_error_pct = max(gain_error_middle_pct, max(gain_error_top_pct, gain_error_bottom_pct))
print gain_middle gain_top gain_bottom common3 common4 common9
print gain_error_middle_pct gain_error_top_pct gain_error_bottom_pct gain_error_pct
.endc
.end
