* ringwell idle bench
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp

* SUPPLIES
* The sensor's VDD pin has a source of its own, so that its current is read apart from the
* load's and the drivers'
VSENSE vsense 0 {vdd}
VDD vdd 0 {vdd}

* CONTROLS
VRST rst_src 0 PWL(0 {vdd} 10n {vdd} 10.05n 0)
VEN en_src 0 {vdd}
VRNG rng_src 0 {rng*vdd}
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf

* SENSOR
XDUT pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 rst en rngp flag vsense 0 ringwell
CFLAG flag 0 50f

* MONITORED LOAD
VIN in_src 0 0
XBIN0 in_src in0 vdd 0 ringwell_tb_buf
XCH0 in0 out0 pb0 nb0 y5_0 y6_0 vdd 0 ringwell_load_chain
COUT0 out0 0 2f
XBIN1 in_src in1 vdd 0 ringwell_tb_buf
XCH1 in1 out1 pb1 nb1 y5_1 y6_1 vdd 0 ringwell_load_chain
COUT1 out1 0 2f
XBIN2 in_src in2 vdd 0 ringwell_tb_buf
XCH2 in2 out2 pb2 nb2 y5_2 y6_2 vdd 0 ringwell_load_chain
COUT2 out2 0 2f
XBIN3 in_src in3 vdd 0 ringwell_tb_buf
XCH3 in3 out3 pb3 nb3 y5_3 y6_3 vdd 0 ringwell_load_chain
COUT3 out3 0 2f
XBIN4 in_src in4 vdd 0 ringwell_tb_buf
XCH4 in4 out4 pb4 nb4 y5_4 y6_4 vdd 0 ringwell_load_chain
COUT4 out4 0 2f
XBIN5 in_src in5 vdd 0 ringwell_tb_buf
XCH5 in5 out5 pb5 nb5 y5_5 y6_5 vdd 0 ringwell_load_chain
COUT5 out5 0 2f

.control
set num_threads=1
save v(vsense) v(flag) v(xdut.xcore.headn) v(xdut.xcore.headp)

* Gear, because trapezoidal integration rings from step to step over the long steps of an idle
* run
option method=gear

* IDLE MARGINS
* The first 10 us after the release, in steps of at most 10 ns. Steps of 100 ns and more carried
* an idle HEAD past its trip in mismatch samples that hold with finer steps. FLAG latches, so its
* highest level after the release counts a false flag, and each HEAD's furthest excursion from
* its rail shows how near the idle heads brought it to its trip.
tran 1n 10.01u 0 10n
let armed = time ge 12n
let half = v(vsense)[0] / 2
let false_flags = vecmax(v(flag) * armed) ge half
let headn_drop_v = v(vsense)[0] - vecmin(v(xdut.xcore.headn) + 10 * (1 - armed))
let headp_rise_v = vecmax(v(xdut.xcore.headp) * armed)
echo "false_flags = $&false_flags"
echo "headn_drop_v = $&headn_drop_v"
echo "headp_rise_v = $&headp_rise_v"
.endc
.end
