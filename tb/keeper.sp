* ringwell keeper bench
.param gaten=0 gatep=0 forcedn=0 forcedp=0 rhold=1e15 vbnhold=0
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* Armed, range 0
XBARM vdd arm vdd 0 ringwell_tb_buf
XBARMB 0 armb vdd 0 ringwell_tb_buf
XBRNGI 0 rngi vdd 0 ringwell_tb_buf
XBRNGB vdd rngb vdd 0 ringwell_tb_buf

* CORE
* The drawn core with its six heads a side on their tails, so VBN, VBP, VKN and VKP carry their
* real load. Head 0's compared nodes are forced by VSN and VSP. BGN and BGP hold its sense gates
* at their bias, where each reset leaves them, or off to leave each keeper alone on its node. The
* p-well gate goes 0.25 V below VBN to turn off, which leaves its sense current under a hundredth
* of idle. The hold devices then draw current from VBN into the forced gate, so RHOLD holds VBN at
* its armed level for that run and keeps VKN and every keeper where they are; otherwise its
* 1e15 ohm loads VBN with femtoamperes.
XCORE pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 arm armb rngi rngb det detb vdd 0 ringwell_core
VSN xcore.xhn0.sn 0 {forcedn}
BGN xcore.xhn0.gate 0 V = v(xcore.vbn) - 0.25 * gaten
RHOLD xcore.vbn vbn_hold {rhold}
VHOLD vbn_hold 0 {vbnhold}
VSP xcore.xhp0.sp 0 {forcedp}
BGP xcore.xhp0.gate 0 V = v(vdd) - (1 - gatep) * (v(vdd) - v(xcore.vbp))

.control
set num_threads=1
set valid = 1
op
let supply = v(vdd)
set top = "$&supply"

* TRIPS
* Each forced node swept across the supply; the trip is where its head's inverter output crosses
* half the supply
dc vsn 0 $top 10m
let halfway = $top / 2
set half = "$&halfway"
let low_n = v(xcore.xhn0.snb) gt $half
if low_n[0] = 0
  echo "keeper: SNB is low with SN at VSS"
  set valid = 0
end
let trip_n_v = vecmax(v(xcore.xhn0.sn) * low_n)
set trip_n = "$&trip_n_v"
dc vsp 0 $top 10m
let low_p = v(xcore.xhp0.spb) lt $half
if low_p[length(low_p) - 1] = 0
  echo "keeper: SPB is high with SP at VDD"
  set valid = 0
end
let trip_p_v = vecmin(v(xcore.xhp0.sp) + 10 * (1 - low_p))
set trip_p = "$&trip_p_v"

* IDLE SENSE CURRENT
* Each compared node at its rest level, where its keeper carries no current
alterparam forcedn=$top
alterparam forcedp=0
reset
op
let idle_n = -i(vsn)
let idle_p = i(vsp)
let vbn_armed = v(xcore.vbn)
set vbn_armed = "$&vbn_armed"
set idle_n = "$&idle_n"
set idle_p = "$&idle_p"

* KEEPERS AT THE TRIPS
* Sense gates off, so each forcing source carries its keeper alone
alterparam gaten=1
alterparam gatep=1
alterparam rhold=1
alterparam vbnhold=$vbn_armed
alterparam forcedn=$trip_n
alterparam forcedp=$trip_p
reset
op
let keeper_n = i(vsn)
let keeper_p = -i(vsp)
set keeper_n = "$&keeper_n"
set keeper_p = "$&keeper_p"

* RATIOS
let keeper_ratio_n = $keeper_n / $idle_n
let keeper_ratio_p = $keeper_p / $idle_p
let idle_n_na = 1e9 * $idle_n
let idle_p_na = 1e9 * $idle_p
let trip_n_v = $trip_n
let trip_p_v = $trip_p
echo "trip_n_v = $&trip_n_v"
echo "trip_p_v = $&trip_p_v"
echo "idle_n_na = $&idle_n_na"
echo "idle_p_na = $&idle_p_na"
if $valid = 1
  echo "keeper_ratio_n = $&keeper_ratio_n"
  echo "keeper_ratio_p = $&keeper_ratio_p"
end
.endc
.end
