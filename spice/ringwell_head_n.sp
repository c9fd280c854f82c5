* ringwell_head_n: p-well tie and sense device
.subckt ringwell_head_n PB HEAD RNGI VBN ARM ARMB VDD VSS

* TIES
* Thick oxide: 0.42/5 gives R0 of 105 to 190 kohm over corners with a third of the channel
* capacitance per area, where a thin 0.42/16 device hung 22 fF on the well. At 0.42/4 tau0
* sat on its 3 ns floor at ff.
XMT0 PB VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.55 gives R1 near 5 kohm and tau1 near 0.2 ns at tt, which flags 50 fC at tt and ff
XMT1 PB RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* The gate sits at VBN, so the device idles at a current set by the tail's bias and not by its
* threshold. L 0.25 halves the drain-induced gain of 0.15, so the tail's replica and keeper
* devices follow the heads. 1.5 um idles nearer threshold than 2 um at the same current, which
* flagged 20 fC at ss 0.05 ns sooner; 1 um and 3 um were slower.
XMS HEAD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 32 fF against about 3 fF on the gate passes close to 90 % of the excursion
XCC GATE PB sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* GATE LEAK
* A short lvt device with its gate at VBN leaks enough to hold the gate at VBN against junction
* leakage down to ss, and its current saturates at that leakage, so the gate still follows the
* well over the strike. A standard-Vt device here left the gate 0.12 V low.
XRB GATE VBN VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE REFRESH
* Connects the gate to VBN whenever the tail is disarmed, so power-up and every reset start the
* sense device at its bias, where the leak alone takes milliseconds at ss. The dummy, half the
* switch's width with both ends on the gate, takes back its channel and overlap charge at release.
XSW GATE ARMB VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XSWD GATE ARM GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ringwell_head_n
