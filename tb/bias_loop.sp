* ringwell n-well bias loop bench
.param disarm=0
.include spice/ringwell_head_p.sp
.include spice/ringwell_tail_p.sp
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* Armed, or disarmed as under reset, where the six refresh switches hang the heads' sense
* gates and coupling capacitors on VBP
VARM arm_src 0 {(1-disarm)*vdd}
VARMB armb_src 0 {disarm*vdd}
XBARM arm_src arm vdd 0 ringwell_tb_buf
XBARMB armb_src armb vdd 0 ringwell_tb_buf
XBRNGB vdd rngb vdd 0 ringwell_tb_buf

* N-WELL TAIL AND HEADS
XTP headp armb detb vbp vkp vcp vdd 0 ringwell_tail_p
XHP0 nb0 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p
XHP1 nb1 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p
XHP2 nb2 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p
XHP3 nb3 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p
XHP4 nb4 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p
XHP5 nb5 headp rngb vbp vkp vcp arm armb vdd 0 ringwell_head_p

* LOOP PROBE
* The loop is opened at the transconductance of the replica XMR, which carries VBP back to X.
* GCANCEL takes back XMR's small-signal drain current, set to its operating-point gm before the
* AC run, and ITEST drives X in its place. The return ratio is then gm times VBP's response.
* The capacitor keeps both controlled sources out of the operating point.
ITEST 0 xtp.x DC 0 AC 1
ESENSE sense 0 vbp vdd 1
CBLOCK sense sense_ac 1
RBLOCK sense_ac 0 1g
GCANCEL xtp.x vdd sense_ac 0 0

.control
set num_threads=1

* ARMED
* A loop whose gain stays below one at every frequency cannot ring, and its margin is printed
* as 180 degrees with no unity-gain frequency
op
let gm = @m.xtp.xmr.msky130_fd_pr__pfet_01v8_lvt[gm]
let cancel = -gm
set gm = "$&gm"
alter gcancel gain = cancel
ac dec 20 10 1g
let loop = $gm * v(vbp)
let gain = mag(loop)
let phase = 180 + 180 / pi * cph(loop)
let loop_gain_armed_db = 20 * log10(gain[0])
echo "loop_gain_armed_db = $&loop_gain_armed_db"
if gain[0] > 1
  meas ac ugf_armed_hz when gain=1 fall=1
  meas ac pm_armed_deg find phase when gain=1 fall=1
else
  let ugf_armed_hz = 0
  let pm_armed_deg = 180
  echo "ugf_armed_hz = 0"
  echo "pm_armed_deg = 180"
end
set pm_armed = "$&pm_armed_deg"
set ugf_armed = "$&ugf_armed_hz"

* DISARMED
alterparam disarm=1
reset
op
let gm = @m.xtp.xmr.msky130_fd_pr__pfet_01v8_lvt[gm]
let cancel = -gm
set gm = "$&gm"
alter gcancel gain = cancel
ac dec 20 10 1g
let loop = $gm * v(vbp)
let gain = mag(loop)
let phase = 180 + 180 / pi * cph(loop)
let loop_gain_reset_db = 20 * log10(gain[0])
echo "loop_gain_reset_db = $&loop_gain_reset_db"
if gain[0] > 1
  meas ac ugf_reset_hz when gain=1 fall=1
  meas ac pm_reset_deg find phase when gain=1 fall=1
else
  let ugf_reset_hz = 0
  let pm_reset_deg = 180
  echo "ugf_reset_hz = 0"
  echo "pm_reset_deg = 180"
end
set pm_reset = "$&pm_reset_deg"
set ugf_reset = "$&ugf_reset_hz"

* WORST STATE
let phase_margin_deg = $pm_armed
let ugf_khz = $ugf_armed / 1e3
if $pm_reset < $pm_armed
  let phase_margin_deg = $pm_reset
  let ugf_khz = $ugf_reset / 1e3
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
