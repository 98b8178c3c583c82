Bedra OTA loop gains, stages 1, 2, 3 and 8 held in amplification after a clocked run
.include ../cells/levels/stage3.sp
.include ../cells/levels/flash.sp
.include ../cells/levels/dummy.sp

* The probed stages use the OTA and network subcircuits of mdac1 and mdac2 directly, so both are read
* here. mdac2 is a cell, and sign-off drops its top subcircuit and keeps the parts. The drawn mdac1 is
* extracted whole, with no OTA to take apart, so stage 1 here is its leaves' own extractions from make draw,
* joined with the estimated wire loads of benches/mdac1_apart.sp and without the drawn wiring's coupling.
.include ../build/extracted/mdac1_amp.merged.spice
.include ../build/extracted/mdac1_comp.spice
.include ../build/extracted/mdac1_boot.spice
.include ../build/extracted/mdac1_switch.merged.spice
.include ../build/extracted/mdac1_array.spice
.include ../build/extracted/mdac1_decode.spice
.include ../build/extracted/mdac1_cmfb.spice
.include ../benches/mdac1_apart.sp
.include ../cells/mdac2.sp

* PROBED STAGES
* As the stage levels, but with the OTA placed apart from the rest of its MDAC so that the loop can be
* broken at the OTA outputs (ota_p, ota_n). These copies must follow cells/levels/stage*.sp.
.subckt probe_stage1 vinp vinn voutp voutn hi lo refp refn vcm t1p t1n ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss ota_p ota_n
xota sumn sump ota_p ota_n cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac1_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac1_net
xhi vinp vinn t1p t1n ph_seb hi hi_b hi_ready vdd vss comparator
xlo vinp vinn t1n t1p ph_seb lo lo_b lo_ready vdd vss comparator
cw_inp vinp vss 12f $ wire 120 um, pins to switches and comparators
cw_inn vinn vss 12f $ wire 120 um
cw_outp voutp vss 15f $ wire 150 um
cw_outn voutn vss 15f $ wire 150 um
cw_hi hi vss 5f $ wire 50 um, comparator to decode
cw_lo lo vss 5f $ wire 50 um
cw_hi_ready hi_ready vss 5f $ wire 50 um
cw_lo_ready lo_ready vss 5f $ wire 50 um
.ends probe_stage1

.subckt probe_stage2 vinp vinn voutp voutn hi lo refp refn vcm t1p t1n ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss ota_p ota_n
xota sumn sump ota_p ota_n cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac2_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac2_net
xhi vinp vinn t1p t1n ph_seb hi hi_b hi_ready vdd vss comparator
xlo vinp vinn t1n t1p ph_seb lo lo_b lo_ready vdd vss comparator
cw_outp voutp vss 15f $ wire 150 um
cw_outn voutn vss 15f $ wire 150 um
cw_hi hi vss 5f $ wire 50 um, comparator to decode
cw_lo lo vss 5f $ wire 50 um
cw_hi_ready hi_ready vss 5f $ wire 50 um
cw_lo_ready lo_ready vss 5f $ wire 50 um
.ends probe_stage2

.subckt probe_stage3 vinp vinn voutp voutn hi lo refp refn vcm t1p t1n ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss ota_p ota_n
xota sumn sump ota_p ota_n cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac3_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac3_net
xhi vinp vinn t1p t1n ph_seb hi hi_b hi_ready vdd vss comparator
xlo vinp vinn t1n t1p ph_seb lo lo_b lo_ready vdd vss comparator
cw_outp voutp vss 15f $ wire 150 um
cw_outn voutn vss 15f $ wire 150 um
cw_hi hi vss 5f $ wire 50 um, comparator to decode
cw_lo lo vss 5f $ wire 50 um
cw_hi_ready hi_ready vss 5f $ wire 50 um
cw_lo_ready lo_ready vss 5f $ wire 50 um
.ends probe_stage3

* SHARED BLOCKS
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder

* PIPELINE AS IN THE TOP LEVEL
* Stage 8 drives the flash and the input network of an mdac3, as in the converter.
xs1 vinp vinn r1p r1n hi1 lo1 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 o1p o1n probe_stage1
xs2 r1p r1n r2p r2n hi2 lo2 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd 0 o2p o2n probe_stage2
xs3 r2p r2n r3p r3n hi3 lo3 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 o3p o3n probe_stage3
xs4 r3p r3n r4p r4n hi4 lo4 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd 0 stage3
xs5 r4p r4n r5p r5n hi5 lo5 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 stage3
xs6 r5p r5n r6p r6n hi6 lo6 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd 0 stage3
xs7 r6p r6n r7p r7n hi7 lo7 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd 0 stage3
xs8 r7p r7n r8p r8n hi8 lo8 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd 0 o8p o8n probe_stage3
xflash r8p r8n f1 f2 f3 vcm t2p t2n ph1eb vdd 0 flash
xdummy r8p r8n ph1 ph1b ph1e ph1eb vcmi vdd 0 stage8_load

* WIRE LOADS
cw_ph1 ph1 0 120f $ wire 1200 um, along the pipeline
cw_ph1b ph1b 0 120f $ wire 1200 um, along the pipeline
cw_ph2 ph2 0 120f $ wire 1200 um, along the pipeline
cw_ph2b ph2b 0 120f $ wire 1200 um, along the pipeline
cw_ph1e ph1e 0 120f $ wire 1200 um
cw_ph1eb ph1eb 0 120f $ wire 1200 um
cw_ph2e ph2e 0 120f $ wire 1200 um
cw_ph2eb ph2eb 0 120f $ wire 1200 um
cw_t1p t1p 0 80f $ wire 800 um, ladder taps to every comparator
cw_t1n t1n 0 80f $ wire 800 um, ladder taps to every comparator
cw_t2p t2p 0 80f $ wire 800 um, ladder taps to every comparator
cw_t2n t2n 0 80f $ wire 800 um, ladder taps to every comparator
cw_vcmi vcmi 0 80f $ wire 800 um

