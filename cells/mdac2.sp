.subckt mdac2_ota inp inn outp outn cmfb ph_s ph_sb vbp vbpc vbnc vdd vss

* FIRST STAGE
xmt tail vbp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=6 $ 30 uA, fingers as wide as the vbp diode
xmi1 ap inp tail tail sg13_lv_pmos w=20u l=0.2u ng=3 $ wide for gm/Id near 19
xmi2 an inn tail tail sg13_lv_pmos w=20u l=0.2u ng=3
xmpc1 o1n vbpc ap vdd sg13_lv_pmos w=25u l=0.2u ng=2 $ 10 um fingers, as the vbpc replica
xmpc2 o1p vbpc an vdd sg13_lv_pmos w=25u l=0.2u ng=2
xmnc1 o1n vbnc bp vss sg13_lv_nmos w=16u l=0.5u ng=2 $ long and wide, the stage gain rests on this side
xmnc2 o1p vbnc bn vss sg13_lv_nmos w=16u l=0.5u ng=2
xml1 bp ld vss vss sg13_lv_nmos w=5u l=0.5u ng=5 $ same length and finger width as the drivers, which copy it
xml2 bn ld vss vss sg13_lv_nmos w=5u l=0.5u ng=5

* FIRST-STAGE COMMON MODE
* While sampling, the first-stage outputs are shorted and tied to the load gates, so the OTA idles as a
* diode near zero differential output instead of at a rail. The capacitors hold that level through amplification.
xshn o1p ph_s o1n vss sg13_lv_nmos w=4u l=0.13u ng=1 $ carries the Miller capacitors' charge while the outputs reset
xshp o1p ph_sb o1n vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsd o1p ph_s ld vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, its charge lands on the load gates
xc1p o1p ld cap_cmim w=5.77u l=5.77u
xc1n o1n ld cap_cmim w=5.77u l=5.77u

* SECOND STAGE
xm21 outp o1n vss vss sg13_lv_nmos w=20u l=0.5u ng=20 $ four times the load, about 5 times its current at the higher drain voltage
xm22 outn o1p vss vss sg13_lv_nmos w=20u l=0.5u ng=20
xm23 outp cmfb vdd vdd sg13_lv_pmos w=56.67u l=0.3u ng=17 $ 1.5 uA/um, saturated down to 0.23 V at 1.08 V
xm24 outn cmfb vdd vdd sg13_lv_pmos w=56.67u l=0.3u ng=17

* COMPENSATION
xcc1 o1n zp cap_cmim w=15.28u l=15.28u $ 350 fF, GBW above 120 MHz at tt
xrz1 zp outp vss rppd w=1u l=10u $ puts the zero in the left half plane, near the output pole
xcc2 o1p zn cap_cmim w=15.28u l=15.28u
xrz2 zn outn vss rppd w=1u l=10u

* WIRE LOADS
cw_o1p o1p vss 5f $ wire 50 um
cw_o1n o1n vss 5f $ wire 50 um
.ends mdac2_ota

.subckt mdac2_decode hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss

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
.ends mdac2_decode

.subckt mdac2_input vinp vinn sump sumn bsp bfp bsn bfn ph_s ph_sb ph_se ph_seb vcmi vdd vss

* INPUT SWITCHES
* Sized for settling only. The input is a settled residue, so the mid-rail resistance at ss_cold costs no distortion.
xispn vinp ph_s bsp vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 2.4 kohm at mid-rail at ss_cold
xispp vinp ph_sb bsp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xifpn vinp ph_s bfp vss sg13_lv_nmos w=20u l=0.13u ng=2
xifpp vinp ph_sb bfp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xisnn vinn ph_s bsn vss sg13_lv_nmos w=20u l=0.13u ng=2
xisnp vinn ph_sb bsn vdd sg13_lv_pmos w=40u l=0.13u ng=4
xifnn vinn ph_s bfn vss sg13_lv_nmos w=20u l=0.13u ng=2
xifnp vinn ph_sb bfn vdd sg13_lv_pmos w=40u l=0.13u ng=4

* TOP PLATES
xtpn sump ph_se vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 $ vcmi moves from 0.38 V to 0.71 V over the corners, so both halves are needed
xtpp sump ph_seb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtnn sumn ph_se vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
xtnp sumn ph_seb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1

* CAPACITORS
* Cs and Cf are separate 125 fF units, so every unit takes its own mismatch draw.
xcsp1 sump bsp cap_cmim w=9.13u l=9.13u
xcsp2 sump bsp cap_cmim w=9.13u l=9.13u
xcfp1 sump bfp cap_cmim w=9.13u l=9.13u
xcfp2 sump bfp cap_cmim w=9.13u l=9.13u
xcsn1 sumn bsn cap_cmim w=9.13u l=9.13u
xcsn2 sumn bsn cap_cmim w=9.13u l=9.13u
xcfn1 sumn bfn cap_cmim w=9.13u l=9.13u
xcfn2 sumn bfn cap_cmim w=9.13u l=9.13u

