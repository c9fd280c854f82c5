* ringwell_inputs: arming and range buffers
.subckt ringwell_inputs RST EN RNG ARM ARMB RNGI RNGB VDD VSS

* ENABLE INVERTER
* 0.84/0.15: twice the pull-down, so ENB rises as fast as it falls
XPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* 0.42/0.15: minimum, ENB drives two gates
XNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARM IS EN AND NOT RST
* A0 = EN and not RST from a small gate, then two inverters of drive each for ARM and ARMB: the
* drawn ARM and ARMB carry about 190 fF and 155 fF each, 41 fF of it between them, and a 1.68 um
* pull-up took 15 ns to raise ARM at ss
* 1.68/0.15: in series with XPA2, A0 drives only XP1 and XN1
XPA1 ARMP RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.68/0.15: in series with XPA1, as XPA1
XPA2 A0 ENB ARMP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 0.42/0.15: minimum, A0 carries only two gates
XNA1 A0 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.15: minimum, EN changes only under reset
XNA2 A0 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREDRIVERS
* 2.52/0.15 and 1.26/0.15: a fanout of five into the ARM driver and XP2, XN2
XP1 A1 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* half the pull-up
XN1 A1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* as XP1: A2 drives the ARMB driver, one stage after A1, so ARMB follows ARM by one inverter
XP2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* half the pull-up
XN2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ARM AND ARMB DRIVERS
* 8/0.15 in four fingers: ARM rises 10 % to 90 % in 0.8 ns at ss against ARMB's fall, so the heads
* are armed well inside the 3 ns from release to the rearm bench's strike
XPM ARM A1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 4/0.15 in two fingers: ARM falls as fast as it rises, which clears FLAG and starts the reset
XNM ARM A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* as XPM, for ARMB's 155 fF
XPB ARMB A2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* as XNM
XNB ARMB A2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* RANGE BUFFERS
* RNG changes only under reset, and RNGB drives six 1 um gates and RNGI six 0.42 um gates
* 0.84/0.15: minimum inverter, twice the pull-down
XPR1 RNGB RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* 0.42/0.15: minimum
XNR1 RNGB RNG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/0.15: minimum inverter, twice the pull-down
XPR2 RNGI RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* 0.42/0.15: minimum
XNR2 RNGI RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ringwell_inputs
