.subckt bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* REFERENCE AND SINKS
xmref ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=4
xmsp vbp ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmsc vbpc ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmsi vcmi ibias vss vss sg13_lv_nmos w=2u l=1u ng=1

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
xmci rci vcmi vcmi rci sg13_lv_pmos w=6.7u l=0.2u ng=1 $ input-pair replica, 0.2 V left for the tail

* DECOUPLING
xcbp vbp vdd cap_cmim w=20u l=20u
xcbpc vbpc vdd cap_cmim w=20u l=20u
xcbnc vbnc vss cap_cmim w=20u l=20u
xcbn vbn vss cap_cmim w=20u l=20u
xcci vcmi vss cap_cmim w=30u l=30u
.ends bias
