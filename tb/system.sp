* ringwell system bench
.param tr=10p tf=100p
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp

* SUPPLY
* One supply for sensor, load and drivers
VDD vdd 0 PWL(0 0 100n {vdd})

* CONTROLS
* RST is held through power-up, pulsed for 2 ns at least 60 ns after each strike, and held across
* each range change. The driver inputs follow the supply during the ramp.
VRST rst_src 0 PWL(0 0 100n {vdd} 200n {vdd} 200.05n 0
+ 320n 0 320.05n {vdd} 322n {vdd} 322.05n 0
+ 470n 0 470.05n {vdd} 472n {vdd} 472.05n 0
+ 540n 0 540.05n {vdd} 620n {vdd} 620.05n 0
+ 750n 0 750.05n {vdd} 752n {vdd} 752.05n 0
+ 890n 0 890.05n {vdd} 892n {vdd} 892.05n 0
+ 960n 0 960.05n {vdd} 1060n {vdd} 1060.05n 0
+ 1140n 0 1140.05n {vdd} 1142n {vdd} 1142.05n 0)
VEN en_src 0 PWL(0 0 100n {vdd} 1200n {vdd} 1200.05n 0)
VRNG rng_src 0 PWL(0 0 580n 0 580.05n {vdd} 1000n {vdd} 1000.05n 0)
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

* STRIKES
* Range 0, 20 fC: p-well of chain 1, then n-well of chain 6
ISA y5_0 pb0 EXP(0 {20f/(tf-tr)} 250n {tr} 250n {tf})
ISB nb5 y6_5 EXP(0 {20f/(tf-tr)} 400n {tr} 400n {tf})
* Range 1: 10 fC on the p-well of chain 6, 50 fC on the n-well of chain 1
ISC y5_5 pb5 EXP(0 {10f/(tf-tr)} 680n {tr} 680n {tf})
ISD nb0 y6_0 EXP(0 {50f/(tf-tr)} 820n {tr} 820n {tf})
* Range 0, 20 fC on the p-well of chain 4, 10 ns after the release that follows the range change
ISE y5_3 pb3 EXP(0 {20f/(tf-tr)} 1070n {tr} 1070n {tf})
* EN low, 50 fC on the p-well of chain 3
ISF y5_2 pb2 EXP(0 {50f/(tf-tr)} 1250n {tr} 1250n {tf})

.control
set num_threads=1
save v(flag) v(vdd)
tran 10p 1300.01n 0 50p
let supply = vecmax(v(vdd))
write system.raw v(flag)

* CHECKPOINTS
* 20 ns after each event, except the release before strike E, checked 5 ns after it so that a
* flag raised by the release itself is told apart from the strike's
echo "vdd = $&supply" > system.txt
echo "checks = 20" >> system.txt
echo "check1_t = 120e-9" >> system.txt
echo "check1_level = 0" >> system.txt
echo "check2_t = 220e-9" >> system.txt
echo "check2_level = 0" >> system.txt
echo "check3_t = 270e-9" >> system.txt
echo "check3_level = 1" >> system.txt
echo "check4_t = 340e-9" >> system.txt
echo "check4_level = 0" >> system.txt
echo "check5_t = 420e-9" >> system.txt
echo "check5_level = 1" >> system.txt
echo "check6_t = 490e-9" >> system.txt
echo "check6_level = 0" >> system.txt
echo "check7_t = 560e-9" >> system.txt
echo "check7_level = 0" >> system.txt
echo "check8_t = 600e-9" >> system.txt
echo "check8_level = 0" >> system.txt
echo "check9_t = 640e-9" >> system.txt
echo "check9_level = 0" >> system.txt
echo "check10_t = 700e-9" >> system.txt
echo "check10_level = 0" >> system.txt
echo "check11_t = 770e-9" >> system.txt
echo "check11_level = 0" >> system.txt
echo "check12_t = 840e-9" >> system.txt
echo "check12_level = 1" >> system.txt
echo "check13_t = 910e-9" >> system.txt
echo "check13_level = 0" >> system.txt
echo "check14_t = 980e-9" >> system.txt
echo "check14_level = 0" >> system.txt
echo "check15_t = 1020e-9" >> system.txt
echo "check15_level = 0" >> system.txt
echo "check16_t = 1065e-9" >> system.txt
echo "check16_level = 0" >> system.txt
echo "check17_t = 1090e-9" >> system.txt
echo "check17_level = 1" >> system.txt
echo "check18_t = 1160e-9" >> system.txt
echo "check18_level = 0" >> system.txt
echo "check19_t = 1220e-9" >> system.txt
echo "check19_level = 0" >> system.txt
echo "check20_t = 1270e-9" >> system.txt
echo "check20_level = 0" >> system.txt
.endc
.end
