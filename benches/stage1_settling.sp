Bedra stage-1 residue settling, full-scale negative then full-scale positive
.include ../cells/levels/stage1.sp
.include ../cells/levels/stage2.sp

* SHARED BLOCKS
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder

* STAGE 1 AND ITS LOAD
* The whole stage 2 is kept, because its capacitors start each stage-1 amplification from the DAC
* levels and its own output. Its input network alone moved settle_error_pct at ss from 0.0028% to 0.0071%.
xs1 vinp vinn r1p r1n hi1 lo1 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 stage1
xs2 r1p r1n r2p r2n hi2 lo2 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd 0 stage2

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
* starts after the ramp, and the complements are referred to vdd so that they follow it. Cycles
* start every 100 ns from 100 ns, and the amplification phase of cycle 7 lasts 400 ns for the final
* value.
vph1 ph1_source 0 pwl(0 0 105.5n 0 105.7n {vdd} 158n {vdd} 158.2n 0 205.5n 0 205.7n {vdd} 258n {vdd}
+ 258.2n 0 305.5n 0 305.7n {vdd} 358n {vdd} 358.2n 0 405.5n 0 405.7n {vdd} 458n {vdd} 458.2n 0
+ 505.5n 0 505.7n {vdd} 558n {vdd} 558.2n 0 605.5n 0 605.7n {vdd} 658n {vdd} 658.2n 0 705.5n 0
+ 705.7n {vdd} 758n {vdd} 758.2n 0)
vph1b ph1b_source vdd pwl(0 0 105.5n 0 105.7n {-vdd} 158n {-vdd} 158.2n 0 205.5n 0 205.7n {-vdd}
+ 258n {-vdd} 258.2n 0 305.5n 0 305.7n {-vdd} 358n {-vdd} 358.2n 0 405.5n 0 405.7n {-vdd} 458n
+ {-vdd} 458.2n 0 505.5n 0 505.7n {-vdd} 558n {-vdd} 558.2n 0 605.5n 0 605.7n {-vdd} 658n {-vdd}
+ 658.2n 0 705.5n 0 705.7n {-vdd} 758n {-vdd} 758.2n 0)
vph1e ph1e_source 0 pwl(0 0 105.5n 0 105.7n {vdd} 156.9n {vdd} 157.1n 0 205.5n 0 205.7n {vdd} 256.9n
+ {vdd} 257.1n 0 305.5n 0 305.7n {vdd} 356.9n {vdd} 357.1n 0 405.5n 0 405.7n {vdd} 456.9n {vdd}
+ 457.1n 0 505.5n 0 505.7n {vdd} 556.9n {vdd} 557.1n 0 605.5n 0 605.7n {vdd} 656.9n {vdd} 657.1n 0
+ 705.5n 0 705.7n {vdd} 756.9n {vdd} 757.1n 0)
vph1eb ph1eb_source vdd pwl(0 0 105.5n 0 105.7n {-vdd} 156.9n {-vdd} 157.1n 0 205.5n 0 205.7n {-vdd}
+ 256.9n {-vdd} 257.1n 0 305.5n 0 305.7n {-vdd} 356.9n {-vdd} 357.1n 0 405.5n 0 405.7n {-vdd} 456.9n
+ {-vdd} 457.1n 0 505.5n 0 505.7n {-vdd} 556.9n {-vdd} 557.1n 0 605.5n 0 605.7n {-vdd} 656.9n {-vdd}
+ 657.1n 0 705.5n 0 705.7n {-vdd} 756.9n {-vdd} 757.1n 0)
vph2 ph2_source 0 pwl(0 0 160.45n 0 160.65n {vdd} 203n {vdd} 203.2n 0 260.45n 0 260.65n {vdd} 303n
+ {vdd} 303.2n 0 360.45n 0 360.65n {vdd} 403n {vdd} 403.2n 0 460.45n 0 460.65n {vdd} 503n {vdd}
+ 503.2n 0 560.45n 0 560.65n {vdd} 603n {vdd} 603.2n 0 660.45n 0 660.65n {vdd} 703n {vdd} 703.2n 0
+ 760.45n 0 760.65n {vdd})
vph2b ph2b_source vdd pwl(0 0 160.45n 0 160.65n {-vdd} 203n {-vdd} 203.2n 0 260.45n 0 260.65n {-vdd}
+ 303n {-vdd} 303.2n 0 360.45n 0 360.65n {-vdd} 403n {-vdd} 403.2n 0 460.45n 0 460.65n {-vdd} 503n
+ {-vdd} 503.2n 0 560.45n 0 560.65n {-vdd} 603n {-vdd} 603.2n 0 660.45n 0 660.65n {-vdd} 703n {-vdd}
+ 703.2n 0 760.45n 0 760.65n {-vdd})
vph2e ph2e_source 0 pwl(0 0 160.45n 0 160.65n {vdd} 201.9n {vdd} 202.1n 0 260.45n 0 260.65n {vdd}
+ 301.9n {vdd} 302.1n 0 360.45n 0 360.65n {vdd} 401.9n {vdd} 402.1n 0 460.45n 0 460.65n {vdd} 501.9n
+ {vdd} 502.1n 0 560.45n 0 560.65n {vdd} 601.9n {vdd} 602.1n 0 660.45n 0 660.65n {vdd} 701.9n {vdd}
+ 702.1n 0 760.45n 0 760.65n {vdd})
vph2eb ph2eb_source vdd pwl(0 0 160.45n 0 160.65n {-vdd} 201.9n {-vdd} 202.1n 0 260.45n 0 260.65n
+ {-vdd} 301.9n {-vdd} 302.1n 0 360.45n 0 360.65n {-vdd} 401.9n {-vdd} 402.1n 0 460.45n 0 460.65n
+ {-vdd} 501.9n {-vdd} 502.1n 0 560.45n 0 560.65n {-vdd} 601.9n {-vdd} 602.1n 0 660.45n 0 660.65n
+ {-vdd} 701.9n {-vdd} 702.1n 0 760.45n 0 760.65n {-vdd})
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
* Mid-scale while the common-mode loops settle, 1.2 times full scale in cycle 4, mid-scale in cycle 5,
* full-scale negative in cycle 6 and full-scale positive in cycle 7. Each level is set just after an
* amplification phase ends, because a step during amplification reaches the summing nodes through the
* open input switches (a 5 mV glitch on the residue).
vinp inp_source vcm pwl(0 0 404n 0 404.1n 0.36 504n 0.36 504.1n 0 604n 0 604.1n -0.3 704n -0.3 704.1n 0.3)
vinn inn_source vcm pwl(0 0 404n 0 404.1n -0.36 504n -0.36 504.1n 0 604n 0 604.1n 0.3 704n 0.3 704.1n -0.3)
rinp inp_source vinp 50
rinn inn_source vinn 50

