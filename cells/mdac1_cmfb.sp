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

* OUTPUT RESET
* While sampling, the outputs are shorted so that each amplification starts from zero instead of the last
* residue. The gate is near 5 kohm at mid-rail at ss_cold. With about 1.4 pF a side and the Miller capacitors
* through the first-stage short, the residue decays with a time constant near 8 ns there, six of them in the
* phase. The nmos and pmos put their outer stripes on opposite outputs, so the junctions load both alike.
xrsn voutp ph_s voutn vss sg13_lv_nmos w=10u l=0.13u ng=2
xrsp voutn ph_sb voutp vdd sg13_lv_pmos w=20u l=0.13u ng=2
.ends mdac1_cmfb
