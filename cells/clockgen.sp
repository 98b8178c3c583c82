.subckt clockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss

* INPUT BUFFER
xin_n clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small input load on the 50 ohm clock line
xin_p clk_n clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xtrue_n clk_t clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrue_p clk_t clk_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* No cross-coupled pair here. One across clk_n and clk_t made a Schmitt trigger whose flip at the
* threshold stopped the transient with "timestep too small"; clk_t trails clk_n by one inverter only.

* NON-OVERLAP GATES
* Each branch waits for the other phase's own output pin, so the gap holds with any load on it.
xgate1_na gate1 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate1_nb gate1 ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate1_pa gate1 clk_n gate1_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair, 4x the nmos
xgate1_pb gate1_mid ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgate2_na gate2 clk_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate2_nb gate2 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgate2_pa gate2 clk_t gate2_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgate2_pb gate2_mid ph1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* DELAY CELLS
* Both branches use identical cells with identical loads, so the two gaps track over process
* (Ochiai, "A study of an optimal clock driver circuit, independent of element variation, for a
* high-accuracy cyclic A/D converter", section 4.2).
xdly1a_n dly1a gate1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ long channel, sets most of the gap
xdly1a_p dly1a gate1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdly1b_n dly1b dly1a vss vss sg13_lv_nmos w=0.5u l=0.8u ng=1 $ b and c set how early ph1e falls, 0.5 ns at ff
xdly1b_p dly1b dly1a vdd vdd sg13_lv_pmos w=1u l=0.8u ng=1
xdly1c_n dly1c dly1b vss vss sg13_lv_nmos w=1u l=0.6u ng=1 $ drives both phase gates
xdly1c_p dly1c dly1b vdd vdd sg13_lv_pmos w=2u l=0.6u ng=1
xdly2a_n dly2a gate2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xdly2a_p dly2a gate2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdly2b_n dly2b dly2a vss vss sg13_lv_nmos w=0.5u l=0.8u ng=1
xdly2b_p dly2b dly2a vdd vdd sg13_lv_pmos w=1u l=0.8u ng=1
xdly2c_n dly2c dly2b vss vss sg13_lv_nmos w=1u l=0.6u ng=1
xdly2c_p dly2c dly2b vdd vdd sg13_lv_pmos w=2u l=0.6u ng=1

* PHASE GATES
* Each main phase uses the same NOR as its early phase with the early input tied low, so the
* two rise together from dly1c or dly2c. The nmos on vss is kept to match the output capacitance.
xph1eg_na ph1e_g dly1a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ scaled to the early driver
xph1eg_nb ph1e_g dly1c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xph1eg_pa ph1eg_mid dly1a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xph1eg_pb ph1e_g dly1c ph1eg_mid vdd sg13_lv_pmos w=5u l=0.13u ng=2
xph1g_na ph1_g vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ scaled to the main driver
xph1g_nb ph1_g dly1c vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xph1g_pa ph1g_mid vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5
xph1g_pb ph1_g dly1c ph1g_mid vdd sg13_lv_pmos w=12u l=0.13u ng=5
xph2eg_na ph2e_g dly2a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xph2eg_nb ph2e_g dly2c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xph2eg_pa ph2eg_mid dly2a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xph2eg_pb ph2e_g dly2c ph2eg_mid vdd sg13_lv_pmos w=5u l=0.13u ng=2
xph2g_na ph2_g vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ as ph1, keeps the delay cells equally loaded
xph2g_nb ph2_g dly2c vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xph2g_pa ph2g_mid vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5
xph2g_pb ph2_g dly2c ph2g_mid vdd sg13_lv_pmos w=12u l=0.13u ng=5

* OUTPUT BUFFERS
* Each complement takes one inverter more than its phase. Cross-coupled inverters join every
* final pair and line up its edges (Ochiai, same document, section 4.1).

* PH1 PAIR
xph1pre_n ph1_d ph1_g vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xph1pre_p ph1_d ph1_g vdd vdd sg13_lv_pmos w=25u l=0.13u ng=10
xph1_n ph1 ph1_d vss vss sg13_lv_nmos w=32u l=0.13u ng=16 $ 1.12 pF in about 200 ps at ss_cold
xph1_p ph1 ph1_d vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xph1mid_n ph1_m ph1_d vss vss sg13_lv_nmos w=14u l=0.13u ng=7
xph1mid_p ph1_m ph1_d vdd vdd sg13_lv_pmos w=50u l=0.13u ng=20 $ strong pull-up trims the pair skew
xph1b_n ph1b ph1_m vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xph1b_p ph1b ph1_m vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xph1x_n ph1b ph1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 0.4 of the final driver
xph1x_p ph1b ph1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
xph1bx_n ph1 ph1b vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xph1bx_p ph1 ph1b vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12

* PH1E PAIR
xph1epre_n ph1e_d ph1e_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xph1epre_p ph1e_d ph1e_g vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xph1e_n ph1e ph1e_d vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 0.42 pF, same edge as ph1
xph1e_p ph1e ph1e_d vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
xph1emid_n ph1e_m ph1e_d vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xph1emid_p ph1e_m ph1e_d vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xph1eb_n ph1eb ph1e_m vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xph1eb_p ph1eb ph1e_m vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
xph1ex_n ph1eb ph1e vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xph1ex_p ph1eb ph1e vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5
xph1ebx_n ph1e ph1eb vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xph1ebx_p ph1e ph1eb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5

* PH2 PAIR
xph2pre_n ph2_d ph2_g vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xph2pre_p ph2_d ph2_g vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6
xph2_n ph2 ph2_d vss vss sg13_lv_nmos w=18u l=0.13u ng=9 $ 0.62 pF, same edge as ph1
xph2_p ph2 ph2_d vdd vdd sg13_lv_pmos w=45u l=0.13u ng=18
xph2mid_n ph2_m ph2_d vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xph2mid_p ph2_m ph2_d vdd vdd sg13_lv_pmos w=27.5u l=0.13u ng=11
xph2b_n ph2b ph2_m vss vss sg13_lv_nmos w=18u l=0.13u ng=9
xph2b_p ph2b ph2_m vdd vdd sg13_lv_pmos w=45u l=0.13u ng=18
xph2x_n ph2b ph2 vss vss sg13_lv_nmos w=7u l=0.13u ng=3
xph2x_p ph2b ph2 vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=7
xph2bx_n ph2 ph2b vss vss sg13_lv_nmos w=7u l=0.13u ng=3
xph2bx_p ph2 ph2b vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=7

* PH2E PAIR
xph2epre_n ph2e_d ph2e_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xph2epre_p ph2e_d ph2e_g vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xph2e_n ph2e ph2e_d vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xph2e_p ph2e ph2e_d vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
xph2emid_n ph2e_m ph2e_d vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xph2emid_p ph2e_m ph2e_d vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xph2eb_n ph2eb ph2e_m vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xph2eb_p ph2eb ph2e_m vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
xph2ex_n ph2eb ph2e vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xph2ex_p ph2eb ph2e vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5
xph2ebx_n ph2e ph2eb vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xph2ebx_p ph2e ph2eb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5

* WIRE LOADS
cw_clk clk vss 5f $ wire 50 um, pin to input buffer
cw_fb1 ph1 vss 8f $ wire 80 um, ph1 back to gate2
cw_fb2 ph2 vss 8f $ wire 80 um, ph2 back to gate1
cw_ph1_d ph1_d vss 6f $ wire 60 um, along the final fingers
cw_ph1_m ph1_m vss 6f $ wire 60 um
cw_ph1e_d ph1e_d vss 4f $ wire 40 um
cw_ph1e_m ph1e_m vss 4f $ wire 40 um
cw_ph2_d ph2_d vss 5f $ wire 50 um
cw_ph2_m ph2_m vss 5f $ wire 50 um
cw_ph2e_d ph2e_d vss 4f $ wire 40 um
cw_ph2e_m ph2e_m vss 4f $ wire 40 um
cw_dly1c dly1c vss 3f $ wire 30 um, to both phase gates
cw_dly2c dly2c vss 3f $ wire 30 um
.ends clockgen
