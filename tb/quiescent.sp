* ringwell quiescent bench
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

* OFFSET
* Worst of the twelve wells, each against its own rail
BOFF offset 0 V = max(max(max(max(abs(v(pb0)), abs(v(pb1))), max(abs(v(pb2)), abs(v(pb3)))),
+ max(max(abs(v(pb4)), abs(v(pb5))), max(abs(v(vsense) - v(nb0)), abs(v(vsense) - v(nb1))))),
+ max(max(abs(v(vsense) - v(nb2)), abs(v(vsense) - v(nb3))), max(abs(v(vsense) - v(nb4)), abs(v(vsense) - v(nb5)))))

.control
set num_threads=1
save v(offset) i(vsense)

* Gear, because trapezoidal integration rings from step to step over the long steps of an idle
* run
option method=gear

* OFFSET AND CURRENT
* The run lasts 1 ms since the heads drift at leakage rates
tran 1u 1m
let late = time ge 800u
let offset_mv = 1e3 * vecmax(v(offset) * late)
echo "offset_mv = $&offset_mv"

* Averaged on an even grid, since the solver's steps are uneven
linearize i(vsense)
let late = time ge 800u
let current_ua = -1e6 * mean(i(vsense) * late) / mean(late)
echo "current_ua = $&current_ua"
.endc
.end
