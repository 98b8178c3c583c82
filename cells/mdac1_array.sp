.subckt mdac1_array sump sumn bsp bfp bsn bfn vss
xcsp1 sump bsp cap_cmim w=9.13u l=9.13u
xcsp2 sump bsp cap_cmim w=9.13u l=9.13u
xcsp3 sump bsp cap_cmim w=9.13u l=9.13u
xcsp4 sump bsp cap_cmim w=9.13u l=9.13u
xcfp1 sump bfp cap_cmim w=9.13u l=9.13u
xcfp2 sump bfp cap_cmim w=9.13u l=9.13u
xcfp3 sump bfp cap_cmim w=9.13u l=9.13u
xcfp4 sump bfp cap_cmim w=9.13u l=9.13u
xcsn1 sumn bsn cap_cmim w=9.13u l=9.13u
xcsn2 sumn bsn cap_cmim w=9.13u l=9.13u
xcsn3 sumn bsn cap_cmim w=9.13u l=9.13u
xcsn4 sumn bsn cap_cmim w=9.13u l=9.13u
xcfn1 sumn bfn cap_cmim w=9.13u l=9.13u
xcfn2 sumn bfn cap_cmim w=9.13u l=9.13u
xcfn3 sumn bfn cap_cmim w=9.13u l=9.13u
xcfn4 sumn bfn cap_cmim w=9.13u l=9.13u
.ends mdac1_array
