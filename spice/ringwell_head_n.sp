* ringwell_head_n: p-well tie, local comparator and shared-line driver
.subckt ringwell_head_n PB HEAD RNGI VBN VKN ARM ARMB VDD VSS

* TIES
* thick 0.42/5: R0 105 to 190 kohm over corners with a third of a thin tie's channel charge
XMT0 PB VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1.1: tau1 puts the range 1 threshold between 25 fC and 35 fC at every corner
XMT1 PB RNGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* The sense device sits in an isolated p-well of its own tied to PB, so the well's excursion
* drives its body as well as its gate, which keeps the struck device's gain at 85 C.
* 2/0.15, the tail's replica and reference unit: least gate charge for the most current at ss
XMS SN GATE VSS PB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5x5 MIM, 50 fF: about 0.88 of the well's excursion reaches the gate
XCC GATE PB sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* GATE HOLD AND REFRESH
* XRB, XSW and XSWD sit in an isolated p-well on VBN, so every junction on the gate rests at zero
* bias and nothing leaks from it while armed.
* lvt 0.42/0.15: holds the gate at VBN between resets and saturates over a strike
XRB GATE VBN VBN VBN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The dummy, half the switch with both ends on the gate, takes back the switch's channel and
* overlap charge at release.
* 0.84/0.15 sets the gate to VBN within a reset
XSW GATE ARMB VBN VBN sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* half of XSW
XSWD GATE ARM GATE VBN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KEEPER
* lvt 0.42/0.5, the unit of the tail's reference diode: 9 to 11 times the idle sense current at the trip
XMK SN VKN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SN RESET
* The channel charge of the reset device lifts SN at release, away from the trip.
* minimum: holds SN at VDD while disarmed
XMR SN ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SN INVERTER
* lvt 0.84/0.35 puts the trip near 0.8 V at ss, where a standard-Vt pull-up left it near 0.4 V
XIP SNB SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* minimum
XIN SNB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRIVER
* 2 um: pulls the drawn HEADN (38 fF of wiring) past INV1's trip 0.05 ns sooner at ss than 1 um
XMD HEAD SNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ringwell_head_n
