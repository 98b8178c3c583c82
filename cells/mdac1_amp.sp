.subckt mdac1_amp inp inn outp outn o1p o1n ld cmfb ph_s ph_sb vbp vbpc vbnc vdd vss

* FIRST STAGE
xmt tail vbp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=12 $ 60 uA, fingers as wide as the vbp diode
xmi1 ap inp tail tail sg13_lv_pmos w=40u l=0.2u ng=6 $ wide for gm/Id near 19 at about 85 fF of input load
xmi2 an inn tail tail sg13_lv_pmos w=40u l=0.2u ng=6
xmpc1 o1n vbpc ap vdd sg13_lv_pmos w=50u l=0.2u ng=5 $ 10 um fingers, as the vbpc replica
xmpc2 o1p vbpc an vdd sg13_lv_pmos w=50u l=0.2u ng=5
xmnc1 o1n vbnc bp vss sg13_lv_nmos w=32u l=0.5u ng=4 $ long and wide, the stage gain rests on this side
xmnc2 o1p vbnc bn vss sg13_lv_nmos w=32u l=0.5u ng=4
xml1 bp ld vss vss sg13_lv_nmos w=10u l=0.5u ng=10 $ same length and finger width as the drivers, which copy it
xml2 bn ld vss vss sg13_lv_nmos w=10u l=0.5u ng=10

* FIRST-STAGE COMMON MODE
* While sampling, the first-stage outputs are shorted and tied to the load gates, so the OTA idles as a
* diode near zero differential output instead of at a rail. The capacitors hold that level through amplification.
* The short carries the Miller capacitors' charge while the outputs are reset, about 0.2 pC at a full-scale
* residue. At about 2 kohm it keeps the Miller multiplication of that charge near 2.5. o1 sits near 0.4 V, so
* the nmos carries most of it at the slow corners.
xshn o1p ph_s o1n vss sg13_lv_nmos w=4u l=0.13u ng=1
xshp o1p ph_sb o1n vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsd o1p ph_s ld vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, its charge lands on the load gates

* SECOND STAGE
xm21 outp o1n vss vss sg13_lv_nmos w=40u l=0.5u ng=40 $ four times the load, about 5 times its current at the higher drain voltage
xm22 outn o1p vss vss sg13_lv_nmos w=40u l=0.5u ng=40
xm23 outp cmfb vdd vdd sg13_lv_pmos w=113.33u l=0.3u ng=34 $ 1.5 uA/um, saturated down to 0.23 V at 1.08 V
xm24 outn cmfb vdd vdd sg13_lv_pmos w=113.33u l=0.3u ng=34
.ends mdac1_amp
