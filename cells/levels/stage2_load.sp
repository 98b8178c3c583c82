.subckt stage2_load vinp vinn t1p t1n ph_s ph_sb ph_se ph_seb vcmi vdd vss

* INPUT SWITCHES
* The input network of mdac2, device for device, and the two stage-2 comparators on the ladder taps.
* The OTA, the flip-around and DAC switches and the decode are left out with their gate and junction
* capacitance. The bottom plates hold the last residue through stage 2's amplification instead of
* the DAC levels and the stage-2 output, so each stage-1 amplification starts from another charge.
* Settling benches keep the whole stage 2.
xispn vinp ph_s bsp vss sg13_lv_nmos w=20u l=0.13u ng=2
xispp vinp ph_sb bsp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xifpn vinp ph_s bfp vss sg13_lv_nmos w=20u l=0.13u ng=2
xifpp vinp ph_sb bfp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xisnn vinn ph_s bsn vss sg13_lv_nmos w=20u l=0.13u ng=2
xisnp vinn ph_sb bsn vdd sg13_lv_pmos w=40u l=0.13u ng=4
xifnn vinn ph_s bfn vss sg13_lv_nmos w=20u l=0.13u ng=2
xifnp vinn ph_sb bfn vdd sg13_lv_pmos w=40u l=0.13u ng=4

* TOP PLATES
xtpn sump ph_se vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
xtpp sump ph_seb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtnn sumn ph_se vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
xtnp sumn ph_seb vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1

* CAPACITORS
xcsp1 sump bsp cap_cmim w=9.13u l=9.13u
xcsp2 sump bsp cap_cmim w=9.13u l=9.13u
xcfp1 sump bfp cap_cmim w=9.13u l=9.13u
xcfp2 sump bfp cap_cmim w=9.13u l=9.13u
xcsn1 sumn bsn cap_cmim w=9.13u l=9.13u
xcsn2 sumn bsn cap_cmim w=9.13u l=9.13u
xcfn1 sumn bfn cap_cmim w=9.13u l=9.13u
xcfn2 sumn bfn cap_cmim w=9.13u l=9.13u

* COMPARATORS
xhi vinp vinn t1p t1n ph_seb hi hi_b hi_ready vdd vss comparator
xlo vinp vinn t1n t1p ph_seb lo lo_b lo_ready vdd vss comparator

* WIRE LOADS
cw_sump sump vss 12f $ wire 120 um
cw_sumn sumn vss 12f $ wire 120 um
cw_bsp bsp vss 9f $ wire 90 um
cw_bsn bsn vss 9f $ wire 90 um
cw_bfp bfp vss 9f $ wire 90 um
cw_bfn bfn vss 9f $ wire 90 um
cw_hi hi vss 5f $ wire 50 um, comparator to decode
cw_lo lo vss 5f $ wire 50 um
cw_hi_ready hi_ready vss 5f $ wire 50 um
cw_lo_ready lo_ready vss 5f $ wire 50 um
.ends stage2_load
