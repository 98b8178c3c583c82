clockgen bench: two-phase clock generator into the stage loads

.include ../cells/clockgen.sp

* SUPPLY
vsupply vdd 0 pwl(0 0 100n {vdd})

* CLOCK SOURCE
* Held low through the supply ramp, then three cycles at 55% duty and three at 45%, through 50 ohm
* with 100 ps edges
vclk clk_source 0 pwl(
+ 0n 0 100n 0 100.1n {vdd} 155n {vdd} 155.1n 0
+ 200n 0 200.1n {vdd} 255n {vdd} 255.1n 0
+ 300n 0 300.1n {vdd} 355n {vdd} 355.1n 0
+ 400n 0 400.1n {vdd} 445n {vdd} 445.1n 0
+ 500n 0 500.1n {vdd} 545n {vdd} 545.1n 0
+ 600n 0 600.1n {vdd} 645n {vdd} 645.1n 0)
rclk clk_source clk 50

xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen

* STAGE LOADS
* Each phase carries the gates that it drives in the converter and the wires inside the cells, as counted
* by benches/clock_loads.py from cells/levels/top.sp down, with the drawn stage-1 MDAC read from its
* extraction, level wiring included. The generator's own devices and wires are left out. Gate charge from
* 0 to 1.2 V with source and drain at 0.55 V, from a tran of one 10/0.13 um device at tt: 1.34 fF/um
* for nmos and 1.07 fF/um for pmos (4% less at ss, 4% more at ff). The comparator tails (l=0.15 um)
* count as 15/13 of their width.
cph1 ph1 0 651f $ nmos 287 um in 59 devices, pmos 6 um in 6, wires 260 fF
cph1b ph1b 0 863f $ pmos 534 um in 65 devices, nmos 8 um in 4, wires 281 fF
cph1e ph1e 0 48f $ nmos 24 um in 10 top-plate switches, wires 16 fF
cph1eb ph1eb 0 164f $ 11 comparators (nmos tails 66 um, pmos resets 22 um), top-plate pmos 24 um, wires 13 fF
cph2 ph2 0 668f $ nmos 341 um in 58 devices, pmos 4 um in 4, wires 206 fF
cph2b ph2b 0 874f $ pmos 650 um in 70 devices, wires 178 fF
cph2e ph2e 0 13f $ nmos 10 um in 8 top-plate switches
cph2eb ph2eb 0 102f $ 8 comparators (nmos tails 48 um, pmos resets 16 um), top-plate pmos 10 um

* WIRE LOADS
cw_ph1 ph1 0 120f $ wire 1200 um
cw_ph1b ph1b 0 120f $ wire 1200 um
cw_ph2 ph2 0 120f $ wire 1200 um
cw_ph2b ph2b 0 120f $ wire 1200 um
cw_ph1e ph1e 0 120f $ wire 1200 um
cw_ph1eb ph1eb 0 120f $ wire 1200 um
cw_ph2e ph2e 0 120f $ wire 1200 um
cw_ph2eb ph2eb 0 120f $ wire 1200 um

* Steps up to 1 ns between edges move no figure by more than 2 ps from a run held to 20 ps.
.tran 20p 700n 0 1n
.save v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(vsupply)

* Every time is taken at mid-supply except the 10 to 90% edges.

