* ringwell powerup bench
.param tramp=1u trelease=61u
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp

* SUPPLY
* One supply for sensor, load and drivers, ramped from zero
VDD vdd 0 PWL(0 0 {tramp} {vdd})

* CONTROLS
* Driver inputs follow the supply, so RST and EN are high from the moment the drivers can switch
VRST rst_src 0 PWL(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+50p} 0)
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN vdd en vdd 0 ringwell_tb_buf
XBRNG 0 rngp vdd 0 ringwell_tb_buf

* SENSOR
XDUT pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 rst en rngp flag vdd 0 ringwell
CFLAG flag 0 50f

* MONITORED LOAD
XBIN0 0 in0 vdd 0 ringwell_tb_buf
XCH0 in0 out0 pb0 nb0 y5_0 y6_0 vdd 0 ringwell_load_chain
COUT0 out0 0 2f
XBIN1 0 in1 vdd 0 ringwell_tb_buf
XCH1 in1 out1 pb1 nb1 y5_1 y6_1 vdd 0 ringwell_load_chain
COUT1 out1 0 2f
XBIN2 0 in2 vdd 0 ringwell_tb_buf
XCH2 in2 out2 pb2 nb2 y5_2 y6_2 vdd 0 ringwell_load_chain
COUT2 out2 0 2f
XBIN3 0 in3 vdd 0 ringwell_tb_buf
XCH3 in3 out3 pb3 nb3 y5_3 y6_3 vdd 0 ringwell_load_chain
COUT3 out3 0 2f
XBIN4 0 in4 vdd 0 ringwell_tb_buf
XCH4 in4 out4 pb4 nb4 y5_4 y6_4 vdd 0 ringwell_load_chain
COUT4 out4 0 2f
XBIN5 0 in5 vdd 0 ringwell_tb_buf
XCH5 in5 out5 pb5 nb5 y5_5 y6_5 vdd 0 ringwell_load_chain
COUT5 out5 0 2f

* WELL BLEEDS
* Below the ties' threshold the load's p-wells float, and on the ramps the solver lifts them
* past VDD until it stops (doc/failures.md). 1 Mohm to each well's own rail, a seventh of the
* tie's conductance, holds them. It only shortens the wells' decay, which no strike in this bench
* exercises.
RBP0 pb0 0 1meg
RBP1 pb1 0 1meg
RBP2 pb2 0 1meg
RBP3 pb3 0 1meg
RBP4 pb4 0 1meg
RBP5 pb5 0 1meg
RBN0 nb0 vdd 1meg
RBN1 nb1 vdd 1meg
RBN2 nb2 vdd 1meg
RBN3 nb3 vdd 1meg
RBN4 nb4 vdd 1meg
RBN5 nb5 vdd 1meg

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vkn) v(xdut.xcore.vkp)
+ v(xdut.xcore.vcp)

* Gear, because trapezoidal integration rings over the long steps of the quiet stretches
option method=gear

* FAST RAMP, THEN RELEASE
* RST holds until 60 us after the ramp, the least hold the pin table allows, then FLAG must stay
* low for 2 ms while the sense gates and keepers hold their bias
tran 10n 2.01m 0 1u
set complete = 1
if time[length(time) - 1] < 2.009m
  echo "powerup: the fast ramp stopped short"
  set complete = 0
end
let held = time lt 61u
let peak = vecmax(v(flag) * held)
set fast_peak = $&peak
let released = time ge 61u
let early_flag_v = vecmax(v(flag) * released)
if $complete = 1
  echo "early_flag_v = $&early_flag_v"
end

* BIAS SETTLING
* The fast ramp again with RST held throughout. Options go after the reset, which clears them.
* VBN, VKN and VKP are read from VSS, VBP and VCP from VDD, as their devices see them. Each has
* settled once it stays within 2 % of its level at the end of the run, or within 2 mV where that
* is wider, the solver's resolution on a node near VDD.
alterparam trelease=1
reset
option method=gear
tran 10n 301.01u 0 1u
if time[length(time) - 1] < 301u
  echo "powerup: the held fast ramp stopped short"
  set complete = 0
