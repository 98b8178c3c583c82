Bedra stage-1 OTA transistors, first-stage transconductance with the outputs held
.include ../cells/bias.sp
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xdut inp inn outp outn o1p o1n ld vbp 0 vdd vbp vbpc vbnc vdd 0 mdac1_amp

* SUPPLY RAMP
vvdd vdd 0 pwl(0 0 100n {vdd})
vibias ibias_source 0 pwl(0 0 100n {vdd})
iibias ibias_source ibias pwl(0 0 100n 20u)

* INPUTS
* A 10 mV differential step at 600 ns about vcmi, once the bias has settled.
vinp inp_source vcmi pwl(0 0 600n 0 600.1n 5m)
vinn inn_source vcmi pwl(0 0 600n 0 600.1n -5m)
rinp inp_source inp 50
rinn inn_source inn 50

* HELD OUTPUTS
* The first-stage outputs and the load gates sit at the drivers' gate level, as after sampling, and
* the sources read the currents. The cmfb gate takes the tail's bias, the density of both sources.
vo1p o1p first 0
vo1n o1n first 0
vld ld first 0
vfirst first 0 pwl(0 0 100n 0.45)
voutp outp second 0
voutn outn second 0
vsecond second 0 pwl(0 0 100n 0.55)

.control
save i(vo1p) i(vo1n)
tran 0.2n 700n
rusage time tranpoints
let difference = i(vo1p) - i(vo1n)
meas tran balance find difference at=595n
meas tran stepped find difference at=695n
let gm = 1e3 * (stepped - balance) / 10m
echo "gm1_ms = $&gm"
.endc
.end