* NON-OVERLAP
.meas tran gap_ph1_ph2_55 trig v(ph1) val={vdd/2} fall=1 td=300n targ v(ph2) val={vdd/2} rise=1 td=300n
.meas tran gap_ph1_ph2e_55 trig v(ph1) val={vdd/2} fall=1 td=300n targ v(ph2e) val={vdd/2} rise=1 td=300n
.meas tran gap_ph1e_ph2_55 trig v(ph1e) val={vdd/2} fall=1 td=300n targ v(ph2) val={vdd/2} rise=1 td=300n
.meas tran gap_ph1e_ph2e_55 trig v(ph1e) val={vdd/2} fall=1 td=300n targ v(ph2e) val={vdd/2} rise=1 td=300n
.meas tran gap_ph2_ph1_55 trig v(ph2) val={vdd/2} fall=1 td=300n targ v(ph1) val={vdd/2} rise=1 td=300n
.meas tran gap_ph2_ph1e_55 trig v(ph2) val={vdd/2} fall=1 td=300n targ v(ph1e) val={vdd/2} rise=1 td=300n
.meas tran gap_ph2e_ph1_55 trig v(ph2e) val={vdd/2} fall=1 td=300n targ v(ph1) val={vdd/2} rise=1 td=300n
.meas tran gap_ph2e_ph1e_55 trig v(ph2e) val={vdd/2} fall=1 td=300n targ v(ph1e) val={vdd/2} rise=1 td=300n
.meas tran gap_ph1_ph2_45 trig v(ph1) val={vdd/2} fall=1 td=600n targ v(ph2) val={vdd/2} rise=1 td=600n
.meas tran gap_ph1_ph2e_45 trig v(ph1) val={vdd/2} fall=1 td=600n targ v(ph2e) val={vdd/2} rise=1 td=600n
.meas tran gap_ph1e_ph2_45 trig v(ph1e) val={vdd/2} fall=1 td=600n targ v(ph2) val={vdd/2} rise=1 td=600n
.meas tran gap_ph1e_ph2e_45 trig v(ph1e) val={vdd/2} fall=1 td=600n targ v(ph2e) val={vdd/2} rise=1 td=600n
.meas tran gap_ph2_ph1_45 trig v(ph2) val={vdd/2} fall=1 td=600n targ v(ph1) val={vdd/2} rise=1 td=600n
.meas tran gap_ph2_ph1e_45 trig v(ph2) val={vdd/2} fall=1 td=600n targ v(ph1e) val={vdd/2} rise=1 td=600n
.meas tran gap_ph2e_ph1_45 trig v(ph2e) val={vdd/2} fall=1 td=600n targ v(ph1) val={vdd/2} rise=1 td=600n
.meas tran gap_ph2e_ph1e_45 trig v(ph2e) val={vdd/2} fall=1 td=600n targ v(ph1e) val={vdd/2} rise=1 td=600n

* EARLY FALL
.meas tran early_ph1_55 trig v(ph1e) val={vdd/2} fall=1 td=300n targ v(ph1) val={vdd/2} fall=1 td=300n
.meas tran early_ph2_55 trig v(ph2e) val={vdd/2} fall=1 td=300n targ v(ph2) val={vdd/2} fall=1 td=300n
.meas tran early_ph1_45 trig v(ph1e) val={vdd/2} fall=1 td=600n targ v(ph1) val={vdd/2} fall=1 td=600n
.meas tran early_ph2_45 trig v(ph2e) val={vdd/2} fall=1 td=600n targ v(ph2) val={vdd/2} fall=1 td=600n

* AMPLIFICATION WINDOW
.meas tran window_ph2_55 trig v(ph2) val={vdd/2} rise=1 td=300n targ v(ph2e) val={vdd/2} fall=1 td=360n
.meas tran window_ph1_45 trig v(ph1) val={vdd/2} rise=1 td=600n targ v(ph1e) val={vdd/2} fall=1 td=600n

* COMPLEMENT SKEW
.meas tran skew_ph1_rise trig v(ph1) val={vdd/2} rise=1 td=300n targ v(ph1b) val={vdd/2} fall=1 td=300n
.meas tran skew_ph1_fall trig v(ph1) val={vdd/2} fall=1 td=300n targ v(ph1b) val={vdd/2} rise=1 td=300n
.meas tran skew_ph1e_rise trig v(ph1e) val={vdd/2} rise=1 td=300n targ v(ph1eb) val={vdd/2} fall=1 td=300n
.meas tran skew_ph1e_fall trig v(ph1e) val={vdd/2} fall=1 td=300n targ v(ph1eb) val={vdd/2} rise=1 td=300n
.meas tran skew_ph2_rise trig v(ph2) val={vdd/2} rise=1 td=300n targ v(ph2b) val={vdd/2} fall=1 td=300n
.meas tran skew_ph2_fall trig v(ph2) val={vdd/2} fall=1 td=300n targ v(ph2b) val={vdd/2} rise=1 td=300n
.meas tran skew_ph2e_rise trig v(ph2e) val={vdd/2} rise=1 td=300n targ v(ph2eb) val={vdd/2} fall=1 td=300n
.meas tran skew_ph2e_fall trig v(ph2e) val={vdd/2} fall=1 td=300n targ v(ph2eb) val={vdd/2} rise=1 td=300n