.save v(r1p) v(r1n) v(ph2) v(ph2e) v(xs1.hi_ready) v(xs1.lo_ready)

* The 10 ns default step read settle_error_pct up to 1.8 times low, and stopped the ramp at ss, 1.32 V
* and -20 C. A 2 ns step read it 2% low at tt and 5% low at ss_cold against 1 ns, at a fifth less time.
.control
tran 10n 1150n 0 2n
rusage trantime tranpoints traniter
let half = vecmax(v(ph2)) / 2
let residue = v(r1p) - v(r1n)
let full_scale = 0.6

* FULL-SCALE STEP
meas tran amplify_start when v(ph2)=$&half rise=1 td=705n
meas tran ready_hi when v(xs1.hi_ready)=$&half rise=1 td=705n
meas tran ready_lo when v(xs1.lo_ready)=$&half rise=1 td=705n
let settled_from = amplify_start + 40n
let window_end = amplify_start + 380n
let final_at = amplify_start + 385n
meas tran residue_start find residue at=$&amplify_start
meas tran residue_final find residue at=$&final_at
meas tran residue_high max residue from=$&settled_from to=$&window_end
meas tran residue_low min residue from=$&settled_from to=$&window_end

* OVER-RANGE RECOVERY
* The mid-scale residue of cycle 5, after the over-range sample, against that of cycle 3, after a
* mid-scale sample, each read 0.5 ns before stage 2 samples it, as in stage1_gain. Read after that
* edge, each carried the kick of stage 2's top-plate switches, up to 0.04 mV within 0.1 ns.
meas tran recovery_start when v(ph2)=$&half rise=1 td=550n
meas tran reference_edge when v(ph2e)=$&half fall=1 td=350n
meas tran recovery_edge when v(ph2e)=$&half fall=1 td=550n
let reference_at = reference_edge - 0.5n
let recovery_at = recovery_edge - 0.5n
meas tran reference_residue find residue at=$&reference_at
meas tran recovery_initial find residue at=$&recovery_start
meas tran recovery_residue find residue at=$&recovery_at

* FIGURES
* Errors are referred to the full-scale residue, not to the step, which depends on the previous sample.
let dac_edge_ns = (max(amplify_start, max(ready_hi, ready_lo)) - amplify_start) * 1e9
let ready_ns = (max(ready_hi, ready_lo) - amplify_start) * 1e9
let settle_error_pct = max(residue_high - residue_final, residue_final - residue_low) / full_scale * 100
let recovery_error_pct = abs(recovery_residue - reference_residue) / full_scale * 100
print dac_edge_ns ready_ns residue_start residue_final recovery_initial reference_residue recovery_residue
print recovery_error_pct settle_error_pct
.endc
.end
