* ringwell system bench
.param tr=10p tf=100p
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp

* SUPPLY
* One supply for sensor, load and drivers
VDD vdd 0 PWL(0 0 1u {vdd})

* CONTROLS
* RST is held 60 us past the ramp, which the sense bias needs to settle at ss, then pulsed for
* 2 ns at least 60 ns after each strike, and held across each range change. The driver inputs
* follow the supply during the ramp.
VRST rst_src 0 PWL(0 0 1u {vdd} 61100n {vdd} 61100.05n 0
+ 61220n 0 61220.05n {vdd} 61222n {vdd} 61222.05n 0
+ 61370n 0 61370.05n {vdd} 61372n {vdd} 61372.05n 0
+ 61440n 0 61440.05n {vdd} 61520n {vdd} 61520.05n 0
+ 61650n 0 61650.05n {vdd} 61652n {vdd} 61652.05n 0
+ 61790n 0 61790.05n {vdd} 61792n {vdd} 61792.05n 0
+ 61860n 0 61860.05n {vdd} 61960n {vdd} 61960.05n 0
+ 62040n 0 62040.05n {vdd} 62042n {vdd} 62042.05n 0)
VEN en_src 0 PWL(0 0 1u {vdd} 62100n {vdd} 62100.05n 0)
VRNG rng_src 0 PWL(0 0 61480n 0 61480.05n {vdd} 61900n {vdd} 61900.05n 0)
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf

* SENSOR
XDUT pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 rst en rngp flag vdd 0 ringwell
CFLAG flag 0 50f

* MONITORED LOAD
* Inputs held low, so Y5 is high with its nfet off and Y6 low with its pfet off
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

* WELL CLAMPS
* Below the ties' threshold the load's p-wells float, and at ss the solver lifts them past VDD
* until it stops (doc/failures.md). 1 Mohm to each well's own rail holds them through the ramp
* and fades out by 1.02 us, long before the first strike.
VCLAMP clamp 0 PWL(0 1 1u 1 1.02u 0)
BCP0 pb0 0 I = v(pb0) * v(clamp) / 1meg
BCP1 pb1 0 I = v(pb1) * v(clamp) / 1meg
BCP2 pb2 0 I = v(pb2) * v(clamp) / 1meg
BCP3 pb3 0 I = v(pb3) * v(clamp) / 1meg
BCP4 pb4 0 I = v(pb4) * v(clamp) / 1meg
BCP5 pb5 0 I = v(pb5) * v(clamp) / 1meg
BCN0 nb0 vdd I = (v(nb0) - v(vdd)) * v(clamp) / 1meg
BCN1 nb1 vdd I = (v(nb1) - v(vdd)) * v(clamp) / 1meg
BCN2 nb2 vdd I = (v(nb2) - v(vdd)) * v(clamp) / 1meg
BCN3 nb3 vdd I = (v(nb3) - v(vdd)) * v(clamp) / 1meg
BCN4 nb4 vdd I = (v(nb4) - v(vdd)) * v(clamp) / 1meg
BCN5 nb5 vdd I = (v(nb5) - v(vdd)) * v(clamp) / 1meg

* STEP PACING
* Steps under 10 ns carry the internal nodes of the tails' long-channel stacks past VDD during the
* ramp until the solver stops, so the run allows 10 ns steps and this source's corners cut them
* to 1 ns from the end of the ramp on. A strike's latch needs steps that short.
VPACE pace 0 PWL(0 0 1n 1 2n 0) td=61.02u r=0

* STRIKES
* Range 0, 20 fC: p-well of chain 1, then n-well of chain 6
ISA y5_0 pb0 EXP(0 {20f/(tf-tr)} 61150n {tr} 61150n {tf})
ISB nb5 y6_5 EXP(0 {20f/(tf-tr)} 61300n {tr} 61300n {tf})
* Range 1: 10 fC on the p-well of chain 6, 50 fC on the n-well of chain 1
ISC y5_5 pb5 EXP(0 {10f/(tf-tr)} 61580n {tr} 61580n {tf})
ISD nb0 y6_0 EXP(0 {50f/(tf-tr)} 61720n {tr} 61720n {tf})
* Range 0, 20 fC on the p-well of chain 4, 10 ns after the release that follows the range change
ISE y5_3 pb3 EXP(0 {20f/(tf-tr)} 61970n {tr} 61970n {tf})
* EN low, 50 fC on the p-well of chain 3
ISF y5_2 pb2 EXP(0 {50f/(tf-tr)} 62150n {tr} 62150n {tf})

.control
set num_threads=1
save v(flag) v(vdd)
tran 10p 62200.01n 0 10n
let supply = vecmax(v(vdd))
write system.raw v(flag)

* CHECKPOINTS
* 20 ns after each event, and 1 ns before each strike so that a flag raised before it is not
* taken for its detection. The release before strike E is checked 5 ns after it, since the
* strike follows at 10 ns.
echo "vdd = $&supply" > system.txt
echo "checks = 25" >> system.txt
echo "check1_t = 1020e-9" >> system.txt
echo "check1_level = 0" >> system.txt
echo "check2_t = 61120e-9" >> system.txt
echo "check2_level = 0" >> system.txt
echo "check3_t = 61149e-9" >> system.txt
echo "check3_level = 0" >> system.txt
echo "check4_t = 61170e-9" >> system.txt
echo "check4_level = 1" >> system.txt
echo "check5_t = 61240e-9" >> system.txt
echo "check5_level = 0" >> system.txt
echo "check6_t = 61299e-9" >> system.txt
echo "check6_level = 0" >> system.txt
echo "check7_t = 61320e-9" >> system.txt
echo "check7_level = 1" >> system.txt
echo "check8_t = 61390e-9" >> system.txt
echo "check8_level = 0" >> system.txt
echo "check9_t = 61460e-9" >> system.txt
echo "check9_level = 0" >> system.txt
echo "check10_t = 61500e-9" >> system.txt
echo "check10_level = 0" >> system.txt
echo "check11_t = 61540e-9" >> system.txt
echo "check11_level = 0" >> system.txt
echo "check12_t = 61579e-9" >> system.txt
echo "check12_level = 0" >> system.txt
echo "check13_t = 61600e-9" >> system.txt
echo "check13_level = 0" >> system.txt
echo "check14_t = 61670e-9" >> system.txt
echo "check14_level = 0" >> system.txt
echo "check15_t = 61719e-9" >> system.txt
echo "check15_level = 0" >> system.txt
echo "check16_t = 61740e-9" >> system.txt
echo "check16_level = 1" >> system.txt
echo "check17_t = 61810e-9" >> system.txt
echo "check17_level = 0" >> system.txt
echo "check18_t = 61880e-9" >> system.txt
echo "check18_level = 0" >> system.txt
echo "check19_t = 61920e-9" >> system.txt
echo "check19_level = 0" >> system.txt
echo "check20_t = 61965e-9" >> system.txt
echo "check20_level = 0" >> system.txt
echo "check21_t = 61990e-9" >> system.txt
echo "check21_level = 1" >> system.txt
echo "check22_t = 62060e-9" >> system.txt
echo "check22_level = 0" >> system.txt
echo "check23_t = 62120e-9" >> system.txt
echo "check23_level = 0" >> system.txt
echo "check24_t = 62149e-9" >> system.txt
echo "check24_level = 0" >> system.txt
echo "check25_t = 62170e-9" >> system.txt
echo "check25_level = 0" >> system.txt
.endc
.end
