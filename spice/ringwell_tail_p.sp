* ringwell_tail_p: n-well bias and latching tail
.subckt ringwell_tail_p HEAD ARMB DETB VBP VKP VCP VDD VSS

* SENSE BIAS
* Sixteen thick 0.42/20 nfets in series sink IB from X: 47 nA at tt, 14 nA at ss, 59 nA at ff
XNB1 X VDD NB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB2 NB1 VDD NB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB3 NB2 VDD NB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB4 NB3 VDD NB4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB5 NB4 VDD NB5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB6 NB5 VDD NB6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB7 NB6 VDD NB7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB8 NB7 VDD NB8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB9 NB8 VDD NB9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB10 NB9 VDD NB10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB11 NB10 VDD NB11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB12 NB11 VDD NB12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB13 NB12 VDD NB13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB14 NB13 VDD NB14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB15 NB14 VDD NB15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the sixteen, same size
XNB16 NB15 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Replica of three sense devices, so each head idles at IB/3: the sensor stays under 0.5 uA at tt
XMR X VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=14.37 ps=18.96
* lvt follower: X sits about 0.4 V (tt) and 0.7 V (ss) below VBP, which leaves the IB stack its
* headroom at ss. At ff the replica leaks past IB and X and VBP both rest near VDD.
XMB VSS X VBP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four thick 0.42/20 in series: a few nanoamperes into the follower
XPF1 PF1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the four, same size
XPF2 PF2 VSS PF1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the four, same size
XPF3 PF3 VSS PF2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* next of the four, same size
XPF4 VBP VSS PF3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 12 x 12 um: the bias loop's dominant pole, 51 deg of phase margin at ss under reset
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 3 x 3 um holds VBP against the refresh switches' edges
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* CASCODE BIAS
* Two lvt diodes below VDD put VCP 0.9 V below VDD at tt and ff and 1.2 V at ss, so the sense
* drains sit near the replica's drain at tt and further from VDD at ss, where the struck device
* needs its drain-induced gain.
* lvt 0.42/1, upper diode
XCD1 CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 0.42/1, lower diode: the pair drops 0.89 V at tt, 1.23 V at ss, 1.08 V at ff
XCD2 VCP VCP CB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Two 0.42/8 in series on VKP sink the diodes' current. One alone drew 30 nA more at tt and
* held the sense drains lower there, where they idle on their drain-induced leakage.
* upper of the pair
XFS VCP VKP FS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lower of the pair
XFS2 FS VKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 x 3 um holds VCP against the cascodes' drain edges
XCCP VCP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* KEEPER REFERENCE
* Three idle sense devices, each behind its own cascode as in a head, into a diode of three 0.42/1
* units in series. Every head's keeper is one such unit, nine times a head's idle current by ratio.
* sense device copy
XRS1 RD1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* its cascode, as in a head
XRC1 VKP VCP RD1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense device copy
XRS2 RD2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* its cascode, as in a head
XRC2 VKP VCP RD2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense device copy
XRS3 RD3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* its cascode, as in a head
XRC3 VKP VCP RD3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper unit, diode-connected
XKD1 VKP VKP KM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper unit in series
XKD2 KM1 VKP KM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper unit in series
XKD3 KM2 VKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 x 8 um to VDD, four times the keepers' gates: VKP starts at VDD at power-up
XCKP VKP VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* INV1, HEAD TO DETB
* DETB is the latch node itself, since the output gate sits beside the tail
* lvt 1/0.15: the trip sits low, so a rising HEAD flips it early
XN1 DETB HEAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.68/0.15 pull-up restores DETB within the reset pulse
XP1 DETB HEAD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.26 ps=3.26

* INV2, DETB TO HEAD
* 0.42/0.9 at 0.1 V on HEAD beats six idle drivers at ff and loses to one driver at ss
XN2 HEAD DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.15 completes the latch
XP2 HEAD DETB PARM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* the same size on ARMB, so the reset never fights the latch
XPA PARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* RESET
* 1.5/0.15 clears HEAD from VDD within the reset pulse at ss
XNR HEAD ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ringwell_tail_p