* SUPPLY RAMP
* The DC values are for the held operating points only. The run's own operating point takes each
* source at time zero, where everything is off.
vvdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vrefp refp_source 0 dc 0.85 pwl(0 0 100n 0.85)
vrefn refn_source 0 dc 0.25 pwl(0 0 100n 0.25)
vvcm vcm_source 0 dc 0.55 pwl(0 0 100n 0.55)
rrefp refp_source refp 25
rrefn refn_source refn 25
rvcm vcm_source vcm 25
vibias ibias_source 0 dc {vdd} pwl(0 0 100n {vdd})
iibias ibias_source ibias dc 20u pwl(0 0 100n 20u)

* PHASES AND INPUT
* Sources stand in for the clock generator with its timing at ss, as in the stage-1 testbenches: 2.4 ns
* between phases, early phases falling 1.1 ns ahead, 200 ps edges. Clocking starts with the ramp, as the
* generator's does, so each phase is a 0 to 1 shape scaled by vdd. The figures at tt are within 0.1 degree
* and 0.1 dB of those with the generator in place.
vph1_shape ph1_shape 0 dc 0 pulse(0 1 5.5n 200p 200p 52.3n 100n)
vph1e_shape ph1e_shape 0 dc 0 pulse(0 1 5.5n 200p 200p 51.2n 100n)
vph2_shape ph2_shape 0 dc 0 pulse(0 1 60.45n 200p 200p 42.35n 100n)
vph2e_shape ph2e_shape 0 dc 0 pulse(0 1 60.45n 200p 200p 41.25n 100n)
bph1 ph1_source 0 v = v(vdd) * v(ph1_shape)
bph1b ph1b_source 0 v = v(vdd) * (1 - v(ph1_shape))
bph1e ph1e_source 0 v = v(vdd) * v(ph1e_shape)
bph1eb ph1eb_source 0 v = v(vdd) * (1 - v(ph1e_shape))
bph2 ph2_source 0 v = v(vdd) * v(ph2_shape)
bph2b ph2b_source 0 v = v(vdd) * (1 - v(ph2_shape))
bph2e ph2e_source 0 v = v(vdd) * v(ph2e_shape)
bph2eb ph2eb_source 0 v = v(vdd) * (1 - v(ph2e_shape))
rph1 ph1_source ph1 50
rph1b ph1b_source ph1b 50
rph1e ph1e_source ph1e 50
rph1eb ph1eb_source ph1eb 50
rph2 ph2_source ph2 50
rph2b ph2b_source ph2b 50
rph2e ph2e_source ph2e 50
rph2eb ph2eb_source ph2eb 50
rinp vcm_source vinp 50
rinn vcm_source vinn 50

