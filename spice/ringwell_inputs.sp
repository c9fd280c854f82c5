* ringwell_inputs: arming and range buffers
.subckt ringwell_inputs RST EN RNG ARM ARMB RNGI RNGB VDD VSS

* ENABLE INVERTER
* 0.84/0.15: twice the pull-down, so ENB rises as fast as it falls
XPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* 0.42/0.15: minimum, ENB drives two gates
XNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARM IS EN AND NOT RST
* 1.68/0.15: in series with XPA2 at twice the width, so ARM rises near its fall
XPA1 ARMP RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.68/0.15: in series with XPA1, as XPA1
XPA2 ARM ENB ARMP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 0.42/0.15: minimum, the fall of ARM starts a reset and is off the detection path
XNA1 ARM RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.15: minimum, EN changes only under reset
XNA2 ARM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ARMB
* 0.84/0.15: twice the pull-down, so ARMB falls as fast as ARM rises
XPB ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* 0.42/0.15: minimum
XNB ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
