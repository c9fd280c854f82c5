* ringwell p-well sense gate hold bench
.include spice/ringwell_head_n.sp
.include spice/ringwell_tail_n.sp
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* Armed, range 0, for as long as it takes: the operating point is where each sense gate settles
XBARM vdd arm vdd 0 ringwell_tb_buf
XBARMB 0 armb vdd 0 ringwell_tb_buf
XBRNGI 0 rngi vdd 0 ringwell_tb_buf

* P-WELL TAIL AND HEADS
* The wells sit at VSS, where their ties hold them
XTN headn arm det vbn vkn vdd 0 ringwell_tail_n
XHN0 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n
XHN1 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n
XHN2 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n
XHN3 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n
XHN4 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n
XHN5 0 headn rngi vbn vkn arm armb vdd 0 ringwell_head_n

* The latch is held armed while the operating point is found
.ic v(headn)={vdd} v(det)=0

.control
set num_threads=1
op
let worst = 0
let worst = max(worst, abs(1000 * (v(xhn0.gate) - v(vbn))))
let worst = max(worst, abs(1000 * (v(xhn1.gate) - v(vbn))))
let worst = max(worst, abs(1000 * (v(xhn2.gate) - v(vbn))))
let worst = max(worst, abs(1000 * (v(xhn3.gate) - v(vbn))))
let worst = max(worst, abs(1000 * (v(xhn4.gate) - v(vbn))))
let worst = max(worst, abs(1000 * (v(xhn5.gate) - v(vbn))))
echo "sense_gate_drift_mv = $&worst"
.endc
.end
