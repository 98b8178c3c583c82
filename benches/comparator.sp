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
* The whole search is one transient, so the supplies ramp once and the mismatch sample stays the
* same. The run pauses after each decision, and alter sets the next level on the dc sources, which
* reach the pins through a 0.1 ns filter, as an edge of the generator would. The inputs rise with
* the supplies to the common mode, where the latch, held on through the ramp, leaves q low.
vramp ramp 0 pwl(0 0 100n 1)
vsetp setp 0 dc 0.55
vsetn setn 0 dc 0.55
rsetp setp setp_edge 1k
rsetn setn setn_edge 1k
csetp setp_edge 0 100f
csetn setn_edge 0 100f
binp inp_source 0 v = v(ramp) * v(setp_edge)
binn inn_source 0 v = v(ramp) * v(setn_edge)
rinp inp_source inp 50
rinn inn_source inn 50
cw_inp inp 0 12f $ wire 120 um
cw_inn inn 0 12f $ wire 120 um

* LATCH CLOCK
* Decisions latch every 120 ns from 300 ns. The t1p and t1n taps sit on 10 pF behind about 2.8 kohm,
* so they need the 200 ns after the ramp to come within 0.05 mV of their final values, and 110 ns
* to recover from the kickback of one decision.
vlatch_ramp latch_ramp 0 pwl(0 0 100n {vdd} 110n {vdd} 110.1n 0)
vlatch latch_source latch_ramp pulse(0 {vdd} 300n 0.1n 0.1n 9.9n 120n)
rlatch latch_source latch 50

xdut inp inn t1p t1n latch q qb ready vdd 0 comparator

* OUTPUT LOADS
* One inverter stands in for the mdac1 decode input on q and on ready. qb is unused in stage 1.
cw_q q 0 5f $ wire 50 um
xdecode_qn q_decode q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdecode_qp q_decode q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdecode_rn ready_decode ready 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdecode_rp ready_decode ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Near the trip point the latch amplifies solver error. At ss_cold, nine trip points at reltol=1e-4
* and vntol=1e-5 matched those at 3e-5 and 1e-6 exactly, at 60% of the run time.
.option reltol=1e-4 vntol=1e-5

.control
save v(q) v(ready) v(latch) v(t1p) v(vdd)

* BISECTION
* Three searches over 150 +/- 64 mV share the run: 11 decisions at vcm, and 7 each at vcm - 20 mV
* and vcm + 20 mV (1 mV steps, for information), taken in turns for the first seven rounds. Each
* decision starts from the state that the one before it left, which moves a trip point by under
* 1 mV. A search whose every decision went the same way ends within one step of its bound, as a
* swapped or dead comparator does. Such a run prints the distance of its bound from Vref/4 as
* offset_abs_mv and no offset_mv, so the systematic row fails on it and the mismatch row gets no
* value.
let order = vector(26) * 0
let round = 0
while round < 7
  let order[3 * round + 1] = 1
  let order[3 * round + 2] = 2
  let round = round + 1
end
let order[25] = 3
let common = vector(4) * 0 + 0.55
let common[1] = 0.53
let common[2] = 0.57
let low = vector(3) * 0 + 0.086
let high = vector(3) * 0 + 0.214
let middle = (low + high) / 2

stop when time > 110.2n
tran 50p 3306n 0 5n
let decision = 0
while decision < 26
  let search = order[decision]
  if search < 3
    let level = middle[search]
  else
    let level = (low[0] + high[0]) / 2 + 0.001
  end
  let level_p = common[search] + level / 2
  let level_n = common[search] - level / 2
  alter vsetp dc = $&level_p
  alter vsetn dc = $&level_n
  delete all
  let pause = 310.2e-9 + decision * 120e-9
  if decision < 25
    stop when time > $&pause
  end
  resume
  if search < 3
    let sample = 303e-9 + decision * 120e-9
    let index = floor(mean(time lt sample) * length(time) + 0.5)
    if v(q)[index] > v(vdd)[index] / 2
      let high[search] = middle[search]
    else
      let low[search] = middle[search]
    end
    let middle[search] = (low[search] + high[search]) / 2
  end
  let decision = decision + 1
end
let trip = (low + high) / 2
let pinned = (low[0] = 0.086) | (high[0] = 0.214) | (low[1] = 0.086) | (high[1] = 0.214) | (low[2] = 0.086) | (high[2] = 0.214)

* DECISION AT 1 MV OVERDRIVE
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran latch_edge when v(latch)=$&half rise=1 td=3299n
meas tran ready_edge when v(ready)=$&half rise=1 td=3299n
meas tran tap_rest find v(t1p) at=3299n
meas tran tap_top max v(t1p) from=3300n to=3306n
meas tran tap_bottom min v(t1p) from=3300n to=3306n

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
