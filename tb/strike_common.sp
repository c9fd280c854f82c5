.param tr=10p tf=100p tstrike=12n ipk={qf/(tf-tr)}
.include tb/load.sp
.include tb/drivers.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROLS
* The including deck drives rst_src. The range is set from the start, so no mode change is near
* the strike.
VEN en_src 0 {vdd}
VRNG rng_src 0 {rng*vdd}
XBRST rst_src rst vdd 0 ringwell_tb_buf
XBEN en_src en vdd 0 ringwell_tb_buf
XBRNG rng_src rngp vdd 0 ringwell_tb_buf

* SENSOR
* The cells of ringwell sit at the top of the bench, so sign-off renames the drawn core's inner
* nodes as it extracts them
XIN rst en rngp arm armb rngi rngb vdd 0 ringwell_inputs
XCORE pb0 pb1 pb2 pb3 pb4 pb5 nb0 nb1 nb2 nb3 nb4 nb5 arm armb rngi rngb det detb vdd 0 ringwell_core
XOUT det detb arm flag vdd 0 ringwell_outbuf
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

* STRIKE
* Double exponential of charge qf: pol 0 from an off NMOS drain into its p-well, pol 1 from the
* n-well into an off PMOS drain. Only the source of the struck chain has a non-zero amplitude.
ISN0 y5_0 pb0 EXP(0 {ipk*(pol==0)*(hit==1)} {tstrike} {tr} {tstrike} {tf})
ISP0 nb0 y6_0 EXP(0 {ipk*(pol==1)*(hit==1)} {tstrike} {tr} {tstrike} {tf})
ISN1 y5_1 pb1 EXP(0 {ipk*(pol==0)*(hit==2)} {tstrike} {tr} {tstrike} {tf})
ISP1 nb1 y6_1 EXP(0 {ipk*(pol==1)*(hit==2)} {tstrike} {tr} {tstrike} {tf})
ISN2 y5_2 pb2 EXP(0 {ipk*(pol==0)*(hit==3)} {tstrike} {tr} {tstrike} {tf})
ISP2 nb2 y6_2 EXP(0 {ipk*(pol==1)*(hit==3)} {tstrike} {tr} {tstrike} {tf})
ISN3 y5_3 pb3 EXP(0 {ipk*(pol==0)*(hit==4)} {tstrike} {tr} {tstrike} {tf})
ISP3 nb3 y6_3 EXP(0 {ipk*(pol==1)*(hit==4)} {tstrike} {tr} {tstrike} {tf})
ISN4 y5_4 pb4 EXP(0 {ipk*(pol==0)*(hit==5)} {tstrike} {tr} {tstrike} {tf})
ISP4 nb4 y6_4 EXP(0 {ipk*(pol==1)*(hit==5)} {tstrike} {tr} {tstrike} {tf})
ISN5 y5_5 pb5 EXP(0 {ipk*(pol==0)*(hit==6)} {tstrike} {tr} {tstrike} {tf})
ISP5 nb5 y6_5 EXP(0 {ipk*(pol==1)*(hit==6)} {tstrike} {tr} {tstrike} {tf})

* STEP CONTROL
* Breakpoints every twentieth of tf over the strike's first three tf, and every fifth over the
* next three, so the solver resolves its 10 ps rise. A plain 20 ps maximum step read the well
* excursion 3 % low and the p-well flag delay at tt 17 % long against 5 ps steps.
VSTEP step 0 PWL(0 0 {tstrike} 0
+ {tstrike+0.05*tf} 0 {tstrike+0.1*tf} 0 {tstrike+0.15*tf} 0 {tstrike+0.2*tf} 0
+ {tstrike+0.25*tf} 0 {tstrike+0.3*tf} 0 {tstrike+0.35*tf} 0 {tstrike+0.4*tf} 0
+ {tstrike+0.45*tf} 0 {tstrike+0.5*tf} 0 {tstrike+0.55*tf} 0 {tstrike+0.6*tf} 0
+ {tstrike+0.65*tf} 0 {tstrike+0.7*tf} 0 {tstrike+0.75*tf} 0 {tstrike+0.8*tf} 0
+ {tstrike+0.85*tf} 0 {tstrike+0.9*tf} 0 {tstrike+0.95*tf} 0 {tstrike+1*tf} 0
+ {tstrike+1.05*tf} 0 {tstrike+1.1*tf} 0 {tstrike+1.15*tf} 0 {tstrike+1.2*tf} 0
+ {tstrike+1.25*tf} 0 {tstrike+1.3*tf} 0 {tstrike+1.35*tf} 0 {tstrike+1.4*tf} 0
+ {tstrike+1.45*tf} 0 {tstrike+1.5*tf} 0 {tstrike+1.55*tf} 0 {tstrike+1.6*tf} 0
+ {tstrike+1.65*tf} 0 {tstrike+1.7*tf} 0 {tstrike+1.75*tf} 0 {tstrike+1.8*tf} 0
+ {tstrike+1.85*tf} 0 {tstrike+1.9*tf} 0 {tstrike+1.95*tf} 0 {tstrike+2*tf} 0
+ {tstrike+2.05*tf} 0 {tstrike+2.1*tf} 0 {tstrike+2.15*tf} 0 {tstrike+2.2*tf} 0
+ {tstrike+2.25*tf} 0 {tstrike+2.3*tf} 0 {tstrike+2.35*tf} 0 {tstrike+2.4*tf} 0
+ {tstrike+2.45*tf} 0 {tstrike+2.5*tf} 0 {tstrike+2.55*tf} 0 {tstrike+2.6*tf} 0
+ {tstrike+2.65*tf} 0 {tstrike+2.7*tf} 0 {tstrike+2.75*tf} 0 {tstrike+2.8*tf} 0
+ {tstrike+2.85*tf} 0 {tstrike+2.9*tf} 0 {tstrike+2.95*tf} 0 {tstrike+3*tf} 0
+ {tstrike+3.2*tf} 0 {tstrike+3.4*tf} 0 {tstrike+3.6*tf} 0 {tstrike+3.8*tf} 0 {tstrike+4*tf} 0
+ {tstrike+4.2*tf} 0 {tstrike+4.4*tf} 0 {tstrike+4.6*tf} 0 {tstrike+4.8*tf} 0 {tstrike+5*tf} 0
+ {tstrike+5.2*tf} 0 {tstrike+5.4*tf} 0 {tstrike+5.6*tf} 0 {tstrike+5.8*tf} 0 {tstrike+6*tf} 0)
RSTEP step 0 1k

