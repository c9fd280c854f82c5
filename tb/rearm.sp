* ringwell rearm bench
.param tr=10p tf=100p ipk={qf/(tf-tr)}
.param tfirst=12n treset=75n tsecond=80n
.csparam treset={treset}
.csparam tsecond={tsecond}
* The n-well run at ss stops on its last step at the default charge tolerance
.option chgtol=1e-16
.include spice/ringwell_core.sp
.include spice/ringwell.sp
.include tb/load.sp
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* The first strike lifts its well for about 3 tau0, 60 ns at the longest, so the reset starts
* 63 ns after it. The second strike lands 5 ns after the reset starts, 3 ns after its release.
VRST rst_src 0 PWL(0 {vdd} 3n {vdd} 3.05n 0 {treset} 0 {treset+50p} {vdd} {treset+2n} {vdd}
+ {treset+2.05n} 0)
VEN en_src 0 {vdd}
VRNG rng_src 0 {rng*vdd}
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf

* SENSOR
XDUT pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 rst en rngp flag vdd 0 ringwell
CFLAG flag 0 50f

* MONITORED LOAD
* Inputs held low, so Y5 is high with its nfet off and Y6 low with its pfet off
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

* STRIKES
* Both on chain 1, pol 0 from an off NMOS drain into its p-well, pol 1 from the n-well into an
* off PMOS drain
ISN1 y5_0 pb0 EXP(0 {ipk*(pol==0)} {tfirst} {tr} {tfirst} {tf})
ISP1 nb0 y6_0 EXP(0 {ipk*(pol==1)} {tfirst} {tr} {tfirst} {tf})
ISN2 y5_0 pb0 EXP(0 {ipk*(pol==0)} {tsecond} {tr} {tsecond} {tf})
ISP2 nb0 y6_0 EXP(0 {ipk*(pol==1)} {tsecond} {tr} {tsecond} {tf})