end
let ramp_end = 1u
let after = time ge ramp_end
let vbn = v(xdut.xcore.vbn)
let vbn_band = max(0.02 * vbn[length(vbn) - 1], 2m)
let vbn_out = vecmax(time * after * (abs(vbn - vbn[length(vbn) - 1]) gt vbn_band))
let settle_vbn_fast_us = 1e6 * max(vecmin(time + 1 * (time le vbn_out)) - ramp_end, 0)
echo "settle_vbn_fast_us = $&settle_vbn_fast_us"
let vbp = v(vdd) - v(xdut.xcore.vbp)
let vbp_band = max(0.02 * vbp[length(vbp) - 1], 2m)
let vbp_out = vecmax(time * after * (abs(vbp - vbp[length(vbp) - 1]) gt vbp_band))
let settle_vbp_fast_us = 1e6 * max(vecmin(time + 1 * (time le vbp_out)) - ramp_end, 0)
echo "settle_vbp_fast_us = $&settle_vbp_fast_us"
let vkn = v(xdut.xcore.vkn)
let vkn_band = max(0.02 * vkn[length(vkn) - 1], 2m)
let vkn_out = vecmax(time * after * (abs(vkn - vkn[length(vkn) - 1]) gt vkn_band))
let settle_vkn_fast_us = 1e6 * max(vecmin(time + 1 * (time le vkn_out)) - ramp_end, 0)
echo "settle_vkn_fast_us = $&settle_vkn_fast_us"
let vkp = v(xdut.xcore.vkp)
let vkp_band = max(0.02 * vkp[length(vkp) - 1], 2m)
let vkp_out = vecmax(time * after * (abs(vkp - vkp[length(vkp) - 1]) gt vkp_band))
let settle_vkp_fast_us = 1e6 * max(vecmin(time + 1 * (time le vkp_out)) - ramp_end, 0)
echo "settle_vkp_fast_us = $&settle_vkp_fast_us"
let vcp = v(vdd) - v(xdut.xcore.vcp)
let vcp_band = max(0.02 * vcp[length(vcp) - 1], 2m)
let vcp_out = vecmax(time * after * (abs(vcp - vcp[length(vcp) - 1]) gt vcp_band))
let settle_vcp_fast_us = 1e6 * max(vecmin(time + 1 * (time le vcp_out)) - ramp_end, 0)
echo "settle_vcp_fast_us = $&settle_vcp_fast_us"
let settle_fast = max(max(max(settle_vbn_fast_us, settle_vbp_fast_us), max(settle_vkn_fast_us, settle_vkp_fast_us)), settle_vcp_fast_us)
set settle_fast = "$&settle_fast"

* SLOW RAMP
* RST held throughout, and the bias settled as above
alterparam tramp=1m
reset
option method=gear
tran 100n 1.2m 0 1u
if time[length(time) - 1] < 1.199m
  echo "powerup: the slow ramp stopped short"
  set complete = 0
end
let flag_peak_v = vecmax(v(flag))
if flag_peak_v < $fast_peak
  let flag_peak_v = $fast_peak
end
if $complete = 1
  echo "flag_peak_v = $&flag_peak_v"
end
let ramp_end = 1m
let after = time ge ramp_end
let vbn = v(xdut.xcore.vbn)
let vbn_band = max(0.02 * vbn[length(vbn) - 1], 2m)
let vbn_out = vecmax(time * after * (abs(vbn - vbn[length(vbn) - 1]) gt vbn_band))
let settle_vbn_slow_us = 1e6 * max(vecmin(time + 1 * (time le vbn_out)) - ramp_end, 0)
echo "settle_vbn_slow_us = $&settle_vbn_slow_us"
let vbp = v(vdd) - v(xdut.xcore.vbp)
let vbp_band = max(0.02 * vbp[length(vbp) - 1], 2m)
let vbp_out = vecmax(time * after * (abs(vbp - vbp[length(vbp) - 1]) gt vbp_band))
let settle_vbp_slow_us = 1e6 * max(vecmin(time + 1 * (time le vbp_out)) - ramp_end, 0)
echo "settle_vbp_slow_us = $&settle_vbp_slow_us"
let vkn = v(xdut.xcore.vkn)
let vkn_band = max(0.02 * vkn[length(vkn) - 1], 2m)
let vkn_out = vecmax(time * after * (abs(vkn - vkn[length(vkn) - 1]) gt vkn_band))
let settle_vkn_slow_us = 1e6 * max(vecmin(time + 1 * (time le vkn_out)) - ramp_end, 0)
echo "settle_vkn_slow_us = $&settle_vkn_slow_us"
let vkp = v(xdut.xcore.vkp)
let vkp_band = max(0.02 * vkp[length(vkp) - 1], 2m)
let vkp_out = vecmax(time * after * (abs(vkp - vkp[length(vkp) - 1]) gt vkp_band))
let settle_vkp_slow_us = 1e6 * max(vecmin(time + 1 * (time le vkp_out)) - ramp_end, 0)
echo "settle_vkp_slow_us = $&settle_vkp_slow_us"
let vcp = v(vdd) - v(xdut.xcore.vcp)
let vcp_band = max(0.02 * vcp[length(vcp) - 1], 2m)
let vcp_out = vecmax(time * after * (abs(vcp - vcp[length(vcp) - 1]) gt vcp_band))
let settle_vcp_slow_us = 1e6 * max(vecmin(time + 1 * (time le vcp_out)) - ramp_end, 0)
echo "settle_vcp_slow_us = $&settle_vcp_slow_us"
let settle_slow = max(max(max(settle_vbn_slow_us, settle_vbp_slow_us), max(settle_vkn_slow_us, settle_vkp_slow_us)), settle_vcp_slow_us)
let bias_settle_us = max($settle_fast, settle_slow)
if $complete = 1
  echo "bias_settle_us = $&bias_settle_us"
end
.endc
.end
