* ringwell keeper bench
.param disarm=0 restp=0
.include spice/ringwell_head_n.sp
.include spice/ringwell_head_p.sp
.include spice/ringwell_tail_n.sp
.include spice/ringwell_tail_p.sp
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* The tails are armed for the sweeps, and the transient disarms them until 10 ns as a reset
* does. The heads' refresh switches stay on, so each sense gate sits at its bias as after every
* reset. Armed, a gate drifts away from its bias over milliseconds at ss, which only lowers the
* heads' current.
VARM arm_src 0 PWL(0 {(1-disarm)*vdd} 10n {(1-disarm)*vdd} 10.05n {vdd})
VARMB armb_src 0 PWL(0 {disarm*vdd} 10n {disarm*vdd} 10.05n 0)
XBARM arm_src arm vdd 0 ringwell_tb_buf
XBARMB armb_src armb vdd 0 ringwell_tb_buf
XBHARM 0 heads_arm vdd 0 ringwell_tb_buf
XBHARMB vdd heads_armb vdd 0 ringwell_tb_buf
XBRNGI 0 rngi vdd 0 ringwell_tb_buf
XBRNGB vdd rngb vdd 0 ringwell_tb_buf

* P-WELL SIDE
* HEADN is held by VHN. The tail's HEAD pin and the six heads each reach it through their own
* zero-volt source, which reads its current.
VHN hn 0 {vdd}
VKN hn tail_hn 0
VSN hn heads_hn 0
XTN tail_hn arm det vbn vdd 0 ringwell_tail_n
XHN0 pb0 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n
XHN1 pb1 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n
XHN2 pb2 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n
XHN3 pb3 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n
XHN4 pb4 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n
XHN5 pb5 heads_hn rngi vbn heads_arm heads_armb vdd 0 ringwell_head_n

* N-WELL SIDE
VHP hp 0 PWL(0 {restp} 20n {restp} 620n {restp+0.6})
VKP hp tail_hp 0
VSP hp heads_hp 0
XTP tail_hp armb detb vbp vdd 0 ringwell_tail_p
XHP0 nb0 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p
XHP1 nb1 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p
XHP2 nb2 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p
XHP3 nb3 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p
XHP4 nb4 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p
XHP5 nb5 heads_hp rngb vbp heads_arm heads_armb vdd 0 ringwell_head_p

.control
set num_threads=1
set valid = 1

* IDLE HEADS
* Six heads at the rail, where they draw most
op
let supply = v(vdd)
let half = supply / 2
set top = "$&supply"
set half = "$&half"
let idle_n = i(vsn)
let idle_p = -i(vsp)
set idle_n = "$&idle_n"
set idle_p = "$&idle_p"

* P-WELL KEEPER AT THE TRIP
* What the tail returns to HEADN is the keeper's current less INV2's. Above the level where INV2
* draws most, its largest value, just above INV1's trip, is the most the idle heads can draw
* before the latch regenerates.
dc vhn 0 $top 5m
let returned = -i(vkn)
let regenerated = vecmin(returned)
if regenerated ge 0
  echo "keeper: INV2 never outdraws the keeper on HEADN"
  set valid = 0
end
let above = v(hn) gt vecmax(v(hn) * (returned le regenerated))
let keeper_n = vecmax(returned * above)
let trip_n_v = vecmax(v(hn) * above * (returned ge keeper_n))
set keeper_n = "$&keeper_n"
set trip_n = "$&trip_n_v"

* N-WELL REST
* HEADP rests where the keeper has taken up the heads' current
dc vhp 0 0.15 1m
if vecmin(v(detb)) < $half
  echo "keeper: DETB fell during the HEADP sweep"
  set valid = 0
end
let rest_p_v = vecmax(v(hp) * (i(vkp) lt -i(vsp)))
if rest_p_v > 0.149
  echo "keeper: the keeper stays below the heads up to HEADP at 0.15 V"
  set valid = 0
end
set rest_p = "$&rest_p_v"

* N-WELL TRIP
* INV1's gate is coupled from HEADP, so the trip is found in a transient. HEADP is held at its
* rest level through the release, so the gate is set there, then rises 1 V/us, slow against DETB
* and fast against the gate's leak.
alterparam disarm=1
alterparam restp=$rest_p
reset
tran 0.1n 620.01n 0 1n
let ramp = time ge 20n
let tripped = (v(detb) lt $half) * ramp
if tripped[length(tripped) - 1] = 0
  echo "keeper: DETB did not fall with HEADP 0.6 V above its rest"
  set valid = 0
end
if vecmin(v(detb) + 10 * (1 - ramp) + 10 * tripped) < $half
  echo "keeper: DETB was low before HEADP rose"
  set valid = 0
end
let trip_p_v = vecmin(v(hp) + 10 * (1 - tripped))
set trip_p = "$&trip_p_v"

* N-WELL KEEPER AT THE TRIP
* In DC INV1's gate rests at its bias whatever HEADP does, so INV2 stays off and the HEAD pin
* carries the keeper alone
alterparam disarm=0
alterparam restp=$trip_p
reset
op
let keeper_p = i(vkp)
set keeper_p = "$&keeper_p"

* RATIOS
let keeper_ratio_n = $keeper_n / $idle_n
let keeper_ratio_p = $keeper_p / $idle_p
let idle_n_na = 1e9 * $idle_n / 6
let idle_p_na = 1e9 * $idle_p / 6
let trip_n_v = $trip_n
let trip_p_v = $trip_p
let rise_p_v = $trip_p - $rest_p
echo "trip_n_v = $&trip_n_v"
echo "trip_p_v = $&trip_p_v"
echo "rise_p_v = $&rise_p_v"
echo "idle_n_na = $&idle_n_na"
echo "idle_p_na = $&idle_p_na"
if $valid = 1
  echo "keeper_ratio_n = $&keeper_ratio_n"
  echo "keeper_ratio_p = $&keeper_ratio_p"
end
.endc
.end
