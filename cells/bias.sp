.subckt bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* REFERENCE AND SINKS
xmref ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=4
xmsp vbp ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmsc vbpc ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmsi cmref ibias vss vss sg13_lv_nmos w=2u l=1u ng=1

* PMOS SOURCE GATE
xmbp vbp vbp vdd vdd sg13_lv_pmos w=3.3u l=0.3u ng=1 $ 1.5 uA/um, the density of the OTA tail and output sources

* NMOS SOURCE GATE
xmsn vbn vbp vdd vdd sg13_lv_pmos w=3.3u l=0.3u ng=1
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=0.3u ng=1 $ 5 uA/um, the density of the output drivers

* NMOS CASCODE GATE
xmsnc vbnc vbp vdd vdd sg13_lv_pmos w=3.3u l=0.3u ng=1
xmnc vbnc vbnc rnc vss sg13_lv_nmos w=5.3u l=0.5u ng=1 $ cascode replica standing on 0.2 V
xrnc rnc vss vss rppd w=0.5u l=67u

* PMOS CASCODE GATE
xrpc vdd rpc vss rppd w=0.5u l=160u
xmpc rpc vbpc vbpc vdd sg13_lv_pmos w=10u l=0.2u ng=1 $ cascode replica hanging 0.38 V under vdd

* INPUT COMMON MODE
xrci vdd rci vss rppd w=0.5u l=75u
xmci rci cmref cmref rci sg13_lv_pmos w=6.7u l=0.2u ng=1 $ input-pair replica, 0.2 V left for the tail

* INPUT COMMON-MODE BUFFER
* The replica sits behind about 50 kohm, and the top plates of every stage take their charge from vcmi, so a
* unity-gain follower drives it. Its input pair copies the replica four times over, so it has the same 0.2 V
* for its tail at every corner. About 2.6 kohm (1/gm) at the output settles a 5 pF load in about 13 ns.
* vcmi sits up to 15 mV under the replica (at ff, 1 mV over it at ss_cold), from the mirror's unequal drain
* voltages, which only gives the OTA tails that much more room.
xmbt btail vbp vdd vdd sg13_lv_pmos w=26.64u l=0.3u ng=8 $ 40 uA, fingers as wide as the vbp diode
xmba mirror cmref btail btail sg13_lv_pmos w=26.8u l=0.2u ng=4
xmbb vcmi vcmi btail btail sg13_lv_pmos w=26.8u l=0.2u ng=4
xmbla mirror mirror vss vss sg13_lv_nmos w=8u l=1u ng=2 $ long, for a small offset
xmblb vcmi mirror vss vss sg13_lv_nmos w=8u l=1u ng=2

* DECOUPLING
xcbp vbp vdd cap_cmim w=20u l=20u
xcbpc vbpc vdd cap_cmim w=20u l=20u
xcbnc vbnc vss cap_cmim w=20u l=20u
xcbn vbn vss cap_cmim w=20u l=20u
xccr cmref vss cap_cmim w=15u l=15u
xcci vcmi vss cap_cmim w=30u l=30u
.ends bias
