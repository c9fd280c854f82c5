* ringwell_head_p: n-well tie and sense device
.subckt ringwell_head_p NB HEAD RNGB VBP ARM ARMB VDD VSS

* TIES
* Thick oxide: 0.42/1.5 gives R0 of 90 to 240 kohm over corners with a third of the channel
* capacitance per area of a thin device
XMT0 NB VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.37 gives tau1 near 0.35 ns at tt, which still lets 50 fC through at tt. 1/0.2 did not.
XMT1 NB RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.37 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE
* lvt 4/0.35 in two fingers, biased at VBP through XRB, with its body on NB. The strike then
* drives gate and body together, which halved the flag delay at tt and ss against the gate alone.
XMS HEAD GATE VDD NB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* 32 fF against about 5 fF on the gate passes 85 % of the excursion
XCC GATE NB sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* GATE LEAK
* A short lvt device with its gate at VBP holds the gate at VBP, as in the p-well head
XRB GATE VBP VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE REFRESH
* Connects the gate to VBP whenever the tail is disarmed, with a half-area dummy as in the
* p-well head
XSW GATE ARM VBP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XSWD GATE ARMB GATE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ringwell_head_p