* STEP CONTROL
* Breakpoints over each strike, as in the strike bench
VSTEP1 step1 0 PWL(0 0 {tfirst} 0
+ {tfirst+0.05*tf} 0 {tfirst+0.1*tf} 0 {tfirst+0.15*tf} 0 {tfirst+0.2*tf} 0 {tfirst+0.25*tf} 0
+ {tfirst+0.3*tf} 0 {tfirst+0.35*tf} 0 {tfirst+0.4*tf} 0 {tfirst+0.45*tf} 0 {tfirst+0.5*tf} 0
+ {tfirst+0.55*tf} 0 {tfirst+0.6*tf} 0 {tfirst+0.65*tf} 0 {tfirst+0.7*tf} 0 {tfirst+0.75*tf} 0
+ {tfirst+0.8*tf} 0 {tfirst+0.85*tf} 0 {tfirst+0.9*tf} 0 {tfirst+0.95*tf} 0 {tfirst+1*tf} 0
+ {tfirst+1.05*tf} 0 {tfirst+1.1*tf} 0 {tfirst+1.15*tf} 0 {tfirst+1.2*tf} 0 {tfirst+1.25*tf} 0
+ {tfirst+1.3*tf} 0 {tfirst+1.35*tf} 0 {tfirst+1.4*tf} 0 {tfirst+1.45*tf} 0 {tfirst+1.5*tf} 0
+ {tfirst+1.55*tf} 0 {tfirst+1.6*tf} 0 {tfirst+1.65*tf} 0 {tfirst+1.7*tf} 0 {tfirst+1.75*tf} 0
+ {tfirst+1.8*tf} 0 {tfirst+1.85*tf} 0 {tfirst+1.9*tf} 0 {tfirst+1.95*tf} 0 {tfirst+2*tf} 0
+ {tfirst+2.05*tf} 0 {tfirst+2.1*tf} 0 {tfirst+2.15*tf} 0 {tfirst+2.2*tf} 0 {tfirst+2.25*tf} 0
+ {tfirst+2.3*tf} 0 {tfirst+2.35*tf} 0 {tfirst+2.4*tf} 0 {tfirst+2.45*tf} 0 {tfirst+2.5*tf} 0
+ {tfirst+2.55*tf} 0 {tfirst+2.6*tf} 0 {tfirst+2.65*tf} 0 {tfirst+2.7*tf} 0 {tfirst+2.75*tf} 0
+ {tfirst+2.8*tf} 0 {tfirst+2.85*tf} 0 {tfirst+2.9*tf} 0 {tfirst+2.95*tf} 0 {tfirst+3*tf} 0
+ {tfirst+3.2*tf} 0 {tfirst+3.4*tf} 0 {tfirst+3.6*tf} 0 {tfirst+3.8*tf} 0 {tfirst+4*tf} 0
+ {tfirst+4.2*tf} 0 {tfirst+4.4*tf} 0 {tfirst+4.6*tf} 0 {tfirst+4.8*tf} 0 {tfirst+5*tf} 0
+ {tfirst+5.2*tf} 0 {tfirst+5.4*tf} 0 {tfirst+5.6*tf} 0 {tfirst+5.8*tf} 0 {tfirst+6*tf} 0)
RSTEP1 step1 0 1k
VSTEP2 step2 0 PWL(0 0 {tsecond} 0
+ {tsecond+0.05*tf} 0 {tsecond+0.1*tf} 0 {tsecond+0.15*tf} 0 {tsecond+0.2*tf} 0
+ {tsecond+0.25*tf} 0 {tsecond+0.3*tf} 0 {tsecond+0.35*tf} 0 {tsecond+0.4*tf} 0
+ {tsecond+0.45*tf} 0 {tsecond+0.5*tf} 0 {tsecond+0.55*tf} 0 {tsecond+0.6*tf} 0
+ {tsecond+0.65*tf} 0 {tsecond+0.7*tf} 0 {tsecond+0.75*tf} 0 {tsecond+0.8*tf} 0
+ {tsecond+0.85*tf} 0 {tsecond+0.9*tf} 0 {tsecond+0.95*tf} 0 {tsecond+1*tf} 0
+ {tsecond+1.05*tf} 0 {tsecond+1.1*tf} 0 {tsecond+1.15*tf} 0 {tsecond+1.2*tf} 0
+ {tsecond+1.25*tf} 0 {tsecond+1.3*tf} 0 {tsecond+1.35*tf} 0 {tsecond+1.4*tf} 0
+ {tsecond+1.45*tf} 0 {tsecond+1.5*tf} 0 {tsecond+1.55*tf} 0 {tsecond+1.6*tf} 0
+ {tsecond+1.65*tf} 0 {tsecond+1.7*tf} 0 {tsecond+1.75*tf} 0 {tsecond+1.8*tf} 0
+ {tsecond+1.85*tf} 0 {tsecond+1.9*tf} 0 {tsecond+1.95*tf} 0 {tsecond+2*tf} 0
+ {tsecond+2.05*tf} 0 {tsecond+2.1*tf} 0 {tsecond+2.15*tf} 0 {tsecond+2.2*tf} 0
+ {tsecond+2.25*tf} 0 {tsecond+2.3*tf} 0 {tsecond+2.35*tf} 0 {tsecond+2.4*tf} 0
+ {tsecond+2.45*tf} 0 {tsecond+2.5*tf} 0 {tsecond+2.55*tf} 0 {tsecond+2.6*tf} 0
+ {tsecond+2.65*tf} 0 {tsecond+2.7*tf} 0 {tsecond+2.75*tf} 0 {tsecond+2.8*tf} 0
+ {tsecond+2.85*tf} 0 {tsecond+2.9*tf} 0 {tsecond+2.95*tf} 0 {tsecond+3*tf} 0
+ {tsecond+3.2*tf} 0 {tsecond+3.4*tf} 0 {tsecond+3.6*tf} 0 {tsecond+3.8*tf} 0 {tsecond+4*tf} 0
+ {tsecond+4.2*tf} 0 {tsecond+4.4*tf} 0 {tsecond+4.6*tf} 0 {tsecond+4.8*tf} 0 {tsecond+5*tf} 0
+ {tsecond+5.2*tf} 0 {tsecond+5.4*tf} 0 {tsecond+5.6*tf} 0 {tsecond+5.8*tf} 0 {tsecond+6*tf} 0)
RSTEP2 step2 0 1k

.control
set num_threads=1
save v(flag) v(vdd)
* The stop time is off the grid of maximum steps: a run ending on that grid can leave a last
* step of 1e-23 s and abort
tran 5p 100.01n 0 100p
let supply = v(vdd)[0]
write rearm.raw v(flag)
echo "t_reset = $&treset" > rearm.txt
echo "t_second = $&tsecond" >> rearm.txt
echo "window = 2e-08" >> rearm.txt
echo "vdd = $&supply" >> rearm.txt
.endc
.end