* PROBE
BPOL polv 0 V = pol
* The latch output that rises on a detection: DET for the p-well, the inverse of DETB for the n-well
BDET detv 0 V = pw0*v(det) + pw1*(v(vdd) - v(detb))
* Selectors are evaluated as parameters, because inside a B-source hit==6 read false with
* hit=6 and the hit=6 runs printed a well excursion of 0
.param pw0={pol==0} pw1={pol==1}
.param h1={hit==1} h2={hit==2} h3={hit==3} h4={hit==4} h5={hit==5} h6={hit==6}
BWELL wellv 0 V = h1*(pw0*v(pb0) + pw1*v(nb0)) + h2*(pw0*v(pb1) + pw1*v(nb1)) + h3*(pw0*v(pb2) + pw1*v(nb2)) + h4*(pw0*v(pb3) + pw1*v(nb3)) + h5*(pw0*v(pb4) + pw1*v(nb4)) + h6*(pw0*v(pb5) + pw1*v(nb5))

* The struck head's sense gate less its bias, in mV
BGATE gatev 0 V = 1000*(h1*(pw0*(v(xcore.xhn0.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp0.gate) - v(xcore.vbp)))
+ + h2*(pw0*(v(xcore.xhn1.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp1.gate) - v(xcore.vbp)))
+ + h3*(pw0*(v(xcore.xhn2.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp2.gate) - v(xcore.vbp)))
+ + h4*(pw0*(v(xcore.xhn3.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp3.gate) - v(xcore.vbp)))
+ + h5*(pw0*(v(xcore.xhn4.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp4.gate) - v(xcore.vbp)))
+ + h6*(pw0*(v(xcore.xhn5.gate) - v(xcore.vbn)) + pw1*(v(xcore.xhp5.gate) - v(xcore.vbp))))

* The struck head's inverter output, rising as its node passes the trip: SNB of a p-well head,
* the inverse of SPB of an n-well head
BSN snv 0 V = h1*(pw0*v(xcore.xhn0.snb) + pw1*(v(vdd) - v(xcore.xhp0.spb)))
+ + h2*(pw0*v(xcore.xhn1.snb) + pw1*(v(vdd) - v(xcore.xhp1.spb)))
+ + h3*(pw0*v(xcore.xhn2.snb) + pw1*(v(vdd) - v(xcore.xhp2.spb)))
+ + h4*(pw0*v(xcore.xhn3.snb) + pw1*(v(vdd) - v(xcore.xhp3.spb)))
+ + h5*(pw0*v(xcore.xhn4.snb) + pw1*(v(vdd) - v(xcore.xhp4.spb)))
+ + h6*(pw0*v(xcore.xhn5.snb) + pw1*(v(vdd) - v(xcore.xhp5.spb)))

.control
set num_threads=1
save v(flag) v(detv) v(wellv) v(snv) v(vdd) v(polv) v(gatev)
tran 5p 32n 0 100p
meas tran sense_gate_mv find v(gatev) at=11.9n
let det = v(detv)
let well = v(wellv)
let sn = v(snv)
let supply = v(vdd)[0]
write strike.raw v(flag) det well sn
echo "t0 = 1.2e-08" > strike.txt
echo "window = 2e-08" >> strike.txt
echo "vdd = $&supply" >> strike.txt
let polarity = v(polv)[0]
echo "pol = $&polarity" >> strike.txt
.endc
.end
