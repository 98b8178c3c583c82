.subckt mdac1_comp o1p o1n ld outp outn vss

* FIRST-STAGE COMMON MODE
xc1p o1p ld cap_cmim w=7.3u l=7.3u
xc1n o1n ld cap_cmim w=7.3u l=7.3u

* COMPENSATION
xcc1 o1n zp cap_cmim w=21.6u l=21.6u $ 700 fF, GBW above 120 MHz at tt
xrz1 zp outp vss rppd w=1u l=5u $ puts the zero in the left half plane, near the output pole
xcc2 o1p zn cap_cmim w=21.6u l=21.6u
xrz2 zn outn vss rppd w=1u l=5u
.ends mdac1_comp
