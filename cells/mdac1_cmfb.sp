.subckt mdac1_cmfb voutp voutn cmfb vbp vcm ph_s ph_sb ph_a ph_ab vdd vss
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
.ends mdac1_cmfb
