* ringwell_tail_p: latching tail and sense bias for the n-well heads
.subckt ringwell_tail_p HEAD ARMB DETB VBP VDD VSS

* SENSE BIAS
* Sixteen thick 0.42/20 nfets in series sink IB from X: 47 nA at tt, 14 nA at ss, 59 nA at ff
XNB1 X VDD NB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 NB1 VDD NB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB3 NB2 VDD NB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB4 NB3 VDD NB4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB5 NB4 VDD NB5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB6 NB5 VDD NB6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB7 NB6 VDD NB7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB8 NB7 VDD NB8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB9 NB8 VDD NB9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB10 NB9 VDD NB10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB11 NB10 VDD NB11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB12 NB11 VDD NB12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB13 NB12 VDD NB13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB14 NB13 VDD NB14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB15 NB14 VDD NB15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB16 NB15 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Replica of six sense devices. XMB holds its drain below VBP, so at tt and ss it runs saturated
* like the heads
XMR X VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=4.06 pd=28.74 ps=33.32
* lvt follower: X sits about 0.4 V (tt) and 0.7 V (ss) below VBP, which leaves the IB stack its
* headroom at ss. At ff the replica leaks past IB and X and VBP both rest near VDD.
XMB VSS X VBP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Four thick 0.42/20 pfets pull VBP up against the follower, a few nanoamperes
XPF1 PF1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2 PF2 VSS PF1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF3 PF3 VSS PF2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4 VBP VSS PF3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 290 fF sets the dominant pole of the bias loop on X: 51 deg of phase margin at ss under reset,
* where the six sense gates hang on VBP, against 35 deg with 72 fF
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 18 fF holds VBP against the refresh switches' edges
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* KEEPER
* Three idle sense devices whose drains sit at KD, near HEAD's rest level, carry the heads' own current
XD1 KD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XD2 KD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XD3 KD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* lvt keeps KD low, so the three share the heads' drain-induced gain
XKD KD KD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Eight times XKD: four times the six idle heads' current, enough that a mismatch of the mirror leaves HEAD at rest
XK HEAD KD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 nf=8 ad=0.4872 as=0.609 pd=4.84 ps=6.42

* INV1, HEAD TO LAT
* HEAD reaches G1 through 18 fF, about 0.85 of its rise, so the trip no longer waits for a threshold
XCS HEAD G1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 1/0.35 rests at a sixteenth of XP1's current. At 0.15 um its drain-induced gain ate that margin at ff
XN1 LAT G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One sense device as the pull-up, so LAT's margin follows the heads' bias
XP1 LAT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* One sense device into sixteen XN1 in parallel sets G1's rest level
XD4 VB1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
XB1 VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XCB1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Leak and refresh of G1, as for the sense gates. ARMD holds the refresh about 1 ns past the
* release, so G1 is set with HEAD at its armed rest level and not at the reset level of 0 V.
XRL G1 VB1 VB1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG G1 ARMD VB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV2, LAT TO HEAD
* Standard Vt: an lvt pull-up leaked into HEAD at ff once LAT drooped, and latched with no strike
XP2 HEAD LAT PARM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Series ARMB device at the same size, so the reset never fights the latch
XPA PARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* 0.5 um clears HEAD from VDD within the 2 ns pulse at ss
XNR HEAD ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Minimum inverter for the local ARM that LAT's reset and ARMD take
XPI ARML ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XNI ARML ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um restores LAT against a latch that has just been opened
XPRD LAT ARML VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A short pull-up and a 0.42/4 pull-down into 8 fF: ARMD rises with the reset and falls about
* 1 ns after it, and the capacitor keeps the pull-down's gate edge from kicking ARMD past VDD
XPD ARMD ARML VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND ARMD ARML VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD ARMD VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* DETB BUFFER
* The latch node stays inside the tail, as in the p-well tail. The first stage trips high and
* the second low, to pass a falling LAT early.
XBP1 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XBN1 LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 DETB LATB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XBN2 DETB LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ringwell_tail_p
