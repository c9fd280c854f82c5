* Bench drivers: kit transistors with inv_2 sizes give every pin a real source impedance and edge

.subckt ringwell_tb_buf A Y VDD VSS
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.338 as=0.338 pd=3.64 ps=3.64
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.52 as=0.52 pd=5.04 ps=5.04
.ends ringwell_tb_buf
