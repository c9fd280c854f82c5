* ringwell_tail_n: sense bias, keeper reference and latch for the p-well heads
.subckt ringwell_tail_n HEAD ARM DET VBN VKN VDD VSS

* SENSE BIAS
* ten thick 0.42/20 pfets in series source IB, 23 nA at tt, 4.3 nA at ss, 36 nA at ff
XPB1 PB1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 PB2 VSS PB1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB3 PB3 VSS PB2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB4 PB4 VSS PB3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 PB5 VSS PB4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB6 PB6 VSS PB5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB7 PB7 VSS PB6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB8 PB8 VSS PB7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB9 PB9 VSS PB8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB10 VBN VSS PB9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* A fast supply ramp lifts START through XCS, and XSF then charges VBN and the six sense gates
* from the rail until VBN, through XSD, pulls START back down. START then rests at VSS with XSF's
* gate below its source, so none of the three carries current while armed.
* 4x4 MIM: START reaches 1.15 V on the 1 us ramp at ss over its 12 fF of wiring, where 3x3 left VBN 14 us
XCS START VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 0.42/1: VBN within 2 % 0.9 us after the 1 us ramp at ss, against 59 us on IB alone
XSF VDD START VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one sense unit, as XRF: ends the kick as VBN nears its level; 4 um stopped it short at ss
XSD START VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REPLICA
* four sense units: each idles at IB/4 with its drain at VBN
XRP VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Nine fingers take up the refresh switches' charge left on VBN at release
XVD VBN ARM VBN VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=9 ad=0.609 as=0.609 pd=4.78 ps=4.78

* KEEPER REFERENCE
* one sense unit, the device of MS, with its drain near SN's rest level
XRF VKN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The diode is eight keeper units in series, so each keeper carries about eight times the
* reference current and the diode's mismatch stays well below the keeper's.
* lvt 0.42/0.5, as XMK
XKD1 KD1 VKN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD2 KD2 VKN KD1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD3 KD3 VKN KD2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD4 KD4 VKN KD3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD5 KD5 VKN KD4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD6 KD6 VKN KD5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD7 KD7 VKN KD6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/0.5, as XMK
XKD8 VKN VKN KD7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VKN starts at VSS on its capacitor, so every keeper starts strong at power-up.
* 12x12 MIM, 288 fF: ARM's rise couples into VKN over about 3 fF of drawn wiring, and VKN takes
* microseconds to return, so the decoupling sets how much keeper current the release leaves
XCK VKN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* INV1, HEAD TO DET
* DET is the latch node itself, since the output gate sits beside the tail
* lvt 3/0.35 over 0.42/0.15 trips high and drives DET to the output gate: 0.06 ns sooner at ss
* than 2 um on the far head, which takes the longest
XP1 DET HEAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* minimum
XN1 DET HEAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV2, DET TO HEAD
* 0.42/0.5 holds HEAD against six drivers' leakage and loses to one driver
XP2 HEAD DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.15 completes HEAD's fall once DET rises
XN2 HEAD DET NARM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* as XN2: the pull-down is cut while disarmed, so the reset never fights the latch
XNA NARM ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* RESET
* 2/0.15 restores HEAD past INV1's trip within the 2 ns pulse at ss, against 44 fF of drawn line
XPR HEAD ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ringwell_tail_n
