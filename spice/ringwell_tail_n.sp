* ringwell_tail_n: latching tail and sense bias for the p-well heads
.subckt ringwell_tail_n HEAD ARM DET VBN VDD VSS

* SENSE BIAS
* Two thick 0.42/20 pfets set IB near 120 nA at tt and 25 nA at ss. XMR is sixteen sense
* devices in parallel, so every head idles near IB/16 times its drain-induced gain.
XPB1 PBM VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 VBN VSS PBM VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=40.64 ps=45.82

* INV1, HEAD TO DET
* The pull-down is starved by a long series device rather than drawn long itself, which puts
* the trip high without hanging a long gate on HEAD
XP1 DET HEAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 DET HEAD N1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1S N1S VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INV2, DET TO HEAD
* The keeper copies the bias source at three times the width, so it carries 3 IB against the
* 1.3 IB that six idle heads draw, and tracks them over corners because both follow IB. The
* pull-down sits on an ARM device, so the reset never fights the latch.
XPK1 KMID VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20 ad=0.3654 as=0.3654 pd=3.26 ps=3.26
XPK2 KSRC VSS KMID VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20 ad=0.3654 as=0.3654 pd=3.26 ps=3.26
XP2 HEAD DET KSRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 HEAD DET NARM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XNA NARM ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* RESET
XPR HEAD ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ringwell_tail_n
