.subckt stage2_load vinp vinn t1p t1n ph_s ph_sb ph_se ph_seb vcmi vdd vss

* INPUT NETWORK
* The input network of mdac2 and the two stage-2 comparators on the ladder taps.
* The OTA, the flip-around and DAC switches and the decode are left out with their gate and junction
* capacitance. The bottom plates hold the last residue through stage 2's amplification instead of
* the DAC levels and the stage-2 output, so each stage-1 amplification starts from another charge.
* Settling benches keep the whole stage 2.
xin vinp vinn sump sumn bsp bfp bsn bfn ph_s ph_sb ph_se ph_seb vcmi vdd vss mdac2_input

* COMPARATORS
xhi vinp vinn t1p t1n ph_seb hi hi_b hi_ready vdd vss comparator
xlo vinp vinn t1n t1p ph_seb lo lo_b lo_ready vdd vss comparator

* WIRE LOADS
cw_hi hi vss 5f $ wire 50 um, comparator to decode
cw_lo lo vss 5f $ wire 50 um
cw_hi_ready hi_ready vss 5f $ wire 50 um
cw_lo_ready lo_ready vss 5f $ wire 50 um
.ends stage2_load
