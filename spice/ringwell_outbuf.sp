* ringwell_outbuf: FLAG = ARM and (DET or not DETB)
.subckt ringwell_outbuf DET DETB ARM FLAG VDD VSS

* DETB INVERTER
* 1.68 um over 0.42 um trips high, so DETBN rises early in DETB's fall
XPI DETBN DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNI DETBN DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OAI21, FLAGB = NOT ((DET OR DETBN) AND ARM)
* The pull-ups only hold FLAGB while armed and idle, so they are minimum and load DET and DETBN
* little. lvt 2 um pull-downs start at a lower DET, and the ARM device carries both at 3 um.
* With the driver below these took 0.2 ns off DET to FLAG at ss (doc/sizing.md, attempts 27, 28).
XPO1 PMID DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 FLAGB DETBN PMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO3 FLAGB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 FLAGB DET NMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2 FLAGB DETBN NMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO3 NMID ARM VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT DRIVER
* The rising edge into 50 fF is the detection, so the pull-up is 6 um. The falling edge follows
* a reset, which has 5 ns, so the pull-down is 1 um and loads FLAGB less.
XPF FLAG FLAGB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XNF FLAG FLAGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ringwell_outbuf
