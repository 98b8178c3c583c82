.subckt comparator inp inn thp thn latch q qb ready vdd vss

* INPUT PAIRS
* The signal pair and the threshold pair have separate tails. With one shared tail the pair at
* the higher common mode takes more of the current, and the trip shift for an input common mode
* 20 mV off the taps was 40% larger at ss_cold and 60% larger at ff.
xtail_in tail_in latch vss vss sg13_lv_nmos w=3u l=0.15u ng=1 $ each tail adds 1.3 mV of offset sigma
xtail_th tail_th latch vss vss sg13_lv_nmos w=3u l=0.15u ng=1
xin_p drain_left inp tail_in vss sg13_lv_nmos w=5u l=0.6u ng=2 $ 3 um2, the four give 4.7 mV of offset sigma
xin_n drain_right inn tail_in vss sg13_lv_nmos w=5u l=0.6u ng=2
xth_n drain_left thn tail_th vss sg13_lv_nmos w=5u l=0.6u ng=2
xth_p drain_right thp tail_th vss sg13_lv_nmos w=5u l=0.6u ng=2

* REGENERATION
xlatch_nl raw_left raw_right drain_left vss sg13_lv_nmos w=2.5u l=0.45u ng=1 $ long, its offset reaches the input at 0.7x
xlatch_nr raw_right raw_left drain_right vss sg13_lv_nmos w=2.5u l=0.45u ng=1
xlatch_pl raw_left raw_right vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 $ reaches the input at 0.3x
xlatch_pr raw_right raw_left vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* RESET
xreset_l raw_left latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_r raw_right latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_dl drain_left latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xreset_dr drain_right latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR LATCH
xq_pr q raw_left vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, the stored state moves the trip point by under 1 mV
xq_pf q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xq_nf q qb q_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xq_nr q_stack raw_left vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ at the rail, its drain sits low in either state
xqb_pr qb raw_right vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xqb_pf qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xqb_nf qb q qb_stack vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xqb_nr qb_stack raw_right vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* READY
* Each pass pmos takes its source from the other raw output, so it conducts only once the two
* differ by a threshold. A NAND of the raw outputs rose while both sat at the metastable level.
xdiffer_pl differ raw_left raw_right vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdiffer_pr differ raw_right raw_left vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdiffer_nl differ raw_left differ_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdiffer_nr differ_stack raw_right vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* The first inverter is slow on purpose, so ready rises after q crosses mid-supply at every corner
* and for either direction of change. Driving the extracted stage-1 decode, the margin was 71 ps at
* ff and at least 101 ps at the other corners, in a deck with the MOS corner models alone.
xdelay_p differb differ vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xdelay_n differb differ vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak pull-down sets the delay
xready_p ready differb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xready_n ready differb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* WIRE LOADS
cw_raw_left raw_left vss 2f $ wire 20 um, latch to SR latch and ready gate
cw_raw_right raw_right vss 2f $ wire 20 um
.ends comparator
