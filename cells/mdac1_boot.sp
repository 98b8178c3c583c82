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
