.subckt mdac1_ota inp inn outp outn cmfb ph_s vbp vbpc vbnc vdd vss
* The transistors and the passive parts are drawn leaves. The wires between them are not drawn yet, so
* they keep their estimates.
xamp inp inn outp outn o1p o1n ld cmfb ph_s vbp vbpc vbnc vdd vss mdac1_amp
xcomp o1p o1n ld outp outn vss mdac1_comp

* WIRE LOADS
cw_o1p o1p vss 5f $ wire 50 um
cw_o1n o1n vss 5f $ wire 50 um
.ends mdac1_ota

.subckt mdac1_decode hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss

* ENABLE
xe1 en_b ph_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe2 en_b hi_ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe3 en_b lo_ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe4 en_b ph_a e1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xe5 e1 hi_ready e2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xe6 e2 lo_ready vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xe7 en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe8 en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CODE
xa1 a_b hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2 a_b lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3 a_b hi a1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa4 a1 lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1 o1 hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2 o lo o1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo3 o hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo4 o lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo5 o_b o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xo6 o_b o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PLUS ONE
* hi and lo settle while the enable is low, so at most one of the three selects is ever high.
xp1 p1 en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 sp a_b p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3 sp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp4 sp a_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp5 sp_b sp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp6 sp_b sp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* MINUS ONE
xn1 n1 en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 sn o_b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn3 sn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn4 sn o_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn5 sn_b sn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn6 sn_b sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ZERO
xz1 sz_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xz2 sz_b a_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xz3 sz_b o_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xz4 sz_b en z1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xz5 z1 a_b z2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xz6 z2 o_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xz7 sz sz_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xz8 sz sz_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends mdac1_decode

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

* DAC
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
.ends mdac1_net

.subckt mdac1 vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss
* vbn is not used here. The drivers copy the first-stage loads instead of the vbn diode.
xota sumn sump voutp voutn cmfb ph_s vbp vbpc vbnc vdd vss mdac1_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac1_net
.ends mdac1
