* ringwell_head_p: n-well tie and sense device
.subckt ringwell_head_p NB HEAD RNGB VBP ARM VDD VSS

* TIES
* Thick oxide: 0.42/1.5 gives R0 of 90 to 240 kohm over corners with a third of the channel
* capacitance per area of a thin device
XMT0 NB VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.37 gives tau1 near 0.35 ns at tt, which still lets 50 fC through at tt. 1/0.2 did not.
XMT1 NB RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.37 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE
* The gate sits at VBP, so the device idles near IB/16 in every corner. At 0.5 um the lvt device
* has a subthreshold slope the standard pfet lacked, and its replica stays saturated at ff.
* The well's excursion reaches the gate through CC.
XMS HEAD GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC GATE NB sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* A short lvt device with its gate at VBP holds the gate at VBP, as in the p-well head
XRB GATE VBP VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE REFRESH
* Connects the gate to VBP whenever the tail is disarmed, as in the p-well head. Its charge at
* turn-off lifts the gate, away from a false flag.
XSW GATE ARM VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ringwell_head_p
