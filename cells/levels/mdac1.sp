.subckt mdac1_ota inp inn outp outn cmfb ph_s ph_sb vbp vbpc vbnc vdd vss
* The transistors and the passive parts are drawn leaves. The wires between them are not drawn yet, so
* they keep their estimates.
xamp inp inn outp outn o1p o1n ld cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac1_amp
xcomp o1p o1n ld outp outn vss mdac1_comp

* WIRE LOADS
cw_o1p o1p vss 5f $ wire 50 um
cw_o1n o1n vss 5f $ wire 50 um
.ends mdac1_ota

.subckt mdac1_net vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss

* INPUT SWITCHES
* Bootstrapped NMOS switches. A gate at vin + vdd keeps the on-resistance flat at mid-rail, where a
* transmission gate driven from 1.08 V has both halves nearly off at ss_cold.
xbootp vinp gp ph_s ph_sb vdd vss mdac1_boot
xbootn vinn gn ph_s ph_sb vdd vss mdac1_boot
* SIGNAL SWITCHES
* The input, top-plate, flip-around and DAC switches are a drawn leaf.
xsw vinp vinn gp gn sump sumn bsp bfp bsn bfn voutp voutn refp refn vcm vcmi ph_se ph_seb ph_a ph_ab
+ sp sp_b sn sn_b sz sz_b vdd vss mdac1_switch

* CAPACITORS
* Cs and Cf are separate 125 fF units, so every unit takes its own mismatch draw.
xcap sump sumn bsp bfp bsn bfn vss mdac1_array

* DAC DECODE
* The decode is a drawn leaf.
xdec hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss mdac1_decode

* OUTPUT COMMON MODE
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

.subckt mdac1 vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss
* vbn is not used here. The drivers copy the first-stage loads instead of the vbn diode.
xota sumn sump voutp voutn cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac1_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac1_net
.ends mdac1
