Bedra stage-1 capacitor array, Cs, Cf and summing-node load from the charge of each plate
xdut sump sumn bsp bfp bsn bfn 0 mdac1_array

* PLATE RAMPS
* Each plate in turn ramps from 0 to vdd over 100 ns while the others are held, and the summing-node
* sources collect the charge. A summing node ramped by itself gives its whole load.
vbsp bsp_source 0 pwl(0 0 100n {vdd})
vbfp bfp_source 0 pwl(0 0 200n 0 300n {vdd})
vbsn bsn_source 0 pwl(0 0 400n 0 500n {vdd})
vbfn bfn_source 0 pwl(0 0 600n 0 700n {vdd})
rbsp bsp_source bsp 50
rbfp bfp_source bfp 50
rbsn bsn_source bsn 50
rbfn bfn_source bfn 50
vsump sump 0 pwl(0 0 800n 0 900n {vdd})
vsumn sumn 0 pwl(0 0 1000n 0 1100n {vdd})

.control
save i(vsump) i(vsumn) bsp
option reltol=1e-6 abstol=1e-16
tran 0.5n 1200n
rusage time tranpoints

meas tran swing find v(bsp) at=150n
meas tran q_sp integ i(vsump) from=0 to=150n
meas tran q_fp integ i(vsump) from=150n to=350n
meas tran q_sn integ i(vsumn) from=350n to=550n
meas tran q_fn integ i(vsumn) from=550n to=750n
meas tran q_top_p integ i(vsump) from=750n to=950n
meas tran q_top_n integ i(vsumn) from=950n to=1150n

let cs_p = abs(q_sp) / swing * 1e15
let cf_p = abs(q_fp) / swing * 1e15
let cs_n = abs(q_sn) / swing * 1e15
let cf_n = abs(q_fn) / swing * 1e15
let ratio_p = cf_p / cs_p
let ratio_n = cf_n / cs_n
let error_p = 100 * abs(ratio_p - 1)
let error_n = 100 * abs(ratio_n - 1)
let ratio_error = error_p
if error_n > error_p
  let ratio_error = error_n
end
let halves_pct = 100 * abs((cs_p + cf_p) / (cs_n + cf_n) - 1)

* The load left over besides Cs and Cf goes to vss, the substrate and the other half.
let top_p = abs(q_top_p) / swing * 1e15 - cs_p - cf_p
let top_n = abs(q_top_n) / swing * 1e15 - cs_n - cf_n
let top_parasitic = top_p
if top_n > top_p
  let top_parasitic = top_n
end

echo "cs_p_ff = $&cs_p"
echo "cf_p_ff = $&cf_p"
echo "cs_n_ff = $&cs_n"
echo "cf_n_ff = $&cf_n"
echo "cf_cs_p = $&ratio_p"
echo "cf_cs_n = $&ratio_n"
echo "ratio_error_pct = $&ratio_error"
echo "halves_pct = $&halves_pct"
echo "top_p_ff = $&top_p"
echo "top_n_ff = $&top_n"
echo "top_parasitic_ff = $&top_parasitic"
.endc
.end
