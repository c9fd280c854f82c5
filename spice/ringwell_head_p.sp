* ringwell_head_p: n-well tie, sense device and local comparator
.subckt ringwell_head_p NB HEAD RNGB VBP VKP VCP ARM ARMB VDD VSS

* TIES
* thick 0.42/1.5: R0 90 to 240 kohm over corners, a third of a thin device's channel capacitance
XMT0 NB VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.5: puts the range 1 threshold near 25 fC at tt, mid-window between 10 fC and 50 fC
XMT1 NB RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* lvt 4/0.35 in two fingers, body on NB: the reference copies and the replica repeat this device
XMS DRAIN GATE VDD NB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
* 5 x 5 um, 50 fF: 0.9 of the well excursion reaches the gate
XCC GATE NB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* GATE LEAK
* lvt 1/0.35 at zero Vgs holds the gate at VBP
XRB GATE VBP VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE REFRESH
* The dummy, half the switch's width with both ends on the gate, takes back the switch's charge
* at release
* 0.84/0.15: sets the gate to VBP within the reset pulse
XSW GATE ARM VBP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* half of the switch
XSWD GATE ARMB GATE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE
* lvt 1/0.35, as on every reference copy: a quarter of the sense width keeps SP's junction small
XMC SP VCP DRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEPER
* one 0.42/1 unit: nine times a head's idle current by ratio, so the struck head still gains on it
* at ff, where the idle sense device is near threshold
XMK SP VKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
* minimum nfet: holds SP at VSS while disarmed, and its release charge pulls SP below VSS
XNR SP ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTER
* The pull-up is always on and weak, so the trip sits low and SP carries only the pull-down's
* gate. It draws current only after a detection, until the reset.
* 0.42/4 with its gate on VSS
XIP SPB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.15 on ARM restores SPB at the reset, which releases the shared line
XIR SPB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* lvt 0.84/0.15: trip near 0.6 V at ss and 0.55 V at ff against the weak pull-up
XIN SPB SP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* DRIVER
* 4.5/0.15: 3 um was 0.06 ns slower to FLAG at ss
XMD HEAD SPB VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends ringwell_head_p
