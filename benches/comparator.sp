comparator bench: stage-1 hi comparator on its ladder taps, trip point by bisection

* SUPPLY AND REFERENCES
vsupply vdd 0 pwl(0 0 100n {vdd})
vrefp refp_source 0 pwl(0 0 100n 0.85)
vrefn refn_source 0 pwl(0 0 100n 0.25)
vvcm vcm_source 0 pwl(0 0 100n 0.55)
rrefp refp_source refp 25
rrefn refn_source refn 25
rvcm vcm_source vcm 25
xladder refp refn vcm t1p t1n t2p t2n vdd 0 ladder
cw_t1p t1p 0 80f $ wire 800 um
cw_t1n t1n 0 80f $ wire 800 um

* INPUTS
* Every run starts from the supply ramp, and alter sets the source levels between runs, so the
* mismatch sample stays the same throughout. The inputs rise with the supplies to the common mode,
* where the latch, held on through the ramp, leaves q low. They step to the level under test while
* the latch resets.
vinp inp_source 0 pwl(0 0 100n 0.55 110n 0.55 110.1n 0.625)
vinn inn_source 0 pwl(0 0 100n 0.55 110n 0.55 110.1n 0.475)
rinp inp_source inp 50
rinn inn_source inn 50
cw_inp inp 0 12f $ wire 120 um
cw_inn inn 0 12f $ wire 120 um

* LATCH CLOCK
* Decisions latch at 300, 420 and 540 ns. The t1p and t1n taps sit on 10 pF behind about 2.8 kohm,
* so they need the 200 ns after the ramp to come within 0.05 mV of their final values, and 110 ns
* to recover from the kickback of one decision.
vlatch latch_source 0 pwl(0 0 100n {vdd} 110n {vdd} 110.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0
+ 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0 540n 0 540.1n {vdd})
rlatch latch_source latch 50

xdut inp inn t1p t1n latch q qb ready vdd 0 comparator

* OUTPUT LOADS
* One inverter stands in for the mdac1 decode input on q and on ready. qb is unused in stage 1.
cw_q q 0 5f $ wire 50 um
xdecode_qn q_decode q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdecode_qp q_decode q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdecode_rn ready_decode ready 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdecode_rp ready_decode ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Near the trip point the latch amplifies solver error. At tt, trip points at reltol=3e-5 match
* those at 1e-5 to within the 0.06 mV search step, and 1e-4 moved them by one step.
.option reltol=3e-5 vntol=1e-6

.control
save v(q) v(ready) v(latch) v(t1p) v(vdd)

* BISECTION
* Three searches over 150 +/- 64 mV run side by side, one decision each a run: 11 steps at vcm,
* then 8 steps at vcm - 20 mV and at vcm + 20 mV, which come second and third in the run. Those two
* start from the state that the decision before them left, which moves a trip point by under 1 mV.
* A search whose every decision went the same way ends within one step of its bound, as a swapped
* or dead comparator does. Such a run prints the distance of its bound from Vref/4 as offset_abs_mv
* and no offset_mv, so the systematic row fails on it and the mismatch row gets no value.
let low = vector(3) * 0 + 0.086
let high = vector(3) * 0 + 0.214
let middle = (low + high) / 2
let step = 0
while step < 11
  let middle = (low + high) / 2
  let level_p = 0.55 + middle[0] / 2
  let level_n = 0.55 - middle[0] / 2
  if step < 8
    let cm_low_p = 0.53 + middle[1] / 2
    let cm_low_n = 0.53 - middle[1] / 2
    let cm_high_p = 0.57 + middle[2] / 2
    let cm_high_n = 0.57 - middle[2] / 2
    alter @vinp[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_p 310n $&level_p 310.1n $&cm_low_p 430n $&cm_low_p 430.1n $&cm_high_p ]
    alter @vinn[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_n 310n $&level_n 310.1n $&cm_low_n 430n $&cm_low_n 430.1n $&cm_high_n ]
    tran 50p 543n 0 5n
  else
    alter @vinp[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_p ]
    alter @vinn[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_n ]
    tran 50p 303n 0 5n
  end
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let search = 0
  while search < 3
    if (search = 0) | (step < 8)
      let index = floor(mean(time lt (303e-9 + search * 120e-9)) * length(time) + 0.5)
      if v(q)[index] > half
        let high[search] = middle[search]
      else
        let low[search] = middle[search]
      end
    end
    let search = search + 1
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let pinned = (low[0] = 0.086) | (high[0] = 0.214) | (low[1] = 0.086) | (high[1] = 0.214) | (low[2] = 0.086) | (high[2] = 0.214)

* DECISION AT 1 MV OVERDRIVE
let level_p = 0.55 + (trip[0] + 0.001) / 2
let level_n = 0.55 - (trip[0] + 0.001) / 2
alter @vinp[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_p ]
alter @vinn[pwl] = [ 0 0 100n 0.55 110n 0.55 110.1n $&level_n ]
tran 50p 306n 0 5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran latch_edge when v(latch)=$&half rise=1 td=299n
meas tran ready_edge when v(ready)=$&half rise=1 td=299n
meas tran tap_rest find v(t1p) at=299n
meas tran tap_top max v(t1p) from=300n to=306n
meas tran tap_bottom min v(t1p) from=300n to=306n

* FIGURES
if pinned = 0
  let offset_mv = (trip[0] - 0.15) * 1000
  let offset_abs_mv = abs(offset_mv)
  let trip_cm_low_mv = (trip[1] - trip[0]) * 1000
  let trip_cm_high_mv = (trip[2] - trip[0]) * 1000
  let decide_ns = (ready_edge - latch_edge) * 1e9
  let kick_tap_mv = (tap_top - tap_rest) * 1000
  if tap_rest - tap_bottom > tap_top - tap_rest
    let kick_tap_mv = (tap_rest - tap_bottom) * 1000
  end
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
  echo "trip_cm_low_mv = $&trip_cm_low_mv"
  echo "trip_cm_high_mv = $&trip_cm_high_mv"
  echo "decide_ns = $&decide_ns"
  echo "kick_tap_mv = $&kick_tap_mv"
else
  let offset_abs_mv = abs(trip[0] - 0.15) * 1000
  let trip_mid_mv = trip[0] * 1000
  let trip_low_mv = trip[1] * 1000
  let trip_high_mv = trip[2] * 1000
  echo "offset_abs_mv = $&offset_abs_mv"
  echo "pinned: a trip-point search ended within one step of its bound (trips at vcm, vcm - 20 mV and vcm + 20 mV of $&trip_mid_mv, $&trip_low_mv and $&trip_high_mv mV), so the comparator does not decide and no offset_mv is printed"
end
rusage time
.endc

.end
