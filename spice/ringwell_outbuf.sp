* ringwell_outbuf: FLAG = ARM and (DET or not DETB)
.subckt ringwell_outbuf DET DETB ARM FLAG VDD VSS

* DETB INVERTER
* 2.52/0.15, two fingers: six times the pull-down, so DETBN rises early in DETB's fall
XPI DETBN DETB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
* 0.42/0.15: minimum, DETBN falls only on a reset
XNI DETBN DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OAI21, FLAGB = NOT ((DET OR DETBN) AND ARM)
* 0.42/0.15: minimum, holds FLAGB only while armed and idle, light on DET
XPO1 PMID DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.15: minimum, in series with XPO1, light on DETBN
XPO2 FLAGB DETBN PMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.35 lvt: holds FLAGB near VDD while the supply ramps and ARM is still undefined
XPO3 FLAGB ARM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15 lvt: starts pulling FLAGB low early in DET's rise
XNO1 FLAGB DET NMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15 lvt: starts pulling FLAGB low early in DETBN's rise
XNO2 FLAGB DETBN NMID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3/0.15, two fingers: carries the current of both pull-downs above it
XNO3 NMID ARM VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* OUTPUT DRIVER
* Below about 0.35 V a standard-Vt pull-up leaks more than the pull-down conducts and lifts FLAG
* with reset held. On a fast supply ramp FLAG follows the drain junction and overlap of the
* pull-up until the logic resolves near 0.9 V at ss, so the pull-up is no wider than the rising
* edge at ss needs.
* 8/0.15 hvt, four fingers: FLAG's rise into 50 fF at ss with little leakage at low supply
XPF FLAG FLAGB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 2/0.15 lvt: holds FLAG low from the lowest supply, clears FLAG after a reset
XNF FLAG FLAGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ringwell_outbuf
