.subckt mdac1_ota inp inn outp outn cmfb ph_s vbp vbpc vbnc vdd vss
* The transistors are a drawn leaf. The wires from them to the capacitors below are not drawn yet, so they
* keep their estimates.
xamp inp inn outp outn o1p o1n ld cmfb ph_s vbp vbpc vbnc vdd vss mdac1_amp

* FIRST-STAGE COMMON MODE
xc1p o1p ld cap_cmim w=7.3u l=7.3u
xc1n o1n ld cap_cmim w=7.3u l=7.3u

* COMPENSATION
xcc1 o1n zp cap_cmim w=21.6u l=21.6u $ 700 fF, GBW above 120 MHz at tt
xrz1 zp outp vss rppd w=1u l=5u $ puts the zero in the left half plane, near the output pole
xcc2 o1p zn cap_cmim w=21.6u l=21.6u
xrz2 zn outn vss rppd w=1u l=5u

* WIRE LOADS
cw_o1p o1p vss 5f $ wire 50 um
cw_o1n o1n vss 5f $ wire 50 um
.ends mdac1_ota

.subckt mdac1_boot vin gate ph_s ph_sb vdd vss
xcb top bot cap_cmim w=23.1u l=23.1u $ 0.8 pF against about 0.13 pF on the gate node
xm1 bot ph_sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 top gate vdd top sg13_lv_pmos w=4u l=0.13u ng=1
xm3 gate x top top sg13_lv_pmos w=4u l=0.13u ng=1
xm4 bot gate vin vss sg13_lv_nmos w=4u l=0.13u ng=1
xm5 knee ph_sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm6 gate vdd knee vss sg13_lv_nmos w=2u l=0.13u ng=1 $ keeps the boosted gate off the drain of xm5
xm7 x ph_s bot vss sg13_lv_nmos w=1u l=0.13u ng=1
xm8 x ph_s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends mdac1_boot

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
xisp vinp gp bsp vss sg13_lv_nmos w=30u l=0.13u ng=3 $ at most 45 ohm over 0.25 to 0.85 V at every corner
xifp vinp gp bfp vss sg13_lv_nmos w=30u l=0.13u ng=3
xisn vinn gn bsn vss sg13_lv_nmos w=30u l=0.13u ng=3
xifn vinn gn bfn vss sg13_lv_nmos w=30u l=0.13u ng=3

* TOP PLATES
* The tracking current of Cs and Cf flows through these gates, and the drop on them is sampled. At 4 um they
* gave -58.5 dBc at sf, 1.08 V and -20 C.
xtpn sump ph_se vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 $ vcmi moves from 0.38 V to 0.71 V over the corners, so both halves are needed
xtpp sump ph_seb vcmi vdd sg13_lv_pmos w=8u l=0.13u ng=1
xtnn sumn ph_se vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1
xtnp sumn ph_seb vcmi vdd sg13_lv_pmos w=8u l=0.13u ng=1

* CAPACITORS
* Cs and Cf are separate 125 fF units, so every unit takes its own mismatch draw.
xcap sump sumn bsp bfp bsn bfn vss mdac1_array

* FLIP-AROUND
xffpn bfp ph_a voutp vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 2.4 kohm at mid-rail at ss_cold, in series with Cf
xffpp bfp ph_ab voutp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xffnn bfn ph_a voutn vss sg13_lv_nmos w=20u l=0.13u ng=2
xffnp bfn ph_ab voutn vdd sg13_lv_pmos w=40u l=0.13u ng=4

* DAC
xdec hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss mdac1_decode
xdpp bsp sp_b refp vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ refp at 0.85 V needs only the pmos
xdpn bsp sn refn vss sg13_lv_nmos w=8u l=0.13u ng=1 $ refn at 0.25 V needs only the nmos
xdpzn bsp sz vcm vss sg13_lv_nmos w=10u l=0.13u ng=1 $ mid-rail, 2.4 ns with Cs at ss_cold
xdpzp bsp sz_b vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2
xdnp bsn sn_b refp vdd sg13_lv_pmos w=20u l=0.13u ng=2
xdnn bsn sp refn vss sg13_lv_nmos w=8u l=0.13u ng=1
xdnzn bsn sz vcm vss sg13_lv_nmos w=10u l=0.13u ng=1
xdnzp bsn sz_b vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2

* OUTPUT COMMON MODE
* The refresh capacitors meet the outputs only while sampling, when the OTA drives no load.
xcs2p voutp cmfb cap_cmim w=8.16u l=8.16u
xcs2n voutn cmfb cap_cmim w=8.16u l=8.16u
xcr2p r2pt r2pb cap_cmim w=16.33u l=16.33u
xcr2n r2nt r2nb cap_cmim w=16.33u l=16.33u
* vbp and cmfb sit near 0.55 V at ss_cold, so these pmos switches keep their wells on their own sources.
xs2pan r2pt ph_a vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 $ mid-rail, sized to refresh within 10 ns at ss_cold
xs2pap r2pt ph_ab vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2pbn r2pt ph_s voutp vss sg13_lv_nmos w=4u l=0.13u ng=1
xs2pbp r2pt ph_sb voutp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2pc r2pb ph_ab vbp vbp sg13_lv_pmos w=4u l=0.13u ng=1
xs2pd r2pb ph_sb cmfb cmfb sg13_lv_pmos w=1u l=0.13u ng=1 $ small, its charge lands on the high-impedance cmfb node
xs2nan r2nt ph_a vcm vss sg13_lv_nmos w=4u l=0.13u ng=1
xs2nap r2nt ph_ab vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2nbn r2nt ph_s voutn vss sg13_lv_nmos w=4u l=0.13u ng=1
xs2nbp r2nt ph_sb voutn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xs2nc r2nb ph_ab vbp vbp sg13_lv_pmos w=4u l=0.13u ng=1
xs2nd r2nb ph_sb cmfb cmfb sg13_lv_pmos w=1u l=0.13u ng=1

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
