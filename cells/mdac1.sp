.subckt mdac1 vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss
* vbn is not used here. The drivers copy the first-stage loads instead of the vbn diode.

* OTA
xamp sumn sump voutp voutn o1p o1n ld cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac1_amp
xcomp o1p o1n ld voutp voutn vss mdac1_comp

* INPUT SWITCHES
* Bootstrapped NMOS switches. A gate at vin + vdd keeps the on-resistance flat at mid-rail, where a
* transmission gate driven from 1.08 V has both halves nearly off at ss_cold.
xbootp vinp gp ph_s ph_sb vdd vss mdac1_boot
xbootn vinn gn ph_s ph_sb vdd vss mdac1_boot

* SIGNAL SWITCHES
xsw vinp vinn gp gn sump sumn bsp bfp bsn bfn voutp voutn refp refn vcm vcmi ph_se ph_seb ph_a ph_ab
+ sp sp_b sn sn_b sz sz_b vdd vss mdac1_switch

* CAPACITORS
xcap sump sumn bsp bfp bsn bfn vss mdac1_array

* DAC DECODE
xdec hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss mdac1_decode

* OUTPUT COMMON MODE
xcmfb voutp voutn cmfb vbp vcm ph_s ph_sb ph_a ph_ab vdd vss mdac1_cmfb
.ends mdac1
