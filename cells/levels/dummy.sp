.subckt stage8_load vinp vinn ph_s ph_sb ph_se ph_seb vcmi vdd vss
* The input network of mdac3, so stage 8 drives the load that every other mdac3 drives.
xin vinp vinn sump sumn bsp bfp bsn bfn ph_s ph_sb ph_se ph_seb vcmi vdd vss mdac3_input
.ends stage8_load