* EDGES INTO THE LOADS
.meas tran rise_ph1 trig v(ph1) val={0.1*vdd} rise=1 td=300n targ v(ph1) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph1 trig v(ph1) val={0.9*vdd} fall=1 td=300n targ v(ph1) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph1b trig v(ph1b) val={0.1*vdd} rise=1 td=300n targ v(ph1b) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph1b trig v(ph1b) val={0.9*vdd} fall=1 td=300n targ v(ph1b) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph1e trig v(ph1e) val={0.1*vdd} rise=1 td=300n targ v(ph1e) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph1e trig v(ph1e) val={0.9*vdd} fall=1 td=300n targ v(ph1e) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph1eb trig v(ph1eb) val={0.1*vdd} rise=1 td=300n targ v(ph1eb) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph1eb trig v(ph1eb) val={0.9*vdd} fall=1 td=300n targ v(ph1eb) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph2 trig v(ph2) val={0.1*vdd} rise=1 td=300n targ v(ph2) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph2 trig v(ph2) val={0.9*vdd} fall=1 td=300n targ v(ph2) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph2b trig v(ph2b) val={0.1*vdd} rise=1 td=300n targ v(ph2b) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph2b trig v(ph2b) val={0.9*vdd} fall=1 td=300n targ v(ph2b) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph2e trig v(ph2e) val={0.1*vdd} rise=1 td=300n targ v(ph2e) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph2e trig v(ph2e) val={0.9*vdd} fall=1 td=300n targ v(ph2e) val={0.1*vdd} fall=1 td=300n
.meas tran rise_ph2eb trig v(ph2eb) val={0.1*vdd} rise=1 td=300n targ v(ph2eb) val={0.9*vdd} rise=1 td=300n
.meas tran fall_ph2eb trig v(ph2eb) val={0.9*vdd} fall=1 td=300n targ v(ph2eb) val={0.1*vdd} fall=1 td=300n

* POWER
.meas tran supply_current avg i(vsupply) from=300n to=400n

* FIGURES
.meas tran gap_55 param='min(min(min(gap_ph1_ph2_55, gap_ph1_ph2e_55), min(gap_ph1e_ph2_55, gap_ph1e_ph2e_55)), min(min(gap_ph2_ph1_55, gap_ph2_ph1e_55), min(gap_ph2e_ph1_55, gap_ph2e_ph1e_55)))'
.meas tran gap_45 param='min(min(min(gap_ph1_ph2_45, gap_ph1_ph2e_45), min(gap_ph1e_ph2_45, gap_ph1e_ph2e_45)), min(min(gap_ph2_ph1_45, gap_ph2_ph1e_45), min(gap_ph2e_ph1_45, gap_ph2e_ph1e_45)))'
.meas tran nonoverlap_ns param='min(gap_55, gap_45) * 1e9'
.meas tran early_ns param='min(min(early_ph1_55, early_ph2_55), min(early_ph1_45, early_ph2_45)) * 1e9'
.meas tran window_ns param='min(window_ph2_55, window_ph1_45) * 1e9'
.meas tran skew_ps param='max(max(max(abs(skew_ph1_rise), abs(skew_ph1_fall)), max(abs(skew_ph1e_rise), abs(skew_ph1e_fall))), max(max(abs(skew_ph2_rise), abs(skew_ph2_fall)), max(abs(skew_ph2e_rise), abs(skew_ph2e_fall)))) * 1e12'
.meas tran edge_ps param='max(max(max(max(rise_ph1, fall_ph1), max(rise_ph1b, fall_ph1b)), max(max(rise_ph1e, fall_ph1e), max(rise_ph1eb, fall_ph1eb))), max(max(max(rise_ph2, fall_ph2), max(rise_ph2b, fall_ph2b)), max(max(rise_ph2e, fall_ph2e), max(rise_ph2eb, fall_ph2eb)))) * 1e12'
.meas tran power_uw param='-supply_current * vdd * 1e6'

.end
