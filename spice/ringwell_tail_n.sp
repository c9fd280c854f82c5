* ringwell_tail_n: latching tail and sense bias for the p-well heads
.subckt ringwell_tail_n HEAD ARM DET VBN VDD VSS

* SENSE BIAS
* Ten thick 0.42/20 pfets in series source IB: 23 nA at tt, 4.3 nA at ss, 36 nA at ff. Eight
* drew 0.53 uA in all at tt once the sense gates idled at VBN.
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
* Replica of three sense devices. The heads' drains sit near VDD, so each idles near 15 nA at tt
* and 2.2 nA at ss.
XMR VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.25 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16

* Each refresh switch leaves part of its charge on VBN at release, and more than half at slow
* edges. Nine fingers held VBN within 10 mV and the gates within 6 mV of their idle levels 9 ns
* after release at tt and ss.
XVD VBN ARM VBN VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=9 ad=0.609 as=0.609 pd=4.78 ps=4.78

* KEEPER
* Three idle sense devices whose drains sit at KD, near HEAD's rest level, carry the heads' own current
XD1 KD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD2 KD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3 KD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* lvt keeps KD near VDD, so the three share the heads' drain-induced gain
XKD KD KD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Eight times XKD: about four times the six idle heads' current. At six times, 2 of 40 mismatch
* samples flagged at ff with six chains toggling in phase.
XK HEAD KD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 nf=8 ad=0.4872 as=0.609 pd=4.84 ps=6.42

* INV1, HEAD TO LAT
* The pull-down is starved by a long series device rather than drawn long itself, which puts
* the trip high without hanging a long gate on HEAD
* lvt 2/0.35 against the starved pull-down: LAT rises once HEAD has fallen to about 0.7 V at ss
XP1 LAT HEAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 LAT HEAD N1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1S N1S VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV2, LAT TO HEAD
* 0.84 um pulls HEAD down once LAT rises. It sits on an ARM device, so the reset never fights the latch
XN2 HEAD LAT NARM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XNA NARM ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* RESET
* 1 um restores HEAD to VDD within the 2 ns pulse at ss
XPR HEAD ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DET BUFFER
* The latch node stays inside the tail, since the route of DET to the output stage is about
* 25 fF. The first stage trips low and the second high, to pass a rising LAT early.
XBN1 LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XBP1 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2 DET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 DET LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ringwell_tail_n
