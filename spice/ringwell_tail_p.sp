* ringwell_tail_p: latching tail and sense bias for the n-well heads
.subckt ringwell_tail_p HEAD ARMB DETB VBP VDD VSS

* SENSE BIAS
* Four thick 0.42/20 nfets in series set IB near 200 nA at tt. XMR is sixteen sense devices in
* parallel, so every head idles near IB/16.
XNB1 NBM1 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 NBM2 VDD NBM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB3 NBM3 VDD NBM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB4 VBP VDD NBM3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=40.64 ps=45.82

* HEAD SINK
* The diode takes the heads' current and holds HEAD near 0.2 V, so HEAD moves by decades of
* current rather than by a threshold. XDS opens it once the latch sets.
XDH HEAD HEAD DSRC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS DSRC DETB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INV1, HEAD TO DETB
* XN1 mirrors 0.42 of the diode's current onto DETB against the keeper source XPK, so DETB falls
* once the heads' current passes 2.3 times that of six idle heads at tt. At a 1:1 mirror the
* idle heads alone matched the keeper and FLAG rose 50 ns after release.
XN1 DETB HEAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK DETB VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV2, DETB TO HEAD
* The pull-up sits on an ARMB device, so the reset never fights the latch. It is hvt because
* DETB idles about 0.3 V below VDD, where a standard pfet leaked into HEAD and closed the loop.
XP2 HEAD DETB PARM VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPA PARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* RESET
XNR HEAD ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI ARML ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XNI ARML ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRD DETB ARML VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ringwell_tail_p