* LOOP PROBES
* A series voltage source at each OTA output and a current source into it (Tian's method).
vpr1p o1p r1p dc 0 ac 0
vpr1n o1n r1n dc 0 ac 0
iin1p 0 o1p dc 0 ac 0
iin1n 0 o1n dc 0 ac 0
vpr2p o2p r2p dc 0 ac 0
vpr2n o2n r2n dc 0 ac 0
iin2p 0 o2p dc 0 ac 0
iin2n 0 o2n dc 0 ac 0
vpr3p o3p r3p dc 0 ac 0
vpr3n o3n r3n dc 0 ac 0
iin3p 0 o3p dc 0 ac 0
iin3n 0 o3n dc 0 ac 0
vpr8p o8p r8p dc 0 ac 0
vpr8n o8n r8n dc 0 ac 0
iin8p 0 o8p dc 0 ac 0
iin8n 0 o8n dc 0 ac 0

* OPERATING-POINT TIES
* The summing nodes, the common-mode nodes and the DAC code of each probed stage are tied through a 1 GH
* inductor, open in the run and in the loop analysis and a short in the operating point. A 1 Tohm resistor would do in
* principle, but the off switches on these nodes leak more than 1 pS. Set to 1, sel holds a summing node
* or a ready signal at its value from the run, a code at the held case's, and a common-mode node at its
* offset from the nodes it senses, as its capacitors do. Both summing nodes of a stage are held about their mean, because a few
* microvolts between them would put the operating point far off at an OTA gain near 5000. They are
* split by the output's error from v_s*_res, so that the held OTA's own gain brings its output to
* that residue, within 1/5000 of it.
vsel_s1 sel_s1 0 0
vv_s1_sum v_s1_sum 0 0
vv_s1_res v_s1_res 0 0
lt_s1_sump xs1.sump tm_s1_sump 1g
rt_s1_sump tm_s1_sump te_s1_sump 1k
et_s1_sump te_s1_sump 0 value={V(sel_s1)*(V(v_s1_sum) - (V(v_s1_res) - V(r1p) + V(r1n))/2) + (1-V(sel_s1))*V(xs1.sump)}
lt_s1_sumn xs1.sumn tm_s1_sumn 1g
rt_s1_sumn tm_s1_sumn te_s1_sumn 1k
et_s1_sumn te_s1_sumn 0 value={V(sel_s1)*(V(v_s1_sum) + (V(v_s1_res) - V(r1p) + V(r1n))/2) + (1-V(sel_s1))*V(xs1.sumn)}
vv_s1_hi_ready v_s1_hi_ready 0 0
lt_s1_hi_ready xs1.hi_ready tm_s1_hi_ready 1g
rt_s1_hi_ready tm_s1_hi_ready te_s1_hi_ready 10
et_s1_hi_ready te_s1_hi_ready 0 value={V(sel_s1)*(V(v_s1_hi_ready)) + (1-V(sel_s1))*V(xs1.hi_ready)}
vv_s1_lo_ready v_s1_lo_ready 0 0
lt_s1_lo_ready xs1.lo_ready tm_s1_lo_ready 1g
rt_s1_lo_ready tm_s1_lo_ready te_s1_lo_ready 10
et_s1_lo_ready te_s1_lo_ready 0 value={V(sel_s1)*(V(v_s1_lo_ready)) + (1-V(sel_s1))*V(xs1.lo_ready)}
vv_s1_hi v_s1_hi 0 0
lt_s1_hi hi1 tm_s1_hi 1g
rt_s1_hi tm_s1_hi te_s1_hi 10
et_s1_hi te_s1_hi 0 value={V(sel_s1)*(V(v_s1_hi)) + (1-V(sel_s1))*V(hi1)}
vv_s1_lo v_s1_lo 0 0
lt_s1_lo lo1 tm_s1_lo 1g
rt_s1_lo tm_s1_lo te_s1_lo 10
et_s1_lo te_s1_lo 0 value={V(sel_s1)*(V(v_s1_lo)) + (1-V(sel_s1))*V(lo1)}
vv_s1_cmfb v_s1_cmfb 0 0
lt_s1_cmfb xs1.cmfb tm_s1_cmfb 1g
rt_s1_cmfb tm_s1_cmfb te_s1_cmfb 1k
et_s1_cmfb te_s1_cmfb 0 value={V(sel_s1)*((V(r1p)+V(r1n))/2 - V(v_s1_cmfb)) + (1-V(sel_s1))*V(xs1.cmfb)}
vv_s1_ld v_s1_ld 0 0
lt_s1_ld xs1.xota.ld tm_s1_ld 1g
rt_s1_ld tm_s1_ld te_s1_ld 1k
et_s1_ld te_s1_ld 0 value={V(sel_s1)*((V(xs1.xota.o1p)+V(xs1.xota.o1n))/2 - V(v_s1_ld)) + (1-V(sel_s1))*V(xs1.xota.ld)}

vsel_s2 sel_s2 0 0
vv_s2_sum v_s2_sum 0 0
vv_s2_res v_s2_res 0 0
lt_s2_sump xs2.sump tm_s2_sump 1g
rt_s2_sump tm_s2_sump te_s2_sump 1k
et_s2_sump te_s2_sump 0 value={V(sel_s2)*(V(v_s2_sum) - (V(v_s2_res) - V(r2p) + V(r2n))/2) + (1-V(sel_s2))*V(xs2.sump)}
lt_s2_sumn xs2.sumn tm_s2_sumn 1g
rt_s2_sumn tm_s2_sumn te_s2_sumn 1k
et_s2_sumn te_s2_sumn 0 value={V(sel_s2)*(V(v_s2_sum) + (V(v_s2_res) - V(r2p) + V(r2n))/2) + (1-V(sel_s2))*V(xs2.sumn)}
vv_s2_hi_ready v_s2_hi_ready 0 0
lt_s2_hi_ready xs2.hi_ready tm_s2_hi_ready 1g
rt_s2_hi_ready tm_s2_hi_ready te_s2_hi_ready 10
et_s2_hi_ready te_s2_hi_ready 0 value={V(sel_s2)*(V(v_s2_hi_ready)) + (1-V(sel_s2))*V(xs2.hi_ready)}
vv_s2_lo_ready v_s2_lo_ready 0 0
lt_s2_lo_ready xs2.lo_ready tm_s2_lo_ready 1g
rt_s2_lo_ready tm_s2_lo_ready te_s2_lo_ready 10
et_s2_lo_ready te_s2_lo_ready 0 value={V(sel_s2)*(V(v_s2_lo_ready)) + (1-V(sel_s2))*V(xs2.lo_ready)}
vv_s2_hi v_s2_hi 0 0
lt_s2_hi hi2 tm_s2_hi 1g
rt_s2_hi tm_s2_hi te_s2_hi 10
et_s2_hi te_s2_hi 0 value={V(sel_s2)*(V(v_s2_hi)) + (1-V(sel_s2))*V(hi2)}
vv_s2_lo v_s2_lo 0 0
lt_s2_lo lo2 tm_s2_lo 1g
rt_s2_lo tm_s2_lo te_s2_lo 10
et_s2_lo te_s2_lo 0 value={V(sel_s2)*(V(v_s2_lo)) + (1-V(sel_s2))*V(lo2)}
vv_s2_cmfb v_s2_cmfb 0 0
lt_s2_cmfb xs2.cmfb tm_s2_cmfb 1g
rt_s2_cmfb tm_s2_cmfb te_s2_cmfb 1k
et_s2_cmfb te_s2_cmfb 0 value={V(sel_s2)*((V(r2p)+V(r2n))/2 - V(v_s2_cmfb)) + (1-V(sel_s2))*V(xs2.cmfb)}
vv_s2_ld v_s2_ld 0 0
lt_s2_ld xs2.xota.ld tm_s2_ld 1g
rt_s2_ld tm_s2_ld te_s2_ld 1k
et_s2_ld te_s2_ld 0 value={V(sel_s2)*((V(xs2.xota.o1p)+V(xs2.xota.o1n))/2 - V(v_s2_ld)) + (1-V(sel_s2))*V(xs2.xota.ld)}

vsel_s3 sel_s3 0 0
vv_s3_sum v_s3_sum 0 0
vv_s3_res v_s3_res 0 0
lt_s3_sump xs3.sump tm_s3_sump 1g
rt_s3_sump tm_s3_sump te_s3_sump 1k
et_s3_sump te_s3_sump 0 value={V(sel_s3)*(V(v_s3_sum) - (V(v_s3_res) - V(r3p) + V(r3n))/2) + (1-V(sel_s3))*V(xs3.sump)}
lt_s3_sumn xs3.sumn tm_s3_sumn 1g
rt_s3_sumn tm_s3_sumn te_s3_sumn 1k
et_s3_sumn te_s3_sumn 0 value={V(sel_s3)*(V(v_s3_sum) + (V(v_s3_res) - V(r3p) + V(r3n))/2) + (1-V(sel_s3))*V(xs3.sumn)}
vv_s3_hi_ready v_s3_hi_ready 0 0
lt_s3_hi_ready xs3.hi_ready tm_s3_hi_ready 1g
rt_s3_hi_ready tm_s3_hi_ready te_s3_hi_ready 10
et_s3_hi_ready te_s3_hi_ready 0 value={V(sel_s3)*(V(v_s3_hi_ready)) + (1-V(sel_s3))*V(xs3.hi_ready)}
vv_s3_lo_ready v_s3_lo_ready 0 0
lt_s3_lo_ready xs3.lo_ready tm_s3_lo_ready 1g
rt_s3_lo_ready tm_s3_lo_ready te_s3_lo_ready 10
et_s3_lo_ready te_s3_lo_ready 0 value={V(sel_s3)*(V(v_s3_lo_ready)) + (1-V(sel_s3))*V(xs3.lo_ready)}
vv_s3_hi v_s3_hi 0 0
lt_s3_hi hi3 tm_s3_hi 1g
rt_s3_hi tm_s3_hi te_s3_hi 10
et_s3_hi te_s3_hi 0 value={V(sel_s3)*(V(v_s3_hi)) + (1-V(sel_s3))*V(hi3)}
vv_s3_lo v_s3_lo 0 0
lt_s3_lo lo3 tm_s3_lo 1g
rt_s3_lo tm_s3_lo te_s3_lo 10
et_s3_lo te_s3_lo 0 value={V(sel_s3)*(V(v_s3_lo)) + (1-V(sel_s3))*V(lo3)}
vv_s3_cmfb v_s3_cmfb 0 0
lt_s3_cmfb xs3.cmfb tm_s3_cmfb 1g
rt_s3_cmfb tm_s3_cmfb te_s3_cmfb 1k
et_s3_cmfb te_s3_cmfb 0 value={V(sel_s3)*((V(r3p)+V(r3n))/2 - V(v_s3_cmfb)) + (1-V(sel_s3))*V(xs3.cmfb)}
vv_s3_ld v_s3_ld 0 0
lt_s3_ld xs3.xota.ld tm_s3_ld 1g
rt_s3_ld tm_s3_ld te_s3_ld 1k
et_s3_ld te_s3_ld 0 value={V(sel_s3)*((V(xs3.xota.o1p)+V(xs3.xota.o1n))/2 - V(v_s3_ld)) + (1-V(sel_s3))*V(xs3.xota.ld)}

vsel_s8 sel_s8 0 0
vv_s8_sum v_s8_sum 0 0
vv_s8_res v_s8_res 0 0
lt_s8_sump xs8.sump tm_s8_sump 1g
rt_s8_sump tm_s8_sump te_s8_sump 1k
et_s8_sump te_s8_sump 0 value={V(sel_s8)*(V(v_s8_sum) - (V(v_s8_res) - V(r8p) + V(r8n))/2) + (1-V(sel_s8))*V(xs8.sump)}
lt_s8_sumn xs8.sumn tm_s8_sumn 1g
rt_s8_sumn tm_s8_sumn te_s8_sumn 1k
et_s8_sumn te_s8_sumn 0 value={V(sel_s8)*(V(v_s8_sum) + (V(v_s8_res) - V(r8p) + V(r8n))/2) + (1-V(sel_s8))*V(xs8.sumn)}
vv_s8_hi_ready v_s8_hi_ready 0 0
lt_s8_hi_ready xs8.hi_ready tm_s8_hi_ready 1g
rt_s8_hi_ready tm_s8_hi_ready te_s8_hi_ready 10
et_s8_hi_ready te_s8_hi_ready 0 value={V(sel_s8)*(V(v_s8_hi_ready)) + (1-V(sel_s8))*V(xs8.hi_ready)}
vv_s8_lo_ready v_s8_lo_ready 0 0
lt_s8_lo_ready xs8.lo_ready tm_s8_lo_ready 1g
rt_s8_lo_ready tm_s8_lo_ready te_s8_lo_ready 10
et_s8_lo_ready te_s8_lo_ready 0 value={V(sel_s8)*(V(v_s8_lo_ready)) + (1-V(sel_s8))*V(xs8.lo_ready)}
vv_s8_hi v_s8_hi 0 0
lt_s8_hi hi8 tm_s8_hi 1g
rt_s8_hi tm_s8_hi te_s8_hi 10
et_s8_hi te_s8_hi 0 value={V(sel_s8)*(V(v_s8_hi)) + (1-V(sel_s8))*V(hi8)}
vv_s8_lo v_s8_lo 0 0
lt_s8_lo lo8 tm_s8_lo 1g
rt_s8_lo tm_s8_lo te_s8_lo 10
et_s8_lo te_s8_lo 0 value={V(sel_s8)*(V(v_s8_lo)) + (1-V(sel_s8))*V(lo8)}
vv_s8_cmfb v_s8_cmfb 0 0
lt_s8_cmfb xs8.cmfb tm_s8_cmfb 1g
rt_s8_cmfb tm_s8_cmfb te_s8_cmfb 1k
et_s8_cmfb te_s8_cmfb 0 value={V(sel_s8)*((V(r8p)+V(r8n))/2 - V(v_s8_cmfb)) + (1-V(sel_s8))*V(xs8.cmfb)}
vv_s8_ld v_s8_ld 0 0
lt_s8_ld xs8.xota.ld tm_s8_ld 1g
rt_s8_ld tm_s8_ld te_s8_ld 1k
et_s8_ld te_s8_ld 0 value={V(sel_s8)*((V(xs8.xota.o1p)+V(xs8.xota.o1n))/2 - V(v_s8_ld)) + (1-V(sel_s8))*V(xs8.xota.ld)}

* 1 Gohm from every node to ground, so the held circuit converges. It is 1.6% of the summing-node
* impedance at 10 kHz and a time constant of 1 ms on it, far beyond any run here.
.options rshunt=1e9
.control
* A failed operating point must stop the deck instead of falling back to a transient one.
optran 1 1 1 0 10u 0
option noinit keepopinfo
save v(vdd) v(vcmi)
save v(r1p) v(r1n) v(xs1.sump) v(xs1.sumn) v(xs1.cmfb) v(xs1.xota.ld) v(xs1.xota.o1p) v(xs1.xota.o1n) v(o1p) v(o1n) i(vpr1p) i(vpr1n) v(xs1.hi_ready) v(xs1.lo_ready) v(hi1) v(lo1)
save v(r2p) v(r2n) v(xs2.sump) v(xs2.sumn) v(xs2.cmfb) v(xs2.xota.ld) v(xs2.xota.o1p) v(xs2.xota.o1n) v(o2p) v(o2n) i(vpr2p) i(vpr2n) v(xs2.hi_ready) v(xs2.lo_ready) v(hi2) v(lo2)
save v(r3p) v(r3n) v(xs3.sump) v(xs3.sumn) v(xs3.cmfb) v(xs3.xota.ld) v(xs3.xota.o1p) v(xs3.xota.o1n) v(o3p) v(o3n) i(vpr3p) i(vpr3n) v(xs3.hi_ready) v(xs3.lo_ready) v(hi3) v(lo3)
save v(r8p) v(r8n) v(xs8.sump) v(xs8.sumn) v(xs8.cmfb) v(xs8.xota.ld) v(xs8.xota.o1p) v(xs8.xota.o1n) v(o8p) v(o8n) i(vpr8p) i(vpr8n) v(xs8.hi_ready) v(xs8.lo_ready) v(hi8) v(lo8)

* CLOCKED RUN
* The run only has to bring the common-mode loops to their steady state. A tolerance of 1e-3 cuts its
* time by about a third and moves no figure by more than 0.03 degree at tt. Every stage is read at the
* end of its amplification phase in the fifth clocked cycle, the first being the ramp. Read in the
* fourth, the odd stages' summing nodes were still 12 to 18 mV off, which moved pm3 by 0.3 degree and
* gain3 by 0.8 dB, and at ss_cold stage 8 had not yet come out of an invalid code (hi and lo both high).
option reltol=1e-3
tran 2n 500n
let voc1_wave = (v(r1p)+v(r1n))/2
let o1c1_wave = (v(xs1.xota.o1p)+v(xs1.xota.o1n))/2
meas tran voc1_run find voc1_wave at=498.5n
meas tran cmfb1_run find v(xs1.cmfb) at=498.5n
meas tran o1c1_run find o1c1_wave at=498.5n
meas tran ld1_run find v(xs1.xota.ld) at=498.5n
meas tran sump1_run find v(xs1.sump) at=498.5n
meas tran sumn1_run find v(xs1.sumn) at=498.5n
meas tran hi_ready1_run find v(xs1.hi_ready) at=498.5n
meas tran lo_ready1_run find v(xs1.lo_ready) at=498.5n
meas tran hi1_run find v(hi1) at=498.5n
meas tran lo1_run find v(lo1) at=498.5n
let cmfb1_offset = voc1_run - cmfb1_run
let ld1_offset = o1c1_run - ld1_run
let sum1_run = (sump1_run + sumn1_run)/2
let voc2_wave = (v(r2p)+v(r2n))/2
let o1c2_wave = (v(xs2.xota.o1p)+v(xs2.xota.o1n))/2
meas tran voc2_run find voc2_wave at=453.5n
meas tran cmfb2_run find v(xs2.cmfb) at=453.5n
meas tran o1c2_run find o1c2_wave at=453.5n
meas tran ld2_run find v(xs2.xota.ld) at=453.5n
meas tran sump2_run find v(xs2.sump) at=453.5n
meas tran sumn2_run find v(xs2.sumn) at=453.5n
meas tran hi_ready2_run find v(xs2.hi_ready) at=453.5n
meas tran lo_ready2_run find v(xs2.lo_ready) at=453.5n
meas tran hi2_run find v(hi2) at=453.5n
meas tran lo2_run find v(lo2) at=453.5n
let cmfb2_offset = voc2_run - cmfb2_run
let ld2_offset = o1c2_run - ld2_run
let sum2_run = (sump2_run + sumn2_run)/2
let voc3_wave = (v(r3p)+v(r3n))/2
let o1c3_wave = (v(xs3.xota.o1p)+v(xs3.xota.o1n))/2
meas tran voc3_run find voc3_wave at=498.5n
meas tran cmfb3_run find v(xs3.cmfb) at=498.5n
meas tran o1c3_run find o1c3_wave at=498.5n
meas tran ld3_run find v(xs3.xota.ld) at=498.5n
meas tran sump3_run find v(xs3.sump) at=498.5n
meas tran sumn3_run find v(xs3.sumn) at=498.5n
meas tran hi_ready3_run find v(xs3.hi_ready) at=498.5n
meas tran lo_ready3_run find v(xs3.lo_ready) at=498.5n
meas tran hi3_run find v(hi3) at=498.5n
meas tran lo3_run find v(lo3) at=498.5n
let cmfb3_offset = voc3_run - cmfb3_run
let ld3_offset = o1c3_run - ld3_run
let sum3_run = (sump3_run + sumn3_run)/2
let voc8_wave = (v(r8p)+v(r8n))/2
let o1c8_wave = (v(xs8.xota.o1p)+v(xs8.xota.o1n))/2
meas tran voc8_run find voc8_wave at=453.5n
meas tran cmfb8_run find v(xs8.cmfb) at=453.5n
meas tran o1c8_run find o1c8_wave at=453.5n
meas tran ld8_run find v(xs8.xota.ld) at=453.5n
meas tran sump8_run find v(xs8.sump) at=453.5n
meas tran sumn8_run find v(xs8.sumn) at=453.5n
meas tran hi_ready8_run find v(xs8.hi_ready) at=453.5n
meas tran lo_ready8_run find v(xs8.lo_ready) at=453.5n
meas tran hi8_run find v(hi8) at=453.5n
meas tran lo8_run find v(lo8) at=453.5n
let cmfb8_offset = voc8_run - cmfb8_run
let ld8_offset = o1c8_run - ld8_run
let sum8_run = (sump8_run + sumn8_run)/2

* VCMI DRIFT
* Read at the same instant of the last three cycles, so that the kicks within a cycle cancel.
meas tran vdd_run find v(vdd) at=498.5n
meas tran vcmi_first find v(vcmi) at=298.5n
meas tran vcmi_second find v(vcmi) at=398.5n
meas tran vcmi_last find v(vcmi) at=498.5n
let vcmi_drift_mv = 1000*(max(vcmi_first, max(vcmi_second, vcmi_last)) - min(vcmi_first, min(vcmi_second, vcmi_last)))

* TIES SET FROM THE RUN
alter vv_s1_sum dc = $&sum1_run
alter vv_s1_hi_ready dc = $&hi_ready1_run
alter vv_s1_lo_ready dc = $&lo_ready1_run
alter vv_s1_cmfb dc = $&cmfb1_offset
alter vv_s1_ld dc = $&ld1_offset
alter vv_s2_sum dc = $&sum2_run
alter vv_s2_hi_ready dc = $&hi_ready2_run
alter vv_s2_lo_ready dc = $&lo_ready2_run
alter vv_s2_cmfb dc = $&cmfb2_offset
alter vv_s2_ld dc = $&ld2_offset
alter vv_s3_sum dc = $&sum3_run
alter vv_s3_hi_ready dc = $&hi_ready3_run
alter vv_s3_lo_ready dc = $&lo_ready3_run
alter vv_s3_cmfb dc = $&cmfb3_offset
alter vv_s3_ld dc = $&ld3_offset
alter vv_s8_sum dc = $&sum8_run
alter vv_s8_hi_ready dc = $&hi_ready8_run
alter vv_s8_lo_ready dc = $&lo_ready8_run
alter vv_s8_cmfb dc = $&cmfb8_offset
alter vv_s8_ld dc = $&ld8_offset
setplot const
let voc1_ran = tran1.voc1_run
let voc2_ran = tran1.voc2_run
let voc3_ran = tran1.voc3_run
let voc8_ran = tran1.voc8_run
let vcmi_drift_mv = tran1.vcmi_drift_mv

* LOOP ANALYSIS
* Back to the sign-off tolerance for the operating points.
option reltol=1e-4
* The direct iteration diverges on the held circuit and only gmin stepping reaches its operating
* point, so the direct iteration is skipped.
optran 0 1 1 0 10u 0
define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* HELD CODES AND RESIDUES
* Each probed stage is held at DAC code 0, -1 and +1 with no residue, then at +1 with a full-scale
* residue (Vref, 0.6 V differential) and at -1 with minus full scale. The comparators are thermometer
* coded, so the code is hi + lo - 1. At full scale the low output sits near 0.25 V, where its driver
* loses gm.
let vdd_held = tran1.vdd_run
compose held_hi values 0 0 1 1 0
compose held_lo values 1 0 1 1 0
compose held_residue values 0 0 0 0.6 (-0.6)
let held_index = 0
let ac_count = 0
let pm1_worst = 1000
let cm_pm1_worst = 1000
let gain1_worst = 1000
let ugf1_worst = 1e6
let pm2_worst = 1000
let cm_pm2_worst = 1000
let gain2_worst = 1000
let ugf2_worst = 1e6
let pm3_worst = 1000
let cm_pm3_worst = 1000
let gain3_worst = 1000
let ugf3_worst = 1e6
let pm8_worst = 1000
let cm_pm8_worst = 1000
let gain8_worst = 1000
let ugf8_worst = 1e6

foreach held code0 minus plus plus_fs minus_fs
setplot const
let hi_held = vdd_held*held_hi[held_index]
let lo_held = vdd_held*held_lo[held_index]
let residue_held = held_residue[held_index]
let held_index = held_index + 1

* ODD STAGES, PH2 HELD HIGH
alter vph1_shape dc = 0
alter vph1e_shape dc = 0
alter vph2_shape dc = 1
alter vph2e_shape dc = 1
alter vsel_s1 dc = 1
alter vv_s1_hi dc = $&hi_held
alter vv_s1_lo dc = $&lo_held
alter vv_s1_res dc = $&residue_held
alter vsel_s3 dc = 1
alter vv_s3_hi dc = $&hi_held
alter vv_s3_lo dc = $&lo_held
alter vv_s3_res dc = $&residue_held

* Differential voltage with common-mode current, then differential current with common-mode voltage.
* The halves are symmetric, so each mode sees only its own injection. The currents are scaled so that
* both injections move their nodes by similar amounts, because a small asymmetry (the first-stage
* common-mode switch sits on one side) would otherwise let the larger one leak into the other mode.
* STAGE 1
alter vpr1p acmag = 0.5
alter vpr1n acmag = 0.5
alter @vpr1n[acphase] = 180
alter iin1p acmag = 100u
alter iin1n acmag = 100u
ac dec 10 10k 1g
let tv_dm = -(v(o1p)-v(o1n))/(v(r1p)-v(r1n))
let inj_cm = (i(vpr1p)+i(vpr1n))/2
let ti_cm = (100u-inj_cm)/inj_cm
set dm_plot = $curplot
alter vpr1p acmag = 1
alter vpr1n acmag = 1
alter @vpr1n[acphase] = 0
alter iin1p acmag = 50u
alter iin1n acmag = 50u
alter @iin1n[acphase] = 180
ac dec 10 10k 1g
let tv_cm = -(v(o1p)+v(o1n))/(v(r1p)+v(r1n))
let inj_dm = (i(vpr1p)-i(vpr1n))/2
let ti_dm = (50u-inj_dm)/inj_dm
let loop_db = db(tian({$dm_plot}.tv_dm, ti_dm))
let loop_pm = 180 + 180/pi*cph(tian({$dm_plot}.tv_dm, ti_dm))
let cm_loop_db = db(tian(tv_cm, {$dm_plot}.ti_cm))
let cm_loop_pm = 180 + 180/pi*cph(tian(tv_cm, {$dm_plot}.ti_cm))
meas ac gain1 find loop_db at=10k
meas ac ugf1 when loop_db=0
meas ac pm1 find loop_pm when loop_db=0
meas ac cm_pm1 find cm_loop_pm when cm_loop_db=0
set cm_plot = $curplot
alter vpr1p acmag = 0
alter vpr1n acmag = 0
alter iin1p acmag = 0
alter iin1n acmag = 0
alter @iin1n[acphase] = 0
setplot const
let dm_index = ac_count + 1
let ac_count = ac_count + 2
set dm_op = op$&dm_index
set cm_op = op$&ac_count
let pm1_deg_$held = {$cm_plot}.pm1
let cm_pm1_deg_$held = {$cm_plot}.cm_pm1
let gain1_db_$held = {$cm_plot}.gain1
let ugf1_mhz_$held = {$cm_plot}.ugf1/1e6
let cm1_error_mv_$held = 1000*max(abs(({$dm_op}.v(r1p) + {$dm_op}.v(r1n))/2 - voc1_ran), abs(({$cm_op}.v(r1p) + {$cm_op}.v(r1n))/2 - voc1_ran))
let residue1_error_mv_$held = 1000*max(abs({$dm_op}.v(r1p) - {$dm_op}.v(r1n) - residue_held), abs({$cm_op}.v(r1p) - {$cm_op}.v(r1n) - residue_held))
print pm1_deg_$held cm_pm1_deg_$held gain1_db_$held ugf1_mhz_$held cm1_error_mv_$held residue1_error_mv_$held
if cm1_error_mv_$held > 10
  echo stage 1 operating point is off the run by more than 10 mV with $held held
  quit 1
end
if residue1_error_mv_$held > 10
  echo stage 1 residue is more than 10 mV off its target with $held held
  quit 1
end
let pm1_worst = min(pm1_worst, pm1_deg_$held)
let cm_pm1_worst = min(cm_pm1_worst, cm_pm1_deg_$held)
let gain1_worst = min(gain1_worst, gain1_db_$held)
let ugf1_worst = min(ugf1_worst, ugf1_mhz_$held)

* STAGE 3
alter vpr3p acmag = 0.5
alter vpr3n acmag = 0.5
alter @vpr3n[acphase] = 180
alter iin3p acmag = 100u
alter iin3n acmag = 100u
ac dec 10 10k 1g
let tv_dm = -(v(o3p)-v(o3n))/(v(r3p)-v(r3n))
let inj_cm = (i(vpr3p)+i(vpr3n))/2
let ti_cm = (100u-inj_cm)/inj_cm
set dm_plot = $curplot
alter vpr3p acmag = 1
alter vpr3n acmag = 1
alter @vpr3n[acphase] = 0
alter iin3p acmag = 50u
alter iin3n acmag = 50u
alter @iin3n[acphase] = 180
ac dec 10 10k 1g
let tv_cm = -(v(o3p)+v(o3n))/(v(r3p)+v(r3n))
let inj_dm = (i(vpr3p)-i(vpr3n))/2
let ti_dm = (50u-inj_dm)/inj_dm
let loop_db = db(tian({$dm_plot}.tv_dm, ti_dm))
let loop_pm = 180 + 180/pi*cph(tian({$dm_plot}.tv_dm, ti_dm))
let cm_loop_db = db(tian(tv_cm, {$dm_plot}.ti_cm))
let cm_loop_pm = 180 + 180/pi*cph(tian(tv_cm, {$dm_plot}.ti_cm))
meas ac gain3 find loop_db at=10k
meas ac ugf3 when loop_db=0
meas ac pm3 find loop_pm when loop_db=0
meas ac cm_pm3 find cm_loop_pm when cm_loop_db=0
set cm_plot = $curplot
alter vpr3p acmag = 0
alter vpr3n acmag = 0
alter iin3p acmag = 0
alter iin3n acmag = 0
alter @iin3n[acphase] = 0
setplot const
let dm_index = ac_count + 1
let ac_count = ac_count + 2
set dm_op = op$&dm_index
set cm_op = op$&ac_count
let pm3_deg_$held = {$cm_plot}.pm3
let cm_pm3_deg_$held = {$cm_plot}.cm_pm3
let gain3_db_$held = {$cm_plot}.gain3
let ugf3_mhz_$held = {$cm_plot}.ugf3/1e6
let cm3_error_mv_$held = 1000*max(abs(({$dm_op}.v(r3p) + {$dm_op}.v(r3n))/2 - voc3_ran), abs(({$cm_op}.v(r3p) + {$cm_op}.v(r3n))/2 - voc3_ran))
let residue3_error_mv_$held = 1000*max(abs({$dm_op}.v(r3p) - {$dm_op}.v(r3n) - residue_held), abs({$cm_op}.v(r3p) - {$cm_op}.v(r3n) - residue_held))
print pm3_deg_$held cm_pm3_deg_$held gain3_db_$held ugf3_mhz_$held cm3_error_mv_$held residue3_error_mv_$held
if cm3_error_mv_$held > 10
  echo stage 3 operating point is off the run by more than 10 mV with $held held
  quit 1
end
if residue3_error_mv_$held > 10
  echo stage 3 residue is more than 10 mV off its target with $held held
  quit 1
end
let pm3_worst = min(pm3_worst, pm3_deg_$held)
let cm_pm3_worst = min(cm_pm3_worst, cm_pm3_deg_$held)
let gain3_worst = min(gain3_worst, gain3_db_$held)
let ugf3_worst = min(ugf3_worst, ugf3_mhz_$held)
alter vsel_s1 dc = 0
alter vsel_s3 dc = 0

* EVEN STAGES, PH1 HELD HIGH
alter vph2_shape dc = 0
alter vph2e_shape dc = 0
alter vph1_shape dc = 1
alter vph1e_shape dc = 1
alter vsel_s2 dc = 1
alter vv_s2_hi dc = $&hi_held
alter vv_s2_lo dc = $&lo_held
alter vv_s2_res dc = $&residue_held
alter vsel_s8 dc = 1
alter vv_s8_hi dc = $&hi_held
alter vv_s8_lo dc = $&lo_held
alter vv_s8_res dc = $&residue_held

* STAGE 2
alter vpr2p acmag = 0.5
alter vpr2n acmag = 0.5
alter @vpr2n[acphase] = 180
alter iin2p acmag = 100u
alter iin2n acmag = 100u
ac dec 10 10k 1g
let tv_dm = -(v(o2p)-v(o2n))/(v(r2p)-v(r2n))
let inj_cm = (i(vpr2p)+i(vpr2n))/2
let ti_cm = (100u-inj_cm)/inj_cm
set dm_plot = $curplot
alter vpr2p acmag = 1
alter vpr2n acmag = 1
alter @vpr2n[acphase] = 0
alter iin2p acmag = 50u
alter iin2n acmag = 50u
alter @iin2n[acphase] = 180
ac dec 10 10k 1g
let tv_cm = -(v(o2p)+v(o2n))/(v(r2p)+v(r2n))
let inj_dm = (i(vpr2p)-i(vpr2n))/2
let ti_dm = (50u-inj_dm)/inj_dm
let loop_db = db(tian({$dm_plot}.tv_dm, ti_dm))
let loop_pm = 180 + 180/pi*cph(tian({$dm_plot}.tv_dm, ti_dm))
let cm_loop_db = db(tian(tv_cm, {$dm_plot}.ti_cm))
let cm_loop_pm = 180 + 180/pi*cph(tian(tv_cm, {$dm_plot}.ti_cm))
meas ac gain2 find loop_db at=10k
meas ac ugf2 when loop_db=0
meas ac pm2 find loop_pm when loop_db=0
meas ac cm_pm2 find cm_loop_pm when cm_loop_db=0
set cm_plot = $curplot
alter vpr2p acmag = 0
alter vpr2n acmag = 0
alter iin2p acmag = 0
alter iin2n acmag = 0
alter @iin2n[acphase] = 0
setplot const
let dm_index = ac_count + 1
let ac_count = ac_count + 2
set dm_op = op$&dm_index
set cm_op = op$&ac_count
let pm2_deg_$held = {$cm_plot}.pm2
let cm_pm2_deg_$held = {$cm_plot}.cm_pm2
let gain2_db_$held = {$cm_plot}.gain2
let ugf2_mhz_$held = {$cm_plot}.ugf2/1e6
let cm2_error_mv_$held = 1000*max(abs(({$dm_op}.v(r2p) + {$dm_op}.v(r2n))/2 - voc2_ran), abs(({$cm_op}.v(r2p) + {$cm_op}.v(r2n))/2 - voc2_ran))
let residue2_error_mv_$held = 1000*max(abs({$dm_op}.v(r2p) - {$dm_op}.v(r2n) - residue_held), abs({$cm_op}.v(r2p) - {$cm_op}.v(r2n) - residue_held))
print pm2_deg_$held cm_pm2_deg_$held gain2_db_$held ugf2_mhz_$held cm2_error_mv_$held residue2_error_mv_$held
if cm2_error_mv_$held > 10
  echo stage 2 operating point is off the run by more than 10 mV with $held held
  quit 1
end
if residue2_error_mv_$held > 10
  echo stage 2 residue is more than 10 mV off its target with $held held
  quit 1
end
let pm2_worst = min(pm2_worst, pm2_deg_$held)
let cm_pm2_worst = min(cm_pm2_worst, cm_pm2_deg_$held)
let gain2_worst = min(gain2_worst, gain2_db_$held)
let ugf2_worst = min(ugf2_worst, ugf2_mhz_$held)

* STAGE 8
alter vpr8p acmag = 0.5
alter vpr8n acmag = 0.5
alter @vpr8n[acphase] = 180
alter iin8p acmag = 100u
alter iin8n acmag = 100u
ac dec 10 10k 1g
let tv_dm = -(v(o8p)-v(o8n))/(v(r8p)-v(r8n))
let inj_cm = (i(vpr8p)+i(vpr8n))/2
let ti_cm = (100u-inj_cm)/inj_cm
set dm_plot = $curplot
alter vpr8p acmag = 1
alter vpr8n acmag = 1
alter @vpr8n[acphase] = 0
alter iin8p acmag = 50u
alter iin8n acmag = 50u
alter @iin8n[acphase] = 180
ac dec 10 10k 1g
let tv_cm = -(v(o8p)+v(o8n))/(v(r8p)+v(r8n))
let inj_dm = (i(vpr8p)-i(vpr8n))/2
let ti_dm = (50u-inj_dm)/inj_dm
let loop_db = db(tian({$dm_plot}.tv_dm, ti_dm))
let loop_pm = 180 + 180/pi*cph(tian({$dm_plot}.tv_dm, ti_dm))
let cm_loop_db = db(tian(tv_cm, {$dm_plot}.ti_cm))
let cm_loop_pm = 180 + 180/pi*cph(tian(tv_cm, {$dm_plot}.ti_cm))
meas ac gain8 find loop_db at=10k
meas ac ugf8 when loop_db=0
meas ac pm8 find loop_pm when loop_db=0
meas ac cm_pm8 find cm_loop_pm when cm_loop_db=0
set cm_plot = $curplot
alter vpr8p acmag = 0
alter vpr8n acmag = 0
alter iin8p acmag = 0
alter iin8n acmag = 0
alter @iin8n[acphase] = 0
setplot const
let dm_index = ac_count + 1
let ac_count = ac_count + 2
set dm_op = op$&dm_index
set cm_op = op$&ac_count
let pm8_deg_$held = {$cm_plot}.pm8
let cm_pm8_deg_$held = {$cm_plot}.cm_pm8
let gain8_db_$held = {$cm_plot}.gain8
let ugf8_mhz_$held = {$cm_plot}.ugf8/1e6
let cm8_error_mv_$held = 1000*max(abs(({$dm_op}.v(r8p) + {$dm_op}.v(r8n))/2 - voc8_ran), abs(({$cm_op}.v(r8p) + {$cm_op}.v(r8n))/2 - voc8_ran))
let residue8_error_mv_$held = 1000*max(abs({$dm_op}.v(r8p) - {$dm_op}.v(r8n) - residue_held), abs({$cm_op}.v(r8p) - {$cm_op}.v(r8n) - residue_held))
print pm8_deg_$held cm_pm8_deg_$held gain8_db_$held ugf8_mhz_$held cm8_error_mv_$held residue8_error_mv_$held
if cm8_error_mv_$held > 10
  echo stage 8 operating point is off the run by more than 10 mV with $held held
  quit 1
end
if residue8_error_mv_$held > 10
  echo stage 8 residue is more than 10 mV off its target with $held held
  quit 1
end
let pm8_worst = min(pm8_worst, pm8_deg_$held)
let cm_pm8_worst = min(cm_pm8_worst, cm_pm8_deg_$held)
let gain8_worst = min(gain8_worst, gain8_db_$held)
let ugf8_worst = min(ugf8_worst, ugf8_mhz_$held)
alter vsel_s2 dc = 0
alter vsel_s8 dc = 0
end

* RESULTS
* Each figure is the worst of the held cases, and stage 3's is the worse of stages 3 and 8, which share
* mdac3.
setplot const
let pm1_deg = pm1_worst
let pm2_deg = pm2_worst
let pm3_deg = min(pm3_worst, pm8_worst)
let cm_pm1_deg = cm_pm1_worst
let cm_pm2_deg = cm_pm2_worst
let cm_pm3_deg = min(cm_pm3_worst, cm_pm8_worst)
let gain1_db = gain1_worst
let gain2_db = gain2_worst
let gain3_db = min(gain3_worst, gain8_worst)
let ugf1_mhz = ugf1_worst
let ugf2_mhz = ugf2_worst
let ugf3_mhz = min(ugf3_worst, ugf8_worst)
let pm8_v = pm8_worst
let cm_pm8_v = cm_pm8_worst
print pm1_deg pm2_deg pm3_deg cm_pm1_deg cm_pm2_deg cm_pm3_deg
print gain1_db gain2_db gain3_db ugf1_mhz ugf2_mhz ugf3_mhz
print pm8_v cm_pm8_v
print vcmi_drift_mv
.endc
.end