* WIRE LOADS
cw_sump sump vss 12f $ wire 120 um
cw_sumn sumn vss 12f $ wire 120 um
cw_bsp bsp vss 9f $ wire 90 um
cw_bsn bsn vss 9f $ wire 90 um
cw_bfp bfp vss 9f $ wire 90 um
cw_bfn bfn vss 9f $ wire 90 um
.ends mdac2_input

.subckt mdac2_net vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss

* INPUT NETWORK
xin vinp vinn sump sumn bsp bfp bsn bfn ph_s ph_sb ph_se ph_seb vcmi vdd vss mdac2_input

* FLIP-AROUND
xffpn bfp ph_a voutp vss sg13_lv_nmos w=10u l=0.13u ng=1 $ about 4.8 kohm at mid-rail at ss_cold, in series with Cf
xffpp bfp ph_ab voutp vdd sg13_lv_pmos w=20u l=0.13u ng=2
xffnn bfn ph_a voutn vss sg13_lv_nmos w=10u l=0.13u ng=1
xffnp bfn ph_ab voutn vdd sg13_lv_pmos w=20u l=0.13u ng=2

* DAC
xdec hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss mdac2_decode
xdpp bsp sp_b refp vdd sg13_lv_pmos w=10u l=0.13u ng=1 $ refp at 0.85 V needs only the pmos
xdpn bsp sn refn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ refn at 0.25 V needs only the nmos
xdpzn bsp sz vcm vss sg13_lv_nmos w=5u l=0.13u ng=1 $ mid-rail, 2.4 ns with Cs at ss_cold
xdpzp bsp sz_b vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1
xdnp bsn sn_b refp vdd sg13_lv_pmos w=10u l=0.13u ng=1
xdnn bsn sp refn vss sg13_lv_nmos w=4u l=0.13u ng=1
xdnzn bsn sz vcm vss sg13_lv_nmos w=5u l=0.13u ng=1
xdnzp bsn sz_b vcm vdd sg13_lv_pmos w=10u l=0.13u ng=1

* OUTPUT COMMON MODE
* The refresh capacitors meet the outputs only while sampling, when the OTA drives no load.
xcs2p voutp cmfb cap_cmim w=5.77u l=5.77u
xcs2n voutn cmfb cap_cmim w=5.77u l=5.77u
xcr2p r2pt r2pb cap_cmim w=11.55u l=11.55u
xcr2n r2nt r2nb cap_cmim w=11.55u l=11.55u
* vbp and cmfb sit near 0.55 V at ss_cold, so these pmos switches keep their wells on their own sources.
xs2pan r2pt ph_a vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 $ mid-rail, sized to refresh within 10 ns at ss_cold
xs2pap r2pt ph_ab vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2pbn r2pt ph_s voutp vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2pbp r2pt ph_sb voutp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2pc r2pb ph_ab vbp vbp sg13_lv_pmos w=2u l=0.13u ng=1
xs2pd r2pb ph_sb cmfb cmfb sg13_lv_pmos w=1u l=0.13u ng=1 $ small, its charge lands on the high-impedance cmfb node
xs2nan r2nt ph_a vcm vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2nap r2nt ph_ab vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2nbn r2nt ph_s voutn vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2nbp r2nt ph_sb voutn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2nc r2nb ph_ab vbp vbp sg13_lv_pmos w=2u l=0.13u ng=1
xs2nd r2nb ph_sb cmfb cmfb sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT RESET
* While sampling, the outputs are shorted so that each amplification starts from zero instead of the last
* residue. The gate is near 8 kohm at mid-rail at ss_cold. With about 0.7 pF a side and the Miller
* capacitors through the first-stage short, the residue decays with a time constant near 5 ns there.
xrsn voutp ph_s voutn vss sg13_lv_nmos w=6u l=0.13u ng=2
xrsp voutn ph_sb voutp vdd sg13_lv_pmos w=12u l=0.13u ng=2

* WIRE LOADS
cw_voutp voutp vss 8f $ wire 80 um
cw_voutn voutn vss 8f $ wire 80 um
.ends mdac2_net

.subckt mdac2 vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vbpc vbnc vbn vcmi vdd vss
* vbn is not used here. The drivers copy the first-stage loads instead of the vbn diode.
xota sumn sump voutp voutn cmfb ph_s ph_sb vbp vbpc vbnc vdd vss mdac2_ota
xnet vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
+ vbp vcmi sump sumn cmfb vdd vss mdac2_net
.ends mdac2
