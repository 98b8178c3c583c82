.subckt stage8_load vinp vinn ph_s ph_sb ph_se ph_seb vcmi vdd vss

* INPUT SWITCHES
* The input network of mdac3, device for device, so stage 8 drives the load that every other mdac3 drives.
xispn vinp ph_s bsp vss sg13_lv_nmos w=10u l=0.13u ng=1
xispp vinp ph_sb bsp vdd sg13_lv_pmos w=20u l=0.13u ng=2
xifpn vinp ph_s bfp vss sg13_lv_nmos w=10u l=0.13u ng=1
xifpp vinp ph_sb bfp vdd sg13_lv_pmos w=20u l=0.13u ng=2
xisnn vinn ph_s bsn vss sg13_lv_nmos w=10u l=0.13u ng=1
xisnp vinn ph_sb bsn vdd sg13_lv_pmos w=20u l=0.13u ng=2
xifnn vinn ph_s bfn vss sg13_lv_nmos w=10u l=0.13u ng=1
xifnp vinn ph_sb bfn vdd sg13_lv_pmos w=20u l=0.13u ng=2

* TOP PLATES
xtpn sump ph_se vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xtpp sump ph_seb vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtnn sumn ph_se vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xtnp sumn ph_seb vcmi vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CAPACITORS
xcsp1 sump bsp cap_cmim w=9.13u l=9.13u
xcfp1 sump bfp cap_cmim w=9.13u l=9.13u
xcsn1 sumn bsn cap_cmim w=9.13u l=9.13u
xcfn1 sumn bfn cap_cmim w=9.13u l=9.13u

* WIRE LOADS
cw_sump sump vss 8f $ wire 80 um
cw_sumn sumn vss 8f $ wire 80 um
cw_bsp bsp vss 6f $ wire 60 um
cw_bsn bsn vss 6f $ wire 60 um
cw_bfp bfp vss 6f $ wire 60 um
cw_bfn bfn vss 6f $ wire 60 um
.ends stage8_load
