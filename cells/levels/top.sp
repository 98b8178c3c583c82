.subckt bedra vinp vinn refp refn vcm ibias clk hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 f1 f2 f3 vdd vss

* SHARED BLOCKS
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss clockgen
xbias ibias vbp vbpc vbnc vbn vcmi vdd vss bias
xladder refp refn vcm t1p t1n t2p t2n vdd vss ladder

* PIPELINE
xs1 vinp vinn r1p r1n hi1 lo1 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd vss stage1
xs2 r1p r1n r2p r2n hi2 lo2 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd vss stage2
xs3 r2p r2n r3p r3n hi3 lo3 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd vss stage3
xs4 r3p r3n r4p r4n hi4 lo4 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd vss stage3
xs5 r4p r4n r5p r5n hi5 lo5 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd vss stage3
xs6 r5p r5n r6p r6n hi6 lo6 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd vss stage3
xs7 r6p r6n r7p r7n hi7 lo7 refp refn vcm t1p t1n ph1 ph1b ph1e ph1eb ph2 ph2b vbp vbpc vbnc vbn vcmi vdd vss stage3
xs8 r7p r7n r8p r8n hi8 lo8 refp refn vcm t1p t1n ph2 ph2b ph2e ph2eb ph1 ph1b vbp vbpc vbnc vbn vcmi vdd vss stage3
xflash r8p r8n f1 f2 f3 vcm t2p t2n ph1eb vdd vss flash

* STAGE-8 DUMMY LOAD
* Stage 8 sees the same input network as every other mdac3, so its loop keeps the phase margin of stages 3 to 7.
* Only the switches and capacitors are copied; an OTA here would only burn current.
xdummy r8p r8n ph1 ph1b ph1e ph1eb vcmi vdd vss stage8_load

* WIRE LOADS
cw_ph1 ph1 vss 120f $ wire 1200 um, along the pipeline
cw_ph1b ph1b vss 120f $ wire 1200 um, along the pipeline
cw_ph2 ph2 vss 120f $ wire 1200 um, along the pipeline
cw_ph2b ph2b vss 120f $ wire 1200 um, along the pipeline
cw_ph1e ph1e vss 120f $ wire 1200 um
cw_ph1eb ph1eb vss 120f $ wire 1200 um
cw_ph2e ph2e vss 120f $ wire 1200 um
cw_ph2eb ph2eb vss 120f $ wire 1200 um
cw_t1p t1p vss 80f $ wire 800 um, ladder taps to every comparator
cw_t1n t1n vss 80f $ wire 800 um, ladder taps to every comparator
cw_t2p t2p vss 80f $ wire 800 um, ladder taps to every comparator
cw_t2n t2n vss 80f $ wire 800 um, ladder taps to every comparator
cw_vcmi vcmi vss 80f $ wire 800 um
.ends bedra
