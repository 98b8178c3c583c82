Bedra stage-1 MDAC alone, residue at each DAC code for a mid-scale input
.include ../cells/bias.sp
.include ../cells/ladder.sp
.include ../cells/comparator.sp
.include ../cells/levels/stage2_load.sp
.include ../cells/mdac2.sp

* MDAC AND ITS LOAD
* The codes come from sources in place of the two comparators, so that every code can be held at one input.
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder
xdut vinp vinn r1p r1n refp refn vcm hi lo hi_ready lo_ready ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbp vbpc vbnc vbn vcmi vdd 0 mdac1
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
* The timing of stage1_settling at ss, cycles every 100 ns from 100 ns. The complements are referred to vdd.
vph1 ph1_source 0 pulse(0 {vdd} 105.5n 0.2n 0.2n 52.3n 100n)
vph1b ph1b_source vdd pulse(0 {-vdd} 105.5n 0.2n 0.2n 52.3n 100n)
vph1e ph1e_source 0 pulse(0 {vdd} 105.5n 0.2n 0.2n 51.2n 100n)
vph1eb ph1eb_source vdd pulse(0 {-vdd} 105.5n 0.2n 0.2n 51.2n 100n)
vph2 ph2_source 0 pulse(0 {vdd} 160.45n 0.2n 0.2n 42.35n 100n)
vph2b ph2b_source vdd pulse(0 {-vdd} 160.45n 0.2n 0.2n 42.35n 100n)
vph2e ph2e_source 0 pulse(0 {vdd} 160.45n 0.2n 0.2n 41.25n 100n)
vph2eb ph2eb_source vdd pulse(0 {-vdd} 160.45n 0.2n 0.2n 41.25n 100n)
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph1e ph1e_source ph1e 50
rph1eb ph1eb_source ph1eb 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50
rph2e ph2e_source ph2e 50
rph2eb ph2eb_source ph2eb 50
cw_ph1 ph1 0 120f $ wire 1200 um, along the pipeline
cw_ph1b ph1b 0 120f
cw_ph1e ph1e 0 120f
cw_ph1eb ph1eb 0 120f
cw_ph2 ph2 0 120f
cw_ph2b ph2b 0 120f
cw_ph2e ph2e 0 120f
cw_ph2eb ph2eb 0 120f

* CODES
* The two comparators' outputs are a thermometer code: both low for -1, lo alone high for 0, both high for
* +1. Code 0 in cycles 1 to 3, +1 in cycles 4 and 5, 0 in 6 and 7, -1 in 8 and 9, so that each code read
* (cycles 5, 7 and 9) follows a cycle at the same code. The levels change while sampling, and the ready
* outputs rise 1.4 ns after the latch edge, inside the 2 ns that the comparators take at ss_cold, and fall
* after amplification.
vhi hi_source 0 pwl(0 0 430n 0 430.1n {vdd} 630n {vdd} 630.1n 0)
vlo lo_source 0 pwl(0 0 100n {vdd} 830n {vdd} 830.1n 0)
vhi_ready hi_ready_source 0 pulse(0 {vdd} 158.5n 0.1n 0.1n 46n 100n)
vlo_ready lo_ready_source 0 pulse(0 {vdd} 158.5n 0.1n 0.1n 46n 100n)
rhi hi_source hi 50
rlo lo_source lo 50
rhi_ready hi_ready_source hi_ready 50
rlo_ready lo_ready_source lo_ready 50
cw_hi hi 0 5f $ wire 50 um, comparator to decode
cw_lo lo 0 5f
cw_hi_ready hi_ready 0 5f
cw_lo_ready lo_ready 0 5f

* INPUT
* Mid-scale, so that all three residues stay inside the output range.
rinp vcm vinp 50
rinn vcm vinn 50

.save v(r1p) v(r1n) v(ph2e)

.control
tran 10n 1005n 0 2n
rusage trantime tranpoints traniter
let half = vecmax(v(ph2e)) / 2
let residue = v(r1p) - v(r1n)

* Each residue is read 0.5 ns before stage 2 samples it, as in stage1_gain.
meas tran edge_plus when v(ph2e)=$&half fall=1 td=590n
meas tran edge_zero when v(ph2e)=$&half fall=1 td=790n
meas tran edge_minus when v(ph2e)=$&half fall=1 td=990n
let at_plus = edge_plus - 0.5n
let at_zero = edge_zero - 0.5n
let at_minus = edge_minus - 0.5n
meas tran residue_plus find residue at=$&at_plus
meas tran residue_zero find residue at=$&at_zero
meas tran residue_minus find residue at=$&at_minus

* FIGURES
* Both DAC steps are Vref times Cs/Cf whatever the ratio, so half their difference is the error that
* depends on the code alone (select and clock coupling, reference kick).
let step_low_mv = (residue_minus - residue_zero) * 1e3
let step_high_mv = (residue_zero - residue_plus) * 1e3
let dac_step_error_mv = abs(step_low_mv - step_high_mv) / 2
print residue_plus residue_zero residue_minus step_low_mv step_high_mv dac_step_error_mv
.endc
.end
