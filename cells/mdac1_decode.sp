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
