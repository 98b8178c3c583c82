.subckt mdac1_switch vinp vinn gp gn sump sumn bsp bfp bsn bfn voutp voutn refp refn vcm vcmi ph_se ph_seb ph_a
+ ph_ab sp sp_b sn sn_b sz sz_b vdd vss

* INPUT SWITCHES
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

* FLIP-AROUND
xffpn bfp ph_a voutp vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 2.4 kohm at mid-rail at ss_cold, in series with Cf
xffpp bfp ph_ab voutp vdd sg13_lv_pmos w=40u l=0.13u ng=4
xffnn bfn ph_a voutn vss sg13_lv_nmos w=20u l=0.13u ng=2
xffnp bfn ph_ab voutn vdd sg13_lv_pmos w=40u l=0.13u ng=4

* DAC
xdpp bsp sp_b refp vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ refp at 0.85 V needs only the pmos
xdpn bsp sn refn vss sg13_lv_nmos w=8u l=0.13u ng=1 $ refn at 0.25 V needs only the nmos
xdpzn bsp sz vcm vss sg13_lv_nmos w=10u l=0.13u ng=1 $ mid-rail, 2.4 ns with Cs at ss_cold
xdpzp bsp sz_b vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2
xdnp bsn sn_b refp vdd sg13_lv_pmos w=20u l=0.13u ng=2
xdnn bsn sp refn vss sg13_lv_nmos w=8u l=0.13u ng=1
xdnzn bsn sz vcm vss sg13_lv_nmos w=10u l=0.13u ng=1
xdnzp bsn sz_b vcm vdd sg13_lv_pmos w=20u l=0.13u ng=2
.ends mdac1_switch
