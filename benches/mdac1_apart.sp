* STAGE-1 OTA APART FROM ITS NETWORK
* For the testbenches that reach inside the loop: loops breaks it at the OTA outputs, and the model's noise
* deck holds the OTA alone. The leaves are their own extractions (make draw), included by those testbenches.
* The wires between the leaves keep the estimated loads that the drawn mdac1 replaces, so these two
* subcircuits hold no coupling between the leaves. Their connections must follow cells/mdac1.sp.
.subckt mdac1_ota inp inn outp outn cmfb ph_s ph_sb vbp vbpc vbnc vdd vss
xamp inp inn outp outn o1p o1n ld cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac1_amp
xcomp o1p o1n ld outp outn vss mdac1_comp

* WIRE LOADS
cw_o1p o1p vss 5f $ wire 50 um
cw_o1n o1n vss 5f $ wire 50 um
.ends mdac1_ota

.subckt mdac1_net vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss
xbootp vinp gp ph_s ph_sb vdd vss mdac1_boot
xbootn vinn gn ph_s ph_sb vdd vss mdac1_boot
xsw vinp vinn gp gn sump sumn bsp bfp bsn bfn voutp voutn refp refn vcm vcmi ph_se ph_seb ph_a ph_ab
+ sp sp_b sn sn_b sz sz_b vdd vss mdac1_switch
xcap sump sumn bsp bfp bsn bfn vss mdac1_array
xdec hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss mdac1_decode
xcmfb voutp voutn cmfb vbp vcm ph_s ph_sb ph_a ph_ab vdd vss mdac1_cmfb

* WIRE LOADS
cw_sump sump vss 20f $ wire 200 um
cw_sumn sumn vss 20f $ wire 200 um
cw_bsp bsp vss 15f $ wire 150 um
cw_bsn bsn vss 15f $ wire 150 um
cw_bfp bfp vss 15f $ wire 150 um
cw_bfn bfn vss 15f $ wire 150 um
cw_voutp voutp vss 10f $ wire 100 um
cw_voutn voutn vss 10f $ wire 100 um
cw_sp sp vss 10f $ wire 100 um, decode to DAC switches
cw_sp_b sp_b vss 10f $ wire 100 um
cw_sn sn vss 10f $ wire 100 um
cw_sn_b sn_b vss 10f $ wire 100 um
cw_sz sz vss 10f $ wire 100 um
cw_sz_b sz_b vss 10f $ wire 100 um
.ends mdac1_net
